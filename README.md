# TIMESAR

TIMESAR is a differential 10-bit, 1 MS/s successive-approximation ADC hard
macro for IHP SG13G2. It digitises the diagnostic channels of an optical
transceiver (laser bias, received optical power and die temperature) between
long power-down intervals. The mismatch of every DAC bit is shaped to high
frequency, so a decimation filter at an oversampling ratio of 16 (a 31.25 kHz
band) sees far less of it. Shaping costs half of the input range, and a
pre-comparison of the charge sampled on a flying capacitor gives that half
back by choosing an MSB compensation step before the search starts.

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
make check    # everything that CI runs: measurement tests and the whole sign-off
```

You need ngspice 45, Verilator, Yosys with read_slang, Icarus Verilog,
OpenSTA (`sta`), KLayout's Python module (in `$PYTHON_EXE`, or else in
`python3`), Python 3 with venv, the IHP SG13G2 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. `make` creates `build/venv` with
NumPy, SciPy and pytest, and `make layout` draws the capacitor array into
build/gds/cap_array.gds. The last line of `signoff run` is its verdict, and
only `SIGNOFF PASS` is signed off. Today the macro's run ends `SIGNOFF OPEN`:
every row that is not met and every part that is not built stands in
`signoff/pending`, which CI prints. `make crossed` runs the block benches at
five corners that cross supply, temperature and passives, outside CI.

## Results

Every figure below comes from the CI run of record (see Verification), that
is `signoff run signoff/timesar.toml` on the committed sources, in ngspice 45
with the kit's models. The capacitor array is the extracted layout in every
bench that holds it (conv, ramp, wakeup, power and offset), and every other
block is its schematic. The model is not built yet, so the model rows (SNDR,
SFDR, comparator noise, agreement) have no figure.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Largest DC code error from the best-fit line, six points to 0.95 FS | 3 LSB | 0.56 | 0.71 | 0.87 | conv, whole macro |
| Largest code error on a 12-sample 0.9 FS sine | 3 LSB | 0.49 | 0.64 | 0.99 | conv, whole macro |
| The same two, worst of mismatch seeds 1 to 5 at tt | 3 LSB | 1.20 / 0.99 | | | conv, whole macro |
| Wake-up error, first code against codes 8 to 11 | 2 LSB | 0.50 | 1.00 | 0.00 | wakeup, whole macro |
| Wake-up time, release to first code | 5 us | 3.58 | 3.58 | 3.58 | wakeup, whole macro |
| Offset sigma, 20 seeds, with its loads | 4 mV | 3.65 | | | offset |
| Active power at 1 MS/s | 140 uW | 93.4 | | | power, whole macro and OpenSTA |
| Power-down current | 1 uA | 0.054 | | | power, whole macro and OpenSTA |
| Common-mode buffer phase margin | 45 deg | 83.9 | 80.6 | 85.1 | cmbuf_loop |
| Common-mode buffer start-up to 5 mV | 2.5 us | 1.08 | 1.63 | 0.67 | cmbuf_start |

The own rows of the design review (doc/design_review.rst) come from the same
run.

| Own row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Missing codes on a ramp of 0.5 LSB steps through zero | 0 | 0 | 0 | 0 | ramp |
| Codes given while powered down | 0 | 0 | 0 | 0 | wakeup |
| Track error after each DC step, up to 1.9 FS | 0.1 LSB | 0.047 | 0.061 | 0.006 | conv |
| Full scale fs_v, differential | at least 0.925 V | 0.941 | 0.947 | 0.935 | conv |
| Share of full scale that the top DC points reach | at least 0.95 | 0.964 | 0.958 | 0.970 | conv |
| X levels held for 5 ns | -0.12 to 1.32 V | -0.091 to 1.280 | -0.071 to 1.291 | -0.104 to 1.277 | conv |
| Y levels held for 5 ns while Y floats | -0.12 to 1.32 V | -0.021 to 0.968 | 0.012 to 0.966 | -0.019 to 0.970 | conv |
| Switch gate oxide, held for 5 ns | 1.32 V | 1.280 | 1.291 | 1.277 | conv |
| Comparator holds its decision through reset | 1 | 1 | 1 | 1 | comparator |

Active power splits into 16.0 uW from VDD for the analog blocks, 7.0 uW from
the reference and 70.3 uW for the controller. The controller's share comes
from OpenSTA on its synthesised netlist (sg13g2_stdcell, typical Liberty)
with the activity of a gate-level simulation of ten conversions. Of the
power-down current, 0.047 uA is the controller's leakage and clock gate,
from a gate-level simulation of 2 us of power-down with CLK running.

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

`make check` runs what CI runs: the Icarus reset-pulse test of the controller
(`make rtl-test`), the measurement tests (pytest), and `signoff run` on
signoff/cap_array.toml and signoff/timesar.toml. The run of record was made by
.ci/run on a clean clone with an empty HOME, on 8 cores. It took 17.7
minutes, of which 16.8 in the sign-off's simulations, and spent
128.2 core-minutes in simulation.

| Bench | Runs | Minutes a run | Time-out (minutes) | Core-minutes |
|---|---|---|---|---|
| conv | 8 (3 corners, 5 samples at tt) | 8.5 to 9.3 | 30 | 70.5 |
| ramp | 3 | 5.3 to 5.9 | 15 | 17.0 |
| wakeup | 3 | 6.1 to 6.8 | 20 | 19.2 |
| power | 1 | 6.3 | 20 | 6.3 |
| offset | 20 samples at tt | 0.3 to 0.9 | 30 | 12.3 |
| comparator | 3 | 0.7 to 1.1 | 30 | 2.7 |
| cmbuf_loop, cmbuf_start | 3 each | under 0.1 | 30 | 0.3 |
| all | 44 | | | 128.2 |

A run is one corner or one mismatch sample. Every run finishes at least 1.5
times inside its time-out. The faults check plants the buffer fault
(tests/faults/cmbuf_comp_cap.patch) and reruns cmbuf_loop at the three
corners, and the array's configuration plants a stray unit
(tests/faults/cap_array_stray_unit.patch), which LVS catches. Both are caught.

Only `SIGNOFF PASS` is signed off. The timesar configuration ends `SIGNOFF
OPEN`: every row that is not met and every part not built stands in
signoff/pending, which CI prints.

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

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the analog top level |
| layout/ | the capacitor array drawn with klayout.db |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | ngspice testbenches |
| analysis/ | code capture, fits, capacitor ratios and bench figures |
| flow/ | controller synthesis and its activity for OpenSTA |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| corners/ | the crossed-corner configuration, outside CI |
| doc/ | design review findings, design failures, crossed corners and the array's picture |
| tests/ | measurement tests, the controller's reset-pulse test, planted faults and their cases |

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
