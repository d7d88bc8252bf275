* Bench link: transmit drive, coupled coils and the host's pins

.param f0=6.78e6 omega={2*3.14159265358979*f0} quality=30 coupling=0.2
.param ltx=5u lrx=2u ctx={1/(omega*omega*ltx)} crx={1/(omega*omega*lrx)}

* transmit side: series-tuned, driven through 1 ohm
vdrive drive 0 sin(0 {vs} {f0})
rdrive drive tx1 1
ctx tx1 tx2 {ctx}
ltx tx2 tx3 {ltx}
rtx tx3 0 {omega*ltx/quality}

* receive side: parallel-tuned tank, floating but for two 1 Mohm bleeders
lrx tank1 rx2 {lrx}
rrx rx2 tank2 {omega*lrx/quality}
crx tank1 tank2 {crx}
klink ltx lrx {coupling}
rbleed1 tank1 0 1meg
rbleed2 tank2 0 1meg
vin1 tank1 ac1 0
vin2 tank2 ac2 0

* output network and supply ammeters
vload vo load 0
cload load 0 1u
rload load 0 {rload}
vctl vo vo_ctl 0
vdrv vo vo_drv 0

* tester load on the readout
cread read_out 0 10p
rread read_out 0 1meg
