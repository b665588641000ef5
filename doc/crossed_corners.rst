Crossed corners
===============

TIMESAR is signed off at three corners: tt, ss_cold (ss, 1.08 V, -40 C,
resistors, capacitors and bipolars at wcs) and ff_hot (ff, 1.32 V, 85 C, all
passives at bcs). The specification allows any supply from 1.08 to 1.32 V at
any temperature from -40 to 85 C, and the kit's passive corners do not follow
its transistor corner. A block can therefore meet its budgets at the sign-off
corners and still miss them where supply, temperature or passives cross. This
page gives the block benches at five such corners, beside the same benches at
the sign-off corners, and what they showed.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - res, cap, hbt
     - Crossing
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - slow and cold at the high supply
   * - ss_hot_low
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - slow and hot at the low supply
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - fast and hot at the low supply
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - slow transistors with fast passives
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - fast transistors with slow passives

Every corner has VREF = 1.0 V.

Running the benches
-------------------

``make crossed`` runs ``signoff run corners/crossed.toml``. The configuration
lies outside signoff/, so CI never runs it. It holds the five corners and
includes corners/blocks.toml, which lists the block benches and their rows.
A whole run takes about 6 minutes (344 s for the benches in the last run),
and it ends in SIGNOFF FAIL with 17 of 19 rows met. The two rows that fail are
described under Failures.

corners/locked.toml gives the same benches and rows at tt, ss_cold and
ff_hot. ``signoff run corners/locked.toml`` runs them all, and it also ends in
SIGNOFF FAIL with 17 of 19 rows met, on the same two rows. You can run a
single bench at one of those corners as well, for example the DAC driver
bench, which the sign-off configuration does not list::

    signoff sim corners/locked.toml dac_settle --corner tt

Every figure on this page was simulated in ngspice 45 with the kit's models
and nominal devices. The capacitor array is the extracted layout of the drawn
array (4-unit cells for bits 9 to 3) in every bench that lists it, which are
dac_settle and offset, because corners/blocks.toml gives cap_array its layout.
The other blocks (bootstrap, transfer, comparator, cm_buffer and dac_driver)
are simulated from their schematics, and no other layout is extracted. The
crossed-corner figures come from ``make crossed`` and the sign-off corner
figures from ``signoff run corners/locked.toml``, both run on the same
sources. The offset bench makes one bisection at each corner.

DAC driver bench
----------------

benches/dac_settle.sp drives the extracted cap_array from dac_driver, with
the comparator's input (20 fF) and the wire estimate on Y, and the reference
fed through 10 ohm with the top level's 10 pF decoupling. It makes two runs.

In the first run X is held at VCM through 1.5 kohm a side, the largest S2
resistance of the budget, behind 1 kohm of buffer impedance. Bit 9 makes both
compensation moves through its slow leg with the controller's timing: D9SLOW
high from mid-cycle 3 to mid-cycle 4, and D9 moving at the start of cycle 4.
The bench prints the largest excursion of X over cycle 4 (x_comp_mv), split
into the part before the strong leg returns at mid-cycle 4 (x_slow_mv) and the
part after it (x_strong_mv). It also prints the smallest share of a plate's
move that the slow leg made by mid-cycle 4 (slow_share_pct), and the
differential X left at the start of cycle 5, where X is released
(x_return_lsb).

In the second run X and Y float, and each bit is set and cleared once with
100 ns between edges. For each edge the bench takes the time from the logic
input's midpoint until the differential Y stays within 0.1 LSB of its final
value. The LSB is bit 9's step on Y divided by 512, and that step is printed
as the full scale (fs_v, which is g times VREF). A bit that never leaves the
tolerance, or a window that ends outside it, prints no settling time, so its
row fails. The bench also prints each bit's weight in LSB. Bits 8, 7 and 5
to 3 came within 0.03 LSB of their binary weights at all eight corners, and
the bits that came out heavier are given under Results. No row judges the
weights.

