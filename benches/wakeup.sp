TIMESAR wake-up from power-down at 0.7 FS

* Supplies and reference
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vrefp REFPS 0 {vref}
Rrefp REFPS REFP 10
Vrefn REFN 0 0

* Input at 0.7 of the nominal 0.92 V full scale
.param fs=0.92 vin={0.7*fs}
Vinp INPS 0 {0.5 + 0.5*vin}
Vinn INNS 0 {0.5 - 0.5*vin}
Rinp INPS INP 100
Rinn INNS INN 100

* Power-down schedule
* The macro starts as after a long power-down, with X, Y and VCM discharged.
* It is released off the clock grid, converts twelve times, is powered down
* in the middle of a conversion for 1 us, and is released again for one code.
.param trel1=3.0137u tpd2=18.43u trel2={tpd2+1u}
Vclk CLK 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Vrst RSTN 0 pwl(0 0 40n 0 41n {vdd})
Vpd PD 0 pwl(0 {vdd} {trel1} {vdd} {trel1+1n} 0 {tpd2} 0 {tpd2+1n} {vdd} {trel2} {vdd} {trel2+1n} 0)
.ic v(xadc.xch.xp)=0 v(xadc.xch.xn)=0 v(xadc.xch.yp)=0 v(xadc.xch.yn)=0 v(VCM)=0

* Controller and macro
.include $ROOT/benches/controller.inc

* Simulator settings
* ngspice drops its truncation tolerance to 1 beside XSPICE devices. Raising it
* with xtrtol saves a third of the run time, but stopped runs with 'timestep too
* small' as the comparator latch regenerates, so the default is kept.
.options method=gear reltol=1e-4
.tran 2n 23.3u

.control
set num_threads=1
save v(PD) v(VCM) v(xadc.xch.xp) v(xadc.xch.xn)
run
eprint dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid > codes.txt
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(PD) v(VCM) v(xadc.xch.xp) v(xadc.xch.xn)
.endc
.end
