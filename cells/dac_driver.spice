* DAC bottom-plate drivers

* One bit's two plate drivers, fed from the reference
* The p-plate driver is the bit's input inverter, and the n-plate driver sees
* one small inverter more. Both plates of every bit, bit 9 included, then move
* within one gate delay of each other, which keeps X free of switching glitches.
.subckt dac_driver_bit D BP BN REFP REFN VDD VSS pw=0.3u pl=0.13u nw=0.15u nl=0.13u
XMIP DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIN DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPP BP D REFP REFP sg13_lv_pmos w={pw} l={pl} as={pw*0.34u} ad={pw*0.34u} ps={2*(pw+0.34u)} pd={2*(pw+0.34u)}
XMPN BP D REFN VSS sg13_lv_nmos w={nw} l={nl} as={nw*0.34u} ad={nw*0.34u} ps={2*(nw+0.34u)} pd={2*(nw+0.34u)}
XMNP BN DB REFP REFP sg13_lv_pmos w={pw} l={pl} as={pw*0.34u} ad={pw*0.34u} ps={2*(pw+0.34u)} pd={2*(pw+0.34u)}
XMNN BN DB REFN VSS sg13_lv_nmos w={nw} l={nl} as={nw*0.34u} ad={nw*0.34u} ps={2*(nw+0.34u)} pd={2*(nw+0.34u)}
.ends dac_driver_bit

.subckt dac_driver D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 D9SLOW BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 B0P DN REFP REFN VDD VSS

* Bits 8 to 1
* Every plate rises and falls with about the same time constant, 1 ns at tt,
* on its own plate and the extracted wiring of the drawn array, so the driver
* resistance roughly doubles for each bit down and long channels make the
* small bits slow. Plates that move in opposite directions at one edge then
* cancel on the floating X as they go. With fast small bits, X dipped by 0.5 V
* at the reset state, which took Y below VSS and opened the input switch.
XB8 D8 BP8 BN8 REFP REFN VDD VSS dac_driver_bit pw=1.2u nw=0.36u                ; 384 + 68 fF, 1.7 kohm both ways
XB7 D7 BP7 BN7 REFP REFN VDD VSS dac_driver_bit pw=0.62u nw=0.19u               ; 192 + 47 fF, 3.2 kohm
XB6 D6 BP6 BN6 REFP REFN VDD VSS dac_driver_bit pw=0.24u nw=0.15u nl=0.28u      ; 96 + 21 fF, 8 kohm
XB5 D5 BP5 BN5 REFP REFN VDD VSS dac_driver_bit pw=0.15u pl=0.15u nw=0.15u nl=0.52u ; 48 + 16 fF, 16 kohm
XB4 D4 BP4 BN4 REFP REFN VDD VSS dac_driver_bit pw=0.15u pl=0.27u nw=0.15u nl=0.88u ; 24 + 14 fF, 27 kohm
XB3 D3 BP3 BN3 REFP REFN VDD VSS dac_driver_bit pw=0.15u pl=0.54u nw=0.15u nl=1.8u  ; 12 + 6 fF, 56 kohm
XB2 D2 BP2 BN2 REFP REFN VDD VSS dac_driver_bit pw=0.15u pl=0.54u nw=0.15u nl=1.8u  ; 6 + 12 fF, 56 kohm
XB1 D1 BP1 BN1 REFP REFN VDD VSS dac_driver_bit pw=0.15u pl=1.2u nw=0.15u nl=4.05u  ; 3 + 5 fF, 120 kohm

* Bit 0 and the fixed n-side dummy
XM0PP B0P D0 REFP REFP sg13_lv_pmos w=0.15u l=1.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as bit 1
XM0PN B0P D0 REFN VSS sg13_lv_nmos w=0.15u l=4.05u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDP DN VDD REFP REFP sg13_lv_pmos w=0.15u l=1.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; same output as bit 0, held at REFN
XMDN DN VDD REFN VSS sg13_lv_nmos w=0.15u l=4.05u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Bit 9 input and slow-leg select
XM9IP D9B D9 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9IN D9B D9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSIP SLOWB D9SLOW VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSIN SLOWB D9SLOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSBP SLOWT SLOWB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSBN SLOWT SLOWB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Bit 9 strong legs, off while D9SLOW is high
XM9PP BP9 D9 P9S REFP sg13_lv_pmos w=4.6u l=0.13u as=1.56p ad=1.56p ps=9.88u pd=9.88u ; 768 + 118 fF, 0.87 kohm stack at tt like bits 8 and 7
XM9PE P9S SLOWT REFP REFP sg13_lv_pmos w=4.6u l=0.13u as=1.56p ad=1.56p ps=9.88u pd=9.88u
XM9PN BP9 D9 N9S VSS sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM9NE N9S SLOWB REFN VSS sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM9QP BN9 D9B Q9S REFP sg13_lv_pmos w=4.6u l=0.13u as=1.56p ad=1.56p ps=9.88u pd=9.88u
XM9QE Q9S SLOWT REFP REFP sg13_lv_pmos w=4.6u l=0.13u as=1.56p ad=1.56p ps=9.88u pd=9.88u
XM9QN BN9 D9B M9S VSS sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u
XM9ME M9S SLOWB REFN VSS sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u

* Bit 9 slow legs
* Long channels limit the current, so the compensation step ramps instead of
* jumping onto the held X. The strong legs return halfway through cycle 4 and
* finish the settling before X is released.
XM9WPP BP9 D9 REFP REFP sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; most of 1 V in 30 ns at ss_cold
XM9WPN BP9 D9 REFN VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches the pull-up's rate
XM9WQP BN9 D9B REFP REFP sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9WQN BN9 D9B REFN VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends dac_driver