Rows
----

The rows in corners/blocks.toml hold each block to a locked limit or to its
budget in the TIMESAR architecture (sections Blocks, Budgets, Signal path,
and Full scale and levels).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Basis
   * - s1_resistance
     - switches.ron1_kohm
     - <= 2.5 kohm
     - bootstrap budget
   * - s2_resistance
     - switches.ron2_kohm
     - <= 1.5 kohm
     - transfer budget
   * - track_error
     - switches.track_err_lsb
     - <= 0.1 LSB
     - track settling budget for a full-scale step
   * - switch_oxide
     - switches.oxide_max_v
     - <= 1.32 V
     - no gate oxide above 1.32 V for more than 5 ns
   * - comparator_hold
     - comparator.hold_ok
     - = 1
     - the SR latch holds each decision through reset
   * - comparator_sign
     - comparator.sign_large_ok
     - = 1
     - the pre-comparison reads Y anywhere from 0 to 1.0 V
   * - comparator_decision
     - comparator.t_decide_ns
     - <= 15 ns
     - 0.1 LSB decided within 15 ns at 0.5 V common mode
   * - comparator_decision_cm06
     - comparator.t_decide_cm06_ns
     - <= 23.8 ns
     - the same at 0.6 V common mode
   * - comparator_noise
     - comparator.noise_mv
     - <= 0.4 mV
     - comparator noise budget
   * - offset_decides
     - offset.vos_mv
     - -12 to 12 mV
     - a comparator that never flips reads -15.97 or +15.97 mV, so a trip
       point within 12 mV shows both decisions
   * - comparator_input_cap
     - offset.cin_ff
     - <= 20 fF
     - comparator input capacitance budget
   * - cmbuf_phase_margin
     - cmbuf_loop.pm_deg
     - >= 45 deg
     - locked row
   * - cmbuf_level
     - cmbuf_loop.vcm_v
     - 0.56 to 0.64 V
     - VCM = 0.60 V +- 40 mV
   * - cmbuf_startup
     - cmbuf_start.startup_us
     - <= 2.5 us
     - locked row
   * - cmbuf_startup_budget
     - cmbuf_start.startup_us
     - <= 2.0 us
     - cm_buffer budget, within 5 mV 2 us after CMPD falls
   * - dac_settling
     - dac_settle.settle_ns
     - <= 20 ns
     - every bit within 0.1 LSB in 20 ns
   * - dac_compensation_x
     - dac_settle.x_comp_mv
     - <= 50 mV
     - X, held through S2, moves by less than 50 mV in cycle 4
   * - dac_compensation_return
     - dac_settle.x_return_lsb
     - <= 0.1 LSB
     - X returns within 0.1 LSB in 62 ns after the compensation
   * - dac_gain
     - dac_settle.fs_v
     - >= 0.925 V
     - gain g >= 0.925 with VREF = 1.0 V

Results
-------

A figure in bold lies outside its bound. Figures without a bound are printed
by the benches and given for reference.

