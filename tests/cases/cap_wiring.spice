* Array of cap_cmim plates with known wiring
* Wiring: BP4 5 fF to VSS and 1.5 fF to BP5, 0.25 fF between BN2 and BP2, 2 fF from BP9
* to XP, 0.75 fF from DN to ground, 0.4 fF between B0P and BN9, 3 fF from BN7 to VSS.
.subckt cap_array XP XN YP YN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 B0P DN VSS
XCBP9 XP BP9 cap_cmim w=16u l=32u
XCBP8 XP BP8 cap_cmim w=16u l=16u
XCBP7 XP BP7 cap_cmim w=8u l=16u
XCBP6 XP BP6 cap_cmim w=8u l=8u
XCBP5 XP BP5 cap_cmim w=4u l=8u
XCBP4 XP BP4 cap_cmim w=4u l=4u
XCBP3 XP BP3 cap_cmim w=2u l=4u
XCBP2 XP BP2 cap_cmim w=2u l=2u
XCBP1 XP BP1 cap_cmim w=1u l=2u
XCB0P XP B0P cap_cmim w=1u l=2u
XCBN9 XN BN9 cap_cmim w=16u l=32u
XCBN8 XN BN8 cap_cmim w=16u l=16u
XCBN7 XN BN7 cap_cmim w=8u l=16u
XCBN6 XN BN6 cap_cmim w=8u l=8u
XCBN5 XN BN5 cap_cmim w=4u l=8u
XCBN4 XN BN4 cap_cmim w=4u l=4u
XCBN3 XN BN3 cap_cmim w=2u l=4u
XCBN2 XN BN2 cap_cmim w=2u l=2u
XCBN1 XN BN1 cap_cmim w=1u l=2u
XCDN XN DN cap_cmim w=1u l=2u
CSP YP XP 2000f
CSN YN XN 2000f
CW1 BP4 VSS 5f
CW2 BP4 BP5 1.5f
CW3 BN2 BP2 0.25f
CW4 BP9 XP 2f
CW5 DN 0 0.75f
CW6 B0P BN9 0.4f
CW7 BN7 VSS
+ 3f
.ends cap_array
