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
Vdddual vdddual 0 {vdd}
Vrefdual ref_dual 0 {vref}
Rrefpdual ref_dual refpdual 10
Rrefndual refndual 0 10
Vddtd vddtd 0 {vdd}
Vreftd ref_track_dual 0 {vref}
Rrefptd ref_track_dual refptd 10
Rrefntd refntd 0 10

* release power-down of the start-up copies at 1 us
Vpd cmpd 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vrun run 0 0

* drive the inputs behind S1
* The track copies get a new sample at 1 us, 100 mV higher in common mode.
* Every channel has its own source resistors, so the copies cannot load each
* other through them.
Vmid mid_source 0 0.5
Rmid mid_source mid 100
Rmida mid_source mida 100
Rmidb mid_source midb 100
Vinp inp_source 0 pwl(0 0.45 1u 0.45 1.001u 0.55)
Rinp inp_source inp 100
Rinpa inp_source inpa 100
Rinpb inp_source inpb 100
Vinn inn_source 0 pwl(0 0.45 1u 0.45 1.001u 0.55)
Rinn inn_source inn 100
Rinna inn_source inna 100
Rinnb inn_source innb 100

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

* dual start-up copy with S2 closed onto both channels
Xstartd refpdual refndual vcmd cmpd vdddual 0 cm_buffer
Cwstartd vcmd 0 200f
XS2pad vcmd xpad 0 rppd w=1u l=5.56u
XS2nad vcmd xnad 0 rppd w=1u l=5.56u
XS2pbd vcmd xpbd 0 rppd w=1u l=5.56u
XS2nbd vcmd xnbd 0 rppd w=1u l=5.56u
XCdacpad xpad 0 cap_cmim w=32u l=32u
XCdacnad xnad 0 cap_cmim w=32u l=32u
XCdacpbd xpbd 0 cap_cmim w=32u l=32u
XCdacnbd xnbd 0 cap_cmim w=32u l=32u
XCspad ypad xpad cap_cmim w=36.5u l=36.5u
XCsnad ynad xnad cap_cmim w=36.5u l=36.5u
XCspbd ypbd xpbd cap_cmim w=36.5u l=36.5u
XCsnbd ynbd xnbd cap_cmim w=36.5u l=36.5u
XS1pad mida ypad 0 rppd w=1u l=9.46u
XS1nad mida ynad 0 rppd w=1u l=9.46u
XS1pbd midb ypbd 0 rppd w=1u l=9.46u
XS1nbd midb ynbd 0 rppd w=1u l=9.46u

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

* dual track copy, both channels pushed the same way
Xtrackd refptd refntd vcmtd run vddtd 0 cm_buffer
Cwtrackd vcmtd 0 200f
XS2ptad xptad phi2 vcmtd 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS2ntad xntad phi2 vcmtd 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS2ptbd xptbd phi2 vcmtd 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XS2ntbd xntbd phi2 vcmtd 0 sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XCdacptad xptad bp cap_cmim w=32u l=32u
XCdacntad xntad bn cap_cmim w=32u l=32u
XCdacptbd xptbd bp cap_cmim w=32u l=32u
XCdacntbd xntbd bn cap_cmim w=32u l=32u
XCsptad yptad xptad cap_cmim w=36.5u l=36.5u
XCsntad yntad xntad cap_cmim w=36.5u l=36.5u
XCsptbd yptbd xptbd cap_cmim w=36.5u l=36.5u
XCsntbd yntbd xntbd cap_cmim w=36.5u l=36.5u
XS1ptad inpa yptad 0 rppd w=1u l=9.46u
XS1ntad inna yntad 0 rppd w=1u l=9.46u
XS1ptbd inpb yptbd 0 rppd w=1u l=9.46u
XS1ntbd innb yntbd 0 rppd w=1u l=9.46u

.control
set num_threads=1
save v(vcm) v(vcmd) v(vcmt) v(vcmtd) v(xpt) v(xnt) vdd#branch vref#branch

* Cap the step at 5 ns rather than 1 ns. The finer step moved no figure by
* more than 0.1 mV or 1 ns and took three times as long.
tran 1n 6u 0 5n

* mark every measure as not run
let pd_avg = -1
let vcm_final = -1
let drift = 1
let t_settled = -1
let vcmd_final = -1
let drift_dual = 1
let t_settled_dual = -1
let vcmt_final = -1
let vcmt_window = -1
let vcmtd_final = -1
let vcmtd_window = -1
let x_low = 9
let x_high = -9

* power-down current
let istart = -(i(vdd) + i(vref))
meas tran pd_avg avg istart from=0.5u to=1u

* settle time after release
meas tran vcm_final avg v(vcm) from=5.5u to=6u
let vcm_error = abs(v(vcm) - vcm_final)
meas tran drift max vcm_error from=5u to=6u
meas tran t_settled when vcm_error=5m cross=last from=1u to=5.5u
meas tran vcmd_final avg v(vcmd) from=5.5u to=6u
let vcmd_error = abs(v(vcmd) - vcmd_final)
meas tran drift_dual max vcmd_error from=5u to=6u
meas tran t_settled_dual when vcmd_error=5m cross=last from=1u to=5.5u

* deviation at the end of the track window
meas tran x_low find v(xpt) at=0.99u
meas tran x_high find v(xnt) at=0.99u
meas tran vcmt_final avg v(vcmt) from=5.5u to=6u
meas tran vcmt_window find v(vcmt) at=1.1875u
meas tran vcmtd_final avg v(vcmtd) from=5.5u to=6u
meas tran vcmtd_window find v(vcmtd) at=1.1875u

* print what was measured
* A dead buffer leaves VCM at VSS, within 5 mV of its own final value from
* the start, so a final level below 0.3 V counts as no start-up.
if t_settled > 0 & vcm_final > 0.3 & drift < 2m & t_settled_dual > 0 & vcmd_final > 0.3 & drift_dual < 2m
  let startup_single_us = (t_settled - 1u) / 1u
  let startup_dual_us = (t_settled_dual - 1u) / 1u
  let startup_us = startup_single_us
  if startup_dual_us > startup_us
    let startup_us = startup_dual_us
  end
  echo "startup_single_us = $&startup_single_us"
  echo "startup_dual_us = $&startup_dual_us"
  echo "startup_us = $&startup_us"
else
  echo "start-up not measured, not settled by 5 us or below 0.3 V"
end
if pd_avg > -1
  let pd_ua = pd_avg / 1u
  echo "pd_ua = $&pd_ua"
else
  echo "power-down current not measured"
end
if vcmt_window > 0 & vcmt_final > 0 & x_low < 9 & x_high > -9
  let track_dev_mv = abs(vcmt_window - vcmt_final) / 1m
  echo "track_dev_mv = $&track_dev_mv"
  echo "x_low_v = $&x_low"
  echo "x_high_v = $&x_high"
else
  echo "track recovery not measured"
end
if vcmtd_window > 0 & vcmtd_final > 0
  let track_dev_dual_mv = abs(vcmtd_window - vcmtd_final) / 1m
  echo "track_dev_dual_mv = $&track_dev_dual_mv"
else
  echo "dual track recovery not measured"
end
.endc
.end
