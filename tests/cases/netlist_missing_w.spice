* netlist_missing_w: the PMOS has no width
.subckt case_inv A Y VDD VSS
Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Xmp Y A VDD VDD sg13_lv_pmos l=0.13u ng=1 m=1
.ends
