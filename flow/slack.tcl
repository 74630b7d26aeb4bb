set corner $::env(TIMING_CORNER)
set folder $::env(TIMING_DIR)

read_db $::env(TIMING_RESULTS)/6_final.odb
read_liberty $::env(TIMING_LIBERTY)

# parasitics
# The kit's extraction rules are nominal only, so capacitance is scaled by the
# spread of its other rule sets (up at the slow corner, down at the fast one).
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -cc_factor $::env(TIMING_RC_SCALE) -gndc_factor $::env(TIMING_RC_SCALE)
write_spef $folder/$corner.spef
read_spef $folder/$corner.spef

# constraints
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

check_setup -verbose > $folder/${corner}_check_setup.rpt
if { [file size $folder/${corner}_check_setup.rpt] > 0 } {
  puts stderr "flow: check_setup at the $corner corner, see $folder/${corner}_check_setup.rpt"
  exit 1
}

# reports
set paths "$folder/${corner}_paths.rpt"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $paths
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width \
  -violators >> $paths

# figures
foreach {check delay} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $delay]]
  if { abs($slack) > 1e3 } {
    puts stderr "flow: no constrained $check path at the $corner corner"
    exit 1
  }
  puts [format "slack %s %s %.4f" $corner $check $slack]
}
