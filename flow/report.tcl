# ------------------------------------------------------------------------------
# report.tcl    Slack and violations of the routed engine
# ------------------------------------------------------------------------------

set results $::env(RESULTS_DIR)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# both corners in one session
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(ENGINE_SDC)
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
set antenna [check_antennas]

set drc 0
set report [open $::env(REPORTS_DIR)/5_route_drc.rpt r]
foreach line [split [read $report] "\n"] {
    if {[string match "violation type:*" [string trim $line]]} { incr drc }
}
close $report

report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded

set figures [open $::env(FIGURES) w]
puts $figures "route_drc = $drc"
puts $figures "antenna = $antenna"
puts $figures "violations = [expr {$drc + $antenna}]"
puts $figures [format "setup_slack_ns = %.3f" [expr {$setup * 1e9}]]
puts $figures [format "hold_slack_ns = %.3f" [expr {$hold * 1e9}]]
close $figures
