* TIMESAR dual analog top level
.subckt timesar_dual VDD VSS REFP REFN INPA INNA INPB INNB VCM PHI1 PHI2 PHI2BOOST CLKC
+ DA9 DA8 DA7 DA6 DA5 DA4 DA3 DA2 DA1 DA0 DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 D9SLOW CMPD
+ OUTPA OUTNA OUTPB OUTNB

* Channels
XA VDD VSS REFP REFN INPA INNA VCM PHI1 PHI2 PHI2BOOST CLKC DA9 DA8 DA7 DA6 DA5 DA4 DA3 DA2 DA1 DA0 D9SLOW
+ OUTPA OUTNA timesar_channel
XB VDD VSS REFP REFN INPB INNB VCM PHI1 PHI2 PHI2BOOST CLKC DB9 DB8 DB7 DB6 DB5 DB4 DB3 DB2 DB1 DB0 D9SLOW
+ OUTPB OUTNB timesar_channel

* Common-mode buffer, shared
XCMB REFP REFN VCM CMPD VDD VSS cm_buffer

* Reference decoupling, shared
XCREF REFP REFN cap_cmim w=81.6u l=81.6u

* Wire estimates between blocks
* VCM, REFP and the phase nets run between the two channels, so each is
* taken at twice its length in the single macro.
CwVCM VCM VSS 200f
CwREFP REFP VSS 100f
CwCLKC CLKC VSS 20f
CwPHI1 PHI1 VSS 20f
CwPHI2 PHI2 VSS 10f
CwBOOST PHI2BOOST VSS 10f
CwSLOW D9SLOW VSS 10f
.ends timesar_dual
