read_db $::env(RESULTS_DIR)/6_final.odb

# ANTENNAS AND ROUTING RULES
# Both run ahead of the extraction, whose RC segments show up as shorts in the router's checker.
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.rpt]
puts "antenna_nets $antenna_nets"
drt::check_drc -output_file $::env(REPORTS_DIR)/final_drc.rpt

# CORNERS
define_corners slow fast
foreach corner {slow fast} {
  foreach liberty $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $liberty
  }
}
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]

# PARASITICS
# The slow corner takes the kit's maximum RC rules and the fast corner its minimum ones.
set rules_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane
define_process_corner -ext_model_index 0 X
foreach {corner rules} {slow max fast min} {
  extract_parasitics -ext_model_file $rules_dir/rules.openrcx.sky130A.$rules.calibre
  write_spef $::env(RESULTS_DIR)/final_$corner.spef
}
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/final_$corner.spef
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK
foreach corner {slow fast} {
  set setup [sta::worst_slack_scene [sta::find_scene $corner] max]
  set hold  [sta::worst_slack_scene [sta::find_scene $corner] min]
  puts [format "slack %s setup %.4f hold %.4f" $corner [sta::time_sta_ui $setup] [sta::time_sta_ui $hold]]
  report_checks -scenes $corner -path_delay max -format full_clock_expanded > $::env(REPORTS_DIR)/final_setup_$corner.rpt
  report_checks -scenes $corner -path_delay min -format full_clock_expanded > $::env(REPORTS_DIR)/final_hold_$corner.rpt
}
check_setup -verbose > $::env(REPORTS_DIR)/final_check_setup.rpt
puts "checks done"
