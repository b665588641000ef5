Design failures
===============

Each entry is a failure met while the design was built, with its cause and the
fix. Figures name the run that showed them.

Bit 9 was still moving when X was released
------------------------------------------

The slow leg of bit 9 took 50 to 80 ns for the compensation step at
ss_cold (dac_driver and cap_array with X held through 1.5 kohm, schematic).
With D9SLOW falling at the same edge as PHI2, the charge held on X would have
recorded a bit 9 level short of its rail. D9SLOW now comes from a falling-edge
flop, high from mid-cycle 3 to mid-cycle 4, so the strong leg finishes the
step for half a cycle before X floats.

Edge capacitance skewed the binary ratios
-----------------------------------------

One square cap_cmim a bit, sized by area alone, gives bit 1 about 7 % more
capacitance a unit than bit 9, because the kit model adds 0.04 fF/um of edge.
Each side is now chosen so that area and edge together give 3 fF a unit
(bit 1: 1.36 um, bit 9: 22.575 um), which leaves rounding errors under 0.02
LSB.

The whole-macro conversion bench ran for more than 30 minutes
-------------------------------------------------------------

The first conversion bench (84 conversions, 196 MOS) did not finish within
signoff's 30-minute limit at tt. Almost all of the time is spent evaluating
the PSP transistor model (20 of 22 s in a 6 us profile with 90 MOS). ngspice
also drops its truncation tolerance to 1 when XSPICE devices are present.
The fix was threefold: the bench now holds 64 conversions (the sine has 16
samples, the ramp 12 steps), the DAC bit drivers use four transistors instead
of eight (the p-plate driver is the bit's input inverter and the n plate
follows the p plate). Gear integration with
reltol=1e-3 was tried and stopped with 'timestep too small' at 46.5 us, so
reltol stays at 1e-4.

The p-plate chain let X glitch by 0.4 V
---------------------------------------

To save transistors, the n plate of each bit was first driven from the p
plate through one more inverter. The n plates then lagged by the p plate's
whole edge, and X dipped to -0.25 V for a few nanoseconds whenever bit 9 and
bit 8 moved together (conv bench, tt, x_min_v). Each n-plate driver now takes
the bit's input through one small inverter, so both plates move within a gate
delay of each other.

Fast small bits pulled Y below VSS at the reset state
-----------------------------------------------------

In the conv bench at tt and ff_hot, one sine sample near +0.9 FS came out 3
LSB low (sine_err_lsb 2.57 and 4.14). The search itself decided every bit
right, but the residue after the return to the reset state was already
wrong. There, bit 9 rises on the n side while the LSB code falls. The
minimum-size drivers of bits 6 to 1 finished in 0.2 ns, bit 9's stacked
driver needed 2 ns, and the floating X_n fell from 0.60 to 0.13 V and dragged
BN9 to -0.38 V. Y_n, which sits 0.48 V below X_n at this input, reached
-0.53 V, the off input switch conducted, and the sample lost 18 mV (a trial
of the reset step alone with L = 511, tt). Every plate driver is now sized for
the same time constant, about 1 ns at tt, with long channels on the small
bits, and bit 9's strong legs were widened to match. The same trial then
gave Y_n no lower than -0.11 V at tt, -0.09 V at ff_hot and +0.01 V at
ss_cold, with 0.3 mV of error at tt.

Relaxed truncation stopped the benches
--------------------------------------

ngspice drops trtol to 1 when XSPICE devices are present. Setting it back to
7 (xtrtol) saved a third of the iterations, but the wake-up bench stopped at
24.2 us with 'timestep too small' at tt. With xtrtol=3 the wake-up bench ran,
but mismatch sample 1 of the conv bench at tt stopped the same way at 33.6
us, during the bit 0 decision of a conversion. The same deck ran through with
the default, and failed again with xtrtol=3 plus itl4=40 or rshunt=1e12, so

The sign-off simulations did not fit the CI budget
--------------------------------------------------

The first CI run spent about 270 core-minutes in simulation and 37.6 minutes
on 8 cores, and a rerun with one more job on the machine timed out in the
conversion bench. The budget is 150 core-minutes and 30 minutes. Six
settings were measured on a 12.7 us whole-macro deck at tt (ten conversions
of a 0.9 FS sine, four runs sharing the machine), all with the same codes
unless noted:

