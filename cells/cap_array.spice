* DAC and flying capacitors
.subckt cap_array XP XN YP YN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 B0P DN VSS

* Each bit is one square capacitor of the bit's area until the array is drawn,
* so that its mismatch scales as in silicon. Sides are chosen so that area and
* edge terms together give 3 fF a unit, which keeps the binary ratios exact.

* P-side DAC, top plate on XP
XCP9 XP BP9 cap_cmim w=22.575u l=22.575u ; 256 units
XCP8 XP BP8 cap_cmim w=15.945u l=15.945u ; 128 units
XCP7 XP BP7 cap_cmim w=11.26u l=11.26u ; 64 units
XCP6 XP BP6 cap_cmim w=7.945u l=7.945u ; 32 units
XCP5 XP BP5 cap_cmim w=5.605u l=5.605u ; 16 units
XCP4 XP BP4 cap_cmim w=3.945u l=3.945u ; 8 units
XCP3 XP BP3 cap_cmim w=2.775u l=2.775u ; 4 units
XCP2 XP BP2 cap_cmim w=1.945u l=1.945u ; 2 units
XCP1 XP BP1 cap_cmim w=1.36u l=1.36u ; 1 unit, 3 fF
XCP0 XP B0P cap_cmim w=1.36u l=1.36u ; bit 0, 1 LSB on this side alone

* N-side DAC, top plate on XN
XCN9 XN BN9 cap_cmim w=22.575u l=22.575u ; 256 units
XCN8 XN BN8 cap_cmim w=15.945u l=15.945u ; 128 units
XCN7 XN BN7 cap_cmim w=11.26u l=11.26u ; 64 units
XCN6 XN BN6 cap_cmim w=7.945u l=7.945u ; 32 units
XCN5 XN BN5 cap_cmim w=5.605u l=5.605u ; 16 units
XCN4 XN BN4 cap_cmim w=3.945u l=3.945u ; 8 units
XCN3 XN BN3 cap_cmim w=2.775u l=2.775u ; 4 units
XCN2 XN BN2 cap_cmim w=1.945u l=1.945u ; 2 units
XCN1 XN BN1 cap_cmim w=1.36u l=1.36u ; 1 unit
XCND XN DN cap_cmim w=1.36u l=1.36u ; fixed dummy, balances bit 0

* Flying capacitors, bottom plate on X
XCSP YP XP cap_cmim w=36.46u l=36.46u ; 2.0 pF, kT/C and gain g
XCSN YN XN cap_cmim w=36.46u l=36.46u ; 2.0 pF

* Wire estimates
* X carries the top-plate tree and the Metal5 bottom plate of Cs.
CwXP XP VSS 30f
CwXN XN VSS 30f
CwYP YP VSS 8f
CwYN YN VSS 8f
CwBP9 BP9 VSS 20f
CwBN9 BN9 VSS 20f
CwBP8 BP8 VSS 12f
CwBN8 BN8 VSS 12f
CwBP7 BP7 VSS 8f
CwBN7 BN7 VSS 8f
.ends cap_array
