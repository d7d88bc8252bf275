gate_driver edges into the MP gate
.include ../ip/gate_driver.spice
.include ../ip/power_stage.spice

* supplies
VDRV vdrv 0 {vdd}
VVO vo 0 {vdd}

* comparator output stand-in, one carrier cycle of conduction then STU low
VIN in_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 40n 147.5n)
RIN in_src in 100
VSTU stu_src 0 pwl(0 {vdd} 220n {vdd} 221n 0)
RSTU stu_src stu 100

XDRV in stu gp vdrv 0 gate_driver

* MP1 near its turn-on point, AC1 held at VO, other gates off
XPWR ac1 0 vo gp vo 0 0 power_stage
RAC ac1 vo 10

.tran 10p 450n
.meas tran gp_fall_ns trig v(gp) val={0.9*vdd} fall=1 targ v(gp) val={0.1*vdd} fall=1
.meas tran gp_rise_ns trig v(gp) val={0.1*vdd} rise=1 targ v(gp) val={0.9*vdd} rise=1
.meas tran delay_on_ns trig v(in) val={0.5*vdd} rise=1 targ v(gp) val={0.5*vdd} fall=1
.meas tran delay_off_ns trig v(in) val={0.5*vdd} fall=1 targ v(gp) val={0.5*vdd} rise=1
.meas tran qcycle_pc integ i(VDRV) from=0 to=147.5n
.meas tran gp_stu_low_v min v(gp) from=240n to=450n
.meas tran idrv_ma avg par('-i(VDRV)*1e3') from=0 to=147.5n
.end
