crest_c2rn_1 reset-release charge-sharing probe
*======================================================================
* review2_case1_c2rn.sp
* Reset-release charge sharing in crest_c2rn_1
*======================================================================

*----------------------------------------------------------------------
* Models, supply and sizes
*----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.temp 25

.param vdd = 1.2
.param l   = 0.13u
.param wns = 0.60u
.param wps = 0.90u
.param wnk = 0.90u
.param wpk = 1.35u
.param wpr = 0.90u
.param wno = 0.74u
.param wpo = 1.12u

*----------------------------------------------------------------------
* Cell with RN next to zb in the reversed half
*----------------------------------------------------------------------
.subckt c2rn_reversed a b rn z vdd vss

* NMOS half 1, ground to zb: RN, B, A
Xn1r   h1r  rn  vss  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn1b   h1b  b   h1r  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn1a   zb   a   h1b  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1

* NMOS half 2, ground to zb: A, B, RN
Xn2a   h2a  a   vss  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn2b   h2b  b   h2a  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn2r   zb   rn  h2b  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1

* PMOS halves
Xp1b   q1   b   vdd  vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1
Xp1a   zb   a   q1   vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1
Xp2a   q2   a   vdd  vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1
Xp2b   zb   b   q2   vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1

* Reset pull-up
Xpr    zb   rn  vdd  vdd  sg13_lv_pmos w={wpr} l={l} ng=1 m=1

* Keepers. RN also cuts the NMOS keeper, so the reset pull-up never
* fights it when the cell powers up with Z high.
Xkn    kn   z   zb   vss  sg13_lv_nmos w={wnk} l={l} ng=1 m=1
Xkna   kr   a   kn   vss  sg13_lv_nmos w={wnk} l={l} ng=1 m=1
Xknb   kr   b   kn   vss  sg13_lv_nmos w={wnk} l={l} ng=1 m=1
Xknr   vss  rn  kr   vss  sg13_lv_nmos w={wnk} l={l} ng=1 m=1
Xkp    kp   z   zb   vdd  sg13_lv_pmos w={wpk} l={l} ng=1 m=1
Xkpa   vdd  a   kp   vdd  sg13_lv_pmos w={wpk} l={l} ng=1 m=1
Xkpb   vdd  b   kp   vdd  sg13_lv_pmos w={wpk} l={l} ng=1 m=1

* Output inverter
Xon    z    zb  vss  vss  sg13_lv_nmos w={wno} l={l} ng=1 m=1
Xop    z    zb  vdd  vdd  sg13_lv_pmos w={wpo} l={l} ng=1 m=1
.ends c2rn_reversed

*----------------------------------------------------------------------
* Cell with RN at the ground end of both halves
*----------------------------------------------------------------------
.subckt c2rn_grounded a b rn z vdd vss

* NMOS half 1, ground to zb: RN, B, A
Xn1r   h1r  rn  vss  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn1b   h1b  b   h1r  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn1a   zb   a   h1b  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1

* NMOS half 2, ground to zb: RN, A, B
Xn2r   h2r  rn  vss  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn2a   h2a  a   h2r  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn2b   zb   b   h2a  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1

* PMOS halves
Xp1b   q1   b   vdd  vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1
Xp1a   zb   a   q1   vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1
Xp2a   q2   a   vdd  vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1
Xp2b   zb   b   q2   vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1

* Reset pull-up
Xpr    zb   rn  vdd  vdd  sg13_lv_pmos w={wpr} l={l} ng=1 m=1

* Keepers
Xkn    kn   z   zb   vss  sg13_lv_nmos w={wnk} l={l} ng=1 m=1
Xkna   kr   a   kn   vss  sg13_lv_nmos w={wnk} l={l} ng=1 m=1
Xknb   kr   b   kn   vss  sg13_lv_nmos w={wnk} l={l} ng=1 m=1
Xknr   vss  rn  kr   vss  sg13_lv_nmos w={wnk} l={l} ng=1 m=1
Xkp    kp   z   zb   vdd  sg13_lv_pmos w={wpk} l={l} ng=1 m=1
Xkpa   vdd  a   kp   vdd  sg13_lv_pmos w={wpk} l={l} ng=1 m=1
Xkpb   vdd  b   kp   vdd  sg13_lv_pmos w={wpk} l={l} ng=1 m=1

* Output inverter
Xon    z    zb  vss  vss  sg13_lv_nmos w={wno} l={l} ng=1 m=1
Xop    z    zb  vdd  vdd  sg13_lv_pmos w={wpo} l={l} ng=1 m=1
.ends c2rn_grounded

*----------------------------------------------------------------------
* Minimum inverter load
*----------------------------------------------------------------------
.subckt load_inv a y vdd vss
Xn     y    a   vss  vss  sg13_lv_nmos w=0.74u l={l} ng=1 m=1
Xp     y    a   vdd  vdd  sg13_lv_pmos w=1.12u l={l} ng=1 m=1
.ends load_inv

*----------------------------------------------------------------------
* Devices under test
*----------------------------------------------------------------------
Vdd    vdd  0  {vdd}

