zvs_driver set, hold and release on a modelled AC pair
.include ../ip/zvs_driver.spice
.include ../ip/power_stage.spice

.param tc=147.5n
.param freq={1/tc}

VCTL vctl 0 {vdd}

* AC pair
* A 2.1 V peak rectified pair in 1X, and 9 mV across MS in 0X. The mix follows GS, and a
* high-pass copy of GS lifts both nodes by 0.6 V as MS draws its gate charge from the tank.
CHP gs kick 1p
RHP kick 0 20k
BAC1 ac1_src 0 v={(1-min(max(v(gs)/vdd,0),1))*max(2.1*sin(6.2832*freq*time),-0.1) + min(max(v(gs)/vdd,0),1)*0.0045*sin(6.2832*freq*time) + 0.6*max(v(kick),0)/vdd}
BAC2 ac2_src 0 v={(1-min(max(v(gs)/vdd,0),1))*max(-2.1*sin(6.2832*freq*time),-0.1) - min(max(v(gs)/vdd,0),1)*0.0045*sin(6.2832*freq*time) + 0.6*max(v(kick),0)/vdd}
RAC1 ac1_src ac1 100
RAC2 ac2_src ac2 100

* CLK1, 10 ns behind each zero crossing
VCLK clk_src 0 pulse(0 {vdd} 9.75n 0.5n 0.5n 73.25n 147.5n)
RCLK clk_src clk1 100

* P pulses; the third comes while FORCE_1X is high, the fourth is cut by STU
VP p_src 0 pwl(0 0 110n 0 110.5n {vdd} 700n {vdd} 700.5n 0 1143n 0 1143.5n {vdd} 1400n {vdd} 1400.5n 0
+ 1700n 0 1700.5n {vdd} 2000n {vdd} 2000.5n 0 2175n 0 2175.5n {vdd} 2500n {vdd})
RP p_src p 100
VF f_src 0 pwl(0 0 1650n 0 1650.5n {vdd} 2100n {vdd} 2100.5n 0)
RF f_src force 100
VSTU s_src 0 pwl(0 {vdd} 2300n {vdd} 2300.5n 0)
RSTU s_src stu 100

VBURST min_burst 0 0
VWAKE wake 0 0
VLOW vo_low 0 0
XDUT ac1 ac2 p clk1 force min_burst wake vo_low stu gs en awake vctl 0 zvs_driver
CAWAKE awake 0 40f
CEN en 0 100f

* MS gate as the load, its channel between two grounded nodes
XPWR msa msb vctl vctl vctl gs 0 power_stage
VMSA msa 0 0
VMSB msb 0 0

BMAX acmax 0 v=max(v(ac1),v(ac2))

.ic v(xdut.q)=0 v(xdut.q_b)={vdd} v(gs)=0 v(xdut.held)=0

.tran 0.1n 2500n

.meas tran both_low_threshold_v find v(acmax) when v(xdut.both_low)={0.5*vdd} rise=1
.meas tran gs_set1_ns when v(gs)={0.5*vdd} rise=1
.meas tran gs_clear1_ns when v(gs)={0.5*vdd} fall=1
.meas tran gs_set2_ns when v(gs)={0.5*vdd} rise=2
.meas tran gs_clear2_ns when v(gs)={0.5*vdd} fall=2
.meas tran gs_set3_ns when v(gs)={0.5*vdd} rise=3
.meas tran gs_clear3_ns when v(gs)={0.5*vdd} fall=3
.meas tran clear_after_clk_ns trig v(clk1) val={0.5*vdd} cross=11 targ v(gs) val={0.5*vdd} fall=1
.meas tran gs_rise_ns trig v(gs) val={0.1*vdd} rise=1 targ v(gs) val={0.9*vdd} rise=1
.meas tran gs_fall_ns trig v(gs) val={0.9*vdd} fall=1 targ v(gs) val={0.1*vdd} fall=1
.meas tran en_lead_ns trig v(en) val={0.5*vdd} fall=1 targ v(gs) val=0.6 rise=1
.meas tran en_lag_ns trig v(gs) val=0.6 fall=1 targ v(en) val={0.5*vdd} rise=1
.meas tran gs_max_forced_v max v(gs) from=1700n to=2100n
.meas tran gs_max_stu_low_v max v(gs) from=2320n to=2500n
.meas tran izvs_ua avg par('-i(VCTL)*1e6') from=350n to=650n

.control
run
let level = 0.5*v(vctl)
let high = v(gs) gt level
let n = length(high)
let i = 1
let edges = 0
while i < n
  if high[i] ne high[i-1]
    let edges = edges + 1
  end
  let i = i + 1
end
echo "gs_edges = $&edges"
.endc
.end
