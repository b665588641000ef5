* Comparator testbench

* supplies
Vdd vdd 0 {vdd}
Vddmain vddmain 0 {vdd}

* comparator clock, 1 MS/s pattern after the trim slot
Vclkc clkc 0 pwl(
+ 0n 0 30.75n 0 31.75n {vdd} 62n {vdd}
+ 63n 0 218.25n 0 219.25n {vdd} 249.5n {vdd}
+ 250.5n 0 280.75n 0 281.75n {vdd} 312n {vdd}
+ 313n 0 343.25n 0 344.25n {vdd} 374.5n {vdd}
+ 375.5n 0 405.75n 0 406.75n {vdd} 437n {vdd}
+ 438n 0 468.25n 0 469.25n {vdd} 499.5n {vdd}
+ 500.5n 0 530.75n 0 531.75n {vdd} 562n {vdd}
+ 563n 0 593.25n 0 594.25n {vdd} 624.5n {vdd}
+ 625.5n 0 655.75n 0 656.75n {vdd} 687n {vdd}
+ 688n 0 718.25n 0 719.25n {vdd} 749.5n {vdd}
+ 750.5n 0 780.75n 0 781.75n {vdd} 812n {vdd}
+ 813n 0 1030.75n 0 1031.75n {vdd} 1062n {vdd}
+ 1063n 0 1218.25n 0 1219.25n {vdd} 1249.5n {vdd}
+ 1250.5n 0 1280.75n 0 1281.75n {vdd} 1312n {vdd}
+ 1313n 0 1343.25n 0 1344.25n {vdd} 1374.5n {vdd}
+ 1375.5n 0 1405.75n 0 1406.75n {vdd} 1437n {vdd}
+ 1438n 0
+ )

* main comparator on driven inputs
* Vtrim moves INP to the trip point found by bisection, which keeps the 0.18 mV decisions valid
* in every mismatch sample.
Vmainp mainp 0 pwl(
+ 0n 0.5 140n 0.5 141n 0.51000 180n 0.51000 181n 0.50000 197.5n 0.50000
+ 198.5n 0.49991 260n 0.49991 261n 0.50009 322.5n 0.50009 323.5n 0.49991 385n 0.49991
+ 386n 0.95000 447.5n 0.95000 448.5n 0.05000 510n 0.05000 511n 0.95000 572.5n 0.95000
+ 573.5n 0.50009 615.75n 0.50009 616.75n 0.51009 635n 0.51009 636n 0.49991 697.5n 0.49991
+ 698.5n 0.49991 760n 0.49991 761n 0.50009 1010n 0.50009 1011n 0.49991 1197.5n 0.49991
+ 1198.5n 0.60009 1260n 0.60009 1261n 0.59991 1322.5n 0.59991 1323.5n 0.40009 1385n 0.40009
+ 1386n 0.39991
+ )
Vmainn mainn 0 pwl(
+ 0n 0.5 197.5n 0.5 198.5n 0.50009 260n 0.50009 261n 0.49991 322.5n 0.49991
+ 323.5n 0.50009 385n 0.50009 386n 0.05000 447.5n 0.05000 448.5n 0.95000 510n 0.95000
+ 511n 0.05000 572.5n 0.05000 573.5n 0.49991 635n 0.49991 636n 0.50009 697.5n 0.50009
+ 698.5n 0.50009 760n 0.50009 761n 0.49991 1010n 0.49991 1011n 0.50009 1197.5n 0.50009
+ 1198.5n 0.59991 1260n 0.59991 1261n 0.60009 1322.5n 0.60009 1323.5n 0.39991 1385n 0.39991
+ 1386n 0.40009
+ )
Vtrim trim mainp 0
Rmainp trim yp 100
Rmainn mainn yn 100
XCsp yp 0 cap_cmim w=36.5u l=36.5u
XCsn yn 0 cap_cmim w=36.5u l=36.5u
Vcin yp pinp 0
Xmain pinp yn clkc outp outn vddmain 0 comparator
* wire and flop-input estimates, 10 fF on every output
Cwoutp outp 0 10f
Cwoutn outn 0 10f

* expected OUTP after each decision
Vexpect expect 0 pwl(
+ 0n 0 218.75n 0 219.75n 0 281.25n 0 282.25n 1 343.75n 1
+ 344.75n 0 406.25n 0 407.25n 1 468.75n 1 469.75n 0 531.25n 0
+ 532.25n 1 593.75n 1 594.75n 1 656.25n 1 657.25n 0 718.75n 0
+ 719.75n 0 781.25n 0 782.25n 1 1031.25n 1 1032.25n 0
+ )

