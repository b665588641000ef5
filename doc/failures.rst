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
follows the p plate), and the decks set xtrtol=7. Gear integration with
reltol=1e-3 was tried and stopped with 'timestep too small' at 46.5 us, so
reltol stays at 1e-4.
