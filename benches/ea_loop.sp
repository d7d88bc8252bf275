* pwm_ea loop gain in its own network, loaded by pwm_comparator
.include ../ip/bias.spice
.include ../ip/pwm_ea.spice
.include ../ip/pwm_comparator.spice

VSUP VO_CTL 0 {vdd}
XBIAS HS1 HS2 CLK RMP IB_EA IB_PWM BUF VO_CTL 0 bias
RHS1 HS1 0 1
RHS2 HS2 0 1
RCLK CLK 0 1
RRMP RMP 0 1
RBUF BUF 0 1

* reference from the host through 1 kohm, AC injected here
VREFSRC VREFS 0 DC 1.2 AC 1
RREF VREFS VREF 1k

* V_O servo
* The type-II network has no DC path, so the bench sets V_O at DC to hold EA at 0.3 V.
* The very slow filter leaves V_O an AC ground at every analysed frequency.
ESERVO VOX 0 VOSET 0 1
VOAC VO VOX DC 0 AC 0
RFILT EA EAF 1G
CFILT EAF 0 1
BSET VOSET 0 V = 1.8 + 2*(v(EAF) - 0.3)
.nodeset v(EAF)=0.3 v(EA)=0.3

RHOLD HOLD 0 100
XDUT VO VREF EA IB_EA HOLD VO_CTL 0 pwm_ea

* next stage
VRMP RMPSRC 0 0.25
RRMPIN RMPSRC RAMP 1k
XCMP EA RAMP P IB_PWM VO_CTL 0 pwm_comparator

* loop gain from the reference step response of the closed loop
* With VO grounded for AC, v(DIV)/v(VREF) = T/(1+T) exactly, so T = h/(1-h).
.ac dec 40 10 100Meg
.control
run
let h = v(xdut.DIV)/v(VREF)
let t = h/(1-h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=last
meas ac phase_fc find tph at=fc
meas ac t_1k find tdb at=1k
meas ac t_20k find tdb at=20k
let pm = 180 + phase_fc
let pm_deg = pm
let fc_mhz = fc/1e6
echo "pm_deg = $&pm_deg"
echo "ugb_mhz = $&fc_mhz"
* compensator gain from V_O
alter VREFSRC ac = 0
alter VOAC ac = 1
run
let gc = db(v(EA)/v(VO))
meas ac comp_gain_4k_db find gc at=4k
meas ac comp_gain_20k_db find gc at=20k
meas ac comp_gain_100k_db find gc at=100k
op
print v(EA) v(VO) v(xdut.DIV) v(xdut.V1) v(xdut.V2) v(xdut.VS)
.endc
.end
