* DAC driver settling

* supply the drivers and the reference
* 10 ohm is the reference source impedance of every bench.
Vdd vdd 0 {vdd}
Vrefp refsource 0 {vref}
Rrefp refsource refp 10
Rrefn refn 0 10

* decouple the reference as the top level does
* 81.6 um square is the top level's 10 pF REFP capacitor, and 50 fF its REFP wire estimate.
XCref refp refn cap_cmim w=81.6u l=81.6u
CwREFP refp 0 50f

* hold X at VCM through the transfer switch's budget
* 0.6 V is the VCM level, 1 kohm the buffer's output impedance as in the switches bench,
* and 1.5 kohm the largest S2 resistance allowed. The second run alters the holds to
* 10 Gohm, which releases X for the search (a 15 ms time constant against 2.3 us).
Vcm cmsource 0 0.6
Rcm cmsource vcm 1k
Rholdp vcm xp 1.5k
Rholdn vcm xn 1.5k

* let Y float at the comparator's common mode
* 0.5 V is the input common mode, and 10 Gohm only sets the DC level.
Vycm ycm 0 0.5
Rfeedp ycm yp 10g
Rfeedn ycm yn 10g

* load Y with the comparator
* 3.65 um square is the comparator's 20 fF input budget, and 5 fF the top level's Y wire estimate.
XCcp yp 0 cap_cmim w=3.65u l=3.65u
XCcn yn 0 cap_cmim w=3.65u l=3.65u
CwYp yp 0 5f
CwYn yn 0 5f

* move bit 9 through two compensations, then step every bit up and down
* Edges take 1 ns, like every logic edge of the benches, and 1 kohm stands for a standard-cell
* output stage as in the whole-macro benches. A cycle is 62.5 ns. After 20 ns of rest, D9SLOW
* rises at mid-cycle 3 (20 ns and 145 ns), D9 moves at the start of cycle 4 (51.25 ns and
* 176.25 ns), D9SLOW falls at mid-cycle 4 (82.5 ns and 207.5 ns), and X would be released at
* the start of cycle 5 (113.75 ns and 238.75 ns). From 300 ns each bit gets two 100 ns windows,
* set then cleared (bit 9, which starts set, cleared then set), so that the final value is read
* 95 ns after the edge, far beyond the 20 ns that a bit may take. The pulses' 1 s period never
* repeats.
Vd9slow d9slows 0 pwl(0 0 20n 0 21n {vdd} 82.5n {vdd} 83.5n 0 145n 0 146n {vdd} 207.5n {vdd} 208.5n 0)
Vd9 d9s 0 pwl(0 {vdd} 51.25n {vdd} 52.25n 0 176.25n 0 177.25n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd})
Vd8 d8s 0 pulse(0 {vdd} 500n 1n 1n 99n 1)
Vd7 d7s 0 pulse(0 {vdd} 700n 1n 1n 99n 1)
Vd6 d6s 0 pulse(0 {vdd} 900n 1n 1n 99n 1)
Vd5 d5s 0 pulse(0 {vdd} 1100n 1n 1n 99n 1)
Vd4 d4s 0 pulse(0 {vdd} 1300n 1n 1n 99n 1)
Vd3 d3s 0 pulse(0 {vdd} 1500n 1n 1n 99n 1)
Vd2 d2s 0 pulse(0 {vdd} 1700n 1n 1n 99n 1)
Vd1 d1s 0 pulse(0 {vdd} 1900n 1n 1n 99n 1)
Vd0 d0s 0 pulse(0 {vdd} 2100n 1n 1n 99n 1)
Rd9slow d9slows d9slow 1k
Rd9 d9s d9 1k
Rd8 d8s d8 1k
Rd7 d7s d7 1k
Rd6 d6s d6 1k
Rd5 d5s d5 1k
Rd4 d4s d4 1k
Rd3 d3s d3 1k
Rd2 d2s d2 1k
Rd1 d1s d1 1k
Rd0 d0s d0 1k

* place the drivers and the array
Xdrv d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 d9slow bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 b0p dn refp refn vdd 0 dac_driver
Xcap xp xn yp yn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 b0p dn 0 cap_array

* integrate with gear, which keeps the kit's MOS models clear of 'timestep too small'
.options method=gear

.control
set num_threads=1
save xp xn yp yn bp9 bn9

* run the compensation moves with X held
* The step is capped at 0.1 ns, a tenth of the edges, and the result resampled every 0.05 ns
* so that times become indices. The run stops at 250 ns, just after the second release.
echo "dac_settle: compensation moves with X held through 1.5 kohm"
tran 0.05n 250n 0 0.1n
linearize
set held = $curplot
let dt = 0.05n
let tcyc = 62.5n

