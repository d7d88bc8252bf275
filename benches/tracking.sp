tracking: level_shift pair and sampler, output level and tracking lag into the hold capacitors
.include ../ip/level_shift.spice
.include ../ip/sampler.spice

* supplies and bias
VDD vo_ctl 0 {vdd}
VO vo 0 {vdd}
IB vo_ctl bias 1u
XMD bias bias 0 0 sg13_hv_nmos w=2u l=8u
VAWAKE awake 0 {vdd}
VCLK clk 0 {vdd}

* AC through 10 ohm: 200 mV/ns through VO like a turn-on, then 15 mV/ns down like a released node
VAC acs vo pwl(0 -1.8 5n -1.8 14n 0 15.5n 0.3 40n 0.3 41n 0.2 61n -0.1 80n -0.1)
RAC acs ac 10

* matched shifters into one sampler, tracking
XLSA ac ac_ls bias awake vo_ctl 0 level_shift
XLSV vo vo_ls bias awake vo_ctl 0 level_shift
XS ac_ls vo_ls clk ac_hold vo_hold vo_ctl 0 sampler

.tran 10p 80n
.meas tran level_v find v(vo_hold) at=4n
.meas tran t_ac_rise when v(ac)=v(vo) rise=1
.meas tran t_hold_rise when v(ac_hold)=v(vo_hold) rise=1
.meas tran t_ac_fall when v(ac)=v(vo) fall=1
.meas tran t_hold_fall when v(ac_hold)=v(vo_hold) fall=1
.meas tran lag_on_ns param='(t_hold_rise-t_ac_rise)*1e9'
.meas tran lag_off_ns param='(t_hold_fall-t_ac_fall)*1e9'
.meas tran i_ctl avg i(VDD) from=25n to=38n
.meas tran i_vo avg i(VO) from=25n to=38n
.meas tran shifter_ua param='-(i_ctl+i_vo)*1e6/2'
.end
