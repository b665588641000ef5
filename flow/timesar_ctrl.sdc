# TIMESAR controller constraints

# Channels
# The dual controller names each channel's ports with A or B. Its phase outputs
# drive both channels, so their load grows with the channel count.
if {[llength [get_ports -quiet OUTPA]]} {
  set channels {A B}
} else {
  set channels {{}}
}
set decision_ports {}
set dac_ports {}
set result_ports {DVALID}
foreach channel $channels {
  lappend decision_ports OUTP$channel OUTN$channel
  lappend dac_ports [format {D%s[*]} $channel]
  lappend result_ports [format {DOUT%s[*]} $channel]
}
set phase_ports {PHI1 PHI2 PHI2BOOST CLKC D9SLOW CMPD}

# Clock
create_clock -name clk -period 62.5 [get_ports CLK]

# Comparator clock
# CLKC rises at the falling edge of CLK through the gate, so it is a forwarded
# clock on its port. It is combinational to keep OpenSTA from tracing its
# latency through the compare_enable flop.
create_generated_clock -name clkc -source [get_ports CLK] -combinational -invert \
  [get_ports CLKC]

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate every corner by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers
# The user's logic drives CLK, RST_N and PD through a buffer of about this strength.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK RST_N PD}]

# The comparator's SR latch is a NAND pair of about this strength.
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports $decision_ports]

# Loads
# Analog outputs drive a block's input gates, a few fF at most, and the top
# level's 10 fF wire estimate, in every channel.
set_load [expr {0.03 * [llength $channels]}] [get_ports $phase_ports]
set_load 0.03 [get_ports $dac_ports]

# DOUT and DVALID cross the macro's edge to the user's register.
set_load 0.05 [get_ports $result_ports]

# Comparator decisions
# Comparator bench at ss_cold, t_decide_cm06_ns (0.1 LSB at 0.6 V common mode)
set_input_delay -clock clkc -max 23.765 [get_ports $decision_ports]

# Comparator bench at ff_hot, t_large_ns (first output to move at -0.9 V differential)
set_input_delay -clock clkc -min 3.597 [get_ports $decision_ports]

# Analog outputs
# Each must settle within 5 ns of its CLK edge, which leaves the DAC more than
# its 20 ns settling budget before CLKC rises.
set_output_delay -clock clk -max 57.5 [get_ports [concat {PHI1 PHI2 PHI2BOOST CMPD} $dac_ports]]
set_output_delay -clock clk -min 0.0 [get_ports [concat {PHI1 PHI2 PHI2BOOST CMPD} $dac_ports]]

# D9SLOW comes from a falling-edge flop.
set_output_delay -clock clk -clock_fall -max 57.5 [get_ports D9SLOW]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports D9SLOW]

# Result
# Half a cycle is left for the user's wire and setup. The user's register is
# taken to need no hold time at the macro's pins.
set_output_delay -clock clk -max 31.25 [get_ports $result_ports]
set_output_delay -clock clk -min 0.0 [get_ports $result_ports]

# Asynchronous inputs
# RST_N and PD are bounded so that both synchroniser stages and the clock gate
# see each change early in the cycle. The synchroniser, not a hold check, makes
# their release safe.
set_input_delay -clock clk 0.0 [get_ports {RST_N PD}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {RST_N PD}]
set_false_path -hold -from [get_ports {RST_N PD}]
