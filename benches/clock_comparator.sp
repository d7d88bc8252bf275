clock_comparator offset, 0X common-mode range and 1X edges
.include ../ip/clock_comparator.spice

.param tc=147.5n
.param omega={6.2832/tc}
.param tstart=8u
.param tseg={10*tc}

* supply and 1 uA bias
* The bias comes from its own source so that the supply current is the block's alone.
VCTL vctl 0 {vdd}
VBIAS vbias 0 {vdd}
IBIAS vbias ib_node 1u
RBIAS vbias ib_node 10meg

* input common mode
* 0X segments of ten carrier cycles at 0, 0.3, 0.6 and -0.3 V, then ten cycles of 1X, then 0X
* again at 0.4 V. Each change of common mode takes the last 100 ns of a segment, except after
* 1X, where it jumps in 5 ns as it does when MS closes on the tank.
VCM cm 0 pwl(0 0 {tstart+tseg-100n} 0 {tstart+tseg} 0.3 {tstart+2*tseg-100n} 0.3 {tstart+2*tseg} 0.6
+ {tstart+3*tseg-100n} 0.6 {tstart+3*tseg} -0.3 {tstart+4*tseg-100n} -0.3 {tstart+4*tseg} 0
+ {tstart+5*tseg} 0 {tstart+5*tseg+5n} 0.4)

* input pair
* A 6 mV triangle at 0 V comes first, slow enough that the trip points show offset and hysteresis
* rather than delay. Then MS carries a 9 mV peak sine in 0X. In 1X each node is a 3 V half sine,
* clamped at vdd + 0.3 V by its PMOS and pulled to -0.3 V by its NMOS.
.func triangle(t) {t < 4u ? -0.006 + 0.012*t/4u : 0.006 - 0.012*(t-4u)/4u}
.func rectified(s) {s > 0 ? min(3*s, vdd + 0.3*s) : 0.3*s}
VMODE full 0 pwl(0 0 {tstart+4*tseg-1p} 0 {tstart+4*tseg} 1 {tstart+5*tseg-1p} 1 {tstart+5*tseg} 0)
BIN1 in1 0 v={time < tstart ? v(cm) + 0.5*triangle(time) : v(full)*rectified(sin(omega*(time-tstart))) + (1 - v(full))*(v(cm) + 0.0045*sin(omega*(time-tstart)))}
BIN2 in2 0 v={time < tstart ? v(cm) - 0.5*triangle(time) : v(full)*rectified(-sin(omega*(time-tstart))) + (1 - v(full))*(v(cm) - 0.0045*sin(omega*(time-tstart)))}
RIN1 in1 ac1 1
RIN2 in2 ac2 1

XDUT ac1 ac2 ib_node clk1 vctl 0 clock_comparator

* level_down and zvs_driver inputs and the wire between them
CLOAD clk1 0 40f
XWIRE clk1 0 cparasitic c=20f

BDIFF diff 0 v=v(ac1)-v(ac2)
BDIFFMV diff_mv 0 v=1000*(v(ac1)-v(ac2))
BSUPPLY supply_ua 0 v=-1e6*i(VCTL)

.tran 0.1n {tstart+6*tseg}

.control
save v(diff) v(diff_mv) v(clk1) v(vctl) v(supply_ua)
run
let rail = v(vctl)
let threshold = 0.5*rail[0]
let period = 147.5e-9
let segment = 10*period
let start = 8e-6

* trip points on the slow triangle
meas tran vtrip_rise_mv find v(diff_mv) when v(clk1)=threshold rise=1 from=0.2u to=4u
meas tran vtrip_fall_mv find v(diff_mv) when v(clk1)=threshold fall=1 from=4u to=8u
let offset = (vtrip_rise_mv + vtrip_fall_mv)/2
let hysteresis = vtrip_rise_mv - vtrip_fall_mv
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"