* take X's excursion over cycle 4 of each move, against X just before D9 moves
* Cycle 4 starts half a cycle after D9SLOW rises, its slow part lasts half a cycle and the
* strong leg then finishes it for another half. The share of each plate's move made by the
* slow leg is read at mid-cycle 4.
let slow = 0
let strong = 0
let back = 0
let share = 1
foreach start 20n 145n
  let i0 = floor(($start + 0.5*tcyc)/dt + 0.5)
  let i1 = floor(($start + tcyc)/dt + 0.5)
  let i2 = floor(($start + 1.5*tcyc)/dt + 0.5)
  foreach side xp xn
    let x = v({$side})
    let rest = x[i0 - 1]
    let e = vecmax(abs(x[i0,i1] - rest))
    let slow = (slow + e + abs(slow - e))/2
    let e = vecmax(abs(x[i1,i2] - rest))
    let strong = (strong + e + abs(strong - e))/2
  end
  foreach plate bp9 bn9
    let b = v({$plate})
    let e = (b[i1] - b[i0 - 1])/(b[i2] - b[i0 - 1])
    let share = (share + e - abs(share - e))/2
  end
  let d = v(xp) - v(xn)
  let e = abs(d[i2] - d[i0 - 1])
  let back = (back + e + abs(back - e))/2
end
let slow_share_pct = 100*share
let x_slow_mv = 1e3*slow
let x_strong_mv = 1e3*strong
let x_comp_mv = 1e3*(slow + strong + abs(slow - strong))/2
echo "dac_settle: X moved $&x_slow_mv mV on the slow leg and $&x_strong_mv mV on the strong leg"

* release X and step every bit
* The run stops at 2300 ns, the end of the twentieth window.
alter rholdp = 10g
alter rholdn = 10g
echo "dac_settle: one full step of each bit up and down with X floating"
tran 0.05n 2300n 0 0.1n
linearize
let dt = 0.05n
let twin = 100n
let tfirst = 300n
let ydiff = v(yp) - v(yn)

* take full scale and the LSB from bit 9's step, which is 512 LSB
* Every window's final value is the mean of its last 5 ns, and the level before an edge the
* mean of the 5 ns (100 samples) before it.
let i0 = floor(tfirst/dt + 0.5)
let i1 = floor((tfirst + twin - 5n)/dt + 0.5)
let i2 = floor((tfirst + twin)/dt + 0.5)
let step9 = mean(ydiff[i1,i2]) - mean(ydiff[i0 - 100,i0])
let fs_v = abs(step9)
let lsb = fs_v/512
let tol = 0.1*lsb
echo "dac_settle: full scale $&fs_v V, tolerance $&tol V"

* time each edge to 0.1 LSB of its final value
* 0.1 LSB is the residue that a bit may leave for the next decision. The time runs from the
* logic input's midpoint, 0.5 ns into its edge, to the last sample outside the tolerance. A
* window that ends outside the tolerance, or a bit that never leaves it, gives no figure.
let worst = 0
let failed = 0
let index = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let late = 0
  let weight = 0
  foreach edge 0 1
    let ts = tfirst + (2*index + $edge)*twin
    let i0 = floor(ts/dt + 0.5)
    let i1 = floor((ts + twin - 5n)/dt + 0.5)
    let i2 = floor((ts + twin)/dt + 0.5)
    let final = mean(ydiff[i1,i2])
    let err = abs(ydiff[i0,i1] - final)
    let outside = err gt tol
    let last = vecmax(outside*time[i0,i1]) - ts - 0.5n
    if outside[length(outside) - 1] > 0 | vecmax(outside) < 1
      echo "dac_settle: bit $bit edge $edge did not settle inside its window"
      let failed = 1
    end
    let late = (late + last + abs(late - last))/2
    let weight = weight + abs(final - mean(ydiff[i0 - 100,i0]))/lsb/2
  end
  let settle{$bit}_ns = 1e9*late
  let weight{$bit}_lsb = weight
  let worst = (worst + late + abs(worst - late))/2
  let index = index + 1
end
let settle_ns = 1e9*worst
let x_comp_mv = {$held}.x_comp_mv
let x_slow_mv = {$held}.x_slow_mv
let x_strong_mv = {$held}.x_strong_mv
let slow_share_pct = {$held}.slow_share_pct
let x_return_lsb = {$held}.back/lsb

* print the figures
echo "dac_settle: figures"
print fs_v x_comp_mv x_slow_mv x_strong_mv slow_share_pct x_return_lsb
print weight9_lsb weight8_lsb weight7_lsb weight6_lsb weight5_lsb weight4_lsb weight3_lsb weight2_lsb weight1_lsb weight0_lsb
if failed < 1
  print settle_ns settle9_ns settle8_ns settle7_ns settle6_ns settle5_ns settle4_ns settle3_ns settle2_ns settle1_ns settle0_ns
end
.endc
.end
