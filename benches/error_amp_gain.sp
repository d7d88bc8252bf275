error_amp_gain: open-window DC gain, output step per window at full error, supply current
.include ../ip/error_amp.spice

* supplies and bias
VDD vo_ctl 0 {vdd}
IB vo_ctl ib 1u
VAWAKE awake 0 {vdd}
VINN inn 0 0.5
VDIFF inp inn 0

* window held open for the DC sweep
VWIN win 0 {vdd}

XEA inp inn win awake vc ib vo_ctl 0 error_amp

.control
* DC gain at VC = 0.9 V, the middle of the output range
dc VDIFF -3m 3m 10u
let vin = v(inp) - v(inn)
meas dc vin_low find vin when v(vc)=0.8
meas dc vin_high find vin when v(vc)=1.0
let gain = 0.2/(vin_high - vin_low)
let gain_db = 20*log10(gain)
meas dc vin_mid find vin when v(vc)=0.9
let systematic = 1000*vin_mid
echo "gain_db = $&gain_db"
echo "systematic_offset_mv = $&systematic"
let supply = -1e6*i(VDD)
meas dc iq find supply at=0
echo "iq_ua = $&iq"
let rail = v(vo_ctl)[0]
set vmax = $&rail

* one 40 ns window at 100 mV of error, from VC = 0.8 V
alter VDIFF dc=0.1
alter @VWIN[pulse] = [ 0 $vmax 10n 0.3n 0.3n 40n 200n ]
.endc
.ic v(vc)=0.8
.option rshunt=1e11
.control
tran 0.1n 80n 0 0.5n
meas tran vc_start find v(vc) at=9n
meas tran vc_end find v(vc) at=70n
let step_mv = 1000*(vc_end - vc_start)
echo "step_per_window_mv = $&step_mv"
.endc
.end