* ramp comparator, one decision a cycle
Vclkr clkr 0 pulse(0 {vdd} 30.75n 1n 1n 30.25n 62.5n)
Vrampp rampp 0 pwl(0 0.5 2u 0.5)
Vrampn rampn 0 pwl(0 0.5 2u 0.5)
Rrampp rampp rp 100
Rrampn rampn rn 100
XCrp rp 0 cap_cmim w=36.5u l=36.5u
XCrn rn 0 cap_cmim w=36.5u l=36.5u
Xramp rp rn clkr rop ron vdd 0 comparator
Cwrop rop 0 10f
Cwron ron 0 10f

* kickback comparator on floating inputs, moved through the flying capacitors
* The 1 Gohm feeds only set the DC level and have a 2 ms time constant.
Vkickcm kickcm 0 0.5
Rkickp kickcm kp 1g
Rkickn kickcm kn 1g
Vkickxp kxp 0 pwl(0 0 5n 0 6n 0.45 120n 0.45 121n 0.00009)
Vkickxn kxn 0 pwl(0 0 5n 0 6n -0.45 120n -0.45 121n -0.00009)
XCkp kp kxp cap_cmim w=36.5u l=36.5u
XCkn kn kxn cap_cmim w=36.5u l=36.5u
Xkick kp kn clkc kop kon vdd 0 comparator
Cwkop kop 0 10f
Cwkon kon 0 10f

* noise comparator, first stage held in its integrating state
* The chokes hold both first-stage drains at a quarter of the supply for the operating point and
* leave them free in .noise. The instance stays unpowered through the transients, which stall on
* the chokes otherwise, and is switched on just before .noise.
Vnoisesupply noisesupply 0 0
Vquarter quarter 0 0
Vnoisep noisep 0 dc 0.5 ac 1
Vnoisen noisen 0 0.5
Rnoisep noisep nyp 100
Rnoisen noisen nyn 100
Xnoise nyp nyn noisesupply nop non noisesupply 0 comparator
Lnoisep xnoise.dip quarter 1
Lnoisen xnoise.din quarter 1
Cwnop nop 0 10f
Cwnon non 0 10f

* start the SR latches away from their metastable point
.nodeset v(outp)=0 v(outn)={vdd} v(rop)=0 v(ron)={vdd} v(kop)=0 v(kon)={vdd}

.control
set num_threads=1
save v(vdd) v(clkc) v(outp) v(outn) v(expect) v(pinp) i(vcin) i(vddmain) v(xmain.dip)
save v(rop) v(kp) v(kn)

* bisect both trip points, one decision a run
* Every run caps the step at 0.1 ns because the time-step control alone moved the trip point
* by up to 2 mV.
echo "bisecting the trip points of the main and ramp comparators from -16 to +16 mV"
let level = vector(4)
let level[2] = 2e-6
set mainlow = -16
set mainhigh = 16
set ramplow = -16
set ramphigh = 16
repeat 9
  let mainmid = 0.5*($mainlow + $mainhigh)
  let maintrim = 1e-3*mainmid
  alter vtrim dc = $&maintrim
  let rampmid = 0.5*($ramplow + $ramphigh)
  let level[1] = 0.5 + 0.5e-3*rampmid
  let level[3] = level[1]
  alter @vrampp[pwl] = level
  let level[1] = 0.5 - 0.5e-3*rampmid
  let level[3] = level[1]
  alter @vrampn[pwl] = level
  tran 0.1n 62n 0 0.1n
  let last = length(time) - 1
  let mainup = v(outp)[last] gt 0.5*v(vdd)[0]
  let rampup = v(rop)[last] gt 0.5*v(vdd)[0]
  if mainup
    set mainhigh = "$&mainmid"
  else
    set mainlow = "$&mainmid"
  end
  if rampup
    set ramphigh = "$&rampmid"
  else
    set ramplow = "$&rampmid"
  end
  echo "  main $&mainmid mV gives $&mainup, ramp $&rampmid mV gives $&rampup"
end

* center the main inputs and ramp 0.1 mV a decision from 1 mV below the ramp trip point
let maintrim = 0.5e-3*($mainlow + $mainhigh)
alter vtrim dc = $&maintrim
let ramptrip = 0.5*($ramplow + $ramphigh)
set ramptrip = "$&ramptrip"
let level[0] = 0
let level[1] = 0.5 + 0.5e-3*(ramptrip - 1.05)
let level[2] = 1.5e-6
let level[3] = 0.5 + 0.5e-3*(ramptrip - 1.05 + 2.4)
alter @vrampp[pwl] = level
let level[1] = 1 - level[1]
let level[3] = 1 - level[3]
alter @vrampn[pwl] = level

