TIMESAR eight-sample sine for the model agreement

* Supplies and reference
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vrefp REFPS 0 {vref}
Rrefp REFPS REFP 10
Vrefn REFN 0 0

* Stimulus
* One period of a 0.9 FS sine over the eight conversions after wake-up. The
* phase puts the samples near 22.5 degrees plus multiples of 45, so both peaks
* and both sides of zero are converted.
.param fs=0.92 tzero=2.635u tc=1u
.param fsine={1/(8*tc)}
Bsig SIG 0 V = {0.9*fs*sin(2*pi*fsine*(time - tzero + 0.5u))}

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
* The default truncation is kept, as in the conversion bench.
.options method=gear reltol=1e-4
.tran 2n 10.75u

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
