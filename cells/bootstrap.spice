* Bootstrapped input switch
.subckt bootstrap VIN Y PHI1 VDD VSS

* buffer PHI1
XMi1n P1B PHI1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light load on PHI1
XMi1p P1B PHI1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; light load on PHI1
XMi2n P1 P1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives N within 0.3 ns
XMi2p P1 P1B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives N within 0.3 ns

* hold the boost capacitor at VDD while off
XCb T B cap_cmim w=10u l=10u ; 150 fF, Vgs 0.86 to 0.92 VDD over the input range
XMt T G VDD T sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; refills Cb in 3 ns, static through power-down
XMbd B P1B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; grounds B in 1 ns

* estimate wire and n-well on T, bottom plate and wire on B
CwT T VSS 5f
CwB B VSS 5f

* charge the gate from the capacitor
XMtg G N T T sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; charges G within 1 ns
XMnp N P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; N carries gate charge only
XMns N P1 B VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; N carries gate charge only
XMng N G B VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; N carries gate charge only
XMin VIN G B VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; B within 1 mV of VIN 10 ns into the track

* discharge the gate
* The cascode keeps the drain of Mgd below VDD while G is boosted.
XMgc G VDD GC VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; G falls in under 1 ns, the sampling edge
XMgd GC P1B VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; G falls in under 1 ns, the sampling edge

* pass the input
XMs VIN G Y VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.9 kohm at ss_cold and VIN = 1 V, narrow because it leaks 1.5 nA/um at ff_hot
.ends bootstrap
