* Transfer switches with boosted gate
.subckt transfer XP XN VCM PHI2 PHI2BOOST VDD VSS

* buffer PHI2 and PHI2BOOST
XMi1n P2B PHI2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light load on PHI2
XMi1p P2B PHI2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; light load on PHI2
XMi3n BSB PHI2BOOST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; light load on PHI2BOOST
XMi3p BSB PHI2BOOST VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; light load on PHI2BOOST
XMi2n P2 P2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives N within 0.3 ns
XMi2p P2 P2B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives N within 0.3 ns

* enable the boost only while PHI2 is high
* The gating is repeated here, so that PHI2BOOST alone can never lift an open switch.
XMe1n EN P2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one gate load
XMe2n EN BSB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one gate load
XMe1p EM P2B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; doubled for the series stack
XMe2p EN BSB EM VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; doubled for the series stack
XMe3n ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives Mbd and Mcp within 0.3 ns
XMe3p ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives Mbd and Mcp within 0.3 ns

* hold the boost capacitor at VDD until the boost
XCb T B cap_cmim w=14.1u l=14.1u ; 300 fF, boosted G at 0.92 (VDD + VCM)
XMt T G VDD T sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; refills Cb in 10 ns, static through power-down
XMbd B ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; grounds B in 2 ns

* lift the bottom plate to VCM
XMcn VCM EN B VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; B at VCM in 2 ns, small junctions on VCM
XMcp VCM ENB B VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; B at VCM in 2 ns, small junctions on VCM

* estimate wire and n-well on T, bottom plate and wire on B
CwT T VSS 5f
CwB B VSS 5f

* charge the gate line from the capacitor
XMtg G N T T sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; charges G within 1 ns
XMnp N P2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; N carries gate charge only
XMns N P2 B VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; N carries gate charge only
XMng N G B VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; N carries gate charge only

* discharge the gate line
* The cascode keeps the drain of Mgd below VDD while G is boosted.
XMgc G VDD GC VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; G falls in under 1 ns
XMgd GC P2B VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; G falls in under 1 ns

* estimate the gate line wire to both switches
CwG G VSS 10f

* connect both sides to VCM
* One gate line drives both sides, so their charge injection matches.
XMsp XP G VCM VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 0.89 kohm boosted at ss_cold, minimum length leaks least in this kit
XMsn XN G VCM VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 0.89 kohm boosted at ss_cold, minimum length leaks least in this kit
.ends transfer
