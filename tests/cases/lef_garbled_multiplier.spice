* lef_garbled_multiplier: a multiplier that is no number
.SUBCKT lef_garbled_multiplier A Y VDD VSS
Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=two
Xmp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS lef_garbled_multiplier
