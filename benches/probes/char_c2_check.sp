crest_c2_1 characterisation, second simulation at one grid point
* =============================================================================
*  char_c2_check.sp    crest_c2_1 alone, one grid point by crossing times
* =============================================================================
* Run by python3 -m crest.char check, which adds the models, the extracted
* crest_c2_1 and vdd. The inputs ramp 0 % to 100 % in 2.105 ns, which is a
* 1.263 ns transition from 20 % to 80 %, into 39 fF. Delays and slews are
* crossing times found with 'when' at a 1 ps step, and each edge's internal
* energy is its supply energy less leakage and, on the rising edge, the
* load's C VDD^2.

VDD VDD 0 {vdd}
VSS VSS 0 0

xc A B Z VDD VSS crest_c2_1
cl Z 0 39f

* B rises at 2 ns and A rises last at 30 ns, which sets Z high. A falls at
* 58 ns while B holds, and B falls last at 86 ns, which sets Z low.
VA A 0 PWL(0 0 30n 0 32.105n {vdd} 58n {vdd} 60.105n 0)
VB B 0 PWL(0 0 2n 0 4.105n {vdd} 86n {vdd} 88.105n 0)

.options method=gear
.tran 1p 114n 0 1p

.meas tran t_a_rise  when v(a)='vdd/2' rise=1
.meas tran t_z_rise  when v(z)='vdd/2' rise=1
.meas tran t_z_r20   when v(z)='0.2*vdd' rise=1
.meas tran t_z_r80   when v(z)='0.8*vdd' rise=1
.meas tran t_b_fall  when v(b)='vdd/2' fall=1
.meas tran t_z_fall  when v(z)='vdd/2' fall=1
.meas tran t_z_f80   when v(z)='0.8*vdd' fall=1
.meas tran t_z_f20   when v(z)='0.2*vdd' fall=1

* leakage of the held states, at the end of each window
.meas tran i_high avg i(vdd) from=54n to=58n
.meas tran i_low  avg i(vdd) from=110n to=114n
.meas tran q_rise integ i(vdd) from=30n to=58n
.meas tran q_fall integ i(vdd) from=86n to=114n

.meas tran check_rise_ps  param='1e12*(t_z_rise-t_a_rise)'
.meas tran check_fall_ps  param='1e12*(t_z_fall-t_b_fall)'
.meas tran check_rslew_ps param='1e12*(t_z_r80-t_z_r20)'
.meas tran check_fslew_ps param='1e12*(t_z_f20-t_z_f80)'
.meas tran check_rise_fj  param='1e15*(-q_rise*vdd+i_high*vdd*28n-39f*vdd*vdd)'
.meas tran check_fall_fj  param='1e15*(-q_fall*vdd+i_low*vdd*28n)'

.end
