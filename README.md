# TIMESAR

TIMESAR is a differential 10-bit, 1 MS/s successive-approximation ADC hard
macro for IHP SG13G2. It digitises the diagnostic channels of an optical
transceiver (laser bias, received optical power and die temperature) between
long power-down intervals. The mismatch of every DAC bit is shaped to high
frequency, so a decimation filter at an oversampling ratio of 16 (a 31.25 kHz
band) sees far less of it. Shaping costs half of the input range, and a
pre-comparison of the charge sampled on a flying capacitor gives that half
back by choosing an MSB compensation step before the search starts. A dual
macro holds two such channels, which sample at the same instant and share the
controller and the common-mode buffer (Dual macro, below).

```
            PHI1                    PHI2, PHI2BOOST
 INP --[bootstrap]--+-- YP --[comparator]-- OUTP/OUTN --> controller
                    |           |
                   CsP          |                  controller --> D[9:0], D9SLOW, PHI1, PHI2,
                    |           |                                 PHI2BOOST, CLKC, CMPD, DOUT, DVALID
                    XP --[transfer]-- VCM <--[cm_buffer: rhigh divider + FVF]-- REFP/REFN
                    |
               DAC caps (bits 9..1, bit 0) --[dac_driver]-- REFP / REFN
 (mirror image for INN, YN, CsN, XN; the n-side bit 0 capacitor is a fixed dummy)
```

## Getting started

```
make conv     # build the controller, run a typical conversion of DC points and a short sine, print every code
make check    # everything that CI runs: the tests and the whole sign-off
```

You need ngspice 45, Verilator, Yosys with read_slang, Icarus Verilog,
OpenROAD with OpenSTA (`openroad`, `sta`) and OpenROAD-flow-scripts under
`$FLOW_HOME`, KLayout with its Python module (in `$PYTHON_EXE`, or else in
`python3`), Python 3 with venv, the IHP SG13G2 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. `make` creates `build/venv` with
NumPy, SciPy and pytest, builds the single and dual controllers for d_cosim,
places and routes both with the kit's stock OpenROAD flow into build/flow and
build/flow_dual, and draws the capacitor array into build/gds/cap_array.gds. The last line of `signoff run` is its verdict, and
only `SIGNOFF PASS` is signed off. Both configurations end `SIGNOFF PASS`
today. What the plan asks for and the macro does not yet meet stands in
`signoff/pending`, which CI prints. `make crossed` runs the block benches at
five corners that cross supply, temperature and passives, outside CI, and
`make plots` draws the datasheet's curves from the last sign-off run.

doc/datasheet.rst is the user guide: ports, timing, power-down, results and
curves.

## Results

