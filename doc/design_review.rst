Design review findings
======================

The plan was reviewed before any design work by readers who had only the
specification and the plan. They worked concrete cases through it and
reported the faults below (R1 to R8). A second reading of the plan added
three more cases (S1 to S3). Each finding keeps its failing case, its
severity, the fix, and the run that now covers it with the figure it gave.

All figures come from the schematic (no layout is extracted yet) and from
`signoff sim` runs of this project's benches: the whole macro in the conv,
wakeup and power benches, and single blocks in the others. Corners are the
locked tt, ss_cold and ff_hot. The whole-macro runs were made while their
decks set xtrtol=3, which the decks no longer do (Design failures, 'Relaxed
truncation stopped the benches').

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
     - conv bench, ramp of 0.5 LSB steps through zero: missing_codes = 0 at
       tt, ss_cold and ff_hot. The model's SNDR is not built yet.
   * - R2
     - The power-down synchroniser and clock gate were clocked in power-down
       and drew 1.24 uA at 1.2 V, over the 1 uA row.
     - Breaks the power-down row
     - PD gates CLK with a plain gate and resets the controller
       asynchronously. Release goes through a two-flop synchroniser held in
       reset by PD.
     - power bench, tt: pd_ua = 0.057 uA, of which the controller takes
       0.048 uA (OpenSTA on the synthesised netlist, 2 us of power-down with
       CLK running).
   * - R3
     - Bit 9's compensation move in cycle 4, onto X held through a 4 kohm
       S2, pushed the floating Y to -0.4 V and 1.5 V at +0.95 FS.
     - Costs margin, risks the conversion rows and SFDR
     - S2 below 1.5 kohm, and a slow leg on bit 9 selected by D9SLOW. D9SLOW
       now runs from mid-cycle 3 to mid-cycle 4, so the strong leg settles
       bit 9 before X floats.
     - conv bench, Y in cycle 4 over every conversion: y_min_v = -0.011 V
       and y_max_v = 0.962 V at tt, 0.021 V and 0.967 V at ss_cold, -0.013 V
       and 0.955 V at ff_hot.
   * - R4
     - X carries Y - VIN and reached -0.18 V with VCM at 0.5 V, so the off S2
       conducted from VCM near the signal peaks.
     - Costs margin, risks SFDR at ff_hot
     - VCM moved to 0.60 V. The S2 leakage bound of 0.3 nA at X = -0.12 V is
       not met (51 nA at ff_hot) and is an open item.
     - conv bench: x_min_v = -0.134 V at tt, -0.075 V at ss_cold, -0.132 V
       at ff_hot. switches bench: leak2_na = 51.3 nA at ff_hot.
   * - R5
     - The gain budget left out CY loading X through Cs, so the benches' full
       scale was above the real one.
     - Costs margin
     - The full formula, 3 fF units, g >= 0.925 and a nominal full scale of
       0.92 V.
     - conv bench: fs_v = 0.957 V at tt, 0.961 V at ss_cold, 0.950 V at
       ff_hot (g from 0.950 to 0.961).
   * - R6
     - An NMOS input pair could not meet both 3 mV of offset and 20 fF of
       input capacitance.
     - Breaks or nearly breaks the offset row
     - PMOS input pair, 5 um by 0.3 um.
     - offset bench, 20 seeds at tt: sigma of vos_mv = 3.11 mV (row 4 mV,
       stretch 2.5 mV missed), cin_ff = 18.7 fF.
   * - R7
     - The track settling budget ignored S2 in series with the input switch.
     - Costs margin
     - tau = (Ron1 + Ron2) * Cs + Ron2 * CX <= 10 ns, with S1 below
       2.5 kohm and S2 below 1.5 kohm.
     - conv bench, first sample after each DC step against the settled one:
       track_err_lsb = 0.060 at ss_cold. switches bench at ss_cold: Ron1 =
       1.88 kohm, Ron2 = 0.89 kohm, tau = 7.0 ns.
   * - R8
     - At every track start the boosted S2 gate met X near 0.05 V, so the
       oxide saw 1.78 V.
     - Oxide stress, no row
     - PHI2 drives the gate to VDD in cycle 0 and PHI2BOOST boosts it only
       from cycle 1.
     - conv bench, own row switch_oxide (at most 1.32 V held for 5 ns):
       oxide_max_v = 1.250 V at tt, 1.272 V at ss_cold, 1.245 V at ff_hot.
   * - S1
     - CLKC falls at the rising CLK edge where the controller captures OUTP
       and OUTN. If the comparator reset arrives before the capture flops'
       clock, a decision is read wrong or both outputs are read low.
     - Breaks conversion in silicon, invisible in d_cosim
     - An SR latch after the comparator holds each decision through the
       reset until the next decision. The hold check of OUTP and OUTN as a
       path from CLKC through the comparator waits for the flow.
     - comparator bench: hold_ok = 1 at tt, ss_cold and ff_hot. The flow
       constraint is an open item (hold_constraint).
   * - S2
     - After a long power-down X has leaked to VSS, and the plan left PHI2 low
       during the 40-cycle wait, so the first track had to lift both X nodes
       by 0.6 V in 187 ns. A 3 us power-down in the bench could not show it.
     - Risks the wake-up rows
     - The controller tracks with PHI1 and PHI2 closed during the last 24
       cycles of the wait. The wake-up bench starts with X, Y and VCM
       discharged. The boost capacitors of both switch cells are recharged
       through static devices while PHI1 and PHI2 are low, so they stay
       charged through any power-down.
     - wakeup bench: wake_err_lsb = 0, 0.625 and 0 LSB and wake_us =
       3.58 us at tt, ss_cold and ff_hot, for the release from the
       discharged state and a release after a conversion abandoned by PD
       (pd_codes = 0).
   * - S3
     - The transfer cell had no PHI2BOOST port, so the boost could come a
       cycle early, and oxide_max_v had no limit.
     - Oxide stress
     - PHI2BOOST is a port of the transfer cell and of the top level, and
       the boost is gated inside the cell by PHI2 and PHI2BOOST together.
       oxide_max_v has its own row, at most 1.32 V held for 5 ns.
     - As R8.

Changes since the review
------------------------

Three changes after the review touch the plan: D9SLOW moved to falling-edge
timing (R3), the controller tracks during the end of the wake-up wait (S2),
and every DAC plate driver is sized for one time constant (see the design
failures). They have not had a review of their own yet.
