* lef_multiplier: inverters with a multiplier on one device
.SUBCKT lef_inv_nmos_m2 A Y VDD VSS
Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=2
Xmp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS lef_inv_nmos_m2

* the NMOS has two fingers and no m, which reads as m=1
.SUBCKT lef_inv_pmos_m3 A Y VDD VSS
Xmn Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2
Xmp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=3
.ENDS lef_inv_pmos_m3
