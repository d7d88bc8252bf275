clock_comparator offset, hysteresis and delay
.include ../ip/clock_comparator.spice

.param tc=147.5n
.param freq={1/tc}

VCTL vctl 0 {vdd}

* bias current from a PMOS mirror stand-in with finite output resistance
IBIAS vctl ib_node 1u
RBIAS vctl ib_node 10meg

* input pair
* Segment A (0 to 20 us): 6 mV differential triangle at 0 V common mode, slow enough that
* the trip points show offset and hysteresis rather than delay.
* Segment B (20 to 22 us): 9 mV peak differential sine at 0 V common mode.
* Segment C (22 to 23.5 us): 1X swing, each node a 2.1 V half sine on a -0.1 V floor.
BIN1 in1 0 v={time < 20u ? 0.5*pwl_tri(time) : (time < 22u ? 0.0045*sin(6.2832*freq*(time-20u)) : max(2.1*sin(6.2832*freq*(time-22u)),-0.1))}
BIN2 in2 0 v={time < 20u ? -0.5*pwl_tri(time) : (time < 22u ? -0.0045*sin(6.2832*freq*(time-20u)) : max(-2.1*sin(6.2832*freq*(time-22u)),-0.1))}
.func pwl_tri(t) {t < 10u ? -0.006 + 0.012*t/10u : 0.006 - 0.012*(t-10u)/10u}
RIN1 in1 ac1 1
RIN2 in2 ac2 1

XDUT ac1 ac2 ib_node clk1 vctl 0 clock_comparator
CLOAD clk1 0 30f

BDIFF diff 0 v=v(ac1)-v(ac2)

.tran 0.2n 23.5u

* trip points on the slow triangle
.meas tran vtrip_rise_mv find par('v(diff)*1e3') when v(clk1)={0.5*vdd} rise=1 from=0.5u to=10u
.meas tran vtrip_fall_mv find par('v(diff)*1e3') when v(clk1)={0.5*vdd} fall=1 from=10u to=20u
.meas tran offset_mv param='(vtrip_rise_mv+vtrip_fall_mv)/2'
.meas tran hysteresis_mv param='vtrip_rise_mv-vtrip_fall_mv'

* delay on the 9 mV sine, zero crossing to CLK1 at half supply, after one settling cycle
.meas tran delay_small_rise_ns trig v(diff) val=0 rise=1 td=20.14u targ v(clk1) val={0.5*vdd} rise=1 td=20.14u
.meas tran delay_small_fall_ns trig v(diff) val=0 fall=1 td=20.14u targ v(clk1) val={0.5*vdd} fall=1 td=20.14u

* delay on the full 1X swing
.meas tran delay_full_rise_ns trig v(diff) val=0 rise=1 td=22.14u targ v(clk1) val={0.5*vdd} rise=1 td=22.14u
.meas tran delay_full_fall_ns trig v(diff) val=0 fall=1 td=22.14u targ v(clk1) val={0.5*vdd} fall=1 td=22.14u

.meas tran iclk_ua avg par('-i(VCTL)*1e6') from=20.3u to=21.9u
.end
