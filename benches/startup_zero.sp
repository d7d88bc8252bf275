startup_zero: whole tiarect circuit from V_O = 0 into active switching
.include cells.inc
.include link.inc
.param rload=50 cycles=700 tmax=0.4n
.csparam cycle={1/f0} run_end={cycles/f0}

xdut ac1 ac2 vo vo_drv vo_ctl 0 dvdd rst_n vref test read_out tiarect

* host supplies made from V_O
* The host's bandgap and logic regulator need about 0.25 and 0.3 V of headroom, and its
* power-on reset releases RST_N once V_O passes 1.6 V. The host lies outside the IP, so
* behavioural sources stand in for it.
bdvdd dvdd 0 v=min({vdd_d}, max(0, v(vo)-0.3))
breference reference 0 v=min(1.2, max(0, v(vo)-0.25))
rreference reference vref 1k
breset reset 0 v=v(dvdd)*0.5*(1+tanh((v(vo)-1.6)/0.01))
rreset reset rst_n 1k
vtest test 0 0

* Every node starts at 0 V (uic), as on a die whose coil has just entered the field.
.tran 0.5n {cycles/f0} 0 {tmax} uic
.save v(vo) v(ac1) v(ac2) v(xdut.gp1) v(xdut.gp2) v(xdut.gs) v(xdut.stu) v(xdut.ea) v(vref) v(rst_n)
+ v(xdut.vc_on1) v(xdut.vc_off1) v(xdut.vc_on2) v(xdut.vc_off2)

.option reltol=5e-3
.option rshunt=1e12

.control
set xtrtol=7

* progress every 25 cycles
* The run ends at the second check with STU high and V_O inside its window, so it does not
* spend hundreds of cycles in regulation once start-up is over.
let step = 25*cycle
let next = step
let settled = 0
stop when time > $&next
run
dowhile (next < 0.999*run_end) & (settled < 2)
  let last = length(time) - 1
  let vo_now = v(vo)[last]
  let stu_now = v(xdut.stu)[last]
  echo progress time $&next vo $&vo_now stu $&stu_now
  if (stu_now > 0.5*vo_now) & (vo_now > 1.746)
    let settled = settled + 1
  end
  let next = next + step
  delete all
  if settled < 2
    stop when time > $&next
    resume
  end
end

rusage all
set wr_singlescale
set wr_vecnames
let gp1 = v(xdut.gp1)
let gp2 = v(xdut.gp2)
let gs = v(xdut.gs)
let stu = v(xdut.stu)
let ea = v(xdut.ea)
let vc_on1 = v(xdut.vc_on1)
let vc_off1 = v(xdut.vc_off1)
let vc_on2 = v(xdut.vc_on2)
let vc_off2 = v(xdut.vc_off2)
wrdata startup_zero.txt vo ac1 ac2 gp1 gp2 gs stu ea vref rst_n vc_on1 vc_off1 vc_on2 vc_off2
.endc
