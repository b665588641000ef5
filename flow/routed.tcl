# Routed controller with its constraints and parasitics

# Load the routed netlist
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(DESIGN_NAME)

# Read the constraints ahead of the parasitics
# OpenSTA times a load set after read_spef wrongly until the SPEF is read again.
set ::clock_tree_built 1
source $::env(SDC)
read_spef $::env(SPEF)
report_parasitic_annotation
