* netlist_inv_m2: inverter whose NMOS is two devices in parallel (m = 2)
.SUBCKT crest_inv_1 A Y VDD VSS
Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
Xmp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS crest_inv_1
