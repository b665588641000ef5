* Common-mode buffer
.subckt cm_buffer REFP REFN VCM CMPD VDD VSS

* buffer power-down input
XMinvn enable CMPD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, small
XMinvp enable CMPD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, small
XMbufn pdown enable VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static, small
XMbufp pdown enable VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, small

* set bias current from REFP
XMbiassw bias_top pdown REFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; few mV drop
XRbias bias_top nbias VSS rhigh w=0.5u l=175u ; 1.35 uA at tt, 0.84 at ss_cold, 2.2 at ff_hot
XMnref nbias nbias VSS VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; four 2 um units, weak inversion
XMnpref pbias nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two units
XMpref pbias pbias VDD VDD sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two 2 um units

* divide REFP
* The tap is set to 7/11 of REFP rather than 6/10 because the replica current
* pulls it down by about 40 mV through the 116 kohm divider.
XMdivsw div_top pdown REFP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; under 2 mV drop
XRdiv1 div_top div_1 VSS rhigh w=1u l=32u ; 45.5 kohm unit, 2 uA in the divider
XRdiv2 div_1 div_2 VSS rhigh w=1u l=32u ; unit
XRdiv3 div_2 div_3 VSS rhigh w=1u l=32u ; unit
XRdiv4 div_3 tap VSS rhigh w=1u l=32u ; unit
XRdiv5 tap div_5 VSS rhigh w=1u l=32u ; unit
XRdiv6 div_5 div_6 VSS rhigh w=1u l=32u ; unit
XRdiv7 div_6 div_7 VSS rhigh w=1u l=32u ; unit
XRdiv8 div_7 div_8 VSS rhigh w=1u l=32u ; unit
XRdiv9 div_8 div_9 VSS rhigh w=1u l=32u ; unit
XRdiv10 div_9 div_10 VSS rhigh w=1u l=32u ; unit
XRdiv11 div_10 REFN VSS rhigh w=1u l=32u ; unit

* shift the tap down by one replica Vgs
* XMrep and XMfol have the bulk tied to the source, each in a separate n-well,
* to keep body effect out of the Vgs match.
XMrep follow_gate follow_gate tap tap sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one XMfol finger at half its current
XMnrep follow_gate nbias VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one unit, 0.34 uA at tt

* follow the gate back up onto VCM
XMfol drive follow_gate VCM VCM sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; weak inversion keeps follow_gate at 0.16 V or more at ss_cold
XMnsink drive nbias VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two units, 0.68 uA at tt
* Keep the net names drive and shunt_gate, which the loop-gain bench probes
* across XRgate.
XRgate drive shunt_gate VSS rhigh w=0.5u l=0.5u ; 1.9 kohm probe point, pole above 500 MHz
XMshunt VCM shunt_gate VSS VSS sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 18 uA at tt with drive 0.27 V below VCM at ss_cold
XMsrc VCM pbias VDD VDD sg13_lv_pmos w=80u l=2u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u ; 19 uA at tt, the sourcing limit that recharges the dual macro's four X nodes after power-down
XCcomp drive VCM cap_cmim w=31.6u l=31.6u ; 1.5 pF, well damped with 0.1 pF to 14 pF on VCM

* clamp every node in power-down
XMclvcm VCM pdown VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; X nodes below 6 mV 0.11 us after CMPD rises
XMcldrv drive pdown VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds only
XMclgate follow_gate pdown VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds only
XMclnb nbias pdown VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds only
XMclpb pbias enable VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds only
.ends