echo "main run: decisions, offset ramp, kickback, input capacitance, power"
tran 0.1n 1.44u 0 0.1n
let half = 0.5*v(vdd)[0]
let rail = v(vdd)[0]

* take the offset at the first decision that flips
meas tran tflip when v(rop)=$&half rise=1 from=50n to=1.45u
let vos_mv = $ramptrip - 1 + 0.1*floor((tflip - 31.25e-9)/62.5e-9)

* time both outputs past half supply at 0.5 V common mode
meas tran p7 when v(outp)=$&half rise=1 from=281.25n to=312.5n
meas tran n7 when v(outn)=$&half fall=1 from=281.25n to=312.5n
meas tran p15 when v(outp)=$&half rise=1 from=781.25n to=812.5n
meas tran n15 when v(outn)=$&half fall=1 from=781.25n to=812.5n
meas tran n8 when v(outn)=$&half rise=1 from=343.75n to=375n
meas tran p8 when v(outp)=$&half fall=1 from=343.75n to=375n
meas tran n13 when v(outn)=$&half rise=1 from=656.25n to=687.5n
meas tran p13 when v(outp)=$&half fall=1 from=656.25n to=687.5n
meas tran n19 when v(outn)=$&half rise=1 from=1031.25n to=1062.5n
meas tran p19 when v(outp)=$&half fall=1 from=1031.25n to=1062.5n
let later7 = 0.5*(p7 + n7 + abs(p7 - n7)) - 281.25e-9
let later15 = 0.5*(p15 + n15 + abs(p15 - n15)) - 781.25e-9
let later8 = 0.5*(p8 + n8 + abs(p8 - n8)) - 343.75e-9
let later13 = 0.5*(p13 + n13 + abs(p13 - n13)) - 656.25e-9
let later19 = 0.5*(p19 + n19 + abs(p19 - n19)) - 1031.25e-9
let t_decide_pos_ns = 1e9*0.5*(later7 + later15 + abs(later7 - later15))
let neg = 0.5*(later8 + later13 + abs(later8 - later13))
let t_decide_neg_ns = 1e9*0.5*(neg + later19 + abs(neg - later19))
let t_decide_ns = 0.5*(t_decide_pos_ns + t_decide_neg_ns + abs(t_decide_pos_ns - t_decide_neg_ns))

* time the decisions at 0.6 V and 0.4 V common mode where their signs came out right
* Vtrim is found at 0.5 V, and in a mismatch sample the trip point may move by more than 0.18 mV
* with the common mode.
meas tran cm6 find v(outp) at=1248n
meas tran cm7 find v(outp) at=1310.5n
meas tran cm8 find v(outp) at=1373n
meas tran cm9 find v(outp) at=1435.5n
let cmright = (cm6 gt half)*(cm7 lt half)*(cm8 gt half)*(cm9 lt half)
if cmright
  meas tran p24 when v(outp)=$&half rise=1 from=1218.75n to=1250n
  meas tran n24 when v(outn)=$&half fall=1 from=1218.75n to=1250n
  meas tran n25 when v(outn)=$&half rise=1 from=1281.25n to=1312.5n
  meas tran p25 when v(outp)=$&half fall=1 from=1281.25n to=1312.5n
  meas tran p26 when v(outp)=$&half rise=1 from=1343.75n to=1375n
  meas tran n26 when v(outn)=$&half fall=1 from=1343.75n to=1375n
  meas tran n27 when v(outn)=$&half rise=1 from=1406.25n to=1437.5n
  meas tran p27 when v(outp)=$&half fall=1 from=1406.25n to=1437.5n
  let later24 = 0.5*(p24 + n24 + abs(p24 - n24)) - 1218.75e-9
  let later25 = 0.5*(p25 + n25 + abs(p25 - n25)) - 1281.25e-9
  let later26 = 0.5*(p26 + n26 + abs(p26 - n26)) - 1343.75e-9
  let later27 = 0.5*(p27 + n27 + abs(p27 - n27)) - 1406.25e-9
  let t_decide_cm06_ns = 1e9*0.5*(later24 + later25 + abs(later24 - later25))
  let t_decide_cm04_ns = 1e9*0.5*(later26 + later27 + abs(later26 - later27))
  print t_decide_cm06_ns t_decide_cm04_ns
