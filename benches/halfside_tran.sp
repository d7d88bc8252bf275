halfside_tran: half side in a closed loop on a current-driven bridge
.include ../ip/level_shift.spice
.include ../ip/sampler.spice
.include ../ip/error_amp.spice
.include ../ip/comparator.spice
.include ../ip/edge_logic.spice
.include ../ip/vc_follower.spice
.include ../ip/halfside.spice
.include ../ip/gate_driver.spice
.include ../ip/power_stage.spice

.param cycle=147.49n ncycle=70
.option reltol=2e-3

* receive tank: coil current as a sinusoidal source across 275 pF (2 uH at 6.78 MHz)
ICOIL ac2 ac1 sin(0 80m 6.78meg 0 0 0)
CTANK ac1 ac2 275p

* load, precharged to the supply of the corner, as VO_CTL is VO in the macro
CL vo 0 1u
RL vo 0 50

* supplies and bias
VCTL vo_ctl 0 {vdd}
VDRV vo_drv 0 {vdd}
VSTU stu 0 {vdd}
IB vo_ctl ib 1u
VEN en 0 {vdd}
VAWAKE awake 0 {vdd}
VFREEZE freeze 0 0
VGS gs 0 0

* side 2 is left passive (its PMOS gate tied to VO), side 1 is under test
XPS ac1 ac2 vo gp1 vo gs 0 power_stage
XGD out1 stu gp1 vo_drv 0 gate_driver
XHS ac1 vo gp1 en awake freeze out1 vc_on vc_off ib vo_ctl 0 halfside

* The operating point of the gated bias lines does not converge unaided, so it
* is seeded with their expected states.
.nodeset v(xhs.xeon.vbnc)=1.35 v(xhs.xeon.vbpc)=0.55 v(xhs.xeoff.vbnc)=1.35 v(xhs.xeoff.vbpc)=0.55
.nodeset v(gp1)=1.8 v(out1)=0

* The hold and control capacitors float at DC while their switches and windows
* are shut, so every node gets 100 Gohm to ground. Without it the operating point
* fails and ngspice falls back to a transient one, which ignores .ic.
.option rshunt=1e11

* start from empty hold and control-voltage capacitors
.ic v(vo)={vdd} v(vc_on)=0 v(vc_off)=0 v(xhs.ac_on)=0 v(xhs.vo_on)=0 v(xhs.ac_off)=0 v(xhs.vo_off)=0
.save v(ac1) v(vo) v(gp1) v(vc_on) v(vc_off) v(xhs.vg_on) v(xhs.vg_off) i(VCTL)
.tran 0.1n {ncycle*cycle} 0 0.5n
.control
run
let period = 147.49e-9
let last = 70
let first = last - 10

* residual delay of every edge in the last ten cycles, positive means late
* A GP edge without its AC crossing in the same cycle counts as a failure.
let on_delays = vector(10)
let off_delays = vector(10)
let failures = 0
let k = 0
while k < 10
  let start = (first + k)*period
  let t_ac_on = 0
  let t_gp_on = 0
  let t_ac_off = 0
  let t_gp_off = 0
  meas tran t_ac_on when v(ac1)=v(vo) rise=1 td=$&start
  meas tran t_gp_on when v(gp1)=0.9 fall=1 td=$&start
  meas tran t_ac_off when v(ac1)=v(vo) fall=1 td=$&start
  meas tran t_gp_off when v(gp1)=0.9 rise=1 td=$&start
  if (t_ac_on < start) | (t_gp_on < start) | (t_ac_off < start) | (t_gp_off < start)
    let failures = failures + 1
  end
  let on_delays[k] = (t_gp_on - t_ac_on)*1e9
  let off_delays[k] = (t_gp_off - t_ac_off)*1e9
  let k = k + 1
end
let result = mean(on_delays)
set delay_on_ns = $&result
let result = mean(off_delays)
set delay_off_ns = $&result
let result = vecmax(on_delays) - vecmin(on_delays)
set delay_on_spread_ns = $&result
let result = vecmax(off_delays) - vecmin(off_delays)
set delay_off_spread_ns = $&result
set delay_failures = $&failures

* control voltages once a cycle, and the first edge at which each is within 10 %
* of its final value
let vc_on_cycle = vector(last)
let vc_off_cycle = vector(last)
let k = 0
while k < last
  let at_time = (k + 1)*period - 1e-9
  meas tran vc_on_sample find v(vc_on) at=$&at_time
  meas tran vc_off_sample find v(vc_off) at=$&at_time
  let vc_on_cycle[k] = vc_on_sample
  let vc_off_cycle[k] = vc_off_sample
  let k = k + 1
end
let vc_on_final = mean(vc_on_cycle[last-5,last-1])
let vc_off_final = mean(vc_off_cycle[last-5,last-1])
let edges_on_90 = 0
let edges_off_90 = 0
let k = 0
while k < last
  if (edges_on_90 = 0) & (vc_on_cycle[k] >= 0.9*vc_on_final)
    let edges_on_90 = k + 1
  end
  if (edges_off_90 = 0) & (vc_off_cycle[k] >= 0.9*vc_off_final)
    let edges_off_90 = k + 1
  end
  let k = k + 1
end
set vc_on_v = $&vc_on_final
set vc_off_v = $&vc_off_final
set edges_on_90 = $&edges_on_90
set edges_off_90 = $&edges_off_90

* control current of the half side alone, gate drive excluded
let from_time = (last - 10)*period
let to_time = last*period
meas tran i_ctl avg i(VCTL) from=$&from_time to=$&to_time
let result = -i_ctl*1e6
set ihalfside_ua = $&result

echo "delay_on_ns = $delay_on_ns"
echo "delay_off_ns = $delay_off_ns"
echo "delay_on_spread_ns = $delay_on_spread_ns"
echo "delay_off_spread_ns = $delay_off_spread_ns"
echo "delay_failures = $delay_failures"
echo "vc_on_v = $vc_on_v"
echo "vc_off_v = $vc_off_v"
echo "edges_on_90 = $edges_on_90"
echo "edges_off_90 = $edges_off_90"
echo "ihalfside_ua = $ihalfside_ua"
.endc
.end
