halfside_wake: half side idle through 0X, then AWAKE rises; currents and control-voltage kick
.include ../ip/halfside.spice

* supplies and bias
VDD vo_ctl 0 {vdd}
VO vo 0 {vdd}
IB vo_ctl ib 1u
VEN en 0 0
VFREEZE freeze 0 0

* 0X: AC rests low with the tank shorted, GP high
VAC ac 0 0.2
VGP gp_source 0 {vdd}
RGP gp_source gp 50

* AWAKE rises after 2 us of 0X, through the level shifter's output resistance
VAWAKE awake_source 0 pwl(0 0 2u 0 2.0005u {vdd})
RAWAKE awake_source awake 1k

* half side under test, its comparator loaded by a gate driver input
XHS ac vo gp en awake freeze out vc_on vc_off ib vo_ctl 0 halfside
COUT out 0 100f

* The control voltages hold mid-range values through 0X, as after a burst.
.option rshunt=1e11
.ic v(vc_on)=0.7 v(vc_off)=0.5
.nodeset v(xhs.xeon.vbnc)=1.2 v(xhs.xeon.vbpc)=0.55 v(xhs.xeoff.vbnc)=1.2 v(xhs.xeoff.vbpc)=0.55

.control
save v(vc_on) v(vc_off) v(xhs.vg_on) v(xhs.vg_off) i(VDD) i(VO) v(awake)
tran 1n 3.2u 0 2n
let supply_ua = -1e6*(i(VDD) + i(VO))

* current asleep, 250 ns after AWAKE and at the end
meas tran sleep_current avg supply_ua from=1.5u to=2u
meas tran wake_current avg supply_ua from=2.24u to=2.26u
meas tran final_current avg supply_ua from=3.1u to=3.2u
let error_pct = 100*(wake_current - final_current)/final_current

* control voltages just before AWAKE, and their largest move in the next 250 ns
meas tran vc_on_before find v(vc_on) at=2u
meas tran vc_off_before find v(vc_off) at=2u
let on_move = abs(v(vc_on) - vc_on_before)
let off_move = abs(v(vc_off) - vc_off_before)
meas tran on_kick max on_move from=2u to=2.25u
meas tran off_kick max off_move from=2u to=2.25u
let on_kick_mv = 1000*on_kick
let off_kick_mv = 1000*off_kick

* followers settled 250 ns after AWAKE
meas tran follower_on_error find v(xhs.vg_on) at=2.25u
meas tran follower_off_error find v(xhs.vg_off) at=2.25u
let follow_on_mv = 1000*(follower_on_error - vc_on_before)
let follow_off_mv = 1000*(follower_off_error - vc_off_before)

echo "sleep_ua = $&sleep_current"
echo "awake_ua = $&final_current"
echo "wake_current_error_pct = $&error_pct"
echo "vc_on_kick_mv = $&on_kick_mv"
echo "vc_off_kick_mv = $&off_kick_mv"
echo "follower_on_error_mv = $&follow_on_mv"
echo "follower_off_error_mv = $&follow_off_mv"
.endc
.end
