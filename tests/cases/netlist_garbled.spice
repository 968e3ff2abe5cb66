* netlist_garbled: a line that is no device
.subckt case_inv A Y VDD VSS
Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
this line is garbled ==
Xmp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
