read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# PATHS
report_checks -path_delay max -fields {slew cap}
report_checks -path_delay min -fields {slew cap}
report_checks -from [get_ports dout] -path_delay min_max -format end
report_checks -to [get_ports {vsel pulse}] -path_delay min_max -format end
report_checks -from [get_ports {prog addr[*]}] -path_delay max -format end
report_check_types -max_slew -max_capacitance -max_fanout -violators
