* Common-mode buffer start-up and track recovery

* supplies and references, one set a copy
Vdd vdd 0 {vdd}
Vref ref_source 0 {vref}
Rrefp ref_source refp 10
Rrefn refn 0 10
Vddt vddt 0 {vdd}
Vreft ref_track 0 {vref}
Rrefpt ref_track refpt 10
Rrefnt refnt 0 10

* release power-down of the start-up copy at 1 us
Vpd cmpd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vrun run 0 0

* drive the inputs behind S1
* The track copy gets a new sample at 1 us, 100 mV higher in common mode.
Vmid mid_source 0 0.5
Rmid mid_source mid 100
Vinp inp_source 0 pwl(0 0.45 1u 0.45 1.001u 0.55)
Rinp inp_source inp 100
Vinn inn_source 0 pwl(0 0.45 1u 0.45 1.001u 0.55)
Rinn inn_source inn 100

* start-up copy with S2 closed
Xstart refp refn vcm cmpd vdd 0 cm_buffer
Cwstart vcm 0 100f
XS2ps vcm xps 0 rppd w=1u l=5.56u
XS2ns vcm xns 0 rppd w=1u l=5.56u
XCdacps xps 0 cap_cmim w=32u l=32u
XCdacns xns 0 cap_cmim w=32u l=32u
XCsps yps xps cap_cmim w=36.5u l=36.5u
XCsns yns xns cap_cmim w=36.5u l=36.5u
XS1ps mid yps 0 rppd w=1u l=9.46u
XS1ns mid yns 0 rppd w=1u l=9.46u

* open S2 at 0.5 us and close it at 1 us
* The gate follows the transfer cell's plan: VDD in cycle 0, then VCM + VDD.
.param boost = {vdd + 0.6}
Vphi2 phi2 0 pwl(0 {boost} 0.5u {boost} 0.501u 0 1u 0 1.001u {vdd} 1.0625u {vdd} 1.0635u {boost})

* push X to its extremes while S2 is open
* The bottom plates move 1.65 V, beyond the reference, so that X reaches
* about -0.12 V and 1.32 V without running a conversion.
.param swing = {0.72 * (1.54 + 2.0) / 1.54}
Vbp bp 0 pwl(0 0.5 0.7u 0.5 0.8u {0.5 - swing})
Vbn bn 0 pwl(0 0.5 0.7u 0.5 0.8u {0.5 + swing})

* track copy, running from the start
Xtrack refpt refnt vcmt run vddt 0 cm_buffer
Cwtrack vcmt 0 100f
XS2pt xpt phi2 vcmt 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 1.4 kohm at ss_cold, boosted
XS2nt xnt phi2 vcmt 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 1.4 kohm at ss_cold, boosted
XCdacpt xpt bp cap_cmim w=32u l=32u
XCdacnt xnt bn cap_cmim w=32u l=32u
XCspt ypt xpt cap_cmim w=36.5u l=36.5u
XCsnt ynt xnt cap_cmim w=36.5u l=36.5u
XS1pt inp ypt 0 rppd w=1u l=9.46u
XS1nt inn ynt 0 rppd w=1u l=9.46u

.control
set num_threads=1
save v(vcm) v(vcmt) v(xpt) v(xnt) vdd#branch vref#branch
tran 1n 5u

* mark every measure as not run
let pd_avg = -1
let vcm_final = -1
let drift = 1
let t_settled = -1
let vcmt_final = -1
let vcmt_window = -1
let x_low = 9
let x_high = -9

* power-down current
let istart = -(i(vdd) + i(vref))
meas tran pd_avg avg istart from=0.5u to=1u

* settle time after release
meas tran vcm_final avg v(vcm) from=4.5u to=5u
let vcm_error = abs(v(vcm) - vcm_final)
meas tran drift max vcm_error from=4u to=5u
meas tran t_settled when vcm_error=5m cross=last from=1u to=4.5u

* deviation at the end of the track window
meas tran x_low find v(xpt) at=0.99u
meas tran x_high find v(xnt) at=0.99u
meas tran vcmt_final avg v(vcmt) from=4.5u to=5u
meas tran vcmt_window find v(vcmt) at=1.1875u

* print what was measured
if t_settled > 0 & vcm_final > 0 & drift < 2m
  let startup_us = (t_settled - 1u) / 1u
  echo "startup_us = $&startup_us"
else
  echo "start-up not measured or not settled by 4 us"
end
if pd_avg > -1
  let pd_ua = pd_avg / 1u
  echo "pd_ua = $&pd_ua"
else
  echo "power-down current not measured"
end
if vcmt_window > 0 & vcmt_final > 0
  let track_dev_mv = abs(vcmt_window - vcmt_final) / 1m
  echo "track_dev_mv = $&track_dev_mv"
  echo "x_low_v = $&x_low"
  echo "x_high_v = $&x_high"
else
  echo "track recovery not measured"
end
.endc
.end
