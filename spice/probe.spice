* probe: one isolated hv NMOS and one hv PMOS, each with its body on its source

.subckt probe D1 G1 S1 D2 G2 S2 VDD VSS
XM1 D1 G1 S1 S1 sg13_hv_nmos w=2u l=0.45u ng=1
XM2 D2 G2 S2 S2 sg13_hv_pmos w=2u l=0.4u ng=1
.ends probe
