# LAYOUT AND LIBRARIES
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(GATMO_SDC)
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# Set again here, so the figures carry the derate whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
set report [open $::env(REPORTS_DIR)/derated_timing.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "setup $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $report "hold $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
}
puts $report "antenna_nets [check_antennas]"
close $report

report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
  > $::env(REPORTS_DIR)/derated_paths.rpt