Every figure below comes from the CI run of record (see Verification), that
is `signoff run signoff/timesar.toml` on the committed sources, in ngspice 45
with the kit's models. The capacitor array is the extracted layout in every
bench that holds it (conv, ramp, wakeup, power, dual, offset, agree, and the
model bench's block runs), and every other analog block is its schematic. The
controllers' power and timing come from their routed netlists.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Largest DC code error from the best-fit line, six points to 0.95 FS | 3 LSB | 0.56 | 0.71 | 0.87 | conv, whole macro |
| Largest code error on an 8-sample 0.9 FS sine | 3 LSB | 0.64 | 1.11 | 0.44 | conv, whole macro |
| The same two, worst of mismatch seeds 1 to 5 at tt | 3 LSB | 1.20 / 0.82 | | | conv, whole macro |
| Wake-up error, first code against codes 8 to 11 | 2 LSB | 0.5 | 1 | 0 | wakeup, whole macro |
| Wake-up time, release to first code | 5 us | 3.58 | 3.58 | 3.58 | wakeup, whole macro |
| Offset sigma, 20 seeds, with its loads | 4 mV | 3.65 | | | offset |
| Active power at 1 MS/s | 140 uW | 131.2 | | | power, whole macro and routed controller |
| Power-down current | 1 uA | 0.071 | | | power, whole macro and routed controller |
| Common-mode buffer phase margin, single and dual load | 45 deg | 77.9 | 76.1 | 77.7 | cmbuf_loop |
| Common-mode buffer start-up to 5 mV, single and dual load | 2.5 us | 1.07 | 1.67 | 0.79 | cmbuf_start |
| In-band SNDR, OSR 16, -1 dBFS, worst of 20 seeds | at least 68 dB (70 stretch at tt) | 70.8 | 71.3 | 70.3 | model |
| In-band SFDR, worst of 20 seeds | at least 78 dB | 85.1 | 85.7 | 83.6 | model |
| Comparator noise, estimate from .noise | 0.5 mV | 0.235 | 0.187 | 0.264 | model |
| Model against transistors, eight-sample sine, rms | 1 LSB | 0.61 | 0.35 | 0.50 | agree, whole macro and model |
| Conversions where the controller differs from its reference, one and two channels | 0 | 0 | | | ctrl, Icarus |
| Conversions checked (1208 single, 2416 dual) | at least 1000 | 3624 | | | ctrl, Icarus |
| Outputs unknown after reset and PD release | 0 | 0 | | | ctrl, Icarus |
| Routing violations, both controllers | 0 | 0 | | | flow, OpenROAD |
| Worst setup slack, both controllers, slow and fast corners, 5% derate | at least 0 ns | 3.355 | | | flow, OpenROAD |
| Worst hold slack, both controllers, slow and fast corners, 5% derate | at least 0 ns | 0.1135 | | | flow, OpenROAD |

The own rows of the design review (doc/design_review.rst) come from the same
run.

| Own row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Missing codes on a ramp of 0.5 LSB steps through zero | 0 | 0 | 0 | 0 | ramp |
| Codes given while powered down | 0 | 0 | 0 | 0 | wakeup |
| Track error after each DC step, up to 1.9 FS | 0.1 LSB | 0.028 | 0.087 | 0.003 | conv |
| Full scale fs_v, differential | at least 0.925 V | 0.941 | 0.947 | 0.935 | conv |
| Share of full scale that the top DC points reach | at least 0.95 | 0.964 | 0.958 | 0.970 | conv |
| X levels held for 5 ns | -0.12 to 1.32 V | -0.088 to 1.283 | -0.070 to 1.292 | -0.101 to 1.280 | conv |
| Y levels held for 5 ns while Y floats | -0.12 to 1.32 V | -0.006 to 0.971 | 0.017 to 0.970 | -0.009 to 0.971 | conv |
| Switch gate oxide, held for 5 ns | 1.32 V | 1.283 | 1.292 | 1.280 | conv |
| Comparator holds its decision through reset | 1 | 1 | 1 | 1 | comparator |
| Dual macro, largest code error of either channel from its own line | 3 LSB | 0.72 | 0.36 | 1.55 | dual |
| Dual macro, crosstalk onto the victim's decisions | 0.25 LSB | 0.004 | 0.021 | 0.112 | dual |
| Dual macro, first words after release against the second | 2 LSB | 0 | 0 | 0 | dual |
| Dual macro, release to first words | 5 us | 3.58 | 3.58 | 3.58 | dual |
| Dual macro, full scale of either channel | at least 0.925 V | 0.940 | 0.946 | 0.932 | dual |
| Dual macro, share of full scale that the top DC points reach | at least 0.95 | 0.964 | 0.958 | 0.972 | dual |

Active power splits into 27.4 uW from VDD for the analog blocks, 7.0 uW
from the reference and 96.8 uW for the controller. The controller's share
comes from OpenSTA on its routed netlist with the extracted parasitics
(sg13g2_stdcell, typical Liberty) and the activity of a gate-level simulation
of that netlist over ten conversions. Of the power-down current, 0.064 uA is
the controller's leakage and clock gate, from the same netlist over 2 us of
power-down with CLK running. The controller takes more than the plan's 40 uW,
because no register is clock gated yet, and the common-mode buffer takes
about 24 uW, because its source is sized to recharge the dual macro's four X
nodes after power-down.

The dual macro takes 179.3 uW at tt (dual bench): 30.7 uW from VDD for the
analog blocks, 9.5 uW from the reference and 139.0 uW for the routed dual
controller, against the plan's 90 uW. Its crosstalk row reads the victim
channel A, which converts +0.5 LSB so that its DAC ends every search at code
-512, its most unbalanced state, while channel B steps between +0.95 and
-0.95 FS. The largest change of any of A's eleven decision levels against
the conversion with B at a steady input is the figure. It came at search
decisions 7, 1 and 10 at tt, ss_cold and ff_hot.

### Model

The Python model (model/timesar_model.py) follows each conversion bit by bit
as the controller does it, by charge conservation on the X and Y nodes of
each side, with kT/C noise of both samplings, comparator noise and offset,
the DAC unit mismatch from the kit's cap_cmim statistics, the weights of the
extracted array with its loads, and the off-state leakage of the transfer
switch as a function of X. The model bench takes every parameter from block
runs at the same corner: the whole analog top level in its search state for
the weights, full scale and sampling aperture, the comparator with its loads
for its offset, the comparator's first stage for its noise, and the transfer
switch for its leakage. SNDR and SFDR are the worst of 20 mismatch seeds,
each a record of 65536 conversions of a -1 dBFS sine at 6.0 kHz, in the
31.25 kHz band of OSR 16. The median in-band bin lies 102 to 103 dB below
the tone, so the 78 dB line stands far above the noise floor.

The comparator noise is an estimate from .noise on the first stage in its
integrating state, integrated over its integration time, because ngspice has
no periodic noise analysis and its devices are silent in transient. The
latch's own noise is left out. The SNDR and SFDR rows rest on this estimate.
The worst SFDR bin at every corner is comparator flicker noise near DC, not a
spur. With the flicker left out, the SFDR is 91.3, 91.8 and 88.0 dB at tt,
ss_cold and ff_hot.

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Full scale from the front-end run (V) | 0.941 | 0.946 | 0.934 |
| Sampling aperture against PHI1's falling edge (ns) | -3.10 | -5.90 | -2.52 |
| Largest static bit error, bit 6 (LSB) | 0.30 | 0.26 | 0.34 |
| Comparator noise, white and flicker parts (mV rms) | 0.209 / 0.107 | 0.166 / 0.087 | 0.235 / 0.119 |
| kT/C noise of the sampling and the transfer (uV rms) | 64 / 70 | 54 / 59 | 73 / 80 |
| S2 leakage with X at -0.12 V (nA) | 1.38 | 0.00136 | 51.3 |

The agreement bench converts the same eight-sample sine on the whole macro
and in the model with that corner's parameters, noise and mismatch left out.
Each model input is read at PHI1's falling edge plus the aperture.

### Controller

The controller's own bench (tests/rtl/ctrl_tb.sv, run in Icarus by the ctrl
bench) drives it with a behavioural model of the analog side and checks every
output at every half cycle against a reference model of the sequence and the
arithmetic written from the plan, over DC and sine inputs, inputs beyond half
scale on both sides, zero, over-range, PD at every cycle of a conversion and
of the wake-up wait, and reset. It runs once with one channel and once with
two, where channel B gets inputs of its own, so that the two channels' words,
compensation states and stored codes differ in almost every conversion. The
same runs count outputs that are unknown after reset and after every PD
release, and `make rtl-test` forces partial resets and split captures on one
and two channels. The flow bench reads the stock OpenROAD flow's routed
results of both controllers (no DRC or antenna violation) and times each in
OpenSTA at the slow and fast Liberty corners one at a time, with a 5% derate
and the extracted parasitics. The single controller has 3.355 ns of setup and
0.1216 ns of hold slack, the dual one 3.557 and 0.1135 ns. OUTP and OUTN are timed as paths that return
from CLKC through the comparator, with its slowest decision (23.77 ns at
ss_cold, 0.1 LSB at 0.6 V common mode) and its fastest output change
(3.60 ns at ff_hot) from the comparator bench.

