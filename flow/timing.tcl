# Routed controller timing at one corner

source [file join [file dirname [info script]] routed.tcl]

# Report the paths
check_setup -verbose
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Give the worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
