set results $::env(TIMING_RESULTS)
set corner $::env(TIMING_CORNER)

foreach file $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $file
}
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $results/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
