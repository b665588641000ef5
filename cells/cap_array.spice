* DAC and flying capacitors
.subckt cap_array XP XN YP YN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 B0P DN VSS

* Devices as drawn by layout/cap_array.py. Bits 9 to 3 are 4-unit cells and
* the rest 1-unit cells, each sized so that area and edge terms of cap_cmim
* give 3.00 fF a unit. The ring dummies have both plates on VSS.
* Copies made with m share one mismatch draw, so mismatch runs must simulate
* the extracted array, whose cells are separate devices.

* P-side DAC, top plate on XP
XCP9 XP BP9 cap_cmim w=2.775u l=2.775u m=64 ; 64 cells of 4 units, 256 units
XCP8 XP BP8 cap_cmim w=2.775u l=2.775u m=32 ; 128 units
XCP7 XP BP7 cap_cmim w=2.775u l=2.775u m=16 ; 64 units
XCP6 XP BP6 cap_cmim w=2.775u l=2.775u m=8 ; 32 units
XCP5 XP BP5 cap_cmim w=2.775u l=2.775u m=4 ; 16 units
XCP4 XP BP4 cap_cmim w=2.775u l=2.775u m=2 ; 8 units
XCP3 XP BP3 cap_cmim w=2.775u l=2.775u ; 4 units, one cell beside bits 1 and 0
XCP2 XP BP2 cap_cmim w=1.14u l=1.625u m=2 ; two 1-unit cells, 3.00 fF each
XCP1 XP BP1 cap_cmim w=1.14u l=1.625u ; 1 unit
XCP0 XP B0P cap_cmim w=1.14u l=1.625u ; bit 0, 1 LSB on this side alone

* N-side DAC, top plate on XN
XCN9 XN BN9 cap_cmim w=2.775u l=2.775u m=64 ; 256 units
XCN8 XN BN8 cap_cmim w=2.775u l=2.775u m=32 ; 128 units
XCN7 XN BN7 cap_cmim w=2.775u l=2.775u m=16 ; 64 units
XCN6 XN BN6 cap_cmim w=2.775u l=2.775u m=8 ; 32 units
XCN5 XN BN5 cap_cmim w=2.775u l=2.775u m=4 ; 16 units
XCN4 XN BN4 cap_cmim w=2.775u l=2.775u m=2 ; 8 units
XCN3 XN BN3 cap_cmim w=2.775u l=2.775u ; 4 units
XCN2 XN BN2 cap_cmim w=1.14u l=1.625u m=2 ; 2 units
XCN1 XN BN1 cap_cmim w=1.14u l=1.625u ; 1 unit
XCND XN DN cap_cmim w=1.14u l=1.625u ; fixed dummy, balances bit 0

* Flying capacitors, bottom plate on X, four 0.5 pF pieces a side
XCSP YP XP cap_cmim w=15.245u l=21.735u m=4 ; 2.0 pF, kT/C and gain g
XCSN YN XN cap_cmim w=15.245u l=21.735u m=4 ; 2.0 pF
.ends cap_array
