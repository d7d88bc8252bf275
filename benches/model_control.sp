model_control: control current from V_O with the half sides awake and asleep
.include ../ip/halfside.spice

.param f0=6.78e6 cycle={1/f0}

* PWM loop, clock and start-up blocks on their own supply
VREST vo_rest 0 {vdd}
XBIAS IB_AWAKE IB_ASLEEP IB_CLK IB_RAMP IB_EA IB_PWM IB_BUF vo_rest 0 bias
RBUF IB_BUF 0 1
VRST RSTSRC 0 PULSE(0 {vdd} {16*cycle} 0.5n 0.5n {cycle} {16*cycle})
RRST RSTSRC RST 1k
XRAMP IB_RAMP RST RAMP vo_rest 0 ramp
VREFSRC VREFS 0 1.2
RREF VREFS VREF 1k
RHOLD HOLD 0 100
XEA vo_rest VREF EA IB_EA HOLD vo_rest 0 pwm_ea
XPWM EA RAMP P IB_PWM vo_rest 0 pwm_comparator
CP P 0 15f
XCLOCK AC1 AC2 IB_CLK CLK1 vo_rest 0 clock_comparator
CCLK CLK1 0 20f
XSTART STU VO_LOW vo_rest 0 startup

* AC nodes as the bridge makes them in 1X, 10 ns edges, 30 mV above V_O while MP conducts
VAC1 AC1 0 PULSE(0 {vdd+0.03} 10n 10n 10n {cycle/2-20n} {cycle})
VAC2 AC2 0 PULSE(0 {vdd+0.03} {10n+cycle/2} 10n 10n {cycle/2-20n} {cycle})

* half side awake, GP low while AC is above V_O
VAWAKE vo_awake 0 {vdd}
VGP GP_SRC 0 PULSE({vdd} 0 20n 1.5n 1.5n {cycle/2-30n} {cycle})
RGP GP_SRC GP 50
CGP GP 0 1p
VEN_AWAKE EN_AWAKE 0 {vdd}
VFREEZE FREEZE 0 0
XAWAKE AC1 vo_awake GP EN_AWAKE EN_AWAKE FREEZE OUT_AWAKE VC_ON_AWAKE VC_OFF_AWAKE IB_AWAKE vo_awake 0 halfside
COUT_AWAKE OUT_AWAKE 0 100f

* half side asleep, as in 0X: shunt closed, comparators disabled
VASLEEP vo_asleep 0 {vdd}
VEN_ASLEEP EN_ASLEEP 0 0
VAC_ASLEEP AC_ASLEEP 0 0
XASLEEP AC_ASLEEP vo_asleep vo_asleep EN_ASLEEP EN_ASLEEP FREEZE OUT_ASLEEP VC_ON_ASLEEP VC_OFF_ASLEEP IB_ASLEEP vo_asleep 0 halfside
COUT_ASLEEP OUT_ASLEEP 0 100f

* Hold and control capacitors float while their switches are open, so every node gets 100 Gohm.
.option rshunt=1e11 klu

* Mean currents only, so a looser tolerance than the block benches.
.option reltol=1e-3
.ic v(VC_ON_AWAKE)=0.8 v(VC_OFF_AWAKE)=0.8 v(VC_ON_ASLEEP)=0.8 v(VC_OFF_ASLEEP)=0.8
.nodeset v(xawake.xeon.vbnc)=1.35 v(xawake.xeon.vbpc)=0.55 v(xawake.xeoff.vbnc)=1.35 v(xawake.xeoff.vbpc)=0.55
.nodeset v(xasleep.xeon.vbnc)=1.35 v(xasleep.xeon.vbpc)=0.55 v(xasleep.xeoff.vbnc)=1.35 v(xasleep.xeoff.vbpc)=0.55

.csparam start={cycle} stop={4*cycle}
.tran 0.5n {4*cycle} 0 0.5n
.control
run
meas tran rest avg i(VREST) from=$&start to=$&stop
meas tran awake avg i(VAWAKE) from=$&start to=$&stop
meas tran asleep avg i(VASLEEP) from=$&start to=$&stop
let control_awake_a = -(rest + 2*awake)
let control_asleep_a = -(rest + 2*asleep)
print control_awake_a control_asleep_a
rusage all
.endc
.end
