TIMESAR dual macro: wake-up, DC points on both channels and crosstalk

* Supplies and reference
* The reference comes through 200 ohm, the largest source resistance that the
* datasheet allows, so that each DAC's charge droops the other's reference.
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vrefp REFPS 0 {vref}
Rrefp REFPS REFP 200
Vrefn REFN 0 0

* Stimulus schedule
* Conversion k samples at tzero + k us and its input steps 0.4 us earlier.
* Channel A is the victim through conversions 0 to 3. Its input of 0.5 LSB
* gives a positive pre-comparison and a search that ends at code -512, so
* its DAC takes the same, most unbalanced, states in every conversion. B
* converts +0.95 FS twice and then steps to -0.95 and +0.95 FS. Both then
* move on to further DC points, scaled from fsdc, which lies above every
* measured full scale, so the top points reach at least 0.95 FS.
.param fs=0.92 fsdc=0.955 tzero=3.3225u tc=1u
.param tstep={tzero-0.4u} victim={0.5*fs/512}
Vsiga SIGA 0 pwl(0 {victim}
+ {tstep+4*tc} {victim} {tstep+4*tc+10n} {0.95*fsdc}
+ {tstep+5*tc} {0.95*fsdc} {tstep+5*tc+10n} {-0.95*fsdc}
+ {tstep+6*tc} {-0.95*fsdc} {tstep+6*tc+10n} {0.57*fsdc})
Vsigb SIGB 0 pwl(0 {0.95*fsdc}
+ {tstep+2*tc} {0.95*fsdc} {tstep+2*tc+10n} {-0.95*fsdc}
+ {tstep+3*tc} {-0.95*fsdc} {tstep+3*tc+10n} {0.95*fsdc}
+ {tstep+4*tc} {0.95*fsdc} {tstep+4*tc+10n} {-0.57*fsdc}
+ {tstep+5*tc} {-0.57*fsdc} {tstep+5*tc+10n} {0.57*fsdc}
+ {tstep+6*tc} {0.57*fsdc} {tstep+6*tc+10n} {-0.19*fsdc})

* Inputs through 100 ohm at the ends of the common-mode range
Binpa INPAS 0 V = {0.45 + 0.5*v(SIGA)}
Binna INNAS 0 V = {0.45 - 0.5*v(SIGA)}
Binpb INPBS 0 V = {0.55 + 0.5*v(SIGB)}
Binnb INNBS 0 V = {0.55 - 0.5*v(SIGB)}
Rinpa INPAS INPA 100
Rinna INNAS INNA 100
Rinpb INPBS INPB 100
Rinnb INNBS INNB 100

* Clock, reset and power-down
* The macro starts as after a long power-down, with every X and Y node and
* VCM discharged, and is released off the clock grid.
.param trel=0.5537u
Vclk CLK 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Vrst RSTN 0 pwl(0 0 40n 0 41n {vdd})
Vpd PD 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
.ic v(xadc.xa.xp)=0 v(xadc.xa.xn)=0 v(xadc.xa.yp)=0 v(xadc.xa.yn)=0
+ v(xadc.xb.xp)=0 v(xadc.xb.xn)=0 v(xadc.xb.yp)=0 v(xadc.xb.yn)=0 v(VCM)=0

* Bridges and the dual controller
.model ctrl d_cosim simulation="$ROOT/build/cosim/timesar_dual_cosim.so"
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
Ain [CLK RSTN PD OUTPA OUTNA OUTPB OUTNB] [dclk drstn dpd doutpa doutna doutpb doutnb] tologic
Actrl [dclk drstn dpd doutpa doutna doutpb doutnb]
+ [dphi1 dphi2 dboost dclkc
+ dda9 dda8 dda7 dda6 dda5 dda4 dda3 dda2 dda1 dda0 ddb9 ddb8 ddb7 ddb6 ddb5 ddb4 ddb3 ddb2 ddb1 ddb0
+ dd9slow dcmpd
+ douta10 douta9 douta8 douta7 douta6 douta5 douta4 douta3 douta2 douta1 douta0
+ doutb10 doutb9 doutb8 doutb7 doutb6 doutb5 doutb4 doutb3 doutb2 doutb1 doutb0 dvalid] ctrl
Aout [dphi1 dphi2 dboost dclkc dda9 dda8 dda7 dda6 dda5 dda4 dda3 dda2 dda1 dda0
+ ddb9 ddb8 ddb7 ddb6 ddb5 ddb4 ddb3 ddb2 ddb1 ddb0 dd9slow dcmpd]
+ [aphi1 aphi2 aboost aclkc ada9 ada8 ada7 ada6 ada5 ada4 ada3 ada2 ada1 ada0
+ adb9 adb8 adb7 adb6 adb5 adb4 adb3 adb2 adb1 adb0 ad9slow acmpd] toanalog

