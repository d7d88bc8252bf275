testmode: whole tiarect circuit reading out its delay-compensation state, 170 carrier cycles
.include cells.inc
.include link.inc
.include host.inc
.param cycles=170 tmax=0.4n
.param rload=50 test_cycle=4

xdut ac1 ac2 vo vo_drv vo_ctl 0 dvdd rst_n vref test read_out tiarect

.include start.inc

.tran 0.5n {cycles/f0} 0 {tmax}
.save v(vo) v(read_out) v(xdut.freeze_l) v(xdut.sel0_l) v(xdut.sel1_l)
+ v(xdut.vc_on1) v(xdut.vc_off1) v(xdut.vc_on2) v(xdut.vc_off2)

* Whole-circuit runs use a looser relative tolerance than the block benches, for run time.
.option reltol=5e-3

* Off transistors leave stack nodes with no DC path, and the operating point failed on them. A
* 1 Tohm shunt on every node lets gmin stepping converge and loads nothing.
.option rshunt=1e12

* KLU is not used. With it the operating point stalls in gmin stepping at the slow and fast
* corners and falls back to the transient one, also with no nodesets or with nodesets at the
* sparse solution. The default sparse solver converges at every corner, and costs 15 to 20 %
* more in the transient.

.control
set xtrtol=7
run
rusage all
set wr_singlescale
set wr_vecnames
let freeze = v(xdut.freeze_l)
let sel0 = v(xdut.sel0_l)
let sel1 = v(xdut.sel1_l)
let vc_on1 = v(xdut.vc_on1)
let vc_off1 = v(xdut.vc_off1)
let vc_on2 = v(xdut.vc_on2)
let vc_off2 = v(xdut.vc_off2)
wrdata testmode.txt vo freeze sel0 sel1 read_out vc_on1 vc_off1 vc_on2 vc_off2
.endc
