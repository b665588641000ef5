* Transfer switch leakage against X

* supply and VCM
Vdd VDD 0 {vdd}
Vcm VCM 0 0.6

* sweep both X nodes together, each through its own ammeter
Vx XS 0 0
Vmeterp XS XP 0
Vmetern XS XN 0

* hold both switches open, PHI2 and PHI2BOOST low
XS2 XP XN VCM 0 0 VDD 0 transfer

.control
set num_threads=1
echo "leakage: sweeping X from -0.15 V to 1.35 V with S2 open"
dc vx -0.15 1.35 0.01

* keep the current that flows from the cell into each X node
let into_p = -i(vmeterp)
let into_n = -i(vmetern)
set wr_singlescale
wrdata leakage.txt into_p into_n
.endc
