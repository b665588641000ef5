* TIMESAR analog top level
.subckt timesar_analog VDD VSS REFP REFN INP INN VCM PHI1 PHI2 PHI2BOOST CLKC D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D9SLOW CMPD OUTP OUTN

* Channel
XCH VDD VSS REFP REFN INP INN VCM PHI1 PHI2 PHI2BOOST CLKC D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D9SLOW OUTP OUTN timesar_channel

* Common-mode buffer
XCMB REFP REFN VCM CMPD VDD VSS cm_buffer

* Reference decoupling
* 10 pF supplies the fast part of bit 9's charge, so the reference pin sees a slower edge.
XCREF REFP REFN cap_cmim w=81.6u l=81.6u

* Wire estimates between blocks
CwVCM VCM VSS 100f
CwREFP REFP VSS 50f
CwCLKC CLKC VSS 10f
CwPHI1 PHI1 VSS 10f
CwPHI2 PHI2 VSS 5f
CwBOOST PHI2BOOST VSS 5f
.ends timesar_analog
