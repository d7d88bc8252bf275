halfside_rearm: one turn-on a half cycle when MP is released with current flowing
.include ../ip/level_shift.spice
.include ../ip/sampler.spice
.include ../ip/error_amp.spice
.include ../ip/comparator.spice
.include ../ip/edge_logic.spice
.include ../ip/vc_follower.spice
.include ../ip/halfside.spice
.include ../ip/gate_driver.spice
.include ../ip/power_stage.spice

* VC_OFF is held where the off-offset releases MP before its current has fallen to zero: 1.1 V
* releases it several ns early, 1.3 V near the peak of the pulse, as a wound-up off-loop would. The
* gate's kick and the body diode then lift AC above VO after every release.
.param cycle=147.49n ncycle=20 vc_off_hold=1.3
.option reltol=2e-3

* receive tank: coil current as a sinusoidal source across 275 pF (2 uH at 6.78 MHz)
ICOIL ac2 ac1 sin(0 80m 6.78meg 0 0 0)
CTANK ac1 ac2 275p

* load, precharged to the supply of the corner, as VO_CTL is VO in the macro
CL vo 0 1u
RL vo 0 50

* supplies, bias and the held off-loop
VCTL vo_ctl 0 {vdd}
VDRV vo_drv 0 {vdd}
VSTU stu 0 {vdd}
IB vo_ctl ib 1u
VEN en 0 {vdd}
VAWAKE awake 0 {vdd}
VFREEZE freeze 0 0
VGS gs 0 0
VHOLD vc_off 0 {vc_off_hold}

* side 2 is left passive (its PMOS gate tied to VO), side 1 is under test
XPS ac1 ac2 vo gp1 vo gs 0 power_stage
XGD out1 stu gp1 vo_drv 0 gate_driver
XHS ac1 vo gp1 en awake freeze out1 vc_on vc_off ib vo_ctl 0 halfside

* The operating point of the gated bias lines does not converge unaided, so it
* is seeded with their expected states.
.nodeset v(xhs.xeon.vbnc)=1.35 v(xhs.xeon.vbpc)=0.55 v(xhs.xeoff.vbnc)=1.35 v(xhs.xeoff.vbpc)=0.55
.nodeset v(gp1)=1.8 v(out1)=0

* The hold and control capacitors float at DC while their switches and windows
* are shut, so every node gets 100 Gohm to ground.
.option rshunt=1e11

* start from empty hold capacitors and an empty on-loop
.ic v(vo)={vdd} v(vc_on)=0 v(xhs.ac_on)=0 v(xhs.vo_on)=0 v(xhs.ac_off)=0 v(xhs.vo_off)=0
.save v(ac1) v(vo) v(gp1)
* At a 0.5 ns maximum step the fast corner stopped with 'timestep too small' on AC2 while the
* body diode took over, and at 0.4 ns it runs through.
.tran 0.1n {ncycle*cycle} 0 0.4n
.control
run
set wr_singlescale
set wr_vecnames
let ac = v(ac1)
let vo = v(vo)
let gp = v(gp1)
wrdata halfside_rearm.txt ac vo gp
.endc
.end