.. list-table::
   :header-rows: 1

   * - Setting
     - Run time
     - Time points
   * - gear, default truncation (trtol 1 with XSPICE)
     - 224 s
     - 44277
   * - trap
     - 172 s
     - 34779
   * - gear, xtrtol=4
     - 135 s
     - 30738
   * - gear, xtrtol=7
     - 141 s
     - 26732
   * - trap, xtrtol=7
     - 379 s
     - 21750
   * - gear, xtrtol=7, 20 ns largest step
     - 123 s (two codes moved by 1 LSB)
     - 24036

Trap with a relaxed tolerance took fewer points but more Newton iterations.
On the whole conversion deck (then 40 conversions, tt, schematic array) the
default took 851 s, xtrtol=4 643 s and xtrtol=7 595 s, with the same figures
to four digits. Almost all of the time sits in the first 5 ns after each
clock edge (DAC plates and comparator reset) and after CLKC rises
(regeneration). xtrtol=7 then stopped the power bench at tt with 'timestep
too small' at 9.48 us, as the comparator latch began to regenerate. xtrtol=4
and xtrtol=5 ran through that point, but xtrtol=4 stopped the conversion
bench at ss_cold at 12.55 us, again in a decision, and ran through once the
DC points moved by 2 %. A relaxed tolerance fails at points that no bench
can foresee, so the decks keep the default and the time was found elsewhere.

Every DC point now has two conversions instead of six, and every code enters
the line fit, because a user reads the first code after a step too. The ramp
through zero moved into a bench of its own (ramp), which runs at the three
corners only, so the five mismatch samples of the conversion bench no longer
convert it. The first CI run with these benches still took 152.6
core-minutes, with the conversion bench at 11 to 12 minutes a run, because
eight of them share the machine. The sine then lost four of its 16 samples
(12 samples from 45 to 292 degrees still convert both peaks), the wake-up
bench takes its settled value from codes 8 to 11 instead of 12 to 19, which
spares eight conversions a run, and the offset bisection takes 9 steps of
0.0625 mV instead of 10.

The ramp's first conversion after wake-up is not judged, because
the stored LSB code is cleared there. At ff_hot that first code came 1.5 LSB
below its neighbours (-4 before -2), which left code -3 out of the ramp,
while the wake-up rows judge the first code against its settled value.

An unclocked comparator passed the offset bench
-----------------------------------------------

