* Input and transfer switches
.param tcyc=62.5n tconv=1u t0=20n

* supply the cells
Vdd vdd 0 {vdd}

* clock three conversions
Vphi1 phi1 0 PULSE(0 {vdd} {t0} 1n 1n {3*tcyc-1n} {tconv})
Vphi2 phi2 0 PULSE(0 {vdd} {t0} 1n 1n {5*tcyc-1n} {tconv})
Vboost boost 0 PULSE(0 {vdd} {t0+tcyc} 1n 1n {4*tcyc-1n} {tconv})

* step the inputs full scale between samples
Vinp inp 0 PWL(0 1.0 {t0+10*tcyc} 1.0 {t0+10*tcyc+1n} 0 {t0+tconv+10*tcyc} 0 {t0+tconv+10*tcyc+1n} 1.0)
Vinn inn 0 PWL(0 0 {t0+10*tcyc} 0 {t0+10*tcyc+1n} 1.0 {t0+tconv+10*tcyc} 1.0 {t0+tconv+10*tcyc+1n} 0)
Rinp inp vinp 100
Rinn inn vinn 100

* stand in for the VCM buffer's output impedance
Vcm cmsrc 0 0.6
Rcm cmsrc vcm 1k

* hold the DAC bottom plates, one node a side
* The last trial of each conversion drives X to the ends of its range (-0.12 V and 1.32 V),
* so that the next track starts from the worst oxide case.
Vbotp botp 0 PWL(0 0.9 {t0+15*tcyc} 0.9 {t0+15*tcyc+1n} 0.137 {t0+tconv+15*tcyc} 0.137 {t0+tconv+15*tcyc+1n} 0.894)
Vbotn botn 0 PWL(0 0.1 {t0+15*tcyc} 0.1 {t0+15*tcyc+1n} 0.857 {t0+tconv+15*tcyc} 0.857 {t0+tconv+15*tcyc+1n} 0.094)
Rbotp botp dacp 10
Rbotn botn dacn 10

* place the switches under test
Xbootp vinp yp phi1 vdd 0 bootstrap
Xbootn vinn yn phi1 vdd 0 bootstrap
Xtran xp xn vcm phi2 boost vdd 0 transfer

* load X and Y with Cs and the DAC
XCsp yp xp cap_cmim w=36.5u l=36.5u
XCsn yn xn cap_cmim w=36.5u l=36.5u
XCdacp xp dacp cap_cmim w=32u l=32u
XCdacn xn dacn cap_cmim w=32u l=32u

* load Y with the comparator input
XCcp yp 0 cap_cmim w=3.65u l=3.65u
XCcn yn 0 cap_cmim w=3.65u l=3.65u

* estimate wire on X and Y
CwXp xp 0 50f
CwXn xn 0 50f
CwYp yp 0 10f
CwYn yn 0 10f

* ramp a held-on S1 slowly with 10 mV across it
Vphion phion 0 PULSE(0 {vdd} {t0} 1n 1n 10u 20u)
Vrr1 rr1 0 PWL(0 0 {t0+100n} 0 {t0+1100n} 1.0)
Vrr2 rr2 0 PWL(0 0.01 {t0+100n} 0.01 {t0+1100n} 1.01)
Rr1 rr1 rvin 100
Rr2 rr2 rsen 100
Vrsen rsen ry 0
Xbootr rvin ry phion vdd 0 bootstrap

* boost a held-on S2 with X 10 mV either side of VCM
Vboostr boostr 0 PULSE(0 {vdd} {t0+tcyc} 1n 1n 10u 20u)
Vrxp rxp 0 0.61
Vrxn rxn 0 0.59
Vrcm rcm 0 0.6
Xtranr rxp rxn rcm phion boostr vdd 0 transfer

* hold X low at an open S2
Vlxp lxp 0 -0.12
Vlxn lxn 0 0
Vlcm lcmsrc 0 0.6
Rlcm lcmsrc lcm 1k
Xtranl lxp lxn lcm 0 0 vdd 0 transfer

* short a clocked S2 to VCM for the boost charge
Vqcm qcm 0 0.6
Xtranq qcm qcm qcm phi2 boost vdd 0 transfer

* hold S1 open at its worst
* Y sits below ground as in the compensation step, or high over a low input.
Vovin ovin 0 1.0
Voy oy 0 -0.05
Xbooto ovin oy 0 vdd 0 bootstrap
Vlvin lvin 0 0
Vly ly 0 1.0
Xbootl lvin ly 0 vdd 0 bootstrap

* mask the first 5 ns after each clock edge for the oxide check
Vmask mask 0 PULSE(0 1 {t0+5n} 10p 10p {tcyc-5n-20p} {tcyc})

* X and Y float on capacitors, so the operating point can fail and ngspice then takes its
* transient start. Nothing here latches, and every node is settled before the first edge.
.options method=gear reltol=1e-4

