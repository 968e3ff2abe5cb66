* netlist_one_line: one-line devices in the writer's form, mixed value forms and comments
.subckt case_other P Q
Xother P Q P Q sg13_lv_nmos w=1u l=0.13u
.ends

.SUBCKT case_inv A Y VDD VSS
* pull-down, spaces around one equals sign
XMN Y A VSS VSS sg13_lv_nmos w = 0.74u l=0.13u ng=1 m=1
* pull-up, width in plain metres
Xmp Y A VDD VDD sg13_lv_pmos w=1.12e-6 l=130n ng=1 m=1 ; nano suffix on l
.ENDS case_inv