With CLKC held low in a copy of the offset bench, the bisection still found a
trip point, at -8.8 mV, with both outcomes and complementary outputs, because
the SR latch settles at its operating point according to tiny input-dependent
currents. The bench now also requires the latch nodes LP and LN to have split
by 80 % of the supply, in the direction of the output, in every run. The same
copy then stops the run ("no valid trip point, 5 up and 5 down decisions, 10
not latched").

The first drawn array loaded the small plate drivers
----------------------------------------------------

The first layout interleaved the bits cell by cell and ran their bottom-plate
buses beside and over one another. Extracted, bit 4's plate carried 117 fF of
wiring on its own 24 fF, bit 1 41 fF on 3 fF, and BN8 and BN9 coupled by
220 fF. The plate drivers, sized for about 1 ns on their plates alone, then
moved at very different speeds. The whole macro missed a code on the ramp at
every corner, held X at 1.377 V for more than 5 ns at ss_cold and at -0.124 V
at ff_hot (conv bench, extracted). The second layout gives every quadrant row
one bit with a Metal5 VSS shield between rows, routes the big bits round the
array and the small bits in a shielded band, and keeps every pair of
bottom-plate nets under 1.9 fF. The wiring is now 5 to 15 fF on the small bits
and 15 % of the plate on bit 9, and every plate driver is sized for about
1 ns on its plate and its extracted wiring together.

S2 leaks far more than the plan allows at ff_hot
------------------------------------------------

With X at -0.12 V, VCM at 0.60 V and ff_hot, the off transfer switch leaks
51 nA (switches bench), against the plan's 0.3 nA (0.05 LSB a conversion).
The lv NMOS leaks 29.5 nA/um with its source 0.12 V below its gate, and
longer channels leak more in this kit, so no width that gives 1.5 kohm comes
close. This is not fixed. It matters only while X is below VSS, which the
search reaches near full-scale inputs, and it is listed in the open items.

The controller flow hung in its final report
--------------------------------------------

The first run of the stock OpenROAD flow stopped for 10 minutes in its final
report. The clock tree's dummy loads have unconnected outputs, the worst-path
image stopped on them (GUI-0111), and openroad waited. The tree is now built
with -dont_use_dummy_load. The same flow's root clock buffer drove 16 loads
against the Liberty limit of 8, which a CTS_BUF_DISTANCE of 50 removed, and
its default tree of buf_8 leaves put the controller at 117 uW (OpenSTA on the
routed netlist, typical Liberty). A tree of buf_1 and buf_2 gives 96.7 uW.

The agreement bench converted nothing and exited cleanly
-------------------------------------------------------

The first whole-macro run of the agreement bench, outside signoff, gave no
code and still ended with exit code 0. ngspice expands $ROOT in an .include
line but not inside the quoted simulation path of the d_cosim model, so the
controller was never loaded, and ngspice only warned. The bench now inlines
the project's includes with $ROOT filled in, as signoff does for a plain deck,
and fails unless all eight codes arrive.

The model disagreed with the transistors by 1.17 LSB rms
--------------------------------------------------------

The first agreement run at tt (whole macro with the extracted array against
the model on the same eight-sample sine) missed the 1 LSB row with 1.17 LSB
rms. The codes differed by up to 2 LSB where the sine is steepest, and by
none at its peaks, because Y lags the input through the input and transfer
switches while it tracks, and the model read the input at PHI1's edge. The
model's front-end run now samples a 5 mV/ns ramp and reads the instant whose
input Cs holds. This aperture (-3.10 ns at tt) places the model's samples, and
the same run then gave 0.61 LSB rms.

The controller skipped its reset state in every whole-macro bench
-----------------------------------------------------------------

The wake-up plot of the first CI run of this landing showed VCM at 0.60 V
through the first 3 us of power-down, with PD high from the start (wakeup
bench at tt). Verilator starts every flop at 0, and an asynchronous reset
that is already low gives no edge, so the controller's reset values (CMPD
high, bit 9 set) were never applied until its first clock edge, which PD
held off. Silicon holds a flop in reset by level. The controller is now
built with Verilator's --x-initial-edge, so the resets act at time 0. VCM
then stays at VSS through the first power-down, and bit 9 moving to its reset
state at time 0 kicks the floating X nodes from their discharged start to
-0.47 V and +0.48 V. XP relaxes to -0.23 V by the release, which is where the
wake-up now begins. Silicon holds bit 9 in its reset state through the whole
power-down, so this kick belongs to the bench's start alone. The wake-up
figures at tt did not move (0.5 LSB, 3.58 us).

A clean-clone CI run passed 150 core-minutes
--------------------------------------------

The CI run that added the offset bench's own deck to the model and agreement
benches spent 152.0 core-minutes in simulation and took 27.3 minutes, against
about 134 in the run before. The benches had not grown by more than 4
core-minutes; every whole-macro run was 10 to 20 % slower on the shared
machine (conv 9.7 to 10.5 minutes a run against 7.8 to 8.7). Trying KLU as
the solver gave no gain on the agreement deck (3.1 minutes either way), so
the time comes from the device models. The budget now keeps that spread in
hand: the conversion bench's sine has 8 samples from 112 to 270 degrees
instead of 12 from 45 to 292, which still reach 0.83 FS and the negative peak,
the wake-up bench's second power-down lasts 1 us instead of 3 us, and NumPy
runs on one thread beside the parallel simulations. The next clean-clone run
still spent 147.5 core-minutes and 28.3 minutes, because the machine was
slower again (the wake-up bench took 5.8 to 6.4 minutes a run for its shorter
stimulus, against 5.4 to 5.9 for the longer one two runs before). The budget
holds, with little margin on this machine.

The dual controller's outputs were scrambled in d_cosim
-------------------------------------------------------

The first dual macro run (dual bench at tt) gave PHI1 and CLKC as one pulse
at the first DVALID and words such as +1023. The dual wrapper carried its 49
outputs in one vector, which Verilator holds in a 64-bit word, and the
d_cosim shim of ngspice reads each output bit with a shift of a 32-bit 1, so
bits 32 to 48 read bits 0 to 16. The wrapper now carries two vectors of 26
and 23 bits, the DAC side first, which vlnggen lists in that order.

The shared buffer started too slowly with the dual load
-------------------------------------------------------

