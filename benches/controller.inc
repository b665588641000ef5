* Controller hookup for whole-macro benches

* Bridges and the controller
.model ctrl d_cosim simulation="$ROOT/build/cosim/timesar_cosim.so"
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
Ain [CLK RSTN PD OUTP OUTN] [dclk drstn dpd doutp doutn] tologic
Actrl [dclk drstn dpd doutp doutn] [dphi1 dphi2 dboost dclkc dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dd9slow dcmpd
+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid] ctrl
Aout [dphi1 dphi2 dboost dclkc dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dd9slow dcmpd]
+ [aphi1 aphi2 aboost aclkc ad9 ad8 ad7 ad6 ad5 ad4 ad3 ad2 ad1 ad0 ad9slow acmpd] toanalog

* Controller output cells
* 1 kohm stands for a standard-cell output stage driving each wire.
Rphi1 aphi1 PHI1 1k
Rphi2 aphi2 PHI2 1k
Rboost aboost PHI2BOOST 1k
Rclkc aclkc CLKC 1k
Rd9 ad9 D9 1k
Rd8 ad8 D8 1k
Rd7 ad7 D7 1k
Rd6 ad6 D6 1k
Rd5 ad5 D5 1k
Rd4 ad4 D4 1k
Rd3 ad3 D3 1k
Rd2 ad2 D2 1k
Rd1 ad1 D1 1k
Rd0 ad0 D0 1k
Rd9slow ad9slow D9SLOW 1k
Rcmpd acmpd CMPD 1k

* Macro
XADC VDD 0 REFP REFN INP INN VCM PHI1 PHI2 PHI2BOOST CLKC D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D9SLOW CMPD OUTP OUTN timesar_analog
.include $ROOT/cells/timesar_channel.spice
.include $ROOT/cells/timesar_analog.spice