* Controller output cells
* 1 kohm stands for a standard-cell output stage driving each wire.
Rphi1 aphi1 PHI1 1k
Rphi2 aphi2 PHI2 1k
Rboost aboost PHI2BOOST 1k
Rclkc aclkc CLKC 1k
Rd9slow ad9slow D9SLOW 1k
Rcmpd acmpd CMPD 1k
Rda9 ada9 DA9 1k
Rda8 ada8 DA8 1k
Rda7 ada7 DA7 1k
Rda6 ada6 DA6 1k
Rda5 ada5 DA5 1k
Rda4 ada4 DA4 1k
Rda3 ada3 DA3 1k
Rda2 ada2 DA2 1k
Rda1 ada1 DA1 1k
Rda0 ada0 DA0 1k
Rdb9 adb9 DB9 1k
Rdb8 adb8 DB8 1k
Rdb7 adb7 DB7 1k
Rdb6 adb6 DB6 1k
Rdb5 adb5 DB5 1k
Rdb4 adb4 DB4 1k
Rdb3 adb3 DB3 1k
Rdb2 adb2 DB2 1k
Rdb1 adb1 DB1 1k
Rdb0 adb0 DB0 1k

* Macro
XADC VDD 0 REFP REFN INPA INNA INPB INNB VCM PHI1 PHI2 PHI2BOOST CLKC
+ DA9 DA8 DA7 DA6 DA5 DA4 DA3 DA2 DA1 DA0 DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 D9SLOW CMPD
+ OUTPA OUTNA OUTPB OUTNB timesar_dual
.include $ROOT/cells/timesar_channel.spice
.include $ROOT/cells/timesar_dual.spice

* Simulator settings
* Gear and the default truncation, as in the conversion bench. Trapezoidal
* integration stopped the conversion bench at ss_cold with 'timestep too small'.
.options method=gear reltol=1e-4
.tran 2n 10.2u

.control
set num_threads=1
save v(SIGA) v(SIGB) v(PD) v(PHI1) v(CLKC) v(DA9) v(VCM) v(REFP)
+ v(xadc.xa.yp) v(xadc.xa.yn) i(Vdd) i(Vrefp) v(VDDS) v(REFPS)
run

* Average the supplies over six whole conversions
meas tran supply avg v(VDDS) from=4.135u to=10.135u
meas tran reference avg v(REFPS) from=4.135u to=10.135u
meas tran ivdd_active avg i(Vdd) from=4.135u to=10.135u
meas tran iref_active avg i(Vrefp) from=4.135u to=10.135u
let vdd_uw = -1e6*ivdd_active*supply
let ref_uw = -1e6*iref_active*reference
echo "vdd_uw = $&vdd_uw" > analog.txt
echo "ref_uw = $&ref_uw" >> analog.txt

eprint douta10 douta9 douta8 douta7 douta6 douta5 douta4 douta3 douta2 douta1 douta0
+ doutb10 doutb9 doutb8 doutb7 doutb6 doutb5 doutb4 doutb3 doutb2 doutb1 doutb0 dvalid > codes.txt
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(SIGA) v(SIGB) v(PD) v(PHI1) v(CLKC) v(DA9) v(VCM) v(REFP)
+ v(xadc.xa.yp) v(xadc.xa.yn)
.endc
.end
