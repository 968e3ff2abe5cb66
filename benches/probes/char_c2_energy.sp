crest_c2_1 characterisation, second simulation of energy term by term
* =============================================================================
*  char_c2_energy.sp    crest_c2_1 energy, one window a Liberty term
* =============================================================================
* Run by python3 -m crest.char check, which adds the models, the extracted
* crest_c2_1 and vdd. The inputs ramp 0 % to 100 % in 0.161 ns, which is a
* 0.0966 ns transition from 20 % to 80 %, into 23.4 fF. Each edge has a 4 ns
* window. Its energy is the supply energy over the window less the leakage
* current of the window's last nanosecond over the whole window, and on a
* rising Z less the load's C VDD^2. The order of the edges is not the
* characteriser's, and leakage is taken from the transient, not from an
* operating point.

VDD VDD 0 {vdd}
VSS VSS 0 0

xc A B Z VDD VSS crest_c2_1
cl Z 0 23.4f

* window  start  edge  term
*   0      2 ns  A+    A rises, B low, Z held low
*   1      6 ns  A-    A falls, B low, Z held low
*   2     10 ns  B+    B rises, A low, Z held low
*   3     14 ns  B-    B falls, A low, Z held low
*   4     18 ns  B+    (to the next)
*   5     22 ns  A+    Z rises from A
*   6     26 ns  A-    A falls, B high, Z held high
*   7     30 ns  A+    A rises, B high, Z held high
*   8     34 ns  B-    B falls, A high, Z held high
*   9     38 ns  B+    B rises, A high, Z held high
*  10     42 ns  B-    (to the next)
*  11     46 ns  A-    Z falls from A
*  12     50 ns  A+    (to the next)
*  13     54 ns  B+    Z rises from B
*  14     58 ns  A-    (to the next)
*  15     62 ns  B-    Z falls from B
VA A 0 PWL(0 0 2n 0 2.161n {vdd} 6n {vdd} 6.161n 0 22n 0 22.161n {vdd} 26n {vdd} 26.161n 0
+ 30n 0 30.161n {vdd} 46n {vdd} 46.161n 0 50n 0 50.161n {vdd} 58n {vdd} 58.161n 0)
VB B 0 PWL(0 0 10n 0 10.161n {vdd} 14n {vdd} 14.161n 0 18n 0 18.161n {vdd} 34n {vdd} 34.161n 0
+ 38n 0 38.161n {vdd} 42n {vdd} 42.161n 0 54n 0 54.161n {vdd} 62n {vdd} 62.161n 0)

.options method=gear
.tran 1p 66n 0 1p

* supply charge and settled current of each measured window
.meas tran q0  integ i(vdd) from=2n  to=6n
.meas tran i0  avg   i(vdd) from=5n  to=6n
.meas tran q1  integ i(vdd) from=6n  to=10n
.meas tran i1  avg   i(vdd) from=9n  to=10n
.meas tran q2  integ i(vdd) from=10n to=14n
.meas tran i2  avg   i(vdd) from=13n to=14n
.meas tran q3  integ i(vdd) from=14n to=18n
.meas tran i3  avg   i(vdd) from=17n to=18n
.meas tran q5  integ i(vdd) from=22n to=26n
.meas tran i5  avg   i(vdd) from=25n to=26n
.meas tran q6  integ i(vdd) from=26n to=30n
.meas tran i6  avg   i(vdd) from=29n to=30n
.meas tran q7  integ i(vdd) from=30n to=34n
.meas tran i7  avg   i(vdd) from=33n to=34n
.meas tran q8  integ i(vdd) from=34n to=38n
.meas tran i8  avg   i(vdd) from=37n to=38n
.meas tran q9  integ i(vdd) from=38n to=42n
.meas tran i9  avg   i(vdd) from=41n to=42n
.meas tran q11 integ i(vdd) from=46n to=50n
.meas tran i11 avg   i(vdd) from=49n to=50n
.meas tran q13 integ i(vdd) from=54n to=58n
.meas tran i13 avg   i(vdd) from=57n to=58n
.meas tran q15 integ i(vdd) from=62n to=66n
.meas tran i15 avg   i(vdd) from=65n to=66n

* Z at the end of each output edge's window
.meas tran z5  find v(z) at=26n
.meas tran z11 find v(z) at=50n
.meas tran z13 find v(z) at=58n
.meas tran z15 find v(z) at=66n

* terms in fJ
.meas tran arc_a_rise_fj        param='1e15*(-q5*vdd+i5*vdd*4n-23.4f*vdd*vdd)'
.meas tran arc_a_fall_fj        param='1e15*(-q11*vdd+i11*vdd*4n)'
.meas tran arc_b_rise_fj        param='1e15*(-q13*vdd+i13*vdd*4n-23.4f*vdd*vdd)'
.meas tran arc_b_fall_fj        param='1e15*(-q15*vdd+i15*vdd*4n)'
.meas tran held_a_rise_zlow_fj  param='1e15*(-q0*vdd+i0*vdd*4n)'
.meas tran held_a_fall_zlow_fj  param='1e15*(-q1*vdd+i1*vdd*4n)'
.meas tran held_b_rise_zlow_fj  param='1e15*(-q2*vdd+i2*vdd*4n)'
.meas tran held_b_fall_zlow_fj  param='1e15*(-q3*vdd+i3*vdd*4n)'
.meas tran held_a_fall_zhigh_fj param='1e15*(-q6*vdd+i6*vdd*4n)'
.meas tran held_a_rise_zhigh_fj param='1e15*(-q7*vdd+i7*vdd*4n)'
.meas tran held_b_fall_zhigh_fj param='1e15*(-q8*vdd+i8*vdd*4n)'
.meas tran held_b_rise_zhigh_fj param='1e15*(-q9*vdd+i9*vdd*4n)'

.end
