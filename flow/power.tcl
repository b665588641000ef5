# Controller power from OpenSTA

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design timesar_ctrl
create_clock -name clk -period 62.5 [get_ports CLK]
read_vcd -scope activity_tb/dut $::env(VCD)
report_power
