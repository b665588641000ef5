* Comparator offset with its flying-capacitor and DAC load

* supply, reference and VCM
Vdd VDD 0 {vdd}
Vrefp REFPS 0 {vref}
Rrefp REFPS REFP 10
Vrefn REFN 0 0
Vvcm VCMS 0 0.6
Rvcm VCMS VCM 1k

* drive the inputs at 0.5 V through 100 ohm
* Vtrim carries the trip point under test.
Vinp INPS 0 0.5
Vtrim INPT INPS 0
Vinn INNS 0 0.5
Rinp INPT INP 100
Rinn INNS INN 100

* track through S1 with X held, then decide once at 62.5 ns
Vphi1 PHI1 0 pwl(0 0 2n 0 3n {vdd})
Vphi2 PHI2 0 pwl(0 0 2n 0 3n {vdd})
Vboost BOOST 0 pwl(0 0 10n 0 11n {vdd})
Vclkc CLKC 0 pwl(0 0 62n 0 63n {vdd})

* place the comparator with its loads
XS1P INP YP PHI1 VDD 0 bootstrap
XS1N INN YN PHI1 VDD 0 bootstrap
XS2 XP XN VCM PHI2 BOOST VDD 0 transfer
XCAP XP XN YP YN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 B0P DN 0 cap_array
XCMP YP YN CLKC OUTP OUTN VDD 0 comparator
CwOUTP OUTP 0 10f
CwOUTN OUTN 0 10f
CwYP YP 0 5f
CwYN YN 0 5f

* hold the bottom plates in the reset state
* 1.5 kohm stands for the static plate drivers.
RBP9 BP9 REFN 1.5k
RBP8 BP8 REFP 1.5k
RBP7 BP7 REFP 1.5k
RBP6 BP6 REFP 1.5k
RBP5 BP5 REFP 1.5k
RBP4 BP4 REFP 1.5k
RBP3 BP3 REFP 1.5k
RBP2 BP2 REFP 1.5k
RBP1 BP1 REFP 1.5k
RB0P B0P REFP 1.5k
RBN9 BN9 REFP 1.5k
RBN8 BN8 REFN 1.5k
RBN7 BN7 REFN 1.5k
RBN6 BN6 REFN 1.5k
RBN5 BN5 REFN 1.5k
RBN4 BN4 REFN 1.5k
RBN3 BN3 REFN 1.5k
RBN2 BN2 REFN 1.5k
RBN1 BN1 REFN 1.5k
RDN DN REFN 1.5k

.nodeset v(OUTP)=0 v(OUTN)={vdd}
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(OUTP) v(OUTN) v(xcmp.lp) v(xcmp.ln) v(VDD)

* bisect the trip point in 8 runs from -16 to +16 mV
* The step is capped at 0.1 ns, because coarser steps move the trip point.
echo "offset: bisecting the trip point from -16 to +16 mV"
set low = -16
set high = 16
let ups = 0
let downs = 0
let unsettled = 0
repeat 8
  let middle = 0.5*($low + $high)
  let trim = 1e-3*middle
  alter vtrim dc = $&trim
  tran 0.1n 95n 0 0.1n
  let last = length(time) - 1
  let supply = v(VDD)[last]
  let up = v(OUTP)[last] gt 0.5*supply
  let railed = (v(OUTP)[last] lt 0.1*supply) | (v(OUTP)[last] gt 0.9*supply)
  let complement = abs(v(OUTP)[last] + v(OUTN)[last] - supply) lt 0.1*supply
  let latched = abs(v(xcmp.lp)[last] - v(xcmp.ln)[last]) gt 0.8*supply
  let agrees = (v(xcmp.ln)[last] lt v(xcmp.lp)[last]) eq up
  let unsettled = unsettled + 1 - (railed & complement & latched & agrees)
  if up
    set high = "$&middle"
    let ups = ups + 1
  else
    set low = "$&middle"
    let downs = downs + 1
  end
  echo "offset: $&middle mV gives $&up"
end
let vos_mv = 0.5*($low + $high)

* refuse a comparator that never decided both ways
* The SR latch alone can give a trip point, so the latch nodes must split too.
if (ups eq 0) | (downs eq 0) | (unsettled gt 0) | (abs(vos_mv) gt 15)
  echo "offset: no valid trip point, $&ups up and $&downs down decisions, $&unsettled not latched"
  quit 1
end
print vos_mv
.endc
