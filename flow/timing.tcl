# Routed controller timing at one corner

# Load the routed netlist
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design timesar_ctrl

# Read the constraints ahead of the parasitics
# OpenSTA times a load set after read_spef wrongly until the SPEF is read again.
set ::clock_tree_built 1
source $::env(SDC)
read_spef $::env(SPEF)

# Report the paths
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Give the worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
