TIMESAR datasheet
=================

TIMESAR is a differential 10-bit successive-approximation ADC hard macro for
IHP SG13G2, converting at 1 MS/s from a 16 MHz clock. It is meant for the slow
diagnostic channels of an optical transceiver (laser bias, received optical
power and die temperature), read between long power-down intervals. The
mismatch of every DAC bit is shaped to high frequency, so that a decimation
filter with an oversampling ratio of 16 (a 31.25 kHz band) sees far less of
it. A pre-comparison of the sample held on a flying capacitor chooses an MSB
compensation step, which gives back the half of the input range that shaping
costs. The controller is a synthesised standard-cell block, placed and routed
on sg13g2_stdcell, and the capacitor array is drawn.

Key figures
-----------

Each figure comes from the CI run of record (README, Verification) and names its
bench. "Model" figures come from the Python model with parameters from block
simulations at the same corner, "macro" figures from ngspice runs of the whole
macro with its capacitor array extracted from the layout and every other
block as a schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - Value
     - Condition
     - Source
   * - Resolution, output
     - 10 bits, 11-bit two's complement
     -
     -
   * - Conversion rate
     - 1 MS/s
     - CLK = 16 MHz
     -
   * - Differential full scale
     - 0.935 to 0.947 V
     - VREF = 1.0 V, three corners
     - conv bench, macro
   * - In-band SNDR, OSR 16, -1 dBFS
     - 70.3 to 71.3 dB
     - worst of 20 mismatch seeds
     - model bench, model
   * - In-band SFDR, OSR 16
     - 83.6 to 85.7 dB
     - worst of 20 mismatch seeds
     - model bench, model
   * - Comparator noise
     - 0.19 to 0.26 mV rms
     - estimate from .noise
     - model bench, model
   * - Active power
     - 131.2 uW
     - tt, 1 MS/s, supply and reference
     - power bench, macro and routed controller
   * - Power-down current
     - 0.071 uA
     - tt
     - power bench, macro and routed controller
   * - Wake-up, release to first code
     - 3.58 us
     - every corner
     - wakeup bench, macro
   * - Supply
     - 1.08 to 1.32 V
     - -40 to 85 C corners
     -

Block diagram
-------------

.. code-block:: text

               PHI1                    PHI2, PHI2BOOST
    INP --[bootstrap]--+-- YP --[comparator]-- OUTP/OUTN --> controller
                       |           |
                      CsP          |                  controller --> DAC, switches, DOUT, DVALID
                       |           |
                       XP --[transfer]-- VCM <--[cm_buffer]-- REFP/REFN
                       |
                  DAC caps (bits 9..1, bit 0) --[dac_driver]-- REFP / REFN
    (mirror image for INN, YN, CsN, XN; the n-side bit 0 capacitor is a fixed dummy)

The inputs are tracked on the flying capacitors Cs while the DAC top plates X
are held at VCM. When PHI1 falls, the comparator decides the sign of the
sample, and bit 9 moves to the compensation state c while X is still held.
When PHI2 falls, X floats and the DAC returns to its reset state, which adds
the held state of the previous conversion to the comparator input Y. A binary
search of ten decisions follows on the same comparator.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Port
     - Kind
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - REFP, REFN
     - analog in
     - reference, REFP - REFN = 1.0 V, REFN at VSS potential
   * - INP, INN
     - analog in
     - differential input, common mode 0.50 V +- 50 mV
   * - VCM
     - analog out
     - common-mode level of X (0.60 V +- 40 mV), for observation only
   * - CLK
     - logic in
     - 16 MHz
   * - RST_N
     - logic in
     - asynchronous reset, active low
   * - PD
     - logic in
     - power-down request, asynchronous, active high
   * - DOUT[10:0]
     - logic out
     - conversion result, two's complement, 1 LSB = FS / 512
   * - DVALID
     - logic out
     - high for one CLK cycle when DOUT is new

Conversion
----------

A conversion takes 16 CLK cycles. The controller changes its outputs at the
rising edge of CLK. The comparator clock CLKC rises at the falling edge and
falls at the next rising edge, where the decision is taken.

