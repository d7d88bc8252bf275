* readout_buffer DC error across its input range, through the mux into 1 Mohm
.include ../ip/bias.spice
.include ../ip/readout_mux.spice
.include ../ip/readout_buffer.spice

VSUP VO_CTL 0 {vdd}
VBUFSUP VO_BUF 0 {vdd}
XBIAS HS1 HS2 CLK RMP EA PWM IB_BUF VO_CTL 0 bias
RHS1 HS1 0 1
RHS2 HS2 0 1
RCLK CLK 0 1
RRMP RMP 0 1
REA EA 0 1
RPWM PWM 0 1

* full-range steps for the transient, 1.1 V up at 1 us and down at 3.5 us
VC1 VC_ON1 0 DC 0.6 PWL(0 0.1 1u 0.1 1.001u 1.2 3.5u 1.2 3.501u 0.1 6u 0.1 6.001u 0.6)
VC2 VC_OFF1 0 0.3
VC3 VC_ON2 0 0.6
VC4 VC_OFF2 0 0.9
RSEL0 SEL0 0 100
RSEL1 SEL1 0 100

* EN stays high for the sweep, then falls at 10 us in the transient
VEN ENSRC 0 PWL(0 {vdd} 10u {vdd} 10.001u 0)
REN ENSRC EN 100
XMUX VC_ON1 VC_OFF1 VC_ON2 VC_OFF2 SEL0 SEL1 EN MUXOUT VO_BUF 0 readout_mux
XDUT MUXOUT EN IB_BUF READ_OUT VO_BUF 0 readout_buffer
CLOAD READ_OUT 0 10p
RLOAD READ_OUT 0 1Meg

.dc VC1 0.1 1.2 0.01
.control
run
let err = (v(READ_OUT) - v(VC_ON1))*1000
let aerr = abs(err)
meas dc buffer_error_mv max aerr
meas dc err_low_mv find err at=0.1
meas dc err_mid_mv find err at=0.65
meas dc err_high_mv find err at=1.2

* settling 1.5 us after each step, then supply current on and off
tran 10n 16u
meas tran settle_up find v(READ_OUT) at=2.5u
meas tran settle_down find v(READ_OUT) at=5u
meas tran supply_on avg i(VBUFSUP) from=8u to=10u
meas tran supply_off avg i(VBUFSUP) from=14u to=16u
meas tran out_off_v find v(READ_OUT) at=16u
let settle_mv = max(abs(settle_up - 1.2), abs(settle_down - 0.1))*1000
let on_ua = -supply_on*1e6
let off_ua = -supply_off*1e6
echo "buffer_settle_mv = $&settle_mv"
echo "buffer_on_ua = $&on_ua"
echo "buffer_off_ua = $&off_ua"
.endc
.end
