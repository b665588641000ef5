TIMESAR conversion of a fine ramp through zero

* Supplies and reference
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vrefp REFPS 0 {vref}
Rrefp REFPS REFP 10
Vrefn REFN 0 0

* Stimulus schedule
* Conversion k starts at tzero + k us and samples the ramp at -3 + 0.5 k LSB of
* the nominal full scale fs. Conversion 0 only fills the stored LSB code, which
* wake-up clears, and conversions 1 to 12 step through zero.
.param fs=0.92 lsb={fs/512} tzero=2.635u tc=1u
.param tramp={tzero+0.6u}
Bsig SIG 0 V = {-3*lsb + 0.5*lsb*max(0, floor((time - tramp)/tc + 1))}

* Inputs through 100 ohm at 0.5 V common mode
Binp INPS 0 V = {0.5 + 0.5*v(SIG)}
Binn INNS 0 V = {0.5 - 0.5*v(SIG)}
Rinp INPS INP 100
Rinn INNS INN 100

* Clock, reset and power-down
Vclk CLK 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Vrst RSTN 0 pwl(0 0 40n 0 41n {vdd})
Vpd PD 0 0

* Controller and macro
.include $ROOT/benches/controller.inc

* Simulator settings
* ngspice drops its truncation tolerance to 1 beside XSPICE devices. Raising it
* with xtrtol saves a third of the run time, but stopped runs with 'timestep too
* small' as the comparator latch regenerates, so the default is kept.
.options method=gear reltol=1e-4
.tran 2n 15.75u

.control
set num_threads=1
save v(SIG) v(PHI1)
run
eprint dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid > codes.txt
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(SIG) v(PHI1)
.endc
.end
