# worst setup and hold slack of the routed block at each corner, from the extracted wires
set libraries $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# The worst path of each corner and kind goes to the log.
set worst 1e9
foreach corner {slow fast} {
  foreach kind {max min} {
    report_checks -scenes $corner -path_delay $kind -format full_clock
    set slack [expr {[sta::worst_slack_scene [sta::find_scene $corner] $kind] * 1e9}]
    if {$slack > 1e6} { error "no timed path at $corner ($kind)" }
    puts [format "flow: %s %s slack %.3f ns" $corner [expr {$kind eq "max" ? "setup" : "hold"}] $slack]
    if {$slack < $worst} { set worst $slack }
  }
}
puts [format "slack = %.3f" $worst]
