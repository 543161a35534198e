set corner $::env(TIMING_CORNER)
set report $::env(TIMING_REPORT)

# DESIGN
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# adjust_rc scales what has been extracted, so it must follow extract_parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
set factor $::env(TIMING_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
set spef [file rootname $report].spef
write_spef $spef
read_spef $spef

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORT
set channel [open $report w]
puts $channel "corner $corner"
close $channel
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4 >> $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4 >> $report
check_setup -verbose >> $report
