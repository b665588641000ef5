TIMESAR active and power-down supply currents

* Supplies and reference, each through its own meter
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 1
Vrefp REFPS 0 {vref}
Rrefp REFPS REFP 10
Vrefn REFN 0 0

* Slow sine at 0.5 FS on 0.5 V
.param fs=0.92
Binp INPS 0 V = {0.5 + 0.25*fs*sin(2*pi*31.25k*time)}
Binn INNS 0 V = {0.5 - 0.25*fs*sin(2*pi*31.25k*time)}
Rinp INPS INP 100
Rinn INNS INN 100

* Convert from 3.6 us, power down in a conversion at 13.93 us
* The supply current settles to within 3 % of its final power-down level
* 0.6 us after PD rises, so the last 2 us of a 3.6 us power-down are averaged.
.param tpd=13.93u
Vclk CLK 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Vrst RSTN 0 pwl(0 0 40n 0 41n {vdd})
Vpd PD 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd})

* Controller and macro
.include $ROOT/benches/controller.inc

* Simulator settings
* ngspice drops its truncation tolerance to 1 beside XSPICE devices. Raising it
* with xtrtol saves a third of the run time, but stopped runs with 'timestep too
* small' as the comparator latch regenerates, so the default is kept.
.options method=gear reltol=1e-4
.tran 2n 17.5u

.control
set num_threads=1
save i(Vdd) i(Vrefp) v(VDDS) v(REFPS)
run

* Average over ten whole conversions, and over the last 2 us of power-down
meas tran supply avg v(VDDS) from=3.635u to=13.635u
meas tran reference avg v(REFPS) from=3.635u to=13.635u
meas tran ivdd_active avg i(Vdd) from=3.635u to=13.635u
meas tran iref_active avg i(Vrefp) from=3.635u to=13.635u
meas tran ivdd_pd avg i(Vdd) from=15.5u to=17.5u
meas tran iref_pd avg i(Vrefp) from=15.5u to=17.5u
let analog_uw = -1e6*(ivdd_active*supply + iref_active*reference)
let vdd_uw = -1e6*ivdd_active*supply
let ref_uw = -1e6*iref_active*reference
let pd_vdd_ua = -1e6*ivdd_pd
let pd_ref_ua = -1e6*iref_pd
echo "analog_uw = $&analog_uw" > analog.txt
echo "vdd_uw = $&vdd_uw" >> analog.txt
echo "ref_uw = $&ref_uw" >> analog.txt
echo "pd_vdd_ua = $&pd_vdd_ua" >> analog.txt
echo "pd_ref_ua = $&pd_ref_ua" >> analog.txt
.endc
.end
