* ramp span, floor and clamp, loaded by pwm_comparator
.include ../ip/bias.spice
.include ../ip/ramp.spice
.include ../ip/pwm_comparator.spice

VSUP VO_CTL 0 {vdd}
VRAMPSUP VO_RAMP 0 {vdd}
XBIAS HS1 HS2 CLK IB_RAMP IB_EA IB_PWM BUF VO_CTL 0 bias
RHS1 HS1 0 1
RHS2 HS2 0 1
RCLK CLK 0 1
REA IB_EA 0 1
RBUF BUF 0 1

* one carrier cycle of reset every 16, then the reset is lost after 12 us
VRST RSTSRC 0 PULSE(0 {vdd} 2360n 0.5n 0.5n 147n 2360n 5)
RRST RSTSRC RST 100
XDUT IB_RAMP RST RAMP VO_RAMP 0 ramp

* next stage
VEA EASRC 0 0.3
REA2 EASRC EA 1k
XCMP EA RAMP P IB_PWM VO_CTL 0 pwm_comparator

.tran 2n 40u
.control
run
meas tran span_v find v(RAMP) at=7.075u
meas tran floor_v find v(RAMP) at=4.866u
meas tran mid_v find v(RAMP) at=5.9705u
meas tran clamp_v find v(RAMP) at=39u
meas tran clamp_early_v find v(RAMP) at=20u
meas tran iramp avg i(VRAMPSUP) from=4.8u to=7u
let span = span_v - floor_v
let ramp_span_v = span
let ramp_floor_v = floor_v
let ramp_linearity_pct = 100*((mid_v - floor_v)/(span/2) - 1)
let ramp_clamp_v = clamp_v
let ramp_supply_ua = -iramp*1e6
echo "ramp_span_v = $&ramp_span_v"
echo "ramp_floor_v = $&ramp_floor_v"
echo "ramp_linearity_pct = $&ramp_linearity_pct"
echo "ramp_clamp_v = $&ramp_clamp_v"
echo "ramp_supply_ua = $&ramp_supply_ua"
.endc
.end
