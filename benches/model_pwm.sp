model_pwm: ramp pedestal, slope and clamp, and the PWM comparator's delay on that ramp
.include ../ip/bias.spice
.include ../ip/ramp.spice
.include ../ip/pwm_comparator.spice

.param f0=6.78e6
VSUP VO_CTL 0 {vdd}
XBIAS HS1 HS2 CLK IB_RAMP IB_EA IB_PWM BUF VO_CTL 0 bias
RHS1 HS1 0 1
RHS2 HS2 0 1
RCLK CLK 0 1
REA IB_EA 0 1
RBUF BUF 0 1

* RAMP_RST for one carrier cycle in sixteen, three periods, then lost
VRST RSTSRC 0 PULSE(0 {vdd} {16/f0} 0.5n 0.5n {1/f0} {16/f0} 3)
RRST RSTSRC RST 1k
XRAMP IB_RAMP RST RAMP VO_CTL 0 ramp

* comparator against a steady EA
VEA EASRC 0 0.3
REASRC EASRC EA 1k
XCMP EA RAMP P IB_PWM VO_CTL 0 pwm_comparator
CP P 0 15f

.csparam f0={f0}
.tran 1n 12u 0 2n
.control
run
let period = 16/f0
let cycle = 1/f0
let released = 3*period + cycle
let early = released + 2*cycle
let late = released + 8*cycle
let before = 4*period - 10n
meas tran pedestal_v find v(RAMP) at=$&released
meas tran ramp_early_v find v(RAMP) at=$&early
meas tran ramp_late_v find v(RAMP) at=$&late
meas tran ramp_clamp_v find v(RAMP) at=11.9u
meas tran cross_up when v(RAMP)=v(EA) rise=3
let half = v(VO_CTL)[0]/2
meas tran p_up when v(P)=$&half rise=3
let ramp_slope_v_per_s = (ramp_late_v - ramp_early_v)/(6*cycle)
let pwm_delay_s = p_up - cross_up
print ramp_slope_v_per_s pwm_delay_s
rusage all
.endc
.end
