* Start state of every whole-circuit bench

* hold and control capacitors empty
* The on-samplers are left out. With GP high they track from the start, so a 0 V start
* on their hold capacitors pulled both shifter outputs of a side to ground through the
* switch, and the operating point failed.
.ic v(xdut.vc_on1)=0 v(xdut.vc_off1)=0 v(xdut.vc_on2)=0 v(xdut.vc_off2)=0
.ic v(xdut.xside1.ac_off)=0 v(xdut.xside1.vo_off)=0
.ic v(xdut.xside2.ac_off)=0 v(xdut.xside2.vo_off)=0

* shunt latch clear, ramp capacitor empty
* RAMP_RST, held high through the controller's reset, puts the ramp on its pedestal within the
* first cycle. Starting it there instead left it a few mV from EA at 500 ohm, and the PWM
* comparator's balanced state stopped the operating point.
.ic v(xdut.xzvs.q)=0 v(xdut.xzvs.q_b)=1.8 v(xdut.ramp)=0

* type-II network at the duty of the load
* The 1X share is D0 = 1.8 V / (rload x i1x), with i1x = 50 mA the design's nominal mean 1X
* current into V_O at typical drive. It maps onto EA through the nominal ramp, 1 uA into 4.1 pF
* for 15 carrier cycles above an 80 mV pedestal. The same formula holds at every corner, and the
* loop closes the rest.
.param i1x=50m ramp_base=0.08 ramp_span={1u/4.1p*15/f0}
.param duty_start={min(1.8/(rload*i1x), 1)}
.param ea_start={ramp_base + duty_start*ramp_span}
.ic v(xdut.xerror.nc1)={ea_start} v(xdut.xerror.fb)={ea_start} v(xdut.xerror.v2)={ea_start+0.62}

* logic state after the shunt latch's clear
* With Q low, GS is low, so AWAKE and EN are high, and AC far below VO keeps both comparator
* outputs low and MP off. WAKE is low at the operating point, before the controller's first
* output. Without these guesses the solver wandered through the half sides' sleep states and gmin
* stepping failed.
.nodeset v(xdut.gs)=0 v(xdut.awake)=1.8 v(xdut.en)=1.8 v(xdut.wake)=0
.nodeset v(xdut.out1)=0 v(xdut.out2)=0 v(xdut.gp1)=1.8 v(xdut.gp2)=1.8

* operating-point guess for the floating tank
* At DC the tank is a short across AC1 and AC2 whose common mode only microamps of leakage into
* the 1 Mohm bleeders set, and gmin stepping failed there. The guess helps the solver and fixes
* nothing.
.nodeset v(ac1)=0.38 v(ac2)=0.38 v(tank1)=0.38 v(tank2)=0.38 v(rx2)=0.38

* cascode bias lines of the error amplifiers
* Each is a weak diode chain with a second, bistable solution near a rail, and gmin stepping
* finds that one unless it starts near the working point.
.nodeset v(xdut.xside1.xeon.vbnc)=1.35 v(xdut.xside1.xeon.vbpc)=0.55
.nodeset v(xdut.xside1.xeoff.vbnc)=1.35 v(xdut.xside1.xeoff.vbpc)=0.55
.nodeset v(xdut.xside2.xeon.vbnc)=1.35 v(xdut.xside2.xeon.vbpc)=0.55
.nodeset v(xdut.xside2.xeoff.vbnc)=1.35 v(xdut.xside2.xeoff.vbpc)=0.55
