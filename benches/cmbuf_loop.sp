* Common-mode buffer loop gain

* supplies and reference, one set a copy
Vddon vddon 0 {vdd}
Vrefon ref_on 0 {vref}
Rrefpon ref_on refpon 10
Rrefnon refnon 0 10
Vddoff vddoff 0 {vdd}
Vrefoff ref_off 0 {vref}
Rrefpoff ref_off refpoff 10
Rrefnoff refnoff 0 10
Vdddual vdddual 0 {vdd}
Vrefdual ref_dual 0 {vref}
Rrefpdual ref_dual refpdual 10
Rrefndual refndual 0 10
Vrun run 0 0
Vmid mid_source 0 0.5
Rmid mid_source mid 100
Rmida mid_source mida 100
Rmidb mid_source midb 100

* copy with S2 closed: both X nodes through 1.5 kohm
Xon refpon refnon vcmon run vddon 0 cm_buffer
Cwon vcmon 0 100f
XS2p vcmon xp 0 rppd w=1u l=5.56u
XS2n vcmon xn 0 rppd w=1u l=5.56u
XCdacp xp 0 cap_cmim w=32u l=32u
XCdacn xn 0 cap_cmim w=32u l=32u
XCsp yp xp cap_cmim w=36.5u l=36.5u
XCsn yn xn cap_cmim w=36.5u l=36.5u
XS1p mid yp 0 rppd w=1u l=9.46u
XS1n mid yn 0 rppd w=1u l=9.46u

* dual copy with S2 closed: four X nodes through 1.5 kohm
Xdual refpdual refndual vcmdual run vdddual 0 cm_buffer
Cwdual vcmdual 0 200f
XS2pa vcmdual xpa 0 rppd w=1u l=5.56u
XS2na vcmdual xna 0 rppd w=1u l=5.56u
XS2pb vcmdual xpb 0 rppd w=1u l=5.56u
XS2nb vcmdual xnb 0 rppd w=1u l=5.56u
XCdacpa xpa 0 cap_cmim w=32u l=32u
XCdacna xna 0 cap_cmim w=32u l=32u
XCdacpb xpb 0 cap_cmim w=32u l=32u
XCdacnb xnb 0 cap_cmim w=32u l=32u
XCspa ypa xpa cap_cmim w=36.5u l=36.5u
XCsna yna xna cap_cmim w=36.5u l=36.5u
XCspb ypb xpb cap_cmim w=36.5u l=36.5u
XCsnb ynb xnb cap_cmim w=36.5u l=36.5u
XS1pa mida ypa 0 rppd w=1u l=9.46u
XS1na mida yna 0 rppd w=1u l=9.46u
XS1pb midb ypb 0 rppd w=1u l=9.46u
XS1nb midb ynb 0 rppd w=1u l=9.46u

* copy with S2 open: wire only
Xoff refpoff refnoff vcmoff run vddoff 0 cm_buffer
Cwoff vcmoff 0 100f

* Break the loop across the cell's gate resistor (drive to shunt_gate) by
* Middlebrook's double injection in Tian's form. The resistor stays in
* parallel with the probe, so its current is taken out of the voltage run.
* Its value is measured in place with 1 mV on the probe, because the shunt
* gate draws no DC current and a copy would carry its own mismatch.
Vprobeon xon.drive xon.shunt_gate dc 0 ac 1
Iprobeon 0 xon.drive dc 0 ac 0
Vprobeoff xoff.drive xoff.shunt_gate dc 0 ac 1
Iprobeoff 0 xoff.drive dc 0 ac 0
Vprobedual xdual.drive xdual.shunt_gate dc 0 ac 1
Iprobedual 0 xdual.drive dc 0 ac 0

.control
set num_threads=1
save v(vcmon) v(xon.drive) v(xoff.drive) v(xdual.drive) vprobeon#branch vprobeoff#branch vprobedual#branch vddon#branch vrefon#branch

* measure the gate resistors in place
alter vprobeon dc = 1m
alter vprobeoff dc = 1m
alter vprobedual dc = 1m
op
let rgate_on = -1m / i(vprobeon)
let rgate_off = -1m / i(vprobeoff)
let rgate_dual = -1m / i(vprobedual)
set probe_run = $curplot
alter vprobeon dc = 0
alter vprobeoff dc = 0
alter vprobedual dc = 0

* operating point
op
let vcm_v = v(vcmon)
echo "vcm_v = $&vcm_v"

