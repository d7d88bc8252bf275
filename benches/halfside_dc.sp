halfside_dc: input-referred offset of the on and off sampler and error-amplifier paths
.include ../ip/halfside.spice

* The windows are one-shots, so the offset is found in short transients rather
* than a DC sweep. AC is held at VO plus a DC input, GP makes a carrier cycle of
* real edges after a first one that settles the samplers and bias nodes, and each
* amplifier integrates its sampled input on C_C in its own window. The offset is
* the input at which a control voltage neither rises nor falls over the second
* cycle, found by interpolation between runs.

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
let first = 147.49e-9 + 10e-9
let last = 2*147.49e-9 + 10e-9
set from_time = $&first
set to_time = $&last
save v(vc_on) v(vc_off)

* drift of each path over the second cycle at -6 and +6 mV
alter VAC dc=-6m
tran 0.1n $to_time 0 0.5n
meas tran on_a find v(vc_on) at=$from_time
meas tran on_b find v(vc_on) at=$to_time
meas tran off_a find v(vc_off) at=$from_time
meas tran off_b find v(vc_off) at=$to_time
let on_low = on_b - on_a
let off_low = off_b - off_a
set on_low = $&on_low
set off_low = $&off_low

alter VAC dc=6m
tran 0.1n $to_time 0 0.5n
meas tran on_a find v(vc_on) at=$from_time
meas tran on_b find v(vc_on) at=$to_time
meas tran off_a find v(vc_off) at=$from_time
meas tran off_b find v(vc_off) at=$to_time
let on_high = on_b - on_a
let off_high = off_b - off_a
set on_high = $&on_high
set off_high = $&off_high

* first estimates, linear between -6 and +6 mV
let on_zero = -6m - $on_low*12m/($on_high - $on_low)
let off_zero = -6m - $off_low*12m/($off_high - $off_low)
set on_zero = $&on_zero
set off_zero = $&off_zero

* refine each path once at its own estimate, against the nearer end point
alter VAC dc=$on_zero
tran 0.1n $to_time 0 0.5n
meas tran on_a find v(vc_on) at=$from_time
meas tran on_b find v(vc_on) at=$to_time
let on_mid = on_b - on_a
if abs($on_zero + 6m) < abs($on_zero - 6m)
  let on_final = $on_zero - on_mid*($on_zero + 6m)/(on_mid - $on_low)
else
  let on_final = $on_zero - on_mid*($on_zero - 6m)/(on_mid - $on_high)
end
set on_final = $&on_final

alter VAC dc=$off_zero
tran 0.1n $to_time 0 0.5n
meas tran off_a find v(vc_off) at=$from_time
meas tran off_b find v(vc_off) at=$to_time
let off_mid = off_b - off_a
if abs($off_zero + 6m) < abs($off_zero - 6m)
  let off_final = $off_zero - off_mid*($off_zero + 6m)/(off_mid - $off_low)
else
  let off_final = $off_zero - off_mid*($off_zero - 6m)/(off_mid - $off_high)
end
set off_final = $&off_final

* drift per cycle at +-6 mV, the path's gain in the bench
let on_gain = ($on_high - $on_low)/12m
let off_gain = ($off_high - $off_low)/12m
let offset_on = 1000*$on_final
let offset_off = 1000*$off_final
echo "on_drift_per_mv = $&on_gain"
echo "off_drift_per_mv = $&off_gain"
echo "offset_mv = $&offset_on"
echo "offset_mv = $&offset_off"
.endc
.end
