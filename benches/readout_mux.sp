* readout_mux stepping through four held voltages into readout_buffer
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

* control capacitors with their held voltages
CC1 VC_ON1 0 1p
CC2 VC_OFF1 0 1p
CC3 VC_ON2 0 1p
CC4 VC_OFF2 0 1p
* 100 Mohm to each held level sets the start. The 100 us time constant leaves
* the kick nearly in place over a step, and a larger value stops the operating point converging.
VH1 H1 0 0.9
VH2 H2 0 0.2
VH3 H3 0 1.15
VH4 H4 0 0.4
RH1 H1 VC_ON1 100Meg
RH2 H2 VC_OFF1 100Meg
RH3 H3 VC_ON2 100Meg
RH4 H4 VC_OFF2 100Meg
.nodeset v(VC_ON1)=0.9 v(VC_OFF1)=0.2 v(VC_ON2)=1.15 v(VC_OFF2)=0.4 v(MUXOUT)=0.9 v(READ_OUT)=0.9

* select steps every 2.36 us, from level_up outputs
VS0 S0SRC 0 PWL(0 0 1u 0 1.0005u {vdd} 3.36u {vdd} 3.3605u 0 5.72u 0 5.7205u {vdd})
VS1 S1SRC 0 PWL(0 0 3.36u 0 3.3605u {vdd})
RS0 S0SRC SEL0 100
RS1 S1SRC SEL1 100
VEN ENSRC 0 {vdd}
REN ENSRC EN 100
XMUX VC_ON1 VC_OFF1 VC_ON2 VC_OFF2 SEL0 SEL1 EN MUXOUT VO_CTL 0 readout_mux
XDUT MUXOUT EN IB_BUF READ_OUT VO_CTL 0 readout_buffer
CLOAD READ_OUT 0 10p
RLOAD READ_OUT 0 1Meg

.tran 0.2n 8.2u
.control
run
let vh = v(VO_CTL)[0]/2

* break before make at each step
meas tran off1 when v(xmux.GATE1)=$&vh fall=1
meas tran on2 when v(xmux.GATE2)=$&vh rise=1
meas tran off2 when v(xmux.GATE2)=$&vh fall=1
meas tran on3 when v(xmux.GATE3)=$&vh rise=1
meas tran off3 when v(xmux.GATE3)=$&vh fall=1
meas tran on4 when v(xmux.GATE4)=$&vh rise=1
let break_ns = min(min(on2-off1, on3-off2), on4-off3)*1e9
echo "break_ns = $&break_ns"

* kick on each capacitor, held value less the value long after
meas tran c1_end find v(VC_ON1) at=8u
meas tran c2_end find v(VC_OFF1) at=8u
meas tran c3_end find v(VC_ON2) at=8u
meas tran c4_end find v(VC_OFF2) at=8u
meas tran c1_start find v(VC_ON1) at=0.9u
let k1 = abs(c1_end - c1_start)
let k2 = abs(c2_end - 0.2)
let k3 = abs(c3_end - 1.15)
let k4 = abs(c4_end - 0.4)
let kick_mv = max(max(k1, k2), max(k3, k4))*1000
echo "kick_mv = $&kick_mv"

* readout 1.5 us and 2 us after each step, against the held voltage
meas tran r2a find v(READ_OUT) at=2.5u
meas tran r3a find v(READ_OUT) at=4.86u
meas tran r4a find v(READ_OUT) at=7.22u
meas tran r2b find v(READ_OUT) at=3u
meas tran r3b find v(READ_OUT) at=5.36u
meas tran r4b find v(READ_OUT) at=7.72u
let e15 = max(max(abs(r2a-0.2), abs(r3a-1.15)), abs(r4a-0.4))*1000
let e20 = max(max(abs(r2b-0.2), abs(r3b-1.15)), abs(r4b-0.4))*1000
let readout_error_1us5_mv = e15
let readout_error_2us_mv = e20
echo "readout_error_1us5_mv = $&readout_error_1us5_mv"
echo "readout_error_2us_mv = $&readout_error_2us_mv"
.endc
.end
