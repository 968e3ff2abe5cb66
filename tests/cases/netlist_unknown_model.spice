* netlist_unknown_model: a device of a kit that is not used here
.subckt case_inv A Y VDD VSS
Xmn Y A VSS VSS nokit_nmos w=0.74u l=0.13u
Xmp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