.. code-block:: text

    cycle      0   1   2   3   4   5   6   7   8    .. 15  0
    CLK        ‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__ .. ‾‾__‾‾__
    PHI1       ‾‾‾‾‾‾‾‾‾‾‾‾________________________ .. ____‾‾‾‾
    PHI2       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________ .. ____‾‾‾‾
    PHI2BOOST  ____‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________ .. ________
    CLKC       ______________‾‾__________‾‾__‾‾__‾‾ .. __‾‾____
    D9SLOW     ______________‾‾‾‾__________________ .. ________
    DVALID     ____________________________________ .. ____‾‾‾‾

The input is sampled when PHI1 falls at the start of cycle 3. The
pre-comparison is taken at the end of cycle 3, and bit 9 moves to its
compensation state in cycle 4 through a weak leg (D9SLOW). X floats at the
start of cycle 5, the DAC returns to its reset state at the start of cycle 6,
and decision k (k = 1..10) is taken at the end of cycle 5 + k. The word is
registered at the start of the next cycle 0, with DVALID high for that cycle.
Read DOUT with DVALID at the next rising edge of CLK.

The controller computes

.. code-block:: text

    DOUT[n] = Dsar[n] + 512 * (1 - c[n]) - L[n-1]

where Dsar = sum(b_j 2^j) - 512 is the search result, c the compensation
state (0 for a positive sample) and L[n-1] the code of bits 8 to 0 that the
DAC still holds from the previous conversion. DOUT is the input in LSB
(FS / 512), rounded down, from -512 to 511. It can pass these ends by a few
LSB, which is why DOUT has 11 bits.

The static errors of bits 8 to 0 enter DOUT as E[n] - E[n-1], a first-order
high-pass shape. Filter DOUT with a decimation filter whose band ends at
fs / 32 (31.25 kHz) or below to gain the in-band SNDR given above. Read
without filtering, each code still lies within the conversion rows' 3 LSB of
the ideal line.

Power-down and wake-up
----------------------

While PD is high, the controller's clock is gated, every analog block draws
only leakage, VCM is pulled to VSS and no DVALID comes. A conversion in
progress when PD rises is abandoned. PD and RST_N reset a two-flop
synchroniser, whose output resets every other flop, so a pulse too short to
clear the synchroniser resets nothing, and one that clears it resets every
flop.

.. code-block:: text

    CLK edge after release   0  2  3            18                       42              58
    PD / RST_N               ‾‾|____________________________________________________________
    CMPD (internal)          ‾‾‾‾‾‾‾‾|___________________________________________________
    PHI1, PHI2 (internal)    ___________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾| conversions
    DVALID                   __________________________________________________________|‾|_

After release, the synchroniser clears at the second rising edge of CLK, and
the common-mode buffer starts at the third (CMPD falls). The controller waits
with the stored LSB code cleared, and tracks the input with both switches
closed from edge 18, so that X is charged back to VCM after a long
power-down. The first conversion starts at edge 42, and the first DVALID comes
at edge 58 (3.6 us). The wakeup bench measures 3.58 us from release to the
first code at every corner, and the first code within 1 LSB of its settled
value.

Keep PD high for at least one CLK cycle. The clock is gated by a plain AND
gate, so a shorter PD pulse while CLK is high can add a clock edge without
clearing the synchroniser and spoil one conversion.

Dual macro
----------

timesar_dual holds two channels, A and B, with one common-mode buffer, one
reference decoupling capacitor and one controller. Each channel has its own
input switches, capacitor array, plate drivers and comparator. Both channels
sample at the same PHI1 edge and convert in lockstep, so two quantities (for
example laser bias and monitor photocurrent) are read at one instant. Each
channel keeps its own stored LSB code, so the mismatch of each channel is
shaped on its own. Conversion, timing, power-down and wake-up are those of the
single macro.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Port
     - Kind
     - Description
   * - INPA, INNA, INPB, INNB
     - analog in
     - the two differential inputs, common mode 0.45 to 0.55 V
   * - DOUTA[10:0], DOUTB[10:0]
     - logic out
     - the two results, two's complement, registered at the same edge
   * - DVALID
     - logic out
     - high for one CLK cycle when both words are new
   * - VDD, VSS, REFP, REFN, VCM, CLK, RST_N, PD
     -
     - as for the single macro; PD powers both channels down

