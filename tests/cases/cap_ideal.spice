* Ideal capacitor array with known values
* P side: bit 5 is 1 % high. N side: bit 8 is 0.2 % low. CX = 40 fF and CY = 10 fF a side.
.subckt cap_array XP XN YP YN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 B0P DN VSS
CP9 XP BP9 768f
CP8 XP BP8 384f
CP7 XP BP7 192f
CP6 XP BP6 96f
CP5 XP BP5 48.48f
CP4 XP BP4 24f
CP3 XP BP3 12f
CP2 XP BP2 6f
CP1 XP BP1 3f
CP0 XP B0P 3f
CN9 XN BN9 768f
CN8 XN BN8 383.232f
CN7 XN BN7 192f
CN6 XN BN6 96f
CN5 XN BN5 48f
CN4 XN BN4 24f
CN3 XN BN3 12f
CN2 XN BN2 6f
CN1 XN BN1 3f
CND XN DN 3f
CSP YP XP 2000f
CSN YN XN 2000f
CXP XP VSS 30f
CXPS XP 0 10f
CXN XN VSS 30f
CXNS XN 0 10f
CYP YP 0 10f
CYN YN 0 10f
.ends cap_array
