# TIMESAR controller constraints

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
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports {OUTP OUTN}]

# Loads
# Analog outputs drive a block's input gates, a few fF at most, and the top
# level's 10 fF wire estimate.
set_load 0.03 [get_ports {PHI1 PHI2 PHI2BOOST CLKC D[*] D9SLOW CMPD}]

# DOUT and DVALID cross the macro's edge to the user's register.
set_load 0.05 [get_ports {DOUT[*] DVALID}]

# Comparator decisions
# Comparator bench at ss_cold, t_decide_cm06_ns (0.1 LSB at 0.6 V common mode)
set_input_delay -clock clkc -max 23.765 [get_ports {OUTP OUTN}]

# Comparator bench at ff_hot, t_large_ns (first output to move at -0.9 V differential)
set_input_delay -clock clkc -min 3.597 [get_ports {OUTP OUTN}]

# Analog outputs
# Each must settle within 5 ns of its CLK edge, which leaves the DAC more than
# its 20 ns settling budget before CLKC rises.
set_output_delay -clock clk -max 57.5 [get_ports {PHI1 PHI2 PHI2BOOST D[*] CMPD}]
set_output_delay -clock clk -min 0.0 [get_ports {PHI1 PHI2 PHI2BOOST D[*] CMPD}]

# D9SLOW comes from a falling-edge flop.
set_output_delay -clock clk -clock_fall -max 57.5 [get_ports D9SLOW]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports D9SLOW]

# Result
# Half a cycle is left for the user's wire and setup. The user's register is
# taken to need no hold time at the macro's pins.
set_output_delay -clock clk -max 31.25 [get_ports {DOUT[*] DVALID}]
set_output_delay -clock clk -min 0.0 [get_ports {DOUT[*] DVALID}]

# Asynchronous inputs
# RST_N and PD are bounded so that both synchroniser stages and the clock gate
# see each change early in the cycle. The synchroniser, not a hold check, makes
# their release safe.
set_input_delay -clock clk 0.0 [get_ports {RST_N PD}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {RST_N PD}]
set_false_path -hold -from [get_ports {RST_N PD}]
