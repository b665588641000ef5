Design review findings
======================

The plan was reviewed before any design work by readers who had only the
specification and the plan. They worked concrete cases through it and
reported the faults below (R1 to R8). A second reading of the plan added
three more cases (S1 to S3), a reading of the first landing, with its
benches and CI, added five (V1 to V5), and a reading of the plan's second
phase (the dual macro, the drawn blocks and the clock-gated controller) added
five more (W1 to W5). Each finding keeps its failing case,
its severity, the fix, and the row or test that now covers it with the figure
it gave.

Unless a row says otherwise, every figure below comes from the CI run of
record (README, Verification), that is `signoff run` on the committed
configurations. The capacitor array in those runs is the extracted layout,
and every other block is the schematic. Corners are the locked tt, ss_cold
and ff_hot, given in that order.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, with its figure
   * - R1
     - Bit 1 was one unit a side switched on both sides, a 2 LSB step, and
       bit 0 had no capacitor. Vin = 256.5 LSB gave 257, Vin = 255.6 gave
       255, and code 256 never appeared. The in-band SQNR dropped to 67 dB.
     - Breaks the SNDR row
     - The p-side dummy unit is bit 0, tried with the decision on bit 1 and
       held with the LSB code. The n-side unit is a fixed dummy.
     - Row missing_codes on the ramp bench (twelve steps of 0.5 LSB through
       zero): 0 at every corner. A copy without XCP0 gave 2 missing codes
       at tt and missed the row. Row sndr on the model bench, which
       converts bit 0 as the controller does: 70.8, 71.3 and 70.3 dB, worst of
       20 mismatch seeds.
   * - R2
     - The power-down synchroniser and clock gate were clocked in power-down
       and drew 1.24 uA at 1.2 V, over the 1 uA row.
     - Breaks the power-down row
     - PD gates CLK with a plain gate and resets the controller
       asynchronously. Release goes through a two-flop synchroniser held in
       reset by PD.
     - Row pd_current: 0.071 uA at tt, of which the controller
       takes 0.064 uA (OpenSTA on the routed netlist with
       its parasitics, 2 us of power-down with CLK running).
   * - R3
     - Bit 9's compensation move in cycle 4, onto X held through a 4 kohm
       S2, pushed the floating Y to -0.4 V and 1.5 V at +0.95 FS.
     - Costs margin, risks the conversion rows and SFDR
     - S2 below 1.5 kohm, and a slow leg on bit 9 selected by D9SLOW from
       mid-cycle 3 to mid-cycle 4, so the strong leg settles bit 9 before X
       floats.
     - Rows y_low and y_high, the levels Y holds for 5 ns in every cycle in
       which it floats: -0.006 to 0.971 V at tt, 0.017 to 0.970 V at ss_cold,
       -0.009 to 0.971 V at ff_hot.
   * - R4
     - X carries Y - VIN and reached -0.18 V with VCM at 0.5 V, so the off S2
       conducted from VCM near the signal peaks.
     - Costs margin, risks SFDR at ff_hot
     - VCM moved to 0.60 V. The S2 leakage bound of 0.3 nA at X = -0.12 V is
       not met (51 nA at ff_hot) and is an open item.
     - Rows x_low and x_high, the levels X holds for 5 ns while converting:
       -0.088 to 1.283 V at tt, -0.070 to 1.292 V at ss_cold, -0.101 to
       1.280 V at ff_hot.
   * - R5
     - The gain budget left out CY loading X through Cs, so the benches' full
       scale was above the real one.
     - Costs margin
     - The full formula, 3 fF units, g >= 0.925 and a nominal full scale of
       0.92 V.
     - Row full_scale (fs_v at least 0.925 V): 0.941, 0.947 and 0.935 V. The array alone gives
       g = 0.960 at tt (ratio bench of the cap_array configuration).
   * - R6
     - An NMOS input pair could not meet both 3 mV of offset and 20 fF of
       input capacitance.
     - Breaks or nearly breaks the offset row
     - PMOS input pair, 5 um by 0.3 um.
     - Row offset, 20 seeds at tt: sigma 3.65 mV (the stretch row of
       2.5 mV is missed), cin_ff = 18.5 to 18.9 fF.
   * - R7
     - The track settling budget ignored S2 in series with the input switch.
     - Costs margin
     - tau = (Ron1 + Ron2) * Cs + Ron2 * CX <= 10 ns, with S1 below
       2.5 kohm and S2 below 1.5 kohm.
     - Row track_error, the sampled charge of the first conversion after
       each DC step (up to 1.9 FS) against the last: 0.028, 0.087 and 0.003 LSB.
   * - R8
     - At every track start the boosted S2 gate met X near 0.05 V, so the
       oxide saw 1.78 V.
     - Oxide stress, no row
     - PHI2 drives the gate to VDD in cycle 0 and PHI2BOOST boosts it only
       from cycle 1.
     - Row switch_oxide (at most 1.32 V held for 5 ns): 1.283, 1.292 and
       1.280 V.
   * - S1
     - CLKC falls at the rising CLK edge where the controller captures OUTP
       and OUTN. If the comparator reset arrives before the capture flops'
       clock, a decision is read wrong or both outputs are read low.
     - Breaks conversion in silicon, invisible in d_cosim
     - An SR latch after the comparator holds each decision through the
       reset until the next decision. The flow times OUTP and OUTN as paths
       that return from CLKC through the comparator, with its fastest
       output change (3.60 ns at ff_hot) in the hold check
       and its slowest decision (23.77 ns at ss_cold) in the
       setup check.
     - Row decision_hold on the comparator bench: hold_ok = 1 at every
       corner. A copy whose SR latch lost its cross-coupling gave no
       decision times and failed the row. Rows hold_slack and setup_slack
       on the flow bench: 0.1135 ns and 3.355 ns,
       worst of the slow and fast corners with a 5% derate.
   * - S2
     - After a long power-down X has leaked to VSS, and the plan left PHI2 low
       during the 40-cycle wait, so the first track had to lift both X nodes
       by 0.6 V in 187 ns. A 3 us power-down in the bench could not show it.
     - Risks the wake-up rows
     - The controller tracks with PHI1 and PHI2 closed during the last 24
       cycles of the wait. The wake-up bench starts with X, Y and VCM
       discharged, and VCM stays at VSS until release. Bit 9 taking its
       reset state at time 0 kicks the floating X nodes to -0.47 and
       +0.48 V (tt), and the first wake-up begins with XP at -0.23 V. The boost
       capacitors of both switch cells are recharged through static devices
       while PHI1 and PHI2 are low, so they stay charged through any
       power-down.
     - Rows wakeup_error and wakeup_time: 0.5, 1 and 0 LSB and 3.58 us at
       every corner, for the first release and a release after a
       conversion abandoned by PD. Row pd_codes: 0.
   * - S3
     - The transfer cell had no PHI2BOOST port, so the boost could come a
       cycle early, and oxide_max_v had no limit.
     - Oxide stress
     - PHI2BOOST is a port of the transfer cell and of the top level, and
       the boost is gated inside the cell by PHI2 and PHI2BOOST together.
     - As R8.
   * - V1
     - CI's simulations took about 270 core-minutes and 37.6 minutes on
       8 cores, with the conversion bench at 24 to 29 minutes a run against
       a 30-minute time-out. A 2-core machine would pass 120 minutes.
     - Breaks the CI budget
     - Two conversions a DC point instead of six, 8 sine samples instead
       of 16, the ramp in a bench of its own at the three corners only, the
       wake-up's settled value from codes 8 to 11, a second power-down of
       1 us instead of 3 us in the wake-up bench, and the default truncation
       tolerance kept after relaxed ones stopped runs (Design failures, 'The
       sign-off simulations did not fit the CI budget').
     - The run of record of the previous landing: 147.5 core-minutes of
       simulation and 28.3 minutes on 8 cores. The CI run of record of the
       dual macro spent 210.4 core-minutes and 37.8 minutes, with every run
       at least twice inside its time-out (README, Verification). The
       budget is not met there (W1, open item ci_budget).
   * - V2
     - The figures that covered R1, R3, R4, R5, R7, S1 and S2 were printed
       without rows. Without XCP0 every odd code went missing, yet CI
       passed.
     - Misleading measurement
     - Own rows missing_codes, pd_codes, track_error, full_scale, top_share,
       x_low, x_high, y_low, y_high and decision_hold. X and Y are judged by
       the level held for 5 ns, because 1 ns switching glitches say nothing
       of leakage, junctions or oxide.
     - The rows above. The copy without XCP0 missed missing_codes.
   * - V3
     - With CLKC held low or a stuck latch the bisection walked to one end,
       every seed read the same trip point, and sigma was 0.
     - Misleading measurement
     - A run fails unless both decisions occur, the trip point lies within
       15 mV, the outputs are complementary rails and the latch nodes have
       split the same way in every decision.
     - A copy with CLKC held low, which still found a trip point of -8.8 mV
       through the SR latch's operating point, stopped with 'no valid trip
       point'.
   * - V4
     - The DC points were scaled from 0.92 V while full scale was 0.950 to
       0.961 V, so the top point sat at 0.91 FS.
     - Misleading measurement
     - The DC points are scaled from 0.955 V, above every measured full
       scale, and the share reached is a figure.
     - Row top_share (at least 0.95): 0.964, 0.958 and 0.970.
   * - V5
     - A reset or PD pulse too short for some flops could clear awake and
       leave running set, so CMPD stayed high while DVALID kept coming. The
       compensation state and bit 9 were two captures of one decision.
     - Breaks silicon after a glitch
     - Every flop takes the synchroniser's output as its reset, CMPD is
       written low in the running branch, and c and the stored LSB code are
       copied from the DAC flops in cycle 5.
     - `make rtl-test` (Icarus, run by `make check`): forced partial resets,
       PD pulses at 8 phases in 10 cycles and forced splits, 113864 checks
       with one channel and 114377 with two, and no failure. The RTL before
       the fix failed 1736 of them. Rows controller_bench,
       controller_coverage and reset_test on the ctrl bench: 0 mismatches
       in 3624 conversions (1208 with one channel and 2416 with two)
       against the reference model, with PD at every cycle of a conversion,
       and 0 unknown outputs after reset and PD release.
   * - W1
     - The dual bench, with about twice the MOS of one channel and two
       roles of six conversions, would have cost about 41 core-minutes at
       three corners on top of the 147.5 that CI already spent.
     - Breaks the CI budget
     - The dual deck is short (release and seven conversions, 10.2 us), and
       settings that keep every code were to pay for it. Trapezoidal
       integration and a relaxed charge tolerance both stopped decks with
       'timestep too small' (Design failures, 'Trapezoidal integration
       stopped the conversion bench'), so every deck keeps gear. The power
       bench lost 6.5 us of stimulus that no figure read.
     - Not met. The CI run of record spent 210.4 core-minutes in
       simulation and 37.8 minutes on 8 cores, of which the dual bench took
       26.7 core-minutes in three runs of 8.5 to 9.6 minutes. The open
       item ci_budget in signoff/pending keeps it.
   * - W2
     - A channel that converts only +0.95 FS as victim and +-0.95 FS as
       aggressor has two input levels, through which any line fits, and a
       DC victim's word does not move with crosstalk under 0.5 LSB.
     - Misleading measurement
     - Each channel converts its own DC points (A four levels, B five, at
       input common modes 0.45 and 0.55 V) against its own line. Crosstalk
       is read at every one of the victim's eleven decisions, as the change
       of its comparator input with the aggressor stepping between +0.95
       and -0.95 FS against the aggressor at a steady input. The victim
       converts +0.5 LSB, which keeps its DAC in the same, most unbalanced,
       states in every conversion (Design failures, 'The dual bench's first
       crosstalk figure was the victim's own DAC').
     - Rows dual_conversion (0.72, 0.36 and 1.55 LSB against 3) and
       dual_crosstalk (0.004, 0.021 and 0.112 LSB against 0.25) on the
       dual bench. With channel B's comparator unclocked, the dual bench
       stopped at ss_cold ('channel B's codes fall as its input rises').
       With the reference fed through 5 kohm in place of 200 ohm,
       dual_crosstalk read 24.5 LSB at ss_cold.
   * - W3
     - The kit's clock gate would act in no checked simulation, so a
       swapped GATE and CLK on a gate could pass every row.
     - Breaks silicon, invisible to every row
     - The controller bench and the reset test are to run on the routed
       netlist too, with the kit's Verilog models.
     - Not built, because no clock gate is in the controller yet. The open
       item routed_ctrl_bench keeps it.
   * - W4
     - Clock gating cannot bring the controller to 30 uW, because fourteen
       flops see every edge and a gate a search bit costs more than the
       flop.
     - Costs margin
     - Gate only the groups written once a conversion and budget the
       controller at 40 uW.
     - Not built. The controller takes 96.8 uW (power bench) and the dual
       controller 139.0 uW (dual bench). Open items single_power and
       dual_power.
   * - W5
     - At 0.45 V input common mode and +0.95 FS the off input switch leaks
       0.37 LSB a conversion at ff_hot, of opposite sign at the two peaks of
       a sine, which could put HD3 near the 78 dB SFDR row.
     - Costs margin, may break the SFDR row
     - Sweep S1's off current against VIN and Y, carry it in the model, and
       give SFDR at 0.45, 0.50 and 0.55 V input common mode.
     - Not built. The dual bench converts at 0.45 and 0.55 V common mode
       and its lines hold, but DC points cannot show a distortion of this
       size. The open item s1_leakage keeps it.

The review's lesser remarks are taken into the dual bench. It feeds the
reference through 200 ohm, starts with every X and Y node and VCM at 0 V
(rows dual_wakeup_error and dual_wakeup_time: 0 LSB and 3.58 us at every
corner), and prints the dual macro's power at tt (179.3 uW, of which the
routed dual controller takes 139.0 uW).

Changes since the review
------------------------

These changes touch the plan and have not had a review of their own: D9SLOW
moved to falling-edge timing (R3), the controller tracks during the end of
the wake-up wait (S2), every DAC plate driver is sized for one time constant
on its plate and the extracted wiring of the drawn array, the drawn array
places one bit a row with shields between rows, and the ramp moved into a
bench of its own. Since the second phase's review, the common-mode buffer's
source is twice as wide for the dual load, the dual controller's d_cosim
wrapper carries two output vectors, the dual bench's victim converts +0.5 LSB
rather than +0.95 FS, and every deck keeps gear integration.