Input and transfer switches (switches bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - S1 resistance, 0 to 1.0 V (kohm)
     - <= 2.5
     - 1.19
     - 1.88
     - 1.00
     - 0.95
     - 1.87
     - 1.55
     - 2.08
     - 0.97
   * - S2 resistance, boosted (kohm)
     - <= 1.5
     - 0.612
     - 0.890
     - 0.539
     - 0.493
     - 0.926
     - 0.769
     - 0.965
     - 0.523
   * - Track error after a full-scale step (LSB)
     - <= 0.1
     - 0.0020
     - 0.0672
     - 0.0026
     - 0.0026
     - 0.0554
     - 0.0006
     - 0.0160
     - 0.0019
   * - Differential track error (LSB)
     -
     - 0.0003
     - 0.0146
     - 0.0010
     - 0.0002
     - 0.0103
     - 0.0010
     - 0.0041
     - 0.0008
   * - Charge injection mismatch as S2 opens (mV)
     -
     - 0.0003
     - 0.0002
     - 0.0018
     - 0.0002
     - 0.0002
     - 0.0014
     - 0.0003
     - 0.0013
   * - Largest oxide voltage held 5 ns (V)
     - <= 1.32
     - 1.31721
     - **1.32004**
     - **1.32022**
     - **1.32124**
     - **1.32003**
     - 1.31449
     - 1.31428
     - **1.32028**
   * - X low set by the stimulus (V)
     -
     - -0.1255
     - -0.1278
     - -0.1211
     - -0.1281
     - -0.1277
     - -0.1207
     - -0.1224
     - -0.1265
   * - X high set by the stimulus (V)
     -
     - 1.31721
     - 1.32004
     - 1.31408
     - 1.31971
     - 1.32003
     - 1.31449
     - 1.31428
     - 1.31985
   * - S2 off leakage, X at -0.12 V (nA)
     -
     - 1.38
     - 0.00157
     - 51.3
     - 0.00157
     - 1.38
     - 51.3
     - 0.00157
     - 51.3
   * - S2 off leakage, X at 0 V (nA)
     -
     - 0.0282
     - 8.73e-06
     - 1.9
     - 8.73e-06
     - 0.0365
     - 1.9
     - 8.73e-06
     - 1.9
   * - S1 off leakage, Y at 1.0 V (nA)
     -
     - 0.0227
     - 7.23e-05
     - 1.55
     - 7.23e-05
     - 0.0275
     - 1.55
     - 7.23e-05
     - 1.55
   * - S1 off leakage, Y at -0.05 V (nA)
     -
     - 0.11
     - 5.32e-05
     - 5.98
     - 5.32e-05
     - 0.121
     - 5.98
     - 5.32e-05
     - 5.98
   * - VCM charge a conversion (fC)
     -
     - 16.3
     - 19.0
     - 22.4
     - 19.1
     - 20.2
     - 18.4
     - 18.9
     - 22.6

The highest S1 and S2 resistances occur at ss_cold_bcs, a crossed corner,
because the boost capacitors are smallest at bcs and lift the gates least.
Both stay inside their budgets. S2's off leakage at ff_hot_low and ff_hot_wcs
equals that at ff_hot (51 nA), which stands in the open items.

Comparator (comparator bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - Decision time, 0.18 mV at 0.5 V (ns)
     - <= 15
     - 6.53
     - 10.04
     - 6.09
     - 5.09
     - 11.31
     - 7.94
     - 9.28
     - 6.41
   * - Decision time at 0.6 V (ns)
     - <= 23.8
     - 7.89
     - 23.77
     - 6.39
     - 6.00
     - 16.16
     - 9.72
     - 21.49
     - 6.76
   * - Decision time at 0.4 V (ns)
     -
     - 5.86
     - 7.33
     - 6.08
     - 4.62
     - 9.46
     - 7.19
     - 6.93
     - 6.35
   * - Decisions held through reset
     - = 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Sign right at +-0.9 V
     - = 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Noise, .noise estimate (mV rms)
     - <= 0.4
     - 0.252
     - 0.189
     - 0.313
     - 0.215
     - 0.274
     - 0.291
     - 0.199
     - 0.297
   * - Trip point, driven inputs (mV)
     -
     - 0.069
     - 0.031
     - 0.031
     - 0.031
     - 0.031
     - 0.069
     - 0.031
     - 0.031
   * - Input capacitance in evaluate (fF)
     -
     - 18.78
     - 16.78
     - 19.46
     - 18.79
     - 15.65
     - 18.58
     - 17.27
     - 19.38
   * - Input capacitance in reset (fF)
     -
     - 5.03
     - 5.24
     - 5.04
     - 5.11
     - 5.00
     - 5.06
     - 5.22
     - 5.05
   * - Kickback left after a decision (mV)
     -
     - 0.078
     - 0.049
     - 0.152
     - 0.049
     - 0.071
     - 0.146
     - 0.060
     - 0.125
   * - Kickback peak (mV)
     -
     - 5.71
     - 4.20
     - 6.54
     - 5.69
     - 4.09
     - 5.67
     - 5.17
     - 5.38
   * - Power, 1 MS/s (uW)
     -
     - 3.34
     - 2.80
     - 4.94
     - 3.89
     - 2.65
     - 2.89
     - 2.61
     - 5.17
   * - Integration time (ns)
     -
     - 3.67
     - 7.81
     - 2.51
     - 3.00
     - 6.79
     - 4.02
     - 7.01
     - 2.76

The decision at 0.6 V common mode is slowest at ss_cold, a sign-off corner,
with 0.035 ns to spare. Among the crossed corners ss_cold_bcs comes closest
(21.5 ns).

Comparator with its loads (offset bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - Trip point with loads (mV)
     - -12 to 12
     - 0.0156
     - 0.0156
     - 0.0156
     - 0.0156
     - 0.0156
     - 0.0156
     - 0.0156
     - 0.0156
   * - Input capacitance with loads (fF)
     - <= 20
     - 18.62
     - 16.73
     - 19.19
     - 18.65
     - 15.65
     - 18.47
     - 17.06
     - 19.18

The bisection decided both ways at every corner (0 mV gave 0, and 8 mV gave
1).

Common-mode buffer (cmbuf_loop and cmbuf_start benches)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer drives the single macro's two X nodes or the dual macro's four.
These figures come from `signoff sim` runs of the two benches, one a corner,
on the buffer with its source widened for the dual load (schematic). The
phase margin row takes the worst of the single, dual and open-switch copies,
and the start-up rows the worse of the single and dual loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - Phase margin, single load (deg)
     - >= 45
     - 103.6
     - 101.1
     - 105.0
     - 104.7
     - 98.2
     - 102.7
     - 103.4
     - 104.0
   * - Phase margin, dual load (deg)
     - >= 45
     - 77.9
     - 76.1
     - 77.7
     - 79.6
     - 75.1
     - 75.6
     - 75.6
     - 79.4
   * - VCM with S2 closed (V)
     - 0.56 to 0.64
     - 0.5973
     - 0.6093
     - 0.5861
     - 0.6095
     - 0.5973
     - 0.5858
     - 0.6120
     - 0.5807
   * - Unity-gain frequency, single load (MHz)
     - 
     - 6.30
     - 4.73
     - 8.38
     - 5.39
     - 4.26
     - 7.74
     - 7.68
     - 5.40
   * - Unity-gain frequency, dual load (MHz)
     - 
     - 3.10
     - 2.36
     - 4.12
     - 2.59
     - 2.22
     - 3.91
     - 3.75
     - 2.68
   * - Loop gain at 1 kHz (dB)
     - 
     - 50.4
     - 52.5
     - 48.8
     - 53.2
     - 48.7
     - 48.3
     - 51.6
     - 49.3
   * - Supply current (uA)
     - 
     - 19.89
     - 11.12
     - 33.91
     - 12.81
     - 17.10
     - 30.98
     - 17.36
     - 22.44
   * - Reference current (uA)
     - 
     - 3.48
     - 2.28
     - 5.51
     - 2.28
     - 3.19
     - 5.51
     - 3.75
     - 3.37

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - Start-up to 5 mV, single load (us)
     - <= 2.5 and 2.0
     - 1.028
     - 1.586
     - 0.623
     - 1.522
     - 1.272
     - 0.640
     - 0.834
     - 1.212
   * - Start-up to 5 mV, dual load (us)
     - <= 2.5 and 2.0
     - 1.070
     - 1.674
     - 0.788
     - 1.598
     - 1.317
     - 0.822
     - 1.055
     - 1.243
   * - VCM shift after X at its extremes, single load (mV)
     - 
     - 3.65
     - 9.56
     - 5.10
     - 3.37
     - 3.47
     - 11.46
     - 5.53
     - 4.47
   * - VCM shift after X at its extremes, dual load (mV)
     - 
     - 0.58
     - 16.74
     - 10.00
     - 7.79
     - 13.20
     - 14.08
     - 0.11
     - 4.37
   * - Power-down current (uA)
     - 
     - 0.0021
     - 7.6e-05
     - 0.054
     - 0.00023
     - 0.0047
     - 0.048
     - 7.6e-05
     - 0.054

The start-up figure is judged against both the 2.5 us limit and the 2.0 us
budget. With the narrower source of the first landing, the dual load took
2.91 us at ss_cold (Design failures, 'The shared buffer started too slowly
with the dual load').

DAC drivers with the array (dac_settle bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - Slowest bit to 0.1 LSB (ns)
     - <= 20
     - 6.90
     - 10.40
     - 5.15
     - 9.95
     - 11.25
     - 7.30
     - 8.95
     - 6.05
   * - Bit 9 (ns)
     -
     - 6.05
     - 9.00
     - 4.95
     - 6.75
     - 9.70
     - 6.15
     - 7.75
     - 5.70
   * - Bit 8 (ns)
     -
     - 6.55
     - 10.40
     - 5.15
     - 7.90
     - 11.25
     - 7.30
     - 8.95
     - 6.05
   * - Bit 7 (ns)
     -
     - 5.30
     - 7.55
     - 3.30
     - 7.90
     - 7.85
     - 4.30
     - 6.70
     - 3.65
   * - Bit 6 (ns)
     -
     - 6.90
     - 9.50
     - 4.45
     - 9.95
     - 9.50
     - 3.70
     - 8.20
     - 5.15
   * - Bit 5 (ns)
     -
     - 4.70
     - 6.55
     - 2.65
     - 5.85
     - 6.90
     - 4.20
     - 5.65
     - 3.85
   * - Bit 4 (ns)
     -
     - 3.95
     - 5.45
     - 3.95
     - 4.15
     - 5.45
     - 3.45
     - 4.65
     - 4.25
   * - Bit 3 (ns)
     -
     - 3.55
     - 4.65
     - 3.75
     - 3.50
     - 5.10
     - 3.40
     - 3.95
     - 4.05
   * - Bit 2 (ns)
     -
     - 3.20
     - 4.10
     - 3.35
     - 3.10
     - 4.45
     - 3.15
     - 2.85
     - 3.25
   * - Bit 1 (ns)
     -
     - 3.80
     - 3.25
     - 4.05
     - 3.70
     - 5.30
     - 3.85
     - 3.35
     - 4.00
   * - Bit 0 (ns)
     -
     - 3.55
     - 3.05
     - 3.75
     - 3.45
     - 4.85
     - 3.35
     - 3.05
     - 3.75
   * - X excursion in cycle 4 (mV)
     - <= 50
     - **67.4**
     - **62.3**
     - **81.8**
     - **72.5**
     - **82.0**
     - **57.6**
     - 38.8
     - **83.4**
   * - of it on the slow leg (mV)
     -
     - 67.4
     - 39.7
     - 81.8
     - 71.6
     - 34.5
     - 57.6
     - 38.8
     - 83.4
   * - of it after the strong leg returns (mV)
     -
     - 50.1
     - 62.3
     - 28.2
     - 72.5
     - 82.0
     - 25.4
     - 38.4
     - 48.0
   * - Plate move made by the slow leg (%)
     -
     - 88.7
     - 81.9
     - 94.5
     - 82.6
     - 74.5
     - 94.5
     - 89.2
     - 90.4
   * - X left at release (LSB)
     - <= 0.1
     - 0.0054
     - 0.0116
     - 0.0058
     - 0.0123
     - 0.0267
     - 0.0033
     - 0.0040
     - 0.0055
   * - Full scale, bit 9 step (V)
     - >= 0.925
     - 0.9303
     - 0.9342
     - 0.9256
     - 0.9342
     - 0.9342
     - 0.9256
     - 0.9256
     - 0.9342
   * - Weight error, bit 6 (LSB)
     -
     - +0.280
     - +0.256
     - +0.308
     - +0.256
     - +0.255
     - +0.308
     - +0.310
     - +0.254
   * - Weight error, bit 2 (LSB)
     -
     - +0.209
     - +0.178
     - +0.245
     - +0.178
     - +0.178
     - +0.245
     - +0.246
     - +0.177
   * - Weight error, bit 1 (LSB)
     -
     - +0.122
     - +0.105
     - +0.141
     - +0.105
     - +0.105
     - +0.141
     - +0.142
     - +0.104
   * - Weight error, bit 0 (LSB)
     -
     - +0.043
     - +0.036
     - +0.051
     - +0.036
     - +0.036
     - +0.051
     - +0.051
     - +0.035

Every bit settles within 0.1 LSB in 11.25 ns or less, and the slowest is bit
8 at ss_hot_low. The full scale meets g >= 0.925 at every corner, with 0.6 mV
to spare at the three corners with bcs passives (ff_hot, ff_hot_low and
ss_cold_bcs). A weight error is the bit's step on Y less its binary weight,
both in LSB of this bench.

Failures
--------

Both runs end in SIGNOFF FAIL with 17 of 19 rows met, and the same two rows
fail in both. The first is a fault of the DAC driver that the sign-off corners
show as well. The second is a bound with no margin in the switches bench.

X moves too far during the compensation move
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

dac_compensation_x fails at all three sign-off corners, tt (67.4 mV), ss_cold
(62.3 mV) and ff_hot (81.8 mV), and at four of the five crossed corners:
ss_cold_high 72.5 mV, ss_hot_low 82.0 mV, ff_hot_low 57.6 mV and ff_hot_wcs
83.4 mV. The worst is ff_hot_wcs, with ss_hot_low close behind. Only
ss_cold_bcs (38.8 mV) meets the 50 mV budget.

The slow leg of bit 9 is a saturated MOS, so the plate starts with its
largest slope and slows down in the triode region. While X is held, it sits
away from VCM by about the hold resistance times the plate current, and with
1.5 kohm and 768 fF that is 1.15 mV for every mV/ns of slope. A 1 V move must
therefore take at least 23 ns at a constant slope, and it must be nearly done
by mid-cycle 4 (31.25 ns), because whatever remains is finished by the strong
leg in about 1 ns and kicks X again. The slow legs were not re-sized with the
strong legs (4.6 um and 1.4 um), so they now also drive about 118 fF of
extracted wiring on each bit 9 plate and leave more of the move to the strong
legs. The leg's current spreads more than the window allows:

- The slow-leg NMOS takes its gate from VDD, while the PMOS sees only REFP
  (1.0 V). At 1.32 V (ff_hot, ff_hot_wcs, ss_cold_high) and at tt the falling
  plate is fastest, and its start gives X 67 to 83 mV (x_slow_mv). The slow
  part also sets the figure at ff_hot_low (57.6 mV).
- At the ss corners with wcs passives (ss_cold, ss_hot_low, ss_cold_high) the
  slow legs make only 75 to 83 % of the move by mid-cycle 4, and the strong
  leg's return gives X 62 to 82 mV (x_strong_mv). It is largest at ss_hot_low,
  where the share is lowest (74.5 %). At tt the strong leg's part alone is
  50.1 mV.

ss_cold_high shows both causes, with 71.6 mV on the slow leg and 72.5 mV after
the strong leg returns.

The proposed fix, for the dac_driver cell:

1. Drive XM9WPN and XM9WQN from an inverter pair supplied from REFP and REFN,
   so that both slow legs see 1.0 V of gate drive at any supply. This removes
   the supply from the ramp rate, which sets the slow part at 1.32 V and tt.
   The NMOS legs are then slower at 1.08 V, so both slow legs must be wider.
   About 1.3 times (PMOS 0.65 um, NMOS 0.2 um) suits the 768 fF plate alone.
   With its 118 fF of wiring the factor is about 1.5 (PMOS 0.75 um, NMOS
   0.22 um). The ss corners also need the slow legs to make more of the move
   by mid-cycle 4.
2. Hold X through 1.0 kohm in the bench, as a tighter S2 budget that the
   transfer cell already meets at all eight corners (0.965 kohm at
   ss_cold_bcs).
3. Make the slow leg a current source so that the ramp is linear and does
   not stall in the triode region at the ss corners. X then sits at the hold
   resistance times the current through the 768 fF to X, with nothing left
   for the strong leg. For 1 V in 25 to 31 ns the leg carries 29 to 35 uA into
   the plate and its wiring (886 fF), of which 25 to 31 uA reaches X, which
   gives 25 to 31 mV at 1.0 kohm. This is an estimate and was not simulated.

Steps 1 and 2 have not been simulated with the present driver and the
extracted array. The fix for bit 9's slow leg has not been made, and the item
stands among the open items in signoff/pending as compensation_step. Until the
driver is mended, keep the row, because it shows the fault at the three
sign-off corners and at four of the crossed corners.

The switches bench's oxide figure has no margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

switch_oxide on the switches bench reads 1.32003 to 1.32124 V at ss_cold,
ff_hot, ss_cold_high, ss_hot_low and ff_hot_wcs, against 1.32 V. It is worst
at ss_cold_high among the crossed corners and at ff_hot (1.32022 V) among the
sign-off corners. Two things set it:

- At a 1.08 V supply (ss_cold, ss_hot_low) the largest term is X against the
  open S2 gate at VSS. The bench places X at 1.32 V through charge division on
  purpose, and it lands 0.03 to 0.04 mV above.
- At a 1.32 V supply the largest term is the bootstrap's P1 node at VDD
  against its B node, which follows the 0 V input and sits 1.2 mV below VSS
  while Cs charges through S1 (ss_cold_high). Any gate at VDD over a node at
  VSS already reaches the bound.

No node goes more than 1.24 mV beyond 1.32 V, so the bench needs the change,
not the cells. The sign-off configuration's own row switch_oxide reads the
conv bench instead, which was not run here. Its oxide figure should compare
only the boosted nodes (the gates of S1 and S2 and the boost capacitors) with
1.32 V, and the X levels that its stimulus sets should be checked against the
X range of the TIMESAR architecture (Full scale and levels) rather than as an
oxide stress. The bench has not been changed, and the item stands in
signoff/pending as crossed_oxide.

Other observations
------------------

Both runs note that the operating points of the switches and offset benches
converged only through ngspice's transient fallback. The bench logs show it
for the offset bench at every corner and for the switches bench at tt and the
four ss corners. The offset bench starts with PHI1 and PHI2 low, so X and Y
float at the operating point, and the switches bench says so in its own
comments.

Rows met with less than 5 % to spare:

- dac_gain at every corner, and by 0.6 mV at ff_hot, ff_hot_low and
  ss_cold_bcs (0.9256 V against 0.925 V)
- comparator_decision_cm06 at ss_cold (23.77 ns against 23.8 ns)
- comparator_input_cap at ff_hot and ff_hot_wcs (19.19 and 19.18 fF against
  20 fF, and 19.46 fF from the comparator bench at ff_hot)

Result
------

At the crossed corners only dac_compensation_x and switch_oxide failed, the
same two rows that fail at the sign-off corners. X moved by up to 83.4 mV
(ff_hot_wcs) during bit 9's compensation move at four of the five crossed
corners, and the switches bench's oxide figure, set by its own stimulus, read
up to 1.24 mV over 1.32 V at three of them. Every other row, DAC settling and
gain and all comparator and common-mode buffer rows included, was met at all
five crossed corners.