Xrev   a  b  rn  zrev  vdd  0  c2rn_reversed
Xlrev  zrev  yrev  vdd  0  load_inv
Xgnd   a  b  rn  zgnd  vdd  0  c2rn_grounded
Xlgnd  zgnd  ygnd  vdd  0  load_inv

*----------------------------------------------------------------------
* Stimulus
*----------------------------------------------------------------------
* Vector (RN A B) per 10 ns slot, 50 ps edges.
*   slot  0   0 1 1   reset at power-up
*   slot  1   0 0 1
*   slot  2   1 0 1   release after A fell
*   slot  3   0 0 1
*   slot  4   0 1 1
*   slot  5   0 1 0
*   slot  6   1 1 0   release after B fell
*   slot  7   1 0 0
*   slot  8   1 0 1
*   slot  9   1 0 0
*   slot 10   1 1 0   A rises onto the half 1 node
*   slot 11   1 0 0
*   slot 12   1 0 1   B rises onto the half 2 node
Vrn rn 0 pwl(
+ 0n 0  20n 0  20.05n {vdd}  30n {vdd}
+ 30.05n 0  60n 0  60.05n {vdd}
+ )
Va a 0 pwl(
+ 0n {vdd}  10n {vdd}  10.05n 0  40n 0
+ 40.05n {vdd}  70n {vdd}  70.05n 0  100n 0
+ 100.05n {vdd}  110n {vdd}  110.05n 0
+ )
Vb b 0 pwl(
+ 0n {vdd}  50n {vdd}  50.05n 0  80n 0
+ 80.05n {vdd}  90n {vdd}  90.05n 0  120n 0
+ 120.05n {vdd}
+ )

.tran 10p 130n 0 5p

*----------------------------------------------------------------------
* Glitch depth, percent of VDD
*----------------------------------------------------------------------
.meas tran rev_rel_a_zbmin  min v(xrev.zb) from=20n  to=29.9n
.meas tran rev_rel_a_zmax   max v(zrev)    from=20n  to=29.9n
.meas tran rev_rel_b_zbmin  min v(xrev.zb) from=60n  to=69.9n
.meas tran rev_rel_b_zmax   max v(zrev)    from=60n  to=69.9n
.meas tran rev_a_rise_zbmin min v(xrev.zb) from=100n to=109.9n
.meas tran rev_a_rise_zmax  max v(zrev)    from=100n to=109.9n
.meas tran rev_b_rise_zbmin min v(xrev.zb) from=120n to=129.9n
.meas tran rev_b_rise_zmax  max v(zrev)    from=120n to=129.9n

.meas tran gnd_rel_a_zbmin  min v(xgnd.zb) from=20n  to=29.9n
.meas tran gnd_rel_a_zmax   max v(zgnd)    from=20n  to=29.9n
.meas tran gnd_rel_b_zbmin  min v(xgnd.zb) from=60n  to=69.9n
.meas tran gnd_rel_b_zmax   max v(zgnd)    from=60n  to=69.9n
.meas tran gnd_a_rise_zbmin min v(xgnd.zb) from=100n to=109.9n
.meas tran gnd_a_rise_zmax  max v(zgnd)    from=100n to=109.9n
.meas tran gnd_b_rise_zbmin min v(xgnd.zb) from=120n to=129.9n
.meas tran gnd_b_rise_zmax  max v(zgnd)    from=120n to=129.9n

.meas tran rev_release_a_fell_zb_pct  param='100*(vdd-rev_rel_a_zbmin)/vdd'
.meas tran rev_release_a_fell_z_pct   param='100*rev_rel_a_zmax/vdd'
.meas tran rev_release_b_fell_zb_pct  param='100*(vdd-rev_rel_b_zbmin)/vdd'
.meas tran rev_release_b_fell_z_pct   param='100*rev_rel_b_zmax/vdd'
.meas tran rev_a_rise_zb_pct          param='100*(vdd-rev_a_rise_zbmin)/vdd'
.meas tran rev_a_rise_z_pct           param='100*rev_a_rise_zmax/vdd'
.meas tran rev_b_rise_zb_pct          param='100*(vdd-rev_b_rise_zbmin)/vdd'
.meas tran rev_b_rise_z_pct           param='100*rev_b_rise_zmax/vdd'

.meas tran gnd_release_a_fell_zb_pct  param='100*(vdd-gnd_rel_a_zbmin)/vdd'
.meas tran gnd_release_a_fell_z_pct   param='100*gnd_rel_a_zmax/vdd'
.meas tran gnd_release_b_fell_zb_pct  param='100*(vdd-gnd_rel_b_zbmin)/vdd'
.meas tran gnd_release_b_fell_z_pct   param='100*gnd_rel_b_zmax/vdd'
.meas tran gnd_a_rise_zb_pct          param='100*(vdd-gnd_a_rise_zbmin)/vdd'
.meas tran gnd_a_rise_z_pct           param='100*gnd_a_rise_zmax/vdd'
.meas tran gnd_b_rise_zb_pct          param='100*(vdd-gnd_b_rise_zbmin)/vdd'
.meas tran gnd_b_rise_z_pct           param='100*gnd_b_rise_zmax/vdd'

.end