The drawn array has its own sign-off, `signoff run signoff/cap_array.toml`,
which ends SIGNOFF PASS: no DRC error in the kit's KLayout deck, an LVS match,
and a worst bit ratio error of 0.168 LSB (ff_hot) against a bound of 0.2
LSB. The array alone gives g = 0.960 at tt, with CX of 37 to 39 fF and CY of
15.4 to 15.7 fF a side. The comparator input and the switches load Y and X
further, so the macro's full scale is lower (table above).

The block benches, run by `signoff run corners/locked.toml` at the three
corners on the schematic blocks, give a comparator decision time of 10.0 ns
for 0.18 mV at ss_cold (23.8 ns at 0.6 V common mode), an input-referred
comparator noise of 0.19 to 0.31 mV rms (an estimate from .noise, because
ngspice has no periodic noise analysis), and an input switch resistance of
1.88 kohm and a transfer switch resistance of 0.89 kohm at ss_cold.
doc/crossed_corners.rst gives every block bench at these corners and at five
crossed corners (`make crossed`).

## Verification

`make check` runs what CI runs: the build (both flows side by side), the
Icarus reset-pulse test of the controller for one and two channels
(`make rtl-test`), the tests of the measurements and the model (pytest), and
`signoff run` on signoff/cap_array.toml and signoff/timesar.toml. The run of
record was made by .ci/run on a clean clone with an empty HOME, on 8 cores.
It took 37.8 minutes, of which 4.1 in the set-up, the build, the tests and
the array's sign-off, 30.2 in the sign-off's benches and 3.4 in its faults,
and spent 210.4 core-minutes in simulation. Each run's minutes are read from
the times of the files that it wrote. That is over the 30 minutes and 150
core-minutes that CI aims at, and it is listed in signoff/pending. The conv
bench alone takes 92.5 core-minutes and the dual bench 26.7. The same
sources, but for the array's ring ties, took 54.6 minutes and 305.5
core-minutes on a slower machine (conv 16.5 to 18.6 minutes a run), which is
still twice inside every time-out. Settings that would have paid for the
budget stopped decks (Design failures, 'Trapezoidal integration stopped the
conversion bench').

| Bench | Runs | Minutes a run | Time-out (minutes) | Core-minutes |
|---|---|---|---|---|
| conv | 8 (3 corners, 5 samples at tt) | 10.5 to 12.4 | 40 | 92.5 |
| dual | 3 | 8.5 to 9.6 | 35 | 26.7 |
| wakeup | 3 | 6.3 to 8.2 | 25 | 21.8 |
| ramp | 3 | 6.5 to 7.2 | 25 | 20.6 |
| offset | 20 samples at tt | 0.3 to 1.0 | 30 | 14.7 |
| agree | 3 | 4.5 to 5.2 | 20 | 14.5 |
| power | 1 | 5.4 | 20 | 5.4 |
| model | 3 | 1.6 to 1.9 | 10 | 5.2 |
| comparator | 3 | 1.0 to 1.1 | 30 | 3.1 |
| cmbuf_loop, cmbuf_start | 3 each | under 0.1 | 30 | 0.3 |
| ctrl, flow | 1 each | under 0.2 | 30 | 0.1 |
| ratio (cap_array configuration) | 3 | under 0.1 | 30 | 0.1 |
| faults: model at 3 corners, cmbuf_loop at 3, ctrl twice | 8 | under 0.1 to 1.8 | | 5.5 |
| all | 66 | | | 210.4 |

A run is one corner or one mismatch sample. Every run finishes at least
twice inside its time-out. The ctrl and flow benches take seconds, because
the flows themselves run in `make` before the sign-off.

Five planted faults, each a patch applied to a copy, are caught:

| Fault | Caught by |
|---|---|
| tests/faults/cap_array_stray_unit.patch, a stray unit in the drawn array | LVS of signoff/cap_array.toml |
| tests/faults/cmbuf_comp_cap.patch, the buffer's compensation capacitor a tenth of its side | cmbuf_phase_margin: -5.6 to -5.8 deg at the three corners |
| tests/faults/ctrl_compensation_sign.patch, the compensation term of DOUT subtracted | controller_bench: 2358 mismatching conversions of 3624 |
| tests/faults/ctrl_unindexed_decision.patch, each channel deciding from the whole OUTP and OUTN buses, so channel B searches with A's comparator | controller_bench: 1207 mismatching conversions, all of channel B |
| tests/faults/comparator_narrow_pair.patch, the comparator's input pair a tenth of its width | comparator_noise: 0.605 mV at ff_hot, over 0.5 mV at tt too |

A comparator whose integrating capacitors were drawn far too small (0.4 um in
place of 4 um) was tried first as the fourth fault and was not caught: the
model bench, run at the three corners on a patched copy, read only 0.26 to
0.34 mV, because the drain junctions and wiring of the first stage load it
about as much as the 24 fF capacitors do.

Each bench was shown once by hand to fail without a working block. The model
bench exits 1 with the comparator's input pair dead ('no valid trip point'),
and its noise row fails with the narrow pair above. The agree bench exits 1
with the comparator's tail switched off, at its offset run, and its first
run, before the model had its sampling aperture, missed the row with 1.17 LSB
rms at tt. The ctrl bench counted 53 mismatches with a wake-up one cycle
short and 116 unknown outputs with DOUT's reset removed, and the flow bench
gave -10.5 ns of setup slack with a 40 ns comparator delay in a scratch
constraint file. The dual bench at ss_cold stopped ('channel B's codes fall
as its input rises') with channel B's comparator unclocked, and with the
reference fed through 5 kohm in place of 200 ohm it read a crosstalk of
24.5 LSB and missed four of its six rows. With the buffer's source removed,
cmbuf_loop found no unity-gain crossing and cmbuf_start reported start-up not
measured, at every corner.

Only `SIGNOFF PASS` is signed off. Both configurations end `SIGNOFF PASS`.
signoff/pending, which CI prints, holds the items of the plan that are not
met although every row is: the transfer switch's leakage, bit 9's
compensation step at X, the oxide figure of the switches block bench at two
crossed corners, the power of both macros, the controller bench on the
routed netlists, S1's leakage in the model, the drawing of the comparator and
the switches, and the CI budget.

## Ports

| Port | Kind | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| REFP, REFN | analog in | reference, REFP - REFN = 1.0 V, REFN at VSS potential |
| INP, INN | analog in | differential input, common mode 0.50 V, full scale 0.935 to 0.947 V differential over the corners |
| VCM | analog out | common-mode level of the DAC top plates, for observation only |
| CLK | logic in | 16 MHz |
| RST_N | logic in | asynchronous reset, active low |
| PD | logic in | power-down request, asynchronous, active high |
| DOUT[10:0] | logic out | conversion result, two's complement, one LSB is FS/512 |
| DVALID | logic out | high for one CLK cycle when DOUT is new |

## Conversion

A conversion takes 16 cycles of CLK. The inputs are tracked in cycles 0 to 2
and sampled when PHI1 falls at the start of cycle 3. The comparator then
decides the sign of the sample, bit 9 is moved to its compensation state
through a slow leg in cycle 4, and the DAC top plates X are released at the
start of cycle 5. Cycles 6 to 15 hold the ten decisions of the binary search.
The word is registered at the start of the next conversion, with DVALID high
for one cycle:

    DOUT[n] = Dsar[n] + 512 * (1 - c[n]) - L[n-1]

where Dsar is the search result, c the compensation state and L the code of
bits 8 to 0 of the previous conversion, which the DAC still holds when X is
released. The mismatch of bits 8 to 0 appears in DOUT as E[n] - E[n-1], a
first-order high-pass shape.

## Power-down and wake-up

While PD is high the controller clock is gated, every analog block draws only
leakage, and VCM is pulled to VSS. PD and RST_N reset a two-flop synchroniser,
whose output is the reset of every other flop, so a pulse too short to clear
the synchroniser resets nothing and one that clears it resets every flop.
After PD falls, the synchroniser releases the controller, CMPD falls and the
common-mode buffer starts. The
controller waits 40 cycles with the stored LSB code cleared, and tracks the
input with both switches closed during the last 24 of them, so that the DAC
top plates are charged back to VCM before the first sample. The first DVALID
comes about 58 cycles (3.6 us) after release. A conversion in progress when PD
rises is abandoned and gives no DVALID.

Keep PD high for at least one CLK cycle. The clock is gated by a plain gate,
so a shorter PD pulse while CLK is high can add a clock edge without clearing
the synchroniser and spoil one conversion.

## Dual macro

The dual macro (cells/timesar_dual.spice) holds two channels, A and B, each
with its own switches, capacitor array, plate drivers and comparator
(cells/timesar_channel.spice, as in the single macro). The common-mode buffer,
the reference decoupling and the controller are shared. Both channels sample
at the same PHI1 edge and convert in lockstep, so laser bias and monitor
photocurrent can be read at one instant. The controller is
rtl/timesar_ctrl.sv with CHANNELS = 2, wrapped with named ports by
rtl/timesar_dual_ctrl.sv. It shares the sequence (cycle counter, PHI1, PHI2,
PHI2BOOST, CLKC, D9SLOW, CMPD and DVALID), and each channel keeps its own
search register, compensation state, stored LSB code and output word, decided
from its own comparator.

| Port | Kind | Description |
|---|---|---|
| INPA, INNA, INPB, INNB | analog in | the two differential inputs, common mode 0.45 to 0.55 V |
| DOUTA[10:0], DOUTB[10:0] | logic out | the two results, two's complement, registered at the same edge |
| DVALID | logic out | high for one CLK cycle when both words are new |
| VDD, VSS, REFP, REFN, VCM, CLK, RST_N, PD | | as for the single macro; PD powers both channels down |

Drive REFP through 200 ohm or less. Both DACs draw their charge from it at
the same edges, and the dual bench shows the crosstalk at that source
resistance. After a long power-down the shared buffer recharges all four X
nodes during the tracking part of the wake-up wait, and its source is sized
for that load.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the channel, and the single and dual analog top levels |
| layout/ | the capacitor array drawn with klayout.db |
| rtl/ | the controller, its dual-channel top and their d_cosim wrappers |
| benches/ | ngspice testbenches |
| analysis/ | code capture, fits, capacitor ratios, bench figures and the datasheet's plots |
| flow/ | the OpenROAD flow set-up of both controllers, their constraints, timing and power scripts, and the activity testbench |
| model/ | the Python model, its block decks and the model bench |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| corners/ | the crossed-corner configuration, outside CI |
| doc/ | the datasheet, design review findings, design failures, crossed corners and the plots |
| tests/ | measurement and model tests, the controller's testbenches, planted faults and their cases |

## Capacitor array

![Capacitor array](doc/cap_array.png)

The array holds the DAC of both sides and both flying capacitors in common
centroid, inside a ring of dummies on VSS. Bits 9 to 3 are built from 4-unit
cells and bits 2 to 0 from 1-unit cells, each sized so that the area and edge
terms of cap_cmim give 3.00 fF a unit. Every quadrant row holds one bit, with
a Metal5 VSS shield between rows. The p side fills the upper-left and
lower-right quadrants and the n side the other two, as point images, and each
flying capacitor is four 0.5 pF pieces in the same pattern. X runs on
TopMetal1 over the top plates, the big bits' bottom plates leave round the
array, and the small bits cross a shielded band in the middle. The p ports
are on the left edge and the n ports on the right. The picture
(doc/cap_array.png) is generated by `make layout-png`.
