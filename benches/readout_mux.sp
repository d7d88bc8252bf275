* readout_mux and readout_buffer stepping through four held control voltages
.include ../ip/bias.spice
.include ../ip/readout_mux.spice
.include ../ip/readout_buffer.spice

VSUP VO_CTL 0 {vdd}
XBIAS HS1 HS2 CLK RMP EA PWM IB_BUF VO_CTL 0 bias
RHS1 HS1 0 1
RHS2 HS2 0 1
RCLK CLK 0 1
RRMP RMP 0 1
REA EA 0 1
RPWM PWM 0 1

* control capacitors, the same cap_cmim as in error_amp
XCC1 VC_ON1 0 cap_cmim w=25.8u l=25.8u
XCC2 VC_OFF1 0 cap_cmim w=25.8u l=25.8u
XCC3 VC_ON2 0 cap_cmim w=25.8u l=25.8u
XCC4 VC_OFF2 0 cap_cmim w=25.8u l=25.8u

* held levels
* 100 Mohm sets each start and leaves a kick in place for the whole run (100 us).
.param h1=0.9 h2=0.2 h3=1.15 h4=0.4
VH1 H1 0 {h1}
VH2 H2 0 {h2}
VH3 H3 0 {h3}
VH4 H4 0 {h4}
RH1 H1 VC_ON1 100Meg
RH2 H2 VC_OFF1 100Meg
RH3 H3 VC_ON2 100Meg
RH4 H4 VC_OFF2 100Meg

* mode controller through level_up
* EN (READ_EN) rises at 0.5 us with SEL = 00, then SEL steps every 2.36 us.
VEN ENSRC 0 PWL(0 0 0.5u 0 0.5005u {vdd})
VS0 S0SRC 0 PWL(0 0 2.86u 0 2.8605u {vdd} 5.22u {vdd} 5.2205u 0 7.58u 0 7.5805u {vdd})
VS1 S1SRC 0 PWL(0 0 5.22u 0 5.2205u {vdd})
REN ENSRC EN 100
RS0 S0SRC SEL0 100
RS1 S1SRC SEL1 100

XMUX VC_ON1 VC_OFF1 VC_ON2 VC_OFF2 SEL0 SEL1 EN MUXOUT VO_CTL 0 readout_mux
XDUT MUXOUT EN IB_BUF READ_OUT VO_CTL 0 readout_buffer
CLOAD READ_OUT 0 10p
RLOAD READ_OUT 0 1Meg
.ic v(MUXOUT)=0 v(READ_OUT)=0

.tran 0.2n 9.7u
.save v(H1) v(H2) v(H3) v(H4) v(VO_CTL) v(EN) v(SEL0) v(SEL1) v(VC_ON1) v(VC_OFF1) v(VC_ON2) v(VC_OFF2) v(READ_OUT) v(MUXOUT)
+ v(xmux.gate1) v(xmux.gate2) v(xmux.gate3) v(xmux.gate4)
+ v(xmux.gate1_b) v(xmux.gate2_b) v(xmux.gate3_b) v(xmux.gate4_b)
.control
run
let h1 = v(H1)[0]
let h2 = v(H2)[0]
let h3 = v(H3)[0]
let h4 = v(H4)[0]
let vlow = 0.4
let vhigh = v(VO_CTL)[0] - 0.4

* break before make
* A gate counts as open once its NMOS gate is below 0.4 V and its PMOS gate is
* within 0.4 V of the supply, and as closing once either passes those levels.
meas tran n1_off when v(xmux.gate1)=$&vlow fall=1
meas tran p1_off when v(xmux.gate1_b)=$&vhigh rise=1
meas tran n2_on when v(xmux.gate2)=$&vlow rise=1
meas tran p2_on when v(xmux.gate2_b)=$&vhigh fall=1
meas tran n2_off when v(xmux.gate2)=$&vlow fall=1
meas tran p2_off when v(xmux.gate2_b)=$&vhigh rise=1
meas tran n3_on when v(xmux.gate3)=$&vlow rise=1
meas tran p3_on when v(xmux.gate3_b)=$&vhigh fall=1
meas tran n3_off when v(xmux.gate3)=$&vlow fall=1
meas tran p3_off when v(xmux.gate3_b)=$&vhigh rise=1
meas tran n4_on when v(xmux.gate4)=$&vlow rise=1
meas tran p4_on when v(xmux.gate4_b)=$&vhigh fall=1
let b2 = min(n2_on, p2_on) - max(n1_off, p1_off)
let b3 = min(n3_on, p3_on) - max(n2_off, p2_off)
let b4 = min(n4_on, p4_on) - max(n3_off, p3_off)
let break_ns = min(min(b2, b3), b4)*1e9
echo "break_ns = $&break_ns"

* kick, held level against the level late in the run
meas tran c1 find v(VC_ON1) at=9.6u
meas tran c2 find v(VC_OFF1) at=9.6u
meas tran c3 find v(VC_ON2) at=9.6u
meas tran c4 find v(VC_OFF2) at=9.6u
let k1 = (c1 - h1)*1000
let k2 = (c2 - h2)*1000
let k3 = (c3 - h3)*1000
let k4 = (c4 - h4)*1000
let kick_mv = max(max(abs(k1), abs(k2)), max(abs(k3), abs(k4)))
echo "kick_mv = $&kick_mv"

* readout 1.5 us and 2 us after each step, against the held level
meas tran a1 find v(READ_OUT) at=2.0u
meas tran a2 find v(READ_OUT) at=4.36u
meas tran a3 find v(READ_OUT) at=6.72u
meas tran a4 find v(READ_OUT) at=9.08u
meas tran r1 find v(READ_OUT) at=2.5u
meas tran r2 find v(READ_OUT) at=4.86u
meas tran r3 find v(READ_OUT) at=7.22u
meas tran r4 find v(READ_OUT) at=9.58u
let e1 = (r1 - h1)*1000
let e2 = (r2 - h2)*1000
let e3 = (r3 - h3)*1000
let e4 = (r4 - h4)*1000
echo "read1_error_mv = $&e1"
echo "read2_error_mv = $&e2"
echo "read3_error_mv = $&e3"
echo "read4_error_mv = $&e4"
let readout_error_1us5_mv = max(max(abs(a1 - h1), abs(a2 - h2)), max(abs(a3 - h3), abs(a4 - h4)))*1000
let readout_error_mv = max(max(abs(e1), abs(e2)), max(abs(e3), abs(e4)))
echo "readout_error_1us5_mv = $&readout_error_1us5_mv"
echo "readout_error_mv = $&readout_error_mv"
.endc
.end
