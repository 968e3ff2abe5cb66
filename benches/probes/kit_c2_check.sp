kit gate-loop C2, second simulation of its setting edges
* =============================================================================
*  kit_c2_check.sp    kit gate-loop C2 alone, edges by crossing times
* =============================================================================
* Run by python3 -m crest.sizing kit-check, which adds the models, the
* extracted kit cells and vdd. The loop stands alone with one sg13g2_inv_1,
* its vectors differ from kit_c2.sp, and each delay is the difference of two
* crossing times found with 'when' at a 0.5 ps step.

VDD VDD 0 {vdd}
VSS VSS 0 0

xx  x A B VDD VSS sg13g2_nand2_1
xy  y A B z VDD VSS sg13g2_o21ai_1
xz  z x y VDD VSS sg13g2_nand2_1
xl  load z VDD VSS sg13g2_inv_1

* A rises at 1 ns and holds; B rises last at 3 ns and sets Z high. A falls at
* 5 ns and B falls last at 7 ns, which sets Z low. Edges take 50 ps.
VA A 0 PWL(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
VB B 0 PWL(0 0 3n 0 3.05n {vdd} 7n {vdd} 7.05n 0)

.options method=gear
.tran 0.5p 10n 0 0.5p

.meas tran t_b_rise  when v(b)='vdd/2' rise=1
.meas tran t_z_rise  when v(z)='vdd/2' rise=1
.meas tran t_b_fall  when v(b)='vdd/2' fall=1
.meas tran t_z_fall  when v(z)='vdd/2' fall=1
.meas tran check_rise_b_ps param='1e12*(t_z_rise-t_b_rise)'
.meas tran check_fall_b_ps param='1e12*(t_z_fall-t_b_fall)'
.end
