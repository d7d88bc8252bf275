halfside_dc: input-referred offset of the on and off sampler and error-amplifier paths
.include ../ip/level_shift.spice
.include ../ip/sampler.spice
.include ../ip/error_amp.spice

* The windows of the half side are one-shots, so no static GP opens them. The bench
* builds the same path from the leaf blocks with the clocks and windows held high.

* supplies and bias
VDD vo_ctl 0 {vdd}
VO vo 0 {vdd}
VAC ac vo 0
IB1 vo_ctl ib_lsa 1u
IB2 vo_ctl ib_lsv 1u
IB3 vo_ctl ib_eaon 1u
IB4 vo_ctl ib_eaoff 1u
VCLK clk 0 {vdd}

* path under test
XLSA ac ac_ls ib_lsa vo_ctl 0 level_shift
XLSV vo vo_ls ib_lsv vo_ctl 0 level_shift
XSON ac_ls vo_ls clk ac_on vo_on vo_ctl 0 sampler
XSOFF ac_ls vo_ls clk ac_off vo_off vo_ctl 0 sampler
XEON ac_on vo_on clk vc_on ib_eaon vo_ctl 0 error_amp
XEOFF vo_off ac_off clk vc_off ib_eaoff vo_ctl 0 error_amp

.control
dc VAC -60m 60m 20u
let input = v(ac) - v(vo)
meas dc on_cross find input when v(vc_on)=0.6 cross=1
meas dc off_cross find input when v(vc_off)=0.6 cross=1
let offset_on = on_cross*1000
let offset_off = off_cross*1000
echo "offset_mv = $&offset_on"
echo "offset_mv = $&offset_off"
.endc
.end
