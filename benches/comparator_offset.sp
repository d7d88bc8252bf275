comparator_offset: on- and off-offset against VC_ON and VC_OFF, coarse ratio, delays
.include ../ip/comparator.spice

* supplies and controls
VDD vo_ctl 0 {vdd}
VO vo 0 {vdd}
VAC acs vo 0
RAC acs ac 10
IB vo_ctl ib 1u
VCON con 0 0
VCOFF coff 0 0
VSON son 0 {vdd}
VSOFF soff 0 0
VEN en 0 {vdd}
VAWAKE awake 0 {vdd}

* device under test, loaded by a gate driver input
XCMP ac vo con coff son soff en awake ib out vo_ctl 0 comparator
COUT out 0 50f

.control
op
let supply = v(vo)
let mid = supply/2
set vmax = $&supply
set half = $&mid

* Every trip is read on a slow ramp of AC in a transient. ARM is held on its gate
* charge and set only when AC falls low, so a DC sweep would leave it undefined.

* on-offset law, fine device alone (coarse held off at VC_OFF = vdd)
* AC starts low, which arms the comparator, and rises at 0.25 mV/ns.
alter vcoff $vmax
alter VAC pwl = [ 0 -1.2 5.2u 0.1 ]
alter vcon 0
tran 2n 5.2u 0 2n
meas tran trip find v(acs) when v(out)=$half rise=1
let result = -1000*(trip - $vmax)
set on_offset_0v0_mv = $&result
alter vcon 0.3
tran 2n 5.2u 0 2n
meas tran trip find v(acs) when v(out)=$half rise=1
let result = -1000*(trip - $vmax)
set on_offset_0v3_mv = $&result
alter vcon 0.6
tran 2n 5.2u 0 2n
meas tran trip find v(acs) when v(out)=$half rise=1
let result = -1000*(trip - $vmax)
set on_offset_0v6_mv = $&result
alter vcon 0.9
tran 2n 5.2u 0 2n
meas tran trip find v(acs) when v(out)=$half rise=1
let result = -1000*(trip - $vmax)
set on_offset_0v9_mv = $&result
alter vcon 1.2
tran 2n 5.2u 0 2n
meas tran trip find v(acs) when v(out)=$half rise=1
let result = -1000*(trip - $vmax)
set on_offset_1v2_mv = $&result
alter vcon $vmax
tran 2n 5.2u 0 2n
meas tran trip find v(acs) when v(out)=$half rise=1
let result = -1000*(trip - $vmax)
set on_offset_max_mv = $&result
* coarse law where the off-loop settles
* Near cut-off both devices are in weak inversion and the ratio says little, so
* it is taken at two levels inside the off-loop's working range.
alter vcon $vmax
alter vcoff 0.4
tran 2n 5.2u 0 2n
meas tran trip find v(acs) when v(out)=$half rise=1
let result = -1000*(trip - $vmax)
set coarse_0v4_mv = $&result
alter vcoff 0.7
tran 2n 5.2u 0 2n
meas tran trip find v(acs) when v(out)=$half rise=1
let result = -1000*(trip - $vmax)
set coarse_0v7_mv = $&result
* both networks shorted, AC rising at 0.05 mV/ns near VO
alter vson 0
alter VAC pwl = [ 0 -1.2 10n -1.2 20n -0.05 2.02u 0.05 ]
tran 2n 2.02u 0 2n
meas tran trip find v(acs) when v(out)=$half rise=1
let result = 1000*(trip - $vmax)
set zero_offset_mv = $&result

