halfside_tran: half side in a closed loop on a current-driven bridge, typical corner
.include ../ip/level_shift.spice
.include ../ip/sampler.spice
.include ../ip/error_amp.spice
.include ../ip/comparator.spice
.include ../ip/edge_logic.spice
.include ../ip/halfside.spice
.include ../ip/gate_driver.spice
.include ../ip/power_stage.spice

.param cycle=147.49n ncycle=100

* receive tank: coil current as a sinusoidal source across 275 pF (2 uH at 6.78 MHz)
ICOIL ac2 ac1 sin(0 80m 6.78meg 0 0 0)
CTANK ac1 ac2 275p

* load, precharged to 1.8 V
CL vo 0 1u
RL vo 0 50

* supplies and bias
VCTL vo_ctl 0 {vdd}
VDRV vo_drv 0 {vdd}
VSTU stu 0 {vdd}
IB vo_ctl ib 1u
VEN en 0 {vdd}
VFREEZE freeze 0 0
VGS gs 0 0

* side 2 is left passive (its PMOS gate tied to VO), side 1 is under test
XPS ac1 ac2 vo gp1 vo gs 0 power_stage
XGD out1 stu gp1 vo_drv 0 gate_driver
XHS ac1 vo gp1 en freeze out1 vc_on vc_off ib vo_ctl 0 halfside

* The operating point of the latches and gated bias lines does not converge unaided,
* so it is seeded with their expected states.
.nodeset v(xhs.xel.qon)=0 v(xhs.xel.qonb)=1.8 v(xhs.xel.qoff)=0 v(xhs.xel.qoffb)=1.8
.nodeset v(xhs.xeon.vbnc)=1.03 v(xhs.xeon.vbpc)=0.55 v(xhs.xeoff.vbnc)=1.03 v(xhs.xeoff.vbpc)=0.55
.nodeset v(gp1)=1.8 v(out1)=0

* start from empty hold and control-voltage capacitors
.ic v(vo)=1.8 v(vc_on)=0 v(vc_off)=0 v(xhs.ac_on)=0 v(xhs.vo_on)=0 v(xhs.ac_off)=0 v(xhs.vo_off)=0
.save v(ac1) v(vo) v(gp1) v(vc_on) v(vc_off) i(VCTL)
.tran 0.2n {ncycle*cycle}
.control
run

* residual delays in the last carrier cycle, positive means late
meas tran t_ac_on when v(ac1)=v(vo) rise=1 td=14.6u
meas tran t_gp_on when v(gp1)=0.9 fall=1 td=14.6u
meas tran t_ac_off when v(ac1)=v(vo) fall=1 td=14.6u
meas tran t_gp_off when v(gp1)=0.9 rise=1 td=14.6u
let result = (t_gp_on - t_ac_on)*1e9
set delay_on_ns = $&result
let result = (t_gp_off - t_ac_off)*1e9
set delay_off_ns = $&result

* control voltages, and the edge at which each first reaches 90 % of its final value
meas tran vc_on_final find v(vc_on) at=14.6u
meas tran vc_off_final find v(vc_off) at=14.6u
let result = vc_on_final
set vc_on_v = $&result
let result = vc_off_final
set vc_off_v = $&result
let level = 0.9*vc_on_final
meas tran t_on_90 when v(vc_on)=$&level cross=1
let level = 0.9*vc_off_final
meas tran t_off_90 when v(vc_off)=$&level cross=1
let result = ceil(t_on_90/147.49e-9)
set edges_on_90 = $&result
let result = ceil(t_off_90/147.49e-9)
set edges_off_90 = $&result

* control current of the half side alone, gate drive excluded
meas tran i_ctl avg i(VCTL) from=13.27u to=14.75u
let result = -i_ctl*1e6
set ihalfside_ua = $&result

echo "delay_on_ns = $delay_on_ns"
echo "delay_off_ns = $delay_off_ns"
echo "vc_on_v = $vc_on_v"
echo "vc_off_v = $vc_off_v"
echo "edges_on_90 = $edges_on_90"
echo "edges_off_90 = $edges_off_90"
echo "ihalfside_ua = $ihalfside_ua"
.endc
.end