else
  echo "decisions at 0.4 V and 0.6 V common mode not timed: the trip point moved past 0.18 mV"
end

* check that the outputs hold each decision while CLKC is low
let holding = (v(clkc) lt half)*(time gt 250e-9)*(time lt 1200e-9)
let errorp = vecmax(holding*abs(v(outp) - rail*v(expect)))
let errorn = vecmax(holding*abs(v(outn) - rail*(1 - v(expect))))
let hold_ok = (errorp lt 0.1*rail)*(errorn lt 0.1*rail)

* check the sign at +-0.9 V differential
meas tran large_pos_outp_v find v(outp) at=435.5n
meas tran large_pos_outn_v find v(outn) at=435.5n
meas tran large_neg_outp_v find v(outp) at=498n
meas tran large_neg_outn_v find v(outn) at=498n
let sign_large_ok = (large_pos_outp_v gt 0.9*rail)*(large_pos_outn_v lt 0.1*rail)*(large_neg_outp_v lt 0.1*rail)*(large_neg_outn_v gt 0.9*rail)

* time the first output to move at -0.9 V differential, the fastest change after CLKC rises
meas tran large_first when v(outn)=$&half rise=1 from=468.75n to=500n
let t_large_ns = 1e9*(large_first - 468.75e-9)
print t_large_ns

* measure the differential kickback left after one decision, 0.9 V in cycle 3 and 0.18 mV in cycle 6
let kickdiff = v(kp) - v(kn)
meas tran large0 find kickdiff at=29.25n
meas tran large1 find kickdiff at=118n
meas tran largehigh max kickdiff from=29.25n to=118n
meas tran largelow min kickdiff from=29.25n to=118n
meas tran small0 find kickdiff at=216.75n
meas tran small1 find kickdiff at=279.25n
meas tran smallhigh max kickdiff from=216.75n to=279.25n
meas tran smalllow min kickdiff from=216.75n to=279.25n
let kick_large_mv = 1e3*(large1 - large0)
let kick_small_mv = 1e3*(small1 - small0)
let kick_mv = 0.5*(abs(kick_large_mv) + abs(kick_small_mv) + abs(abs(kick_large_mv) - abs(kick_small_mv)))
let peakhigh = abs(largehigh - large0)
let peaklow = abs(largelow - large0)
let kick_peak_mv = 1e3*0.5*(peakhigh + peaklow + abs(peakhigh - peaklow))

* measure input capacitance from the charge drawn over a 10 mV step late in evaluate
meas tran qeval integ i(vcin) from=615.25n to=624n
meas tran veval0 find v(pinp) at=615.25n
meas tran veval1 find v(pinp) at=624n
let cin_ff = 1e15*qeval/(veval1 - veval0)

* repeat in reset, less the charge drawn over the same time before the step
* The floating tail node still settles in reset and the gates draw a small current of their own.
meas tran qreset integ i(vcin) from=139.5n to=151n
meas tran qresetbase integ i(vcin) from=128n to=139.5n
meas tran vreset0 find v(pinp) at=139.5n
meas tran vreset1 find v(pinp) at=151n
let cin_reset_ff = 1e15*(qreset - qresetbase)/(vreset1 - vreset0)

* integrate supply power over one conversion of eleven decisions
meas tran charge integ i(vddmain) from=62.5n to=1062.5n
let power_uw = -1e12*charge*rail

* take the integration time from CLKC rising to the first-stage drain at half supply
meas tran drain when v(xmain.dip)=$&half rise=1 from=281.25n to=312.5n
let tint_ns = 1e9*(drain - 281.25e-9)
let bandwidth = 0.5e9/tint_ns

print vos_mv t_decide_ns t_decide_pos_ns t_decide_neg_ns hold_ok sign_large_ok
print large_pos_outp_v large_neg_outp_v
print kick_mv kick_large_mv kick_small_mv kick_peak_mv
print cin_ff cin_reset_ff power_uw tint_ns

* integrate the input-referred noise from 1 kHz to 1/(2 tint)
* This is an estimate from .noise on the first stage in its integrating state, because ngspice
* has no periodic noise analysis and its devices are silent in transient.
echo "noise of the first stage up to $&bandwidth Hz"
let quarter = 0.25*rail
alter vnoisesupply dc = $&rail
alter vquarter dc = $&quarter
delete all
noise v(xnoise.dip, xnoise.din) vnoisep dec 20 1k $&bandwidth
let noise_mv = 1e3*inoise_total
print noise_mv
.endc

.end
