TIMESAR conversion of DC points and a slow sine

* Supplies and reference
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vrefp REFPS 0 {vref}
Rrefp REFPS REFP 10
Vrefn REFN 0 0

* Stimulus schedule
* Conversion k starts at tzero + k us. Six DC points of two conversions each,
* then 8 samples of a 0.9 FS sine at fs/16, from 112 to 270 degrees, which
* reach 0.83 FS on the positive side and the negative peak. The DC points are scaled from fsdc, which lies above
* every measured full scale, so the top points reach at least 0.95 FS at every
* corner. The sine uses the nominal full scale fs.
.param fs=0.92 fsdc=0.955 tzero=2.635u tc=1u
.param tdc={tzero-0.4u}
.param tsine={tzero+11.6u}
.param fsine={1/(16*tc)}
Vdc DC 0 pwl(0 {-0.95*fsdc}
+ {tdc+2*tc} {-0.95*fsdc} {tdc+2*tc+10n} {0.95*fsdc}
+ {tdc+4*tc} {0.95*fsdc} {tdc+4*tc+10n} {-0.57*fsdc}
+ {tdc+6*tc} {-0.57*fsdc} {tdc+6*tc+10n} {0.57*fsdc}
+ {tdc+8*tc} {0.57*fsdc} {tdc+8*tc+10n} {-0.19*fsdc}
+ {tdc+10*tc} {-0.19*fsdc} {tdc+10*tc+10n} {0.19*fsdc}
+ {tsine} {0.19*fsdc} {tsine+10n} 0)
Bsig SIG 0 V = {v(DC) + (time >= tsine ? 0.9*fs*sin(2*pi*fsine*(time - tsine + 4.4u)) : 0)}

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
.tran 2n 22.75u

.control
set num_threads=1
save v(SIG) v(PHI1) v(VCM) v(xadc.xch.xp) v(xadc.xch.xn) v(xadc.xch.yp) v(xadc.xch.yn) v(INP) v(INN) v(xadc.xch.xs1p.g) v(xadc.xch.xs1n.g) v(xadc.xch.xs2.g)
run
eprint dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid > codes.txt
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(SIG) v(PHI1) v(VCM) v(xadc.xch.xp) v(xadc.xch.xn) v(xadc.xch.yp) v(xadc.xch.yn) v(INP) v(INN) v(xadc.xch.xs1p.g) v(xadc.xch.xs1n.g) v(xadc.xch.xs2.g)
.endc
.end
