# ==============================================================================
# timing.tcl                    worst slack of the routed logic, both corners
# ==============================================================================
# Reads the flow's final database with its extracted parasitics and reports
# the worst setup and hold slack over the slow and fast corners.

set results $::env(FLOW_RESULTS)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db  $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
