halfside_dc: input-referred offset of the on and off sampler and error-amplifier paths
.include ../ip/halfside.spice

* The windows are one-shots, so the offset is found in one short transient rather
* than a DC sweep. AC is held at VO plus a DC input, GP makes carrier cycles of
* real edges, and each amplifier integrates its sampled input on C_C in its own
* window. The offset is the input at which a control voltage neither rises nor
* falls over a cycle, found by interpolation between cycles at different inputs.

* supplies and bias
VDD vo_ctl 0 {vdd}
VO vo 0 {vdd}
VAC ac vo 0
IB vo_ctl ib 1u
VEN en 0 {vdd}
VAWAKE awake 0 {vdd}
VFREEZE freeze 0 0

* GP as the gate driver makes it, through its output resistance
VGP gp_source 0 pulse({vdd} 0 20n 1.5n 1.5n 70n 147.49n)
RGP gp_source gp 50
CGP gp 0 1p

* half side under test, its comparator loaded by a gate driver input
XHS ac vo gp en awake freeze out vc_on vc_off ib vo_ctl 0 halfside
COUT out 0 100f

* The hold and control capacitors float at DC while their switches and windows
* are shut, so every node gets 100 Gohm to ground. Without it the operating point
* fails and ngspice falls back to a transient one, which ignores .ic.
.option rshunt=1e11

* The control voltages start at mid-range so that both amplifiers work in their
* linear range. The edge logic has no latch, and GP starts high.
.ic v(vc_on)=0.8 v(vc_off)=0.8
.nodeset v(xhs.xeon.vbnc)=1.35 v(xhs.xeon.vbpc)=0.55 v(xhs.xeoff.vbnc)=1.35 v(xhs.xeoff.vbpc)=0.55

.control
let period = 147.49e-9
save v(vc_on) v(vc_off)

* Each path sees the input only at its own sample, the on-sample as GP falls
* (20 ns into a cycle) and the off-sample 3 ns after GP rises (95 ns). An input
* for the on path is applied 10 ns after the off-sample, and one for the off path
* 10 ns after the on-sample, so each amplifier has 65 ns to settle before its
* window opens. With only 15 ns, a 12 mV step still moved the result by 0.1 mV.
* Each control voltage is read where its own window is shut.
let on_read_1 = 105e-9
let on_read_2 = period + 105e-9
let on_read_3 = 2*period + 105e-9
let on_read_4 = 3*period + 105e-9
let off_read_2 = period + 30e-9
let off_read_3 = 2*period + 30e-9
let off_read_4 = 3*period + 30e-9
let off_read_5 = 4*period + 30e-9

* The first pause reports the operating point's abandoned first Newton attempt
* ("Too many iterations without convergence"). The operating point itself is
* then found by gmin stepping, as in every run of this bench.
alter VAC dc=-6m
stop when time > $&on_read_2
tran 0.1n $&off_read_5 0 0.5n
delete all

* +6 mV from the second cycle's off-sample, so the first cycle settles the
* samplers and bias nodes and the second one is at -6 mV
alter VAC dc=6m
stop when time > $&on_read_3
resume
delete all

* on path, linear estimate between -6 and +6 mV
meas tran on_1 find v(vc_on) at=$&on_read_1
meas tran on_2 find v(vc_on) at=$&on_read_2
meas tran on_3 find v(vc_on) at=$&on_read_3
let on_low = on_2 - on_1
let on_high = on_3 - on_2
set on_low = $&on_low
set on_high = $&on_high
let on_zero = -6m - $on_low*12m/($on_high - $on_low)
set on_zero = $&on_zero
alter VAC dc=$on_zero
stop when time > $&off_read_4
resume
delete all

* off path, the same after the third cycle's on-sample
meas tran off_2 find v(vc_off) at=$&off_read_2
meas tran off_3 find v(vc_off) at=$&off_read_3
meas tran off_4 find v(vc_off) at=$&off_read_4
let off_low = off_3 - off_2
let off_high = off_4 - off_3
set off_low = $&off_low
set off_high = $&off_high
let off_zero = -6m - $off_low*12m/($off_high - $off_low)
set off_zero = $&off_zero
alter VAC dc=$off_zero
resume

* fourth cycle at the estimates
meas tran on_4 find v(vc_on) at=$&on_read_4
meas tran off_5 find v(vc_off) at=$&off_read_5
let on_mid = on_4 - on_3
let off_mid = off_5 - off_4

* secant through the estimate and the nearer end point
if abs($on_zero + 6m) < abs($on_zero - 6m)
  let on_final = $on_zero - on_mid*($on_zero + 6m)/(on_mid - $on_low)
else
  let on_final = $on_zero - on_mid*($on_zero - 6m)/(on_mid - $on_high)
end
if abs($off_zero + 6m) < abs($off_zero - 6m)
  let off_final = $off_zero - off_mid*($off_zero + 6m)/(off_mid - $off_low)
else
  let off_final = $off_zero - off_mid*($off_zero - 6m)/(off_mid - $off_high)
end

* drift per cycle at +-6 mV, the path's gain in the bench
let on_gain = ($on_high - $on_low)/12m
let off_gain = ($off_high - $off_low)/12m
let offset_on = 1000*on_final
let offset_off = 1000*off_final
echo "on_drift_per_mv = $&on_gain"
echo "off_drift_per_mv = $&off_gain"
echo "offset_mv = $&offset_on"
echo "offset_mv = $&offset_off"
.endc
.end
