* readout_buffer loop gain in unity gain behind the mux, into 10 pF and 1 Mohm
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

* control voltage held on C_C, driven here for the AC analysis
VC1SRC VC1S 0 DC {vc} AC 1
RC1 VC1S VC_ON1 1k
CC1 VC_ON1 0 1p
VC2 VC_OFF1 0 0.3
VC3 VC_ON2 0 0.6
VC4 VC_OFF2 0 0.9
RSEL0 SEL0 0 100
RSEL1 SEL1 0 100
VEN ENSRC 0 {vdd}
REN ENSRC EN 100
XMUX VC_ON1 VC_OFF1 VC_ON2 VC_OFF2 SEL0 SEL1 EN MUXOUT VO_CTL 0 readout_mux
XDUT MUXOUT EN IB_BUF READ_OUT VO_CTL 0 readout_buffer

* pad, tester and wire
CLOAD READ_OUT 0 10p
RLOAD READ_OUT 0 1Meg

* unity gain, so v(OUT)/v(IN) = T/(1+T) and T = h/(1-h)
.param vc = 0.8
.ac dec 40 100 1G
.control
run
let h = v(READ_OUT)/v(MUXOUT)
let t = h/(1-h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=last
meas ac phase_fc find tph at=fc
let pm_deg = 180 + phase_fc
let ugb_mhz = fc/1e6
echo "pm_deg = $&pm_deg"
echo "ugb_mhz = $&ugb_mhz"
.endc
.end
