* netlist_missing_subckt: holds case_buf but not case_inv
.subckt case_buf A X VDD VSS
Xmn X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Xmp X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
