model_charge: charge and input energy of one carrier cycle of the bridge, against V_O and k
.include ../ip/power_stage.spice
.include ../ip/gate_driver.spice

* link of the whole-circuit benches
.param f0=6.78e6 omega={2*3.14159265358979*f0} quality=30
.param ltx=5u lrx=2u ctx={1/(omega*omega*ltx)} crx={1/(omega*omega*lrx)}
.param settle=32 span=4

* one bridge on its own link, V_O held by a source
* The PMOS gates follow a bench comparator of zero delay through 30 ohm, near the gate driver's
* edges, because the delay loops trim the real comparators to within about a nanosecond.
.subckt bridge_on_link VO GS coupling=0.2 shunt=0
vdrive drive 0 sin(0 {vs} {f0})
rdrive drive tx1 1
ctx tx1 tx2 {ctx}
ltx tx2 tx3 {ltx}
rtx tx3 0 {omega*ltx/quality}
lrx tank1 rx2 {lrx}
rrx rx2 tank2 {omega*lrx/quality}
crx tank1 tank2 {crx}
klink ltx lrx {coupling}
rbleed1 tank1 0 1meg
rbleed2 tank2 0 1meg
vin1 tank1 ac1 0
vin2 tank2 ac2 0
xpower ac1 ac2 VO gp1 gp2 GS 0 power_stage
bgate1 drive1 0 v = v(VO) * (shunt + (1 - shunt) / (1 + exp((v(ac1) - v(VO)) / 2m)))
bgate2 drive2 0 v = v(VO) * (shunt + (1 - shunt) / (1 + exp((v(ac2) - v(VO)) / 2m)))
rgate1 drive1 gp1 30
rgate2 drive2 gp2 30
bpower power 0 v = v(ac1) * i(vin1) + v(ac2) * i(vin2)
rpower power 0 1g
.ends

* V_O grid at k = 0.1 and 0.2
.param vo1=1.6 vo2=1.8 vo3=2.0
vlow1 low1 0 {vo1}
vlow2 low2 0 {vo2}
vlow3 low3 0 {vo3}
vhigh1 high1 0 {vo1}
vhigh2 high2 0 {vo2}
vhigh3 high3 0 {vo3}
xlow1 low1 0 bridge_on_link coupling=0.1
xlow2 low2 0 bridge_on_link coupling=0.1
xlow3 low3 0 bridge_on_link coupling=0.1
xhigh1 high1 0 bridge_on_link coupling=0.2
xhigh2 high2 0 bridge_on_link coupling=0.2
xhigh3 high3 0 bridge_on_link coupling=0.2

* 0X at both couplings, shunt on and PMOS off
vshunt_low shunt_low 0 1.8
vshunt_high shunt_high 0 1.8
xshunt_low shunt_low shunt_low bridge_on_link coupling=0.1 shunt=1
xshunt_high shunt_high shunt_high bridge_on_link coupling=0.2 shunt=1

* gate driver charge: both real drivers switching one bridge's gates at V_O = 1.8 V
vdrv_vo drv_vo 0 1.8
vdrv_supply drv_vo drv_supply 0
vstu stu 0 1.8
vdrive_d drive_d 0 sin(0 {vs} {f0})
rdrive_d drive_d tx1_d 1
ctx_d tx1_d tx2_d {ctx}
ltx_d tx2_d tx3_d {ltx}
rtx_d tx3_d 0 {omega*ltx/quality}
lrx_d tank1_d rx2_d {lrx}
rrx_d rx2_d tank2_d {omega*lrx/quality}
crx_d tank1_d tank2_d {crx}
klink_d ltx_d lrx_d 0.2
rbleed1_d tank1_d 0 1meg
rbleed2_d tank2_d 0 1meg
xpower_d tank1_d tank2_d drv_vo gp1_d gp2_d 0 0 power_stage
bin1 in1_src 0 v = 1.8 / (1 + exp(-(v(tank1_d) - 1.8) / 2m))
bin2 in2_src 0 v = 1.8 / (1 + exp(-(v(tank2_d) - 1.8) / 2m))
rin1 in1_src in1 100
rin2 in2_src in2 100
xdriver1 in1 stu gp1_d drv_supply 0 gate_driver
xdriver2 in2 stu gp2_d drv_supply 0 gate_driver

* The charges and energies of a reltol 1e-3 run lie within 0.05 % of a 1e-4 run, at half the cost.
.option klu reltol=1e-3
.tran 0.5n {(settle+span)/f0} 0 0.4n
.csparam start={settle/f0} stop={(settle+span)/f0} early={(settle-span)/f0}
.control
run

* per carrier cycle, over the last four, and four before them to show settling
meas tran q_low1 integ i(vlow1) from=$&start to=$&stop
meas tran q_early_low1 integ i(vlow1) from=$&early to=$&start
meas tran e_low1 integ v(xlow1.power) from=$&start to=$&stop
meas tran q_low2 integ i(vlow2) from=$&start to=$&stop
meas tran q_early_low2 integ i(vlow2) from=$&early to=$&start
meas tran e_low2 integ v(xlow2.power) from=$&start to=$&stop
meas tran q_low3 integ i(vlow3) from=$&start to=$&stop
meas tran q_early_low3 integ i(vlow3) from=$&early to=$&start
meas tran e_low3 integ v(xlow3.power) from=$&start to=$&stop
meas tran q_high1 integ i(vhigh1) from=$&start to=$&stop
meas tran q_early_high1 integ i(vhigh1) from=$&early to=$&start
meas tran e_high1 integ v(xhigh1.power) from=$&start to=$&stop
meas tran q_high2 integ i(vhigh2) from=$&start to=$&stop
meas tran q_early_high2 integ i(vhigh2) from=$&early to=$&start
meas tran e_high2 integ v(xhigh2.power) from=$&start to=$&stop
meas tran q_high3 integ i(vhigh3) from=$&start to=$&stop
meas tran q_early_high3 integ i(vhigh3) from=$&early to=$&start
meas tran e_high3 integ v(xhigh3.power) from=$&start to=$&stop
meas tran e_shunt_low integ v(xshunt_low.power) from=$&start to=$&stop
meas tran e_shunt_high integ v(xshunt_high.power) from=$&start to=$&stop
meas tran q_drive integ i(vdrv_supply) from=$&start to=$&stop
rusage all
.endc
.end