.control
set num_threads=1
save inp inn vinp vinn yp yn xp xn vcm mask vdd i(vrsen) rvin ry i(vrxp) i(vrxn) i(vlxp) i(vlxn) i(voy) i(vly) i(vqcm)
save xbootp.g xbootp.t xbootp.b xbootp.n xbootp.gc xbootp.p1 xbootp.p1b
save xbootn.g xbootn.t xbootn.b xbootn.n xbootn.gc xbootn.p1 xbootn.p1b
save xtran.g xtran.t xtran.b xtran.n xtran.gc xtran.p2 xtran.p2b xtran.en xtran.enb
tran 0.1n 2420n 0 0.5n
echo "switches: transient done"

* resample on a uniform grid so that times become indices
linearize
let dt = 0.1n
let t0 = 20n
let tcyc = 62.5n
let tconv = 1u
let lsb = 1.8m

* measure the track error after each step
let err = 0
let derr = 0
foreach k 1 2
 let i = floor((t0 + $k*tconv + 3*tcyc - 1n)/dt + 0.5)
 let ep = v(yp)[i] - v(xp)[i] - v(inp)[i] + 0.6
 let en = v(yn)[i] - v(xn)[i] - v(inn)[i] + 0.6
 foreach side ep en
  let err = (err + abs({$side}) + abs(err - abs({$side})))/2
 end
 let e = abs(ep - en)
 let derr = (derr + e + abs(derr - e))/2
end
let track_err_lsb = err/lsb
let track_diff_lsb = derr/lsb

* measure the charge-injection mismatch as S2 opens
let inj = 0
let dx = v(xp) - v(xn)
foreach k 1 2
 let ib = floor((t0 + $k*tconv + 5*tcyc - 1n)/dt + 0.5)
 let ia = floor((t0 + $k*tconv + 6*tcyc - 1n)/dt + 0.5)
 let e = abs(dx[ia] - dx[ib])
 let inj = (inj + e + abs(inj - e))/2
end
let inject_mv = inj*1000

* take the largest S1 resistance over the ramp
let ron = (v(ry) - v(rvin))/i(vrsen)
let ron1_kohm = vecmax(ron[floor((t0 + 100n)/dt),floor((t0 + 1100n)/dt)])/1k

* take the boosted S2 resistance
let i1 = floor((t0 + 250n)/dt)
let i2 = floor((t0 + 300n)/dt)
let rp = 0.01/mean(-i(vrxp)[i1,i2])
let rn = 0.01/mean(i(vrxn)[i1,i2])
let ron2_kohm = (rp + rn + abs(rp - rn))/2/1k

* average the off currents over the last 500 ns
let i1 = length(time) - 5000
let i2 = length(time) - 1
let leak2_na = abs(mean(i(vlxp)[i1,i2]))*1e9
let leak2_x0_na = abs(mean(i(vlxn)[i1,i2]))*1e9
let off1_na = abs(mean(i(voy)[i1,i2]))*1e9
let leak1_na = abs(mean(i(vly)[i1,i2]))*1e9

* integrate the VCM charge over the second conversion
let i1 = floor((t0 + tconv)/dt)
let i2 = floor((t0 + 2*tconv)/dt)
let vcm_charge_fc = abs(mean(i(vqcm)[i1,i2]))*tconv*1e15

* report the X that the last trials left
let x_min_v = v(xp)[floor((t0 + tconv - 1n)/dt + 0.5)]
let x_max_v = v(xp)[floor((t0 + 2*tconv - 1n)/dt + 0.5)]

* find the largest oxide voltage of the switch and boost devices
* Only states longer than 5 ns count, through the mask.
let vd = v(vdd)
let w = 0*vd
foreach s p n
 let vin = v(vin{$s})
 let yy = v(y{$s})
 let g = v(xboot{$s}.g)
 let t = v(xboot{$s}.t)
 let bb = v(xboot{$s}.b)
 let n = v(xboot{$s}.n)
 let gc = v(xboot{$s}.gc)
 let p = v(xboot{$s}.p1)
 let pb = v(xboot{$s}.p1b)
 foreach d g-vin g-yy g-bb g-t g-n g-vd n-t p-n p-bb p-vd vd-gc pb-gc pb-bb pb
  let e = abs({$d})
  let w = (w + e + abs(w - e))/2
 end
end
let g = v(xtran.g)
let t = v(xtran.t)
let bb = v(xtran.b)
let n = v(xtran.n)
let gc = v(xtran.gc)
let p = v(xtran.p2)
let pb = v(xtran.p2b)
let en = v(xtran.en)
let eb = v(xtran.enb)
let xa = v(xp)
let xb = v(xn)
let cm = v(vcm)
foreach d g-xa g-xb g-cm g-bb g-t g-n g-vd n-t p-n p-bb p-vd vd-gc pb-gc pb eb-bb eb en-cm en-bb eb-cm
 let e = abs({$d})
 let w = (w + e + abs(w - e))/2
end
let oxide_max_v = vecmax(w*v(mask))

* print the figures
echo "switches: figures"
print ron1_kohm ron2_kohm track_err_lsb track_diff_lsb leak2_na leak2_x0_na leak1_na off1_na inject_mv oxide_max_v vcm_charge_fc x_min_v x_max_v
.endc
.end
