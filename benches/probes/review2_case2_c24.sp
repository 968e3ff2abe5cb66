crest_c24_1 charge-sharing sequence probe
*======================================================================
* review2_case2_c24.sp
* Charge-sharing sequences on both stacks of crest_c24_1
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
.param wno = 0.74u
.param wpo = 1.12u

*----------------------------------------------------------------------
* Cell
*----------------------------------------------------------------------
.subckt c24 a b c d z vdd vss

* NMOS stack 1, ground to zb: D, C, B, A
Xn1d   n0   d   vss  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn1c   n1   c   n0   vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn1b   n2   b   n1   vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn1a   zb   a   n2   vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1

* NMOS stack 2, ground to zb: A, B, C, D
Xn2a   m0   a   vss  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn2b   m1   b   m0   vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn2c   m2   c   m1   vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn2d   zb   d   m2   vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1

* PMOS stack 1, VDD to zb: B, A
Xp1b   p0   b   vdd  vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1
Xp1a   zb   a   p0   vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1

* PMOS stack 2, VDD to zb: A, B
Xp2a   q0   a   vdd  vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1
Xp2b   zb   b   q0   vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1

* Keepers
Xkn    kn   z   zb   vss  sg13_lv_nmos w={wnk} l={l} ng=1 m=1
Xkna   vss  a   kn   vss  sg13_lv_nmos w={wnk} l={l} ng=1 m=1
Xknb   vss  b   kn   vss  sg13_lv_nmos w={wnk} l={l} ng=1 m=1
Xkp    kp   z   zb   vdd  sg13_lv_pmos w={wpk} l={l} ng=1 m=1
Xkpa   vdd  a   kp   vdd  sg13_lv_pmos w={wpk} l={l} ng=1 m=1
Xkpb   vdd  b   kp   vdd  sg13_lv_pmos w={wpk} l={l} ng=1 m=1
Xkpc   vdd  c   kp   vdd  sg13_lv_pmos w={wpk} l={l} ng=1 m=1
Xkpd   vdd  d   kp   vdd  sg13_lv_pmos w={wpk} l={l} ng=1 m=1

* Output inverter
Xon    z    zb  vss  vss  sg13_lv_nmos w={wno} l={l} ng=1 m=1
Xop    z    zb  vdd  vdd  sg13_lv_pmos w={wpo} l={l} ng=1 m=1
.ends c24

*----------------------------------------------------------------------
* Minimum inverter load
*----------------------------------------------------------------------
.subckt load_inv a y vdd vss
Xn     y    a   vss  vss  sg13_lv_nmos w=0.74u l={l} ng=1 m=1
Xp     y    a   vdd  vdd  sg13_lv_pmos w=1.12u l={l} ng=1 m=1
.ends load_inv

*----------------------------------------------------------------------
* Device under test
*----------------------------------------------------------------------
Vdd    vdd  0  {vdd}

Xdut   a  b  c  d  z  vdd  0  c24
Xload  z  y  vdd  0  load_inv