* voltage injection
ac dec 50 1k 1g
let von = v(xon.drive)
let ion = i(vprobeon) + 1 / {$probe_run}.rgate_on
let voff = v(xoff.drive)
let ioff = i(vprobeoff) + 1 / {$probe_run}.rgate_off
let vdual = v(xdual.drive)
let idual = i(vprobedual) + 1 / {$probe_run}.rgate_dual
set voltage_run = $curplot

* current injection
alter vprobeon ac = 0
alter vprobeoff ac = 0
alter vprobedual ac = 0
alter iprobeon ac = 1
alter iprobeoff ac = 1
alter iprobedual ac = 1
ac dec 50 1k 1g

* combine into the loop gain
let t_on = -1 / (1 - 1 / (2 * ({$voltage_run}.ion * v(xon.drive) - {$voltage_run}.von * i(vprobeon)) + {$voltage_run}.von + i(vprobeon)))
let t_off = -1 / (1 - 1 / (2 * ({$voltage_run}.ioff * v(xoff.drive) - {$voltage_run}.voff * i(vprobeoff)) + {$voltage_run}.voff + i(vprobeoff)))
let t_dual = -1 / (1 - 1 / (2 * ({$voltage_run}.idual * v(xdual.drive) - {$voltage_run}.vdual * i(vprobedual)) + {$voltage_run}.vdual + i(vprobedual)))
let gain_on = db(t_on)
let gain_off = db(t_off)
let gain_dual = db(t_dual)
let phase_on = 180 / pi * cph(t_on)
let phase_off = 180 / pi * cph(t_off)
let phase_dual = 180 / pi * cph(t_dual)

* mark every measure as not run
let f_on = -1
let f_off = -1
let f_dual = -1
let lag_on = -999
let lag_off = -999
let lag_dual = -999
let peak_on = 99
let peak_off = 99
let peak_dual = 99

* phase margin at the first 0 dB crossing
meas ac f_on when gain_on=0 fall=1
meas ac f_off when gain_off=0 fall=1
meas ac f_dual when gain_dual=0 fall=1
meas ac lag_on find phase_on at=f_on
meas ac lag_off find phase_off at=f_off
meas ac lag_dual find phase_dual at=f_dual

* check that the gain stays below 0 dB beyond the crossing
let beyond_on = 1.5 * f_on
let beyond_off = 1.5 * f_off
let beyond_dual = 1.5 * f_dual
meas ac peak_on max gain_on from=$&beyond_on to=1g
meas ac peak_off max gain_off from=$&beyond_off to=1g
meas ac peak_dual max gain_dual from=$&beyond_dual to=1g
let dc_gain_db = gain_on[0]
let dc_gain_dual_db = gain_dual[0]
echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_dual_db = $&dc_gain_dual_db"
if peak_on > 0 | peak_off > 0 | peak_dual > 0
  echo "loop gain crosses 0 dB more than once"
end
if f_on > 0 & f_off > 0 & f_dual > 0 & lag_on > -999 & lag_off > -999 & lag_dual > -999 & peak_on < 0 & peak_off < 0 & peak_dual < 0
  let pm_on = 180 + lag_on
  let pm_off = 180 + lag_off
  let pm_dual = 180 + lag_dual
  let pm_deg = pm_on
  if pm_off < pm_deg
    let pm_deg = pm_off
  end
  if pm_dual < pm_deg
    let pm_deg = pm_dual
  end
  let ugf_on_mhz = f_on / 1meg
  let ugf_off_mhz = f_off / 1meg
  let ugf_dual_mhz = f_dual / 1meg
  echo "pm_on_deg = $&pm_on"
  echo "pm_off_deg = $&pm_off"
  echo "pm_dual_deg = $&pm_dual"
  echo "ugf_on_mhz = $&ugf_on_mhz"
  echo "ugf_off_mhz = $&ugf_off_mhz"
  echo "ugf_dual_mhz = $&ugf_dual_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "phase margin not measured"
end

* take the active current from a transient
tran 10n 3u
let iq_vdd = -i(vddon)
let iq_ref = -i(vrefon)
let i_vdd = -1
let i_ref = -1
meas tran i_vdd avg iq_vdd from=2u to=3u
meas tran i_ref avg iq_ref from=2u to=3u
if i_vdd > 0 & i_ref > 0
  let ivdd_ua = i_vdd / 1u
  let iref_ua = i_ref / 1u
  echo "ivdd_ua = $&ivdd_ua"
  echo "iref_ua = $&iref_ua"
else
  echo "active current not measured"
end
.endc
.end
