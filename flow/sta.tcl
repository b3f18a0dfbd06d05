read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)

# PARASITICS
# The flow's one RC rule set is scaled up for the slow corner and down for the fast one.
set factor $::env(FLOW_RC_FACTOR)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 >> $::env(FLOW_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(FLOW_REPORT)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit
