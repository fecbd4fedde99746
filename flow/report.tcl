# Figures of the routed emejit_ctrl: worst slack over the slow and fast corners, and the
# violations left after detailed routing

set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# RC from the final stage's extraction, at both corners
read_spef $results/6_final.spef

set setup 1e9
set hold 1e9
foreach corner {slow fast} {
    set corner_setup [sta::worst_slack -corner $corner -max]
    set corner_hold [sta::worst_slack -corner $corner -min]
    puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" $corner $corner_setup $corner_hold]
    set setup [expr {min($setup, $corner_setup)}]
    set hold [expr {min($hold, $corner_hold)}]
}
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

check_setup -verbose

# DRC violations left by the detailed router, from its report and from the markers it keeps
# in the database (the larger count is taken), then antenna violations on the final layout.
# The flow itself stops on unrouted nets.
set report [open $::env(REPORTS_DIR)/5_route_drc.rpt]
set drc [regexp -all -line {^\s*violation type:} [read $report]]
close $report
set markers 0
foreach category [[ord::get_db_block] getMarkerCategories] {
    incr markers [$category getMarkerCount]
}
set drc [expr {max($drc, $markers)}]
set antennas [check_antennas]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "drc_violations = $drc"
puts "antenna_violations = $antennas"
puts "violations = [expr {$drc + $antennas}]"
