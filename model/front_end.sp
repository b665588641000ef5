* Front end of the analog top in the search state

* supply and reference
* The reference comes through 10 ohm as in every bench.
Vdd VDD 0 {vdd}
Vrefp REFPS 0 {vref}
Rrefp REFPS REFP 10
Vrefn REFN 0 0

* ramp the inputs through zero as PHI1 falls, then hold them
* The charge held on Cs then gives the instant at which the input was sampled.
* The ramp of 5 mV/ns is steeper than any input, so the lag it measures stands
* well clear of the step errors.
Vdiff DIFF 0 pwl(0 -0.4 100n 0.1)
Binp INPS 0 V = {0.5 + 0.5*v(DIFF)}
Binn INNS 0 V = {0.5 - 0.5*v(DIFF)}
Rinp INPS INP 100
Rinn INNS INN 100

* track from 20 ns, then float Y at 80 ns and X at 100 ns
* PHI1 starts low, so the input switch's boost capacitor is charged first.
* The boost starts at 10 ns, one cycle after PHI2 as the controller does it.
Vphi1 PHI1S 0 pwl(0 0 20n 0 21n {vdd} 80n {vdd} 81n 0)
Vphi2 PHI2S 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vboost BOOSTS 0 pwl(0 0 10n 0 11n {vdd} 100n {vdd} 101n 0)
Vclkc CLKCS 0 0
Vslow SLOWS 0 0
Vcmpd CMPDS 0 0

* step every bit from the reset state, set then cleared
* Each bit has two 40 ns windows from 150 ns on, bit 9 first, which is cleared
* then set. The plates of the smallest bits settle within 20 ns.
Vd9 D9S 0 pwl(0 {vdd} 150n {vdd} 151n 0 190n 0 191n {vdd})
Vd8 D8S 0 pwl(0 0 230n 0 231n {vdd} 270n {vdd} 271n 0)
Vd7 D7S 0 pwl(0 0 310n 0 311n {vdd} 350n {vdd} 351n 0)
Vd6 D6S 0 pwl(0 0 390n 0 391n {vdd} 430n {vdd} 431n 0)
Vd5 D5S 0 pwl(0 0 470n 0 471n {vdd} 510n {vdd} 511n 0)
Vd4 D4S 0 pwl(0 0 550n 0 551n {vdd} 590n {vdd} 591n 0)
Vd3 D3S 0 pwl(0 0 630n 0 631n {vdd} 670n {vdd} 671n 0)
Vd2 D2S 0 pwl(0 0 710n 0 711n {vdd} 750n {vdd} 751n 0)
Vd1 D1S 0 pwl(0 0 790n 0 791n {vdd} 830n {vdd} 831n 0)
Vd0 D0S 0 pwl(0 0 870n 0 871n {vdd} 910n {vdd} 911n 0)

* drive every logic input through 1 kohm
* 1 kohm stands for a standard-cell output stage, as in the whole-macro benches.
Rphi1 PHI1S PHI1 1k
Rphi2 PHI2S PHI2 1k
Rboost BOOSTS PHI2BOOST 1k
Rclkc CLKCS CLKC 1k
Rslow SLOWS D9SLOW 1k
Rcmpd CMPDS CMPD 1k
Rd9 D9S D9 1k
Rd8 D8S D8 1k
Rd7 D7S D7 1k
Rd6 D6S D6 1k
Rd5 D5S D5 1k
Rd4 D4S D4 1k
Rd3 D3S D3 1k
Rd2 D2S D2 1k
Rd1 D1S D1 1k
Rd0 D0S D0 1k

* place the analog top
XADC VDD 0 REFP REFN INP INN VCM PHI1 PHI2 PHI2BOOST CLKC D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D9SLOW CMPD OUTP OUTN timesar_analog

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(xadc.xch.yp) v(xadc.xch.yn) v(xadc.xch.xp) v(xadc.xch.xn) v(REFP) v(VCM) v(PHI1) v(VDD) v(DIFF)
echo "front_end: sampling a ramp, then stepping each DAC bit with X and Y floating"
tran 0.1n 950n 0 1n
linearize
let dt = 0.1n
let half = 0.5*v(VDD)[0]
meas tran phi1_fall when v(PHI1)=$&half fall=1

* find the sampling instant from the charge held on Cs
* X is still held, so Y - X keeps the input of that instant.
let hold = floor(95n/dt + 0.5)
let held = v(xadc.xch.yp)[hold] - v(xadc.xch.xp)[hold] - v(xadc.xch.yn)[hold] + v(xadc.xch.xn)[hold]
meas tran sampled when v(DIFF)=$&held rise=1
let aperture_ns = 1e9*(sampled - phi1_fall)
print aperture_ns

* read VCM while X is still held
let held = floor(95n/dt + 0.5)
let vcm_v = v(VCM)[held]
print vcm_v

* average 2.5 ns before each edge and the last 2.5 ns of each window
* A set step is the edge that sets the bit less the edge that clears it, halved.
let index = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let sense = 1
  if $bit = 9
    let sense = -1
  end
  foreach node yp yn xp xn
    let wave = v(xadc.xch.{$node})
    let step = 0
    foreach edge 0 1
      let te = 150n + (2*index + $edge)*40n
      let ib = floor((te - 3n)/dt + 0.5)
      let ia = floor((te + 37n)/dt + 0.5)
      let before = mean(wave[ib,ib + 25])
      let after = mean(wave[ia,ia + 25])
      let step = step + (after - before)*(1 - 2*$edge)
    end
    let step_{$node}_{$bit} = 0.5*sense*step
    print step_{$node}_{$bit}
  end
  let index = index + 1
end

* take the plate swing from the reference pins
let swing_v = mean(v(REFP)[floor(140n/dt),floor(150n/dt)])
print swing_v
.endc
