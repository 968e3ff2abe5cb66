* netlist_wrong_nets: the NMOS has no bulk net
.subckt case_inv A Y VDD VSS
Xmn Y A VSS sg13_lv_nmos w=0.74u l=0.13u
Xmp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
