* pwm_comparator delay at three EA levels against a 0.21 V/us ramp
.include ../ip/bias.spice
.include ../ip/pwm_comparator.spice

VSUP VO_CTL 0 {vdd}
VCMPSUP VO_CMP 0 {vdd}
XBIAS IB1 IB2 CLK RMP EA_B IB3 BUF VO_CTL 0 bias
RCLK CLK 0 1
RRMP RMP 0 1
REAB EA_B 0 1
RBUF BUF 0 1

* ramp as the ramp block makes it, with a 20 ns reset fall
VR RSRC 0 PWL(0 0 0.5u 0 3.5u 0.63 3.52u 0 6u 0)
RR RSRC RAMP 1k
CR RAMP 0 4.4p

VE1 E1 0 0.05
VE2 E2 0 0.3
VE3 E3 0 0.55
RE1 E1 EA1 1k
RE2 E2 EA2 1k
RE3 E3 EA3 1k
XC1 EA1 RAMP P1 IB1 VO_CMP 0 pwm_comparator
XC2 EA2 RAMP P2 IB2 VO_CMP 0 pwm_comparator
XC3 EA3 RAMP P3 IB3 VO_CMP 0 pwm_comparator

* next stage, zvs_driver input and wire
CP1 P1 0 15f
CP2 P2 0 15f
CP3 P3 0 15f

.tran 1n 6u
.control
run
let vmid = v(VO_CTL)[0]/2
meas tran tr1 when v(RAMP)=0.05 rise=1
meas tran tr2 when v(RAMP)=0.3 rise=1
meas tran tr3 when v(RAMP)=0.55 rise=1
meas tran tf1 when v(RAMP)=0.05 fall=1
meas tran tf2 when v(RAMP)=0.3 fall=1
meas tran tf3 when v(RAMP)=0.55 fall=1
meas tran pr1 when v(P1)=$&vmid rise=1
meas tran pr2 when v(P2)=$&vmid rise=1
meas tran pr3 when v(P3)=$&vmid rise=1
meas tran pf1 when v(P1)=$&vmid fall=1
meas tran pf2 when v(P2)=$&vmid fall=1
meas tran pf3 when v(P3)=$&vmid fall=1
meas tran icmp avg i(VCMPSUP) from=4u to=6u
let rise_worst = max(max(pr1-tr1, pr2-tr2), pr3-tr3)
let fall_worst = max(max(pf1-tf1, pf2-tf2), pf3-tf3)
let rise_best = min(min(pr1-tr1, pr2-tr2), pr3-tr3)
let pwm_rise_delay_ns = rise_worst*1e9
let pwm_fall_delay_ns = fall_worst*1e9
let pwm_rise_delay_min_ns = rise_best*1e9
let pwm_supply_ua = -icmp*1e6/3
echo "pwm_rise_delay_ns = $&pwm_rise_delay_ns"
echo "pwm_rise_delay_min_ns = $&pwm_rise_delay_min_ns"
echo "pwm_fall_delay_ns = $&pwm_fall_delay_ns"
echo "pwm_supply_ua = $&pwm_supply_ua"
.endc
.end
