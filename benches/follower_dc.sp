follower_dc: control-voltage follower, output against input and its usable range
.include ../ip/vc_follower.spice

* supplies and bias
VDD vo_ctl 0 {vdd}
IB vo_ctl nb 1u
XMB nb nb 0 0 sg13_hv_nmos w=2u l=8u
VIN in_source 0 0.5
RIN in_source in 10k

* follower under test, loaded like the comparator's offset gates
XF in out nb vo_ctl 0 vc_follower
COFF out 0 60f

.control
dc VIN 0 1.6 5m
let error = v(out) - v(in)
let error_mv = 1000*error

* usable range: the widest span around 0.5 V that tracks within 20 mV
let n = length(error)
let k = 0
let low_v = -1
let high_v = -1
let start = 100
let k = start
while k >= 0
  if abs(error[k]) > 0.02
    break
  end
  let low_v = v(in)[k]
  let k = k - 1
end
let k = start
while k < n
  if abs(error[k]) > 0.02
    break
  end
  let high_v = v(in)[k]
  let k = k + 1
end
meas dc at_0p1 find error_mv at=0.1
meas dc at_0p5 find error_mv at=0.5
meas dc at_1p0 find error_mv at=1.0
echo "range_low_v = $&low_v"
echo "range_high_v = $&high_v"
echo "error_0p1_mv = $&at_0p1"
echo "error_0p5_mv = $&at_0p5"
echo "error_1p0_mv = $&at_1p0"
let supply_ua = -1e6*i(VDD)
meas dc supply_at_0p5 find supply_ua at=0.5
echo "iq_ua = $&supply_at_0p5"
.endc
.end
