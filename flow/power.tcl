# Routed controller power from OpenSTA

source [file join [file dirname [info script]] routed.tcl]

# Annotate the activity and report
read_vcd -scope activity_tb/routed/dut $::env(VCD)
report_activity_annotation
report_power
