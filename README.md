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
OpenSTA (`sta`), Python 3 with venv, the IHP SG13G2 PDK under `$PDK_ROOT`,
and `signoff`, the project's sign-off tool. `make` creates `build/venv` with
NumPy, SciPy and pytest. The last line of `signoff run` is its verdict, and
only `SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`: every
row that is not met and every part that is not built stands in
`signoff/pending`, which CI prints.

## Results

Every figure below comes from the schematic, simulated in ngspice with the
kit's models by `signoff sim signoff/timesar.toml BENCH --corner CORNER`. No
layout is extracted yet, so no figure is post-layout. The model is not built
yet, so the model rows (SNDR, SFDR, comparator noise, agreement) have no
figure. The whole-macro runs (conv, wakeup, power) were made while their
decks relaxed ngspice's truncation tolerance (xtrtol=3). The decks now keep
the default, because the relaxed setting stopped one mismatch run (Design failures,
'Relaxed truncation stopped the benches'), and `make check` reports the figures of the default
setting in build/signoff/timesar/report.json.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Largest DC code error from the best-fit line, six points to 0.95 FS | 3 LSB | 0.87 | 0.58 | 0.73 | conv, whole macro |
| Largest code error on a 16-sample 0.9 FS sine | 3 LSB | 0.41 | 0.33 | 0.56 | conv, whole macro |
| The same two, worst of mismatch seeds 2 to 5 at tt (seed 1 stopped) | 3 LSB | 0.87 / 0.70 | | | conv, whole macro |
| Wake-up error, first code against codes 12 to 19 | 2 LSB | 0 | 0.63 | 0 | wakeup, whole macro |
| Wake-up time, release to first code | 5 us | 3.58 | 3.58 | 3.58 | wakeup, whole macro |
| Offset sigma, 20 seeds, with its loads | 4 mV | 3.11 | | | offset |
| Active power at 1 MS/s | 140 uW | 92.8 | | | power, whole macro and OpenSTA |
| Power-down current | 1 uA | 0.057 | | | power, whole macro and OpenSTA |
| Common-mode buffer phase margin | 45 deg | 83.9 | 80.6 | 85.1 | cmbuf_loop |
| Common-mode buffer start-up to 5 mV | 2.5 us | 1.08 | 1.63 | 0.67 | cmbuf_start |
| Switch oxide, held for 5 ns (own row) | 1.32 V | 1.25 | 1.27 | 1.25 | conv, whole macro |

Active power splits into 16.0 uW from VDD for the analog blocks, 6.5 uW from
the reference and 70.3 uW for the controller. The controller's share comes
from OpenSTA on its synthesised netlist (sg13g2_stdcell, typical Liberty)
with the activity of a gate-level simulation of ten conversions. Of the
power-down current, 0.048 uA is the controller's leakage and clock gate,
from a gate-level simulation of 2 us of power-down with CLK running.

The conv bench also prints the figures that the design review asked for.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Full scale fs_v (V, differential) | 0.957 | 0.961 | 0.950 |
| Missing codes on the ramp through zero | 0 | 0 | 0 |
| Track error after each DC step, up to 1.9 FS (LSB) | 0.042 | 0.060 | 0.006 |
| X range during conversion (V) | -0.134 to 1.316 | -0.075 to 1.401 | -0.132 to 1.274 |
| Y range in cycle 4 (V) | -0.011 to 0.962 | 0.021 to 0.967 | -0.013 to 0.955 |

The block benches (comparator and switches, run with `signoff sim` and no row
of their own) give a comparator decision time of 10.1 ns for 0.18 mV at
ss_cold, an input-referred comparator noise of 0.25 mV rms at tt (an estimate
from .noise, because ngspice has no periodic noise analysis), input switch
resistance 1.88 kohm and transfer switch resistance 0.89 kohm at ss_cold.

## Ports

| Port | Kind | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| REFP, REFN | analog in | reference, REFP - REFN = 1.0 V, REFN at VSS potential |
| INP, INN | analog in | differential input, common mode 0.50 V, full scale about +-0.92 V differential |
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
leakage, and VCM is pulled to VSS. After PD falls, a two-flop synchroniser
releases the controller, CMPD falls and the common-mode buffer starts. The
controller waits 40 cycles with the stored LSB code cleared, and tracks the
input with both switches closed during the last 24 of them, so that the DAC
top plates are charged back to VCM before the first sample. The first DVALID
comes about 58 cycles (3.6 us) after release. A conversion in progress when PD
rises is abandoned and gives no DVALID.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the analog top level |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | ngspice testbenches |
| analysis/ | code capture, fits and bench figures |
| flow/ | controller synthesis and its activity for OpenSTA |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review findings and design failures |
| tests/ | measurement tests and their cases |