* crossings between samples, with their interpolated times
let points = length(time)
let last = points - 1
let before = points - 2
let pairs = points - 1
let time_a = time[0,$&before]
let time_b = time[1,$&last]
let diff_a = v(diff)[0,$&before]
let diff_b = v(diff)[1,$&last]
let clk_a = v(clk1)[0,$&before] - threshold
let clk_b = v(clk1)[1,$&last] - threshold
let diff_rise = (diff_a le 0) and (diff_b gt 0)
let diff_fall = (diff_a ge 0) and (diff_b lt 0)
let clk_rise = (clk_a le 0) and (clk_b gt 0)
let clk_fall = (clk_a ge 0) and (clk_b lt 0)
let step = diff_b - diff_a
let step = step + (step eq 0)
let diff_time = time_a - diff_a*(time_b - time_a)/step
let step = clk_b - clk_a
let step = step + (step eq 0)
let clk_time = time_a - clk_a*(time_b - time_a)/step

* edges of each segment
* Every diff crossing must be followed by exactly one CLK1 edge of the same sense within
* three eighths of a cycle, and the windows tile the segment, so a glitch or a lost toggle
* counts as a missed edge. Cycle 1 settles after the change of common mode and is left out,
* except after 1X, where every cycle counts.
let index = 0
foreach name cm_0v0 cm_0v3 cm_0v6 cm_minus_0v3 full_1x after_1x_cm_0v4
  let cycle = 1
  if index = 5
    let cycle = 0
  end
  let missed = 0
  let rise_delay = 0
  let fall_delay = 0
  while cycle < 9
    let center = start + index*segment + cycle*period
    let diff_window = (time_b ge center - period/4) and (time_b lt center + period/4)
    let clk_window = (time_b ge center - period/8) and (time_b lt center + 3*period/8)
    let found = diff_rise and diff_window
    let diff_count = mean(found)*pairs
    let diff_sum = mean(found*diff_time)*pairs
    let found = clk_rise and clk_window
    let clk_count = mean(found)*pairs
    let clk_sum = mean(found*clk_time)*pairs
    if (abs(diff_count - 1) lt 0.5) and (abs(clk_count - 1) lt 0.5)
      let delay = 1e9*(clk_sum - diff_sum)
      let rise_delay = (delay gt rise_delay)*delay + (delay le rise_delay)*rise_delay
    else
      let missed = missed + 1
    end
    let center = center + period/2
    let diff_window = (time_b ge center - period/4) and (time_b lt center + period/4)
    let clk_window = (time_b ge center - period/8) and (time_b lt center + 3*period/8)
    let found = diff_fall and diff_window
    let diff_count = mean(found)*pairs
    let diff_sum = mean(found*diff_time)*pairs
    let found = clk_fall and clk_window
    let clk_count = mean(found)*pairs
    let clk_sum = mean(found*clk_time)*pairs
    if (abs(diff_count - 1) lt 0.5) and (abs(clk_count - 1) lt 0.5)
      let delay = 1e9*(clk_sum - diff_sum)
      let fall_delay = (delay gt fall_delay)*delay + (delay le fall_delay)*fall_delay
    else
      let missed = missed + 1
    end
    let cycle = cycle + 1
  end
  echo "{$name}_missed_edges = $&missed"

  * A segment with a missed edge prints no delay, so its delay rows fail.
  if missed = 0
    echo "{$name}_delay_rise_ns = $&rise_delay"
    echo "{$name}_delay_fall_ns = $&fall_delay"
  end
  let index = index + 1
end

* supply current in 0X and in 1X
let window_start = start + segment + period
let window_end = start + segment + 9*period
meas tran iclk_0x_ua avg v(supply_ua) from=$&window_start to=$&window_end
let window_start = start + 4*segment + period
let window_end = start + 4*segment + 9*period
meas tran iclk_1x_ua avg v(supply_ua) from=$&window_start to=$&window_end
.endc

.end
