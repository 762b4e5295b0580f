# ---------------------------------------------------------------------------
# report.tcl  routing violations and corner slack of the final design
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Design at both corners, with the extracted parasitics
# ---------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $::env(TRIM_SLOW_LIB)
read_liberty -corner fast $::env(TRIM_FAST_LIB)
read_db $::env(TRIM_RESULTS)/6_final.odb
read_spef $::env(TRIM_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(TRIM_SDC)

# ---------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------
set drc_report $::env(TRIM_REPORTS)/5_route_drc.rpt
if {![file exists $drc_report]} {
    error "no detailed-route DRC report at $drc_report"
}
set stream [open $drc_report r]
set drc_count [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream

# The router's log gives the count after its last pass; take the larger
set route_log $::env(TRIM_LOGS)/5_2_route.log
if {![file exists $route_log]} {
    error "no detailed-route log at $route_log"
}
set stream [open $route_log r]
set counts [regexp -all -inline -line {Number of violations = (\d+)} [read $stream]]
close $stream
if {[llength $counts] == 0} {
    error "no violation count in $route_log"
}
set drc_count [expr {max($drc_count, [lindex $counts end])}]
set antenna_count [check_antennas]

# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
report_checks -path_delay max -corner slow -to [get_ports LATCH] -format full_clock_expanded -digits 3
set setup_slack [sta::worst_slack -corner slow -max]
set hold_slack  [sta::worst_slack -corner fast -min]

puts "drc_violations = $drc_count"
puts "antenna_violations = $antenna_count"
puts "violations = [expr {$drc_count + $antenna_count}]"
puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]
