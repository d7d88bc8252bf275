model_ea: gain, zero and pole of pwm_ea in its network, its set point and its clamps
.include ../ip/bias.spice
.include ../ip/pwm_ea.spice
.include ../ip/pwm_comparator.spice

VSUP VO_CTL 0 {vdd}
XBIAS HS1 HS2 CLK RMP IB_EA IB_PWM BUF VO_CTL 0 bias
RRMP RMP 0 1
RBUF BUF 0 1
RHOLD HOLD 0 100
VREFSRC VREFS 0 1.2
RREF VREFS VREF 1k

* V_O servo
* The type-II network has no DC path, so the bench sets V_O at DC to hold EA at 0.3 V, and the
* V_O found is the loop's set point. The very slow filter leaves V_O driven only by VOAC at every
* analysed frequency.
ESERVO VOX 0 VOSET 0 1
VOAC VO VOX DC 0 AC 1
RFILT EA EAF 1G
CFILT EAF 0 1
BSET VOSET 0 V = 1.8 + 2*(v(EAF) - 0.3)
.nodeset v(EAF)=0.3 v(EA)=0.3
XDUT VO VREF EA IB_EA HOLD VO_CTL 0 pwm_ea

* next stage
VRMP RMPSRC 0 0.25
RRMPIN RMPSRC RAMP 1k
XCMP EA RAMP P IB_PWM VO_CTL 0 pwm_comparator

* clamps: at DC the network is open, so V_O off its set point drives EA to a rail
VLOW VO_LOW 0 1.7
VHIGH VO_HIGH 0 1.9
XTOP VO_LOW VREF EA_TOP HS1 HOLD VO_CTL 0 pwm_ea
XFLOOR VO_HIGH VREF EA_FLOOR HS2 HOLD VO_CTL 0 pwm_ea

.ac dec 20 100 1Meg
.control
op
let vo_set_v = v(VO)
let ea_top_v = v(EA_TOP)
let ea_floor_v = v(EA_FLOOR)
print vo_set_v ea_top_v ea_floor_v
run
let gain = v(EA)/v(VO)
let gain_re = real(gain)
let gain_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata model_ea.txt gain_re gain_im
.endc
.end
