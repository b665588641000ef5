* Double-tail comparator
.subckt comparator INP INN CLKC OUTP OUTN VDD VSS

* clock inverters
XMclkbn CLKB CLKC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum length, drives the tail and reset gates
XMclkbp CLKB CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
XMclkn CLKI CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum length, drives the latch tail
XMclkp CLKI CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges

* first stage
* The input pair sits in its own n-well tied to TAIL, which removes the body effect and
* keeps the pair conducting at 0.6 V common mode at ss_cold.
XMtail1 TAIL CLKB VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 16 uA at tt, 7 uA at ss_cold, integration 3.7 ns at tt
XMinp DIP INP TAIL TAIL sg13_lv_pmos w=5u l=0.3u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 1.5 um2, 2.5 mV pair offset sigma at 19 fF input
XMinn DIN INN TAIL TAIL sg13_lv_pmos w=5u l=0.3u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 1.5 um2, 2.5 mV pair offset sigma at 19 fF input
XMrstp DIP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, clears the drain well within reset
XMrstn DIN CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, clears the drain well within reset
XCdip DIP VSS cap_cmim w=4u l=4u $ 24 fF integrating load, sets noise to 0.25 mV at tt
XCdin DIN VSS cap_cmim w=4u l=4u $ 24 fF integrating load, sets noise to 0.25 mV at tt

* second stage latch
* LP and LN are held high through XMdip and XMdin until the drains reach about VDD - |Vtp|.
XMdip LP DIP VDD VDD sg13_lv_pmos w=3u l=0.3u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ outruns the latch tail until the drains are high, gain about 8 at handover
XMdin LN DIN VDD VDD sg13_lv_pmos w=3u l=0.3u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ outruns the latch tail until the drains are high, gain about 8 at handover
XMtail2 TAIL2 CLKI VSS VSS sg13_lv_nmos w=0.3u l=3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, 14 uA, so the latch waits for the first stage
XMlnp LP LN TAIL2 VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 um2, latch offset about 0.7 mV at the input
XMlnn LN LP TAIL2 VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 um2, latch offset about 0.7 mV at the input
XMlpp LP LN VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long for matching, only restores the high side
XMlpn LN LP VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long for matching, only restores the high side

* latch buffers
* Two inverters a side give LP and LN equal loads whatever the state of the SR latch.
XMbufpan LPBAR LP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on LP, threshold below half supply
XMbufpap LPBAR LP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up keeps the threshold low
XMbufnan LNBAR LN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small load on LN, threshold below half supply
XMbufnap LNBAR LN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up keeps the threshold low
XMbufpbn RESETB LPBAR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one NAND input
XMbufpbp RESETB LPBAR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges
XMbufnbn SETB LNBAR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one NAND input
XMbufnbp SETB LNBAR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges

* SR latch
XMsetp1 OUTP SETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.3 ns edge into 10 fF at ss_cold
XMsetp2 OUTP OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.3 ns edge into 10 fF at ss_cold
XMsetn1 OUTP SETB STACKP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ doubled for the two-high stack
XMsetn2 STACKP OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ doubled for the two-high stack
XMresetp1 OUTN RESETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.3 ns edge into 10 fF at ss_cold
XMresetp2 OUTN OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.3 ns edge into 10 fF at ss_cold
XMresetn1 OUTN RESETB STACKN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ doubled for the two-high stack
XMresetn2 STACKN OUTP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ doubled for the two-high stack

.ends comparator
