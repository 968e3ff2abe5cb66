crest_c2_1 charge-sharing replay
* =============================================================================
*  charge_sharing_c2.sp    charge-sharing glitch depth of crest_c2_1
* =============================================================================

.param vdd=1.2

* -----------------------------------------------------------------------------
*  Supplies and cells
* -----------------------------------------------------------------------------
VDD VDD 0 {vdd}
VSS VSS 0 0

xdut  A B Z VDD VSS crest_c2_1
xload Z y VDD VSS crest_inv_1

* -----------------------------------------------------------------------------
*  Vectors, 10 ns each with 50 ps edges
* -----------------------------------------------------------------------------
* The four sequences run back to back. Each opens with the vector that sets
* its state, charges or discharges one stack node, isolates it, and closes
* with the vector that joins that node to zb.
*
*   sequence  state  vectors (A B)        joined node   last vector (ns)
*   dip1      Z = 0  00 01 00 10          n1            30 to 40
*   dip2      Z = 0  00 10 00 01          n2            70 to 80
*   bump1     Z = 1  11 10 11 01          p1            110 to 120
*   bump2     Z = 1  11 01 11 10          p2            150 to 160
VA A 0 PWL(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd}
+ 60n {vdd} 60.05n 0 80n 0 80.05n {vdd} 110n {vdd} 110.05n 0 120n 0
+ 120.05n {vdd} 130n {vdd} 130.05n 0 140n 0 140.05n {vdd})
VB B 0 PWL(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 70n 0 70.05n {vdd}
+ 90n {vdd} 90.05n 0 100n 0 100.05n {vdd} 150n {vdd} 150.05n 0)

* -----------------------------------------------------------------------------
*  Analysis
* -----------------------------------------------------------------------------
* The maximum step is held at 10 ps. At 20 ps ngspice stops with "timestep
* too small" on an input edge at ss, 0.81 V, -40 C, and at 50 ps the zb dip
* reads deeper by a numerical error of 0.35 % of VDD.
.options method=gear
.tran 1p 160n 0 10p

* -----------------------------------------------------------------------------
*  State checks, Z in % of VDD at the end of the first and last vectors
* -----------------------------------------------------------------------------
.meas tran dip1_start_z_pct  find par('100*v(z)/vdd') at=9.9n
.meas tran dip1_end_z_pct    find par('100*v(z)/vdd') at=39.9n
.meas tran dip2_start_z_pct  find par('100*v(z)/vdd') at=49.9n
.meas tran dip2_end_z_pct    find par('100*v(z)/vdd') at=79.9n
.meas tran bump1_start_z_pct find par('100*v(z)/vdd') at=89.9n
.meas tran bump1_end_z_pct   find par('100*v(z)/vdd') at=119.9n
.meas tran bump2_start_z_pct find par('100*v(z)/vdd') at=129.9n
.meas tran bump2_end_z_pct   find par('100*v(z)/vdd') at=159.9n

* -----------------------------------------------------------------------------
*  Glitch depth in the last vector, % of VDD from the held rail
* -----------------------------------------------------------------------------
* Only the excursion towards the other rail counts. The overshoot past the
* held rail, coupled from the input edge, is not a glitch.
.meas tran dip1_zb_pct  max par('100*(vdd-v(xdut.zb))/vdd') from=30n  to=40n
.meas tran dip2_zb_pct  max par('100*(vdd-v(xdut.zb))/vdd') from=70n  to=80n
.meas tran bump1_zb_pct max par('100*v(xdut.zb)/vdd')       from=110n to=120n
.meas tran bump2_zb_pct max par('100*v(xdut.zb)/vdd')       from=150n to=160n

.meas tran dip1_z_pct   max par('100*v(z)/vdd')             from=30n  to=40n
.meas tran dip2_z_pct   max par('100*v(z)/vdd')             from=70n  to=80n
.meas tran bump1_z_pct  max par('100*(vdd-v(z))/vdd')       from=110n to=120n
.meas tran bump2_z_pct  max par('100*(vdd-v(z))/vdd')       from=150n to=160n

* -----------------------------------------------------------------------------
*  Figures, worst stack of each state
* -----------------------------------------------------------------------------
.meas tran seq1_zb_pct param='max(dip1_zb_pct, dip2_zb_pct)'
.meas tran seq2_zb_pct param='max(bump1_zb_pct, bump2_zb_pct)'
.meas tran seq1_z_pct  param='max(dip1_z_pct, dip2_z_pct)'
.meas tran seq2_z_pct  param='max(bump1_z_pct, bump2_z_pct)'

.end