With the four X nodes of the dual macro on VCM, the start-up copy of the
cmbuf_start bench reached 5 mV of its final level 2.91 us after release at
ss_cold, against the 2.5 us row (schematic). Its class-A source gave 5.8 uA
into about 14.5 pF, so VCM took 2.2 us to reach 0.6 V and overshot by
19 mV with a phase margin of 59 degrees. XMsrc is now twice as wide, 19 uA at
tt, which gives 1.67 us at ss_cold and a phase margin of 76 degrees with the
dual load. It costs 11.4 uW of the single macro's active power.

The dual bench's first crosstalk figure was the victim's own DAC
----------------------------------------------------------------

The first dual bench held channel A at +0.95 FS and read its sample from the
residue at the bit-0 decision while B was quiet and then stepped between
+0.95 and -0.95 FS. It read 0.33 LSB at tt, over the 0.25 LSB budget, but
two conversions with B quiet already differed by 0.34 LSB. At 0.95 FS the
stored LSB code falls by 26 every conversion, so the victim's DAC takes new
states each time, and its residue carries the static errors of those states.
The victim now converts +0.5 LSB. That input keeps its stored code and its
compensation state from one conversion to the next, with the search ending at
code -512, the most unbalanced DAC state, where a reference error shows most.
Each of its eleven decision levels is then compared with the same decision of
the quiet conversion, which also catches a disturbance at an early decision.

Trapezoidal integration stopped the conversion bench
----------------------------------------------------

The plan expected trapezoidal integration to save a fifth of every
whole-macro run. On this machine the conversion bench at tt took 12.9 minutes
with trap against 14.7 with gear, with the same codes, but the same deck at
ss_cold stopped at 8.61 us with 'timestep too small', during a decision. A charge
tolerance of 4e-14 (chgtol, default 1e-14) kept every code at tt and saved
another quarter, but stopped the dual bench at tt in the same way, and 1e-13
moved codes from the first DC point on. KLU gave the same codes, 7 % faster
on the dual bench and 13 % slower on the conversion bench. Every deck keeps
gear and the default tolerances.

Block design failures
---------------------

The block designs met these on the way (schematic, block benches):

- Comparator: the latch decided before the first stage, because the
  drain-gated PMOS pull-ups were too weak against the latch tail; the pull-ups
  were strengthened and the latch tail made weak.
- Comparator: the latch repeated its previous decision, because the SR NAND
  pair loaded the two latch nodes unequally; two inverters a side now isolate
  them.
- Comparator: the offset sigma was 5.1 mV, because the latch offset was
  divided by a first-stage gain of only 5; the gain was raised to about 8 and
  the latch NMOS grown to 2 um by 1 um, for 2.55 mV in the block bench.
- Comparator: time steps of 0.2 ns and more moved the trip point by up to
  2 mV, so the offset benches cap the step at 0.1 ns.
- Common-mode buffer: an NMOS follower could not stay saturated at 0.6 V,
  because the kit's lv NMOS has a Vgs of 0.23 V at 1 uA; the follower is a
  PMOS with its bulk on its source.
- Common-mode buffer: a PMOS 40 um wide in one finger gave less current than
  one 4 um wide, so wide devices use fingers of 2 to 5 um.
- Common-mode buffer: the NMOS mirror in weak inversion at L = 2 um had an
  Early voltage near 1.3 V and skewed a cancelling current by 19 mV; the bias
  is now taken from REFP and the divider tap set to 7/11.
- Transfer switch: the per-side track error was 0.13 LSB at ss_cold with a
  1.2 um S2 and a 200 fF boost capacitor; S2 is now 1.6 um with 300 fF.
- Capacitor array: the flying-capacitor bottom plates sat 0.3 um from the
  ring's Metal5, and rule M5.f asks for 0.6 um beside plates wider than 5 um;
  the ring moved 0.75 um away.
- Capacitor array: cells beside the flying capacitors coupled 0.73 fF more to
  X than the others, so bit 6 read 0.55 fF a cell against 0.35; a VSS shield
  now stands between them.
- Capacitor array: lanes 1.2 um from the X plates raised bit 6's ratio error
  to 0.40 LSB, and p lanes crossed XP three times where n lanes crossed XN
  once; the X plates keep 4 um from the lanes and every lane crosses its own X
  once.
- Capacitor array: the outermost row has a neighbouring strip on one side
  only, so its cells were 0.018 fF light; its strip is 0.3 um wider.