* off-offset law, on-offset shorted
* Each off trip is read as AC falls at 0.05 mV/ns through a conduction that starts
* from AC low, as before a real turn-off. S_OFF rises once OUT is high, as GP's
* fall raises it; ARM then clears and S_OFF holds the output.
alter vcon 0
alter VAC pwl = [ 0 -1.2 10n -1.2 20n 0.1 40n 0.1 2.44u -0.02 ]
alter vsoff pwl = [ 0 0 30n 0 31n $vmax ]
alter vcoff 0
tran 2n 2.44u 0 2n
meas tran trip find v(acs) when v(out)=$half fall=1
let result = 1000*(trip - $vmax)
set off_offset_0v0_mv = $&result
alter vcoff 0.3
tran 2n 2.44u 0 2n
meas tran trip find v(acs) when v(out)=$half fall=1
let result = 1000*(trip - $vmax)
set off_offset_0v3_mv = $&result
alter vcoff 0.6
tran 2n 2.44u 0 2n
meas tran trip find v(acs) when v(out)=$half fall=1
let result = 1000*(trip - $vmax)
set off_offset_0v6_mv = $&result
alter vcoff 0.9
tran 2n 2.44u 0 2n
meas tran trip find v(acs) when v(out)=$half fall=1
let result = 1000*(trip - $vmax)
set off_offset_0v9_mv = $&result
alter vcoff 1.2
tran 2n 2.44u 0 2n
meas tran trip find v(acs) when v(out)=$half fall=1
let result = 1000*(trip - $vmax)
set off_offset_1v2_mv = $&result
alter vcoff 0.4
tran 2n 2.44u 0 2n
meas tran trip find v(acs) when v(out)=$half fall=1
let result = 1000*(trip - $vmax)
set off_0v4_mv = $&result
alter vcoff 0.7
tran 2n 2.44u 0 2n
meas tran trip find v(acs) when v(out)=$half fall=1
let result = 1000*(trip - $vmax)
set off_0v7_mv = $&result
* coarse to off ratio, systematic part removed
let result = ($coarse_0v4_mv + $zero_offset_mv)/($off_0v4_mv - $zero_offset_mv)
set coarse_ratio_0v4 = $&result
let result = ($coarse_0v7_mv + $zero_offset_mv)/($off_0v7_mv - $zero_offset_mv)
set coarse_ratio_0v7 = $&result

echo "on_offset_min_mv = $on_offset_0v0_mv"
echo "on_offset_0v3_mv = $on_offset_0v3_mv"
echo "on_offset_0v6_mv = $on_offset_0v6_mv"
echo "on_offset_0v9_mv = $on_offset_0v9_mv"
echo "on_offset_1v2_mv = $on_offset_1v2_mv"
echo "on_offset_max_mv = $on_offset_max_mv"
echo "off_offset_min_mv = $off_offset_0v0_mv"
echo "off_offset_0v3_mv = $off_offset_0v3_mv"
echo "off_offset_0v6_mv = $off_offset_0v6_mv"
echo "off_offset_0v9_mv = $off_offset_0v9_mv"
echo "off_offset_1v2_mv = $off_offset_1v2_mv"
echo "zero_offset_mv = $zero_offset_mv"
echo "coarse_0v4_mv = $coarse_0v4_mv"
echo "coarse_0v7_mv = $coarse_0v7_mv"
echo "coarse_ratio_0v4 = $coarse_ratio_0v4"
echo "coarse_ratio_0v7 = $coarse_ratio_0v7"
.endc

* delay with offsets near zero: 200 mV/ns rise, then a 5 mV/ns fall during conduction
.control
alter VAC pwl = [ 0 -1.8 20n -1.8 29.5n 0.1 60n 0.1 100n -0.1 110n -2.1 147.5n -2.1 ]
alter vcon 0
alter vcoff 0
alter vson pwl = [ 0 1.8 45n 1.8 45.5n 0 140n 0 ]
alter vsoff pwl = [ 0 0 45n 0 45.5n 1.8 140n 1.8 ]
tran 20p 147.5n
meas tran t_ac_rise when v(ac)=v(vo) rise=1
meas tran t_out_rise when v(out)=$half rise=1
meas tran t_ac_fall when v(ac)=v(vo) fall=1
meas tran t_out_fall when v(out)=$half fall=1
let result = (t_out_rise - t_ac_rise)*1e9
set delay_on_ns = $&result
let result = (t_out_fall - t_ac_fall)*1e9
set delay_off_ns = $&result
meas tran i_ctl avg i(VDD) from=0 to=147.5n
meas tran i_vo avg i(VO) from=0 to=147.5n
meas tran i_ac avg i(VAC) from=0 to=147.5n
let result = -(i_ctl + i_vo)*1e6
set iq_ua = $&result
echo "delay_on_ns = $delay_on_ns"
echo "delay_off_ns = $delay_off_ns"
echo "iq_ua = $iq_ua"
.endc
.end