Both DACs draw their charge from REFP at the same edges. Drive REFP from a
source of 200 ohm or less, the resistance at which the dual bench measures
the crosstalk. After a long power-down the buffer recharges all four DAC top
plates during the tracking part of the wake-up wait, and the first words come
3.58 us after release, as in the single macro.

Use
---

- Drive INP and INN from a source of 100 ohm or less, with a common mode of
  0.50 V. The input is sampled 2.5 to 5.9 ns before PHI1 falls at its pin
  (model bench, ff_hot to ss_cold), because Y lags the input through the
  input and transfer switches while it tracks.
- Supply REFP - REFN = 1.0 V through 10 ohm or less. The macro holds 10 pF of
  reference decoupling.
- Clock CLK at 16 MHz with edges of 1 ns.
- Full scale is g * VREF, with g set by the array and its loads (0.935 to
  0.947 at the three corners, conv bench). It moves by 1.3 % over the
  corners, so calibrate the gain at system level where the channel needs
  better absolute accuracy.

Results
-------

The rows of the specification and the main rows of the design review, from
the CI run of record. "Extracted" means
that the capacitor array in that run is the extracted layout, and every other
block is its schematic. The model rows rest on a comparator noise estimated
from .noise on the first stage in its integrating state, because ngspice has
no periodic noise analysis and its devices are silent in transient.

.. list-table::
   :header-rows: 1
   :widths: 40 16 24 20

   * - Row
     - Limit
     - tt, ss_cold, ff_hot
     - Bench, view
   * - Largest DC code error from the best-fit line, six points to 0.95 FS
     - 3 LSB
     - 0.56, 0.71, 0.87
     - conv, extracted
   * - The same over mismatch seeds 1 to 5 (tt), DC / sine
     - 3 LSB
     - 1.20 / 0.82
     - conv, extracted
   * - Largest code error on an 8-sample 0.9 FS sine
     - 3 LSB
     - 0.64, 1.11, 0.44
     - conv, extracted
   * - Missing codes on a ramp of 0.5 LSB steps through zero
     - 0
     - 0, 0, 0
     - ramp, extracted
   * - Full scale, differential
     - at least 0.925 V
     - 0.941, 0.947, 0.935
     - conv, extracted
   * - Track error after a step of up to 1.9 FS
     - 0.1 LSB
     - 0.028, 0.087, 0.003
     - conv, extracted
   * - Wake-up error, first code against codes 8 to 11
     - 2 LSB
     - 0.5, 1, 0
     - wakeup, extracted
   * - Wake-up time, release to first code
     - 5 us
     - 3.58, 3.58, 3.58
     - wakeup, extracted
   * - Codes given while powered down
     - 0
     - 0, 0, 0
     - wakeup, extracted
   * - Comparator offset sigma, 20 seeds (tt)
     - 4 mV (2.5 stretch)
     - 3.65
     - offset, extracted
   * - Active power, 1 MS/s (tt)
     - 140 uW
     - 131.2
     - power, extracted and routed controller
   * - Power-down current (tt)
     - 1 uA
     - 0.071
     - power, extracted and routed controller
   * - Common-mode buffer phase margin, single and dual load
     - 45 deg
     - 77.9, 76.1, 77.7
     - cmbuf_loop, schematic
   * - Common-mode buffer start-up to 5 mV, single and dual load
     - 2.5 us
     - 1.07, 1.67, 0.79
     - cmbuf_start, schematic
   * - In-band SNDR, OSR 16, -1 dBFS, worst of 20 seeds
     - 68 dB (70 stretch at tt)
     - 70.8, 71.3, 70.3
     - model, parameters from extracted and schematic block runs
   * - In-band SFDR, worst of 20 seeds
     - 78 dB
     - 85.1, 85.7, 83.6
     - model, as above
   * - Comparator noise, estimate from .noise
     - 0.5 mV
     - 0.235, 0.187, 0.264
     - model, comparator schematic
   * - Model against transistors, eight-sample sine, rms
     - 1 LSB
     - 0.61, 0.35, 0.50
     - agree, extracted and model
   * - Controller against its reference, mismatching conversions
     - 0
     - 0 of 3624 (one and two channels)
     - ctrl, RTL in Icarus
   * - Outputs unknown after reset and PD release
     - 0
     - 0
     - ctrl, RTL in Icarus
   * - Routing violations of both controllers
     - 0
     - 0
     - flow, routed
   * - Worst setup and hold slack, both controllers, slow and fast corners, 5% derate
     - at least 0 ns
     - 3.355 and 0.1135 ns
     - flow, routed
   * - Dual macro, largest code error of either channel from its own line
     - 3 LSB
     - 0.72, 0.36, 1.55
     - dual, extracted
   * - Dual macro, crosstalk onto the victim's decisions, reference through 200 ohm
     - 0.25 LSB
     - 0.004, 0.021, 0.112
     - dual, extracted
   * - Dual macro, first words after release against the second
     - 2 LSB
     - 0, 0, 0
     - dual, extracted
   * - Dual macro, release to first words
     - 5 us
     - 3.58, 3.58, 3.58
     - dual, extracted
   * - Dual macro, active power, 1 MS/s (tt)
     -
     - 179.3 uW
     - dual, extracted and routed dual controller

