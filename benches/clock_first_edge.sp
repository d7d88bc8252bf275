clock_comparator first edges after the shunt closes
.include ../ip/clock_comparator.spice

.param tc=147.5n
.param omega={6.2832/tc}
.param tx={6*tc}
.param cm=0.4

* supply and 1 uA bias
VCTL vctl 0 {vdd}
VBIAS vbias 0 {vdd}
IBIAS vbias ib_node 1u
RBIAS vbias ib_node 10meg

* bridge nodes
* Six cycles of 1X, each node a 3 V half sine clamped at vdd + 0.3 V and -0.3 V. MS closes
* 25 ns after the zero crossing at tx, because GS follows the CLK1 edge of that crossing, and
* pulls both nodes to cm in 5 ns. Then MS carries a 9 mV peak sine. The edge of the crossing at
* tx is checked as well, since a glitch there would also move the count.
.func rectified(s) {s > 0 ? min(3*s, vdd + 0.3*s) : 0.3*s}
VCM common 0 {cm}
VMODE full 0 pwl(0 1 {tx+25n} 1 {tx+30n} 0)
BIN1 in1 0 v={v(full)*rectified(sin(omega*time)) + (1 - v(full))*(v(common) + 0.0045*sin(omega*time))}
BIN2 in2 0 v={v(full)*rectified(-sin(omega*time)) + (1 - v(full))*(v(common) - 0.0045*sin(omega*time))}
RIN1 in1 ac1 100
RIN2 in2 ac2 100
CAC1 ac1 0 2p
CAC2 ac2 0 2p

XDUT ac1 ac2 ib_node clk1 vctl 0 clock_comparator

* level_down and zvs_driver inputs and the wire between them
CLOAD clk1 0 40f
XWIRE clk1 0 cparasitic c=20f

.tran 0.1n {tx+4*tc}

.control
save v(clk1) v(vctl) v(ac1) v(ac2)
run
let threshold = 0.5*v(vctl)[0]
let period = 147.5e-9
let entry = 6*period

* every edge from the last 1X crossing on
* A glitch or a lost edge shifts the edges that follow onto the wrong crossings.
meas tran rise1 when v(clk1)=$&threshold rise=1 from=$&entry
meas tran fall1 when v(clk1)=$&threshold fall=1 from=$&entry
meas tran rise2 when v(clk1)=$&threshold rise=2 from=$&entry
meas tran fall2 when v(clk1)=$&threshold fall=2 from=$&entry
meas tran rise3 when v(clk1)=$&threshold rise=3 from=$&entry
let delay0 = (rise1 - entry)*1e9
let delay1 = (fall1 - entry - 0.5*period)*1e9
let delay2 = (rise2 - entry - period)*1e9
let delay3 = (fall2 - entry - 1.5*period)*1e9
let delay4 = (rise3 - entry - 2*period)*1e9

* An edge counts only within three eighths of a cycle of its crossing, as in clock_comparator.sp.
let late = 0.375*period*1e9
let missed = (delay0 lt 0) + (delay0 gt late) + (delay1 lt 0) + (delay1 gt late)
let missed = missed + (delay2 lt 0) + (delay2 gt late) + (delay3 lt 0) + (delay3 gt late)
let missed = missed + (delay4 lt 0) + (delay4 gt late)
echo "first_edge_delay_ns = $&delay1"
echo "second_edge_delay_ns = $&delay2"
echo "first_edges_missed = $&missed"
.endc

.end
