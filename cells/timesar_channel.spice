* TIMESAR conversion channel
.subckt timesar_channel VDD VSS REFP REFN INP INN VCM PHI1 PHI2 PHI2BOOST CLKC D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D9SLOW OUTP OUTN

* Input switches
XS1P INP YP PHI1 VDD VSS bootstrap
XS1N INN YN PHI1 VDD VSS bootstrap

* Transfer switches
XS2 XP XN VCM PHI2 PHI2BOOST VDD VSS transfer

* Capacitor array and its drivers
XCAP XP XN YP YN BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 B0P DN VSS cap_array
XDRV D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D9SLOW BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 B0P DN REFP REFN VDD VSS dac_driver

* Comparator
XCMP YP YN CLKC OUTP OUTN VDD VSS comparator

* Wire estimates between blocks
CwYP YP VSS 5f
CwYN YN VSS 5f
CwOUTP OUTP VSS 10f
CwOUTN OUTN VSS 10f
.ends timesar_channel
