# Controller synthesis on sg13g2_stdcell

set liberty $::env(LIBERTY)
set output $::env(NETLIST)

yosys read_slang rtl/timesar_ctrl.sv
yosys synth -top timesar_ctrl -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $output