*----------------------------------------------------------------------
* Stimulus
*----------------------------------------------------------------------
* Vector (A B C D) per 10 ns slot, 50 ps edges. The starred slot of
* each sequence is the one measured.
*   sequence 1, stack 1 nodes n0 to n2
*     slots  0-5    0000 0001 0011 0111 0110 *1110
*   sequence 1 mirrored, stack 2 nodes m0 to m2
*     slots  6-11   0000 1000 1100 1110 0110 *0111
*   sequence 2, p0, C = D = 0
*     slots 12-16   1111 1100 1000 1100 *0100
*   sequence 2, p0, C = D = 1
*     slots 17-20   1111 1011 1111 *0111
*   sequence 2 mirrored, q0, C = D = 0
*     slots 21-25   1111 1100 0100 1100 *1000
*   sequence 2 mirrored, q0, C = D = 1
*     slots 26-29   1111 0111 1111 *1011
Va a 0 pwl(
+ 0n 0  50n 0  50.05n {vdd}  60n {vdd}
+ 60.05n 0  70n 0  70.05n {vdd}  100n {vdd}
+ 100.05n 0  120n 0  120.05n {vdd}  160n {vdd}
+ 160.05n 0  170n 0  170.05n {vdd}  200n {vdd}
+ 200.05n 0  210n 0  210.05n {vdd}  230n {vdd}
+ 230.05n 0  240n 0  240.05n {vdd}  270n {vdd}
+ 270.05n 0  280n 0  280.05n {vdd}
+ )
Vb b 0 pwl(
+ 0n 0  30n 0  30.05n {vdd}  60n {vdd}
+ 60.05n 0  80n 0  80.05n {vdd}  140n {vdd}
+ 140.05n 0  150n 0  150.05n {vdd}  180n {vdd}
+ 180.05n 0  190n 0  190.05n {vdd}  240n {vdd}
+ 240.05n 0  250n 0  250.05n {vdd}  280n {vdd}
+ 280.05n 0  290n 0  290.05n {vdd}
+ )
Vc c 0 pwl(
+ 0n 0  20n 0  20.05n {vdd}  60n {vdd}
+ 60.05n 0  90n 0  90.05n {vdd}  130n {vdd}
+ 130.05n 0  170n 0  170.05n {vdd}  220n {vdd}
+ 220.05n 0  260n 0  260.05n {vdd}
+ )
Vd d 0 pwl(
+ 0n 0  10n 0  10.05n {vdd}  40n {vdd}
+ 40.05n 0  110n 0  110.05n {vdd}  130n {vdd}
+ 130.05n 0  170n 0  170.05n {vdd}  220n {vdd}
+ 220.05n 0  260n 0  260.05n {vdd}
+ )

.tran 10p 300n 0 5p

*----------------------------------------------------------------------
* Glitch depth, percent of VDD
*----------------------------------------------------------------------
.meas tran s1_zbmin      min v(xdut.zb) from=50n  to=59.9n
.meas tran s1_zmax       max v(z)       from=50n  to=59.9n
.meas tran s1m_zbmin     min v(xdut.zb) from=110n to=119.9n
.meas tran s1m_zmax      max v(z)       from=110n to=119.9n
.meas tran s2_cd0_zbmax  max v(xdut.zb) from=160n to=169.9n
.meas tran s2_cd0_zmin   min v(z)       from=160n to=169.9n
.meas tran s2_cd1_zbmax  max v(xdut.zb) from=200n to=209.9n
.meas tran s2_cd1_zmin   min v(z)       from=200n to=209.9n
.meas tran s2m_cd0_zbmax max v(xdut.zb) from=250n to=259.9n
.meas tran s2m_cd0_zmin  min v(z)       from=250n to=259.9n
.meas tran s2m_cd1_zbmax max v(xdut.zb) from=290n to=299.9n
.meas tran s2m_cd1_zmin  min v(z)       from=290n to=299.9n

.meas tran seq1_zb_pct              param='100*(vdd-s1_zbmin)/vdd'
.meas tran seq1_z_pct               param='100*s1_zmax/vdd'
.meas tran seq1_mirror_zb_pct       param='100*(vdd-s1m_zbmin)/vdd'
.meas tran seq1_mirror_z_pct        param='100*s1m_zmax/vdd'
.meas tran seq2_cd0_zb_pct          param='100*s2_cd0_zbmax/vdd'
.meas tran seq2_cd0_z_pct           param='100*(vdd-s2_cd0_zmin)/vdd'
.meas tran seq2_cd1_zb_pct          param='100*s2_cd1_zbmax/vdd'
.meas tran seq2_cd1_z_pct           param='100*(vdd-s2_cd1_zmin)/vdd'
.meas tran seq2_mirror_cd0_zb_pct   param='100*s2m_cd0_zbmax/vdd'
.meas tran seq2_mirror_cd0_z_pct    param='100*(vdd-s2m_cd0_zmin)/vdd'
.meas tran seq2_mirror_cd1_zb_pct   param='100*s2m_cd1_zbmax/vdd'
.meas tran seq2_mirror_cd1_z_pct    param='100*(vdd-s2m_cd1_zmin)/vdd'

.end
