power_stage on-resistance and MP gate charge
.include ../ip/power_stage.spice

.param vgs=1.75
.param itest=10m

* MN1 on, 10 mA into AC1
XMN a1 a2 vsup vsup vsup 0 0 power_stage
VSUP vsup 0 {vgs}
VA2 a2 0 {vgs}
IA1 0 a1 {itest}

* MP1 on, AC1 forced above VO
XMP b1 0 vsup 0 vsup 0 0 power_stage
IB1 0 b1 {itest}

* MS on, AC2 grounded
XMS c1 0 vsup vsup vsup vsup 0 power_stage
IC1 0 c1 {itest}

* MP gate charge, gate swung from VO to 0 with AC1 at VO
XCG vdd_node vdd_node vdd_node gp vdd_node 0 0 power_stage
VDDN vdd_node 0 {vdd}
VGP gp 0 pwl(0 {vdd} 1n {vdd} 11n 0)

.control
op
let ron_mn = v(a1)/0.01
let ron_mp = (v(b1)-v(vsup))/0.01
let ron_ms = v(c1)/0.01
echo "ron_mn_ohm = $&ron_mn"
echo "ron_mp_ohm = $&ron_mp"
echo "ron_ms_ohm = $&ron_ms"
tran 20p 12n
meas tran qgate integ i(VGP) from=1n to=11n
meas tran vsupply find v(vdd_node) at=5n
let cgate = qgate/vsupply*1e12
echo "cgate_mp_pf = $&cgate"
.endc
.end
