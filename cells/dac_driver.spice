* DAC bottom-plate drivers

* One bit's two plate drivers, fed from the reference
.subckt dac_driver_bit D BP BN REFP REFN VDD VSS wp=0.3u wn=0.15u
XMIP DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; own input inverter
XMIN DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBP DT DB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBN DT DB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Set bit: BP to REFN, BN to REFP
XMPP BP DT REFP REFP sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPN BP DT REFN VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMNP BN DB REFP REFP sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMNN BN DB REFN VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends dac_driver_bit

.subckt dac_driver D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D9SLOW BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 B0P DN REFP REFN VDD VSS

* Bits 8 to 1
* Widths follow the bit's capacitance down to minimum size, for 0.1 LSB in 20 ns at ss_cold.
XB8 D8 BP8 BN8 REFP REFN VDD VSS dac_driver_bit wp=1u wn=0.5u     ; 384 fF, 3 kohm pull-up at ss_cold
XB7 D7 BP7 BN7 REFP REFN VDD VSS dac_driver_bit wp=0.5u wn=0.3u   ; 192 fF
XB6 D6 BP6 BN6 REFP REFN VDD VSS dac_driver_bit wp=0.3u wn=0.15u  ; 96 fF and below at minimum
XB5 D5 BP5 BN5 REFP REFN VDD VSS dac_driver_bit wp=0.3u wn=0.15u
XB4 D4 BP4 BN4 REFP REFN VDD VSS dac_driver_bit wp=0.3u wn=0.15u
XB3 D3 BP3 BN3 REFP REFN VDD VSS dac_driver_bit wp=0.3u wn=0.15u
XB2 D2 BP2 BN2 REFP REFN VDD VSS dac_driver_bit wp=0.3u wn=0.15u
XB1 D1 BP1 BN1 REFP REFN VDD VSS dac_driver_bit wp=0.3u wn=0.15u

* Bit 0 and the fixed n-side dummy
XM0IP D0B D0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM0IN D0B D0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM0BP D0T D0B VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM0BN D0T D0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM0PP B0P D0T REFP REFP sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM0PN B0P D0T REFN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDP DN VDD REFP REFP sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same output as bit 0, held at REFN
XMDN DN VDD REFN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Bit 9 input and slow-leg select
XM9IP D9B D9 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9IN D9B D9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM9BP D9T D9B VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9BN D9T D9B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSIP SLOWB D9SLOW VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSIN SLOWB D9SLOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSBP SLOWT SLOWB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSBN SLOWT SLOWB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Bit 9 strong legs, off while D9SLOW is high
XM9PP BP9 D9T P9S REFP sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 768 fF, 1.5 kohm at ss_cold
XM9PE P9S SLOWT REFP REFP sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9PN BP9 D9T N9S VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9NE N9S SLOWB REFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9QP BN9 D9B Q9S REFP sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9QE Q9S SLOWT REFP REFP sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9QN BN9 D9B M9S VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9ME M9S SLOWB REFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bit 9 slow legs
* Long channels limit the current, so the compensation step ramps instead of
* jumping onto the held X. The strong legs return halfway through cycle 4 and
* finish the settling before X is released.
XM9WPP BP9 D9T REFP REFP sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; most of 1 V in 30 ns at ss_cold
XM9WPN BP9 D9T REFN VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches the pull-up's rate
XM9WQP BN9 D9B REFP REFP sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9WQN BN9 D9B REFN VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends dac_driver
