rectifier: whole tiarect circuit on the bench link, 136 carrier cycles
.include cells.inc
.include link.inc
.param rload=50 test_cycle=1000

xdut ac1 ac2 vo vo_drv vo_ctl 0 dvdd rst_n vref test read_out tiarect

* start state: hold and control capacitors empty, type-II network at the typical duty of the load
* EA at the start, by load and by transmit drive (3.6 V slow, 4.0 V typical, 4.4 V fast), read off
* earlier whole-circuit runs; the loop's crossover near 20 kHz cannot find it within the run
.param ea_50={vs < 3.8 ? 0.48 : vs < 4.2 ? 0.37 : 0.52}
.param ea_500={vs < 3.8 ? 0.04 : vs < 4.2 ? 0.035 : 0.11}
.param ea_start={rload < 100 ? ea_50 : rload < 300 ? 0.12 : ea_500}
.ic v(xdut.vc_on1)=0 v(xdut.vc_off1)=0 v(xdut.vc_on2)=0 v(xdut.vc_off2)=0
.ic v(xdut.xside1.ac_on)=0 v(xdut.xside1.vo_on)=0 v(xdut.xside1.ac_off)=0 v(xdut.xside1.vo_off)=0
.ic v(xdut.xside2.ac_on)=0 v(xdut.xside2.vo_on)=0 v(xdut.xside2.ac_off)=0 v(xdut.xside2.vo_off)=0
.ic v(xdut.xerror.nc1)={ea_start} v(xdut.xerror.fb)={ea_start} v(xdut.xerror.v2)={ea_start+0.62}
.ic v(xdut.xzvs.q)=0 v(xdut.xzvs.q_b)=1.8 v(xdut.ramp)=0

.tran 0.5n {136/f0}
.save v(vo) v(ac1) v(ac2) i(vin1) i(vin2) i(vload) i(vctl) i(vdvdd) i(vdrv)
+ v(xdut.gp1) v(xdut.gp2) v(xdut.gs) v(xdut.ramp_rst_l)
+ v(xdut.vc_on1) v(xdut.vc_off1) v(xdut.vc_on2) v(xdut.vc_off2) v(xdut.ea) v(xdut.ramp)
+ v(xdut.xside1.win_on) v(xdut.xside1.win_off) v(xdut.xside2.win_on) v(xdut.xside2.win_off)

* Whole-circuit runs use a looser relative tolerance than the block benches, for run time.
.option reltol=2e-3

.control
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
let iac1 = i(vin1)
let iac2 = i(vin2)
let iload = i(vload)
let ictl = i(vctl)
let idvdd = -i(vdvdd)
let idrv = i(vdrv)
let gp1 = v(xdut.gp1)
let gp2 = v(xdut.gp2)
let gs = v(xdut.gs)
let ramp_rst = v(xdut.ramp_rst_l)
let vc_on1 = v(xdut.vc_on1)
let vc_off1 = v(xdut.vc_off1)
let vc_on2 = v(xdut.vc_on2)
let vc_off2 = v(xdut.vc_off2)
let ea = v(xdut.ea)
let ramp = v(xdut.ramp)
let win_on1 = v(xdut.xside1.win_on)
let win_off1 = v(xdut.xside1.win_off)
let win_on2 = v(xdut.xside2.win_on)
let win_off2 = v(xdut.xside2.win_off)
wrdata rectifier.txt vo ac1 ac2 iac1 iac2 iload gp1 gp2 gs ramp_rst ictl idvdd idrv vc_on1 vc_off1 vc_on2 vc_off2 ea ramp win_on1 win_off1 win_on2 win_off2
.endc
