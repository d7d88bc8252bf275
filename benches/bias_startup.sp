* bias start-up as V_O ramps from 0 to vdd in 10 us
.include ../ip/bias.spice

VSUP VO_CTL 0 PWL(0 0 1u 0 11u {vdd})

* consumer diodes
.subckt load IN VSS
XM1 IN IN VSS VSS sg13_hv_nmos w=4u l=2u
.ends
VSENSE IB_EA IB_EA_LOAD 0
X1 IB_HS1 0 load
X2 IB_HS2 0 load
X3 IB_CLK 0 load
X4 IB_RAMP 0 load
X5 IB_EA_LOAD 0 load
X6 IB_PWM 0 load
X7 IB_BUF 0 load
XDUT IB_HS1 IB_HS2 IB_CLK IB_RAMP IB_EA IB_PWM IB_BUF VO_CTL 0 bias

.tran 20n 40u
.control
run
meas tran ib_final find i(VSENSE) at=39u
meas tran isupply avg i(VSUP) from=35u to=39u
let ithresh = ib_final*0.1
meas tran tstart when i(VSENSE)=$&ithresh rise=1
let bias_start_us = (tstart - 1u)*1e6
let ib_ua = ib_final*1e6
let itotal_ua = -isupply*1e6
echo "bias_start_us = $&bias_start_us"
echo "ib_ua = $&ib_ua"
echo "itotal_ua = $&itotal_ua"
.endc
.end
