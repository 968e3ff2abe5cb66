* netlist_vlsirtools: the inverter in vlsirtools' continuation form, as hdl21 wrote it before
.SUBCKT case_inv
+ A Y VDD VSS 
* No parameters

xmn
+ Y A VSS VSS 
+ sg13_lv_nmos
+ w='0.74u' l='0.13u' ng='1' m='1' 

xmp
+ Y A VDD VDD 
+ sg13_lv_pmos
+ w='1.12u' l='0.13u' ng='1' m='1' 

.ENDS
