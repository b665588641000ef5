* Corner header with an ideal cap_cmim of 1.5 fF/um2 and no edge term
.subckt cap_cmim PLUS MINUS w=1u l=1u
C1 PLUS MINUS {1.5e-3*w*l}
.ends cap_cmim