Curves
------

.. figure:: model_spectrum.png

   The model's output spectrum at tt, -1 dBFS, seed 1, 65536 samples, with
   mismatch shaping on and off. The dashed line is the band edge at OSR 16.
   Thin lines are single bins, thick lines the mean power a bin over tenths of
   a decade. Model, parameters from the model bench at tt.

.. figure:: sndr_amplitude.png

   In-band SNDR of the model against input level at tt, OSR 16, seed 1,
   16384 samples. Model, parameters from the model bench at tt.

.. figure:: agree_sine.png

   The eight-sample sine of the agree bench, the whole macro's codes (extracted
   array) against the model's, at each corner.

.. figure:: wakeup.png

   PD, VCM and the two X nodes through power-down and release at a 0.7 FS
   input, with every code (wakeup bench at tt, extracted array).

.. figure:: cap_array.png

   The capacitor array, 26,510 um2, both DACs and both flying capacitors in
   common centroid inside a ring of dummies.

The plots are generated by analysis/datasheet_plots.py (``make plots``) from
the run folders of a sign-off run, and the array's picture by
layout/cap_array.py (``make layout-png``).

Open items
----------

The sign-off of both configurations ends SIGNOFF PASS. These items of the
plan are open and are listed in signoff/pending:

- The transfer switch S2 leaks 51 nA with X at -0.12 V at ff_hot, against the
  plan's 0.3 nA. The leak acts only while X is below VSS, near full-scale
  inputs. The model carries it as a function of X, and the SNDR and SFDR rows
  hold at ff_hot with it.
- Bit 9's compensation move shifts X, held through S2, by 62 to 82 mV at the
  sign-off corners, against the plan's 50 mV. The Y levels stay inside their
  rows.
- The switches block bench reads a gate oxide voltage up to 1.3212 V at two
  crossed corners, from its own stimulus. The whole macro's oxide row holds.
- The single macro takes 131.2 uW and the dual macro 179.3 uW, against the
  plan's 60 and 90 uW. No controller register is clock gated yet, and the
  common-mode buffer's source is sized for the dual load. The
  specification's 140 uW for the single macro holds.
- The controller bench runs on the RTL only, not yet on the routed netlists.
- The model leaves out the input switch's off-state leakage, and the model
  bench gives SFDR at 0.50 V input common mode only.
- The comparator, the bootstrap switch and the transfer cell are not drawn
  yet.
- The comparator's offset sigma (3.65 mV) misses the 2.5 mV stretch goal.
- The CI run took 37.8 minutes and 210.4 core-minutes on 8 cores, against
  its aim of 30 minutes and 150 core-minutes.
