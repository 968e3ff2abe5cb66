crest_c2_1 charge-sharing replay
* =============================================================================
*  charge_sharing_c2.sp    held-state glitches of crest_c2_1
* =============================================================================

.param vdd=1.2

* -----------------------------------------------------------------------------
*  Supplies and cells
* -----------------------------------------------------------------------------
VDD VDD 0 {vdd}
VSS VSS 0 0

xdut  A B Z VDD VSS crest_c2_1
xload Z y VDD VSS crest_inv_1

* same vectors through two crest_inv_1 on each input, printed without a limit
xda1  A  ai VDD VSS crest_inv_1
xda2  ai ad VDD VSS crest_inv_1
xdb1  B  bi VDD VSS crest_inv_1
xdb2  bi bd VDD VSS crest_inv_1
xdrv  ad bd zd VDD VSS crest_c2_1
xdrvl zd yd VDD VSS crest_inv_1

* the kit's gate-loop C2 on the same inputs and load, printed without a limit
xkx   kx A B VDD VSS sg13g2_nand2_1
xky   ky A B kz VDD VSS sg13g2_o21ai_1
xkz   kz kx ky VDD VSS sg13g2_nand2_1
xkl   kz yk VDD VSS crest_inv_1

* -----------------------------------------------------------------------------
*  Vectors, 10 ns each with 50 ps edges
* -----------------------------------------------------------------------------
* Z is set low by 00 at time zero and held to 120 ns, then set high by 11 at
* 120 ns and held to 240 ns, when A falls and sets it low again. Each held
* interval is split into the sequences below, and each sequence's window runs
* from its first edge to the next sequence's, so every held vector and every
* edge in it is measured.
*
*   sequence   state  vectors (A B)      joined node  window (ns)
*   dip1       Z = 0  01 00 10           n1           10 to 40
*   dip2       Z = 0  00 10 00 01        n2           40 to 80
*   dip_swap   Z = 0  10 01, together    n1, n2       80 to 100
*   dip_lead   Z = 0  10 01, falling     n1, n2       100 to 120
*                     input leads
*   bump1      Z = 1  10 11 01           p1           130 to 160
*   bump2      Z = 1  11 01 11 10        p2           160 to 200
*   bump_swap  Z = 1  01 10, together    p1, p2       200 to 220
*   bump_lead  Z = 1  01 10, rising      p1, p2       220 to 240
*                     input leads
*
* A leading edge starts 50 ps before the other, so a swap never passes
* through 11 with Z low or through 00 with Z high.
VA A 0 PWL(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd}
+ 60n {vdd} 60.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0 100.05n 0
+ 100.1n {vdd} 110n {vdd} 110.05n 0 120n 0 120.05n {vdd} 150n {vdd}
+ 150.05n 0 160n 0 160.05n {vdd} 170n {vdd} 170.05n 0 180n 0 180.05n {vdd}
+ 200n {vdd} 200.05n 0 210n 0 210.05n {vdd} 220.05n {vdd} 220.1n 0 230n 0
+ 230.05n {vdd} 240n {vdd} 240.05n 0)
VB B 0 PWL(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 70n 0 70.05n {vdd}
+ 80n {vdd} 80.05n 0 90n 0 90.05n {vdd} 100n {vdd} 100.05n 0 110.05n 0
+ 110.1n {vdd} 130n {vdd} 130.05n 0 140n 0 140.05n {vdd} 190n {vdd}
+ 190.05n 0 200n 0 200.05n {vdd} 210n {vdd} 210.05n 0 220n 0 220.05n {vdd}
+ 230.05n {vdd} 230.1n 0)

* -----------------------------------------------------------------------------
*  Analysis
* -----------------------------------------------------------------------------
* The maximum step is held at 2 ps, a twenty-fifth of an edge. At 10 ps the
* coupled peak at the end of an edge is sampled too coarsely and reads up to
* 0.4 % of VDD low.
.options method=gear
.tran 1p 250n 0 2p

* -----------------------------------------------------------------------------
*  State checks, Z in % of VDD at the ends of the held intervals
* -----------------------------------------------------------------------------
.meas tran low_start_z_pct   find par('100*v(z)/vdd') at=9.9n
.meas tran low_end_z_pct     find par('100*v(z)/vdd') at=119.9n
.meas tran high_start_z_pct  find par('100*v(z)/vdd') at=129.9n
.meas tran high_end_z_pct    find par('100*v(z)/vdd') at=239.9n

* -----------------------------------------------------------------------------
*  Glitch of each sequence, % of VDD from the held rail
* -----------------------------------------------------------------------------
* Only the excursion towards the other rail counts. An input edge that couples
* a node past its held rail gives a negative value here, which is not a glitch.
.meas tran dip1_zb_pct      max par('100*(vdd-v(xdut.zb))/vdd') from=10n  to=40n
.meas tran dip2_zb_pct      max par('100*(vdd-v(xdut.zb))/vdd') from=40n  to=80n
.meas tran dip_swap_zb_pct  max par('100*(vdd-v(xdut.zb))/vdd') from=80n  to=100n
.meas tran dip_lead_zb_pct  max par('100*(vdd-v(xdut.zb))/vdd') from=100n to=120n
.meas tran bump1_zb_pct     max par('100*v(xdut.zb)/vdd')       from=130n to=160n
.meas tran bump2_zb_pct     max par('100*v(xdut.zb)/vdd')       from=160n to=200n
.meas tran bump_swap_zb_pct max par('100*v(xdut.zb)/vdd')       from=200n to=220n
.meas tran bump_lead_zb_pct max par('100*v(xdut.zb)/vdd')       from=220n to=240n

.meas tran dip1_z_pct       max par('100*v(z)/vdd')             from=10n  to=40n
.meas tran dip2_z_pct       max par('100*v(z)/vdd')             from=40n  to=80n
.meas tran dip_swap_z_pct   max par('100*v(z)/vdd')             from=80n  to=100n
.meas tran dip_lead_z_pct   max par('100*v(z)/vdd')             from=100n to=120n
.meas tran bump1_z_pct      max par('100*(vdd-v(z))/vdd')       from=130n to=160n
.meas tran bump2_z_pct      max par('100*(vdd-v(z))/vdd')       from=160n to=200n
.meas tran bump_swap_z_pct  max par('100*(vdd-v(z))/vdd')       from=200n to=220n
.meas tran bump_lead_z_pct  max par('100*(vdd-v(z))/vdd')       from=220n to=240n

* -----------------------------------------------------------------------------
*  Row figures, worst sequence of each state
* -----------------------------------------------------------------------------
.meas tran seq1_zb_pct param='max(max(dip1_zb_pct, dip2_zb_pct), max(dip_swap_zb_pct, dip_lead_zb_pct))'
.meas tran seq2_zb_pct param='max(max(bump1_zb_pct, bump2_zb_pct), max(bump_swap_zb_pct, bump_lead_zb_pct))'
.meas tran seq1_z_pct  param='max(max(dip1_z_pct, dip2_z_pct), max(dip_swap_z_pct, dip_lead_z_pct))'
.meas tran seq2_z_pct  param='max(max(bump1_z_pct, bump2_z_pct), max(bump_swap_z_pct, bump_lead_z_pct))'

* -----------------------------------------------------------------------------
*  Kit loop, worst of each held interval on Y and Z, no limit
* -----------------------------------------------------------------------------
* Y is held at the complement of Z.
.meas tran kit_seq1_y_pct max par('100*(vdd-v(ky))/vdd') from=10n  to=120n
.meas tran kit_seq2_y_pct max par('100*v(ky)/vdd')       from=130n to=240n
.meas tran kit_seq1_z_pct max par('100*v(kz)/vdd')       from=10n  to=120n
.meas tran kit_seq2_z_pct max par('100*(vdd-v(kz))/vdd') from=130n to=240n

* -----------------------------------------------------------------------------
*  Delay of the two setting edges, A to Z at VDD/2, no limit
* -----------------------------------------------------------------------------
.meas tran rise_delay trig v(a) val='vdd/2' td=119n rise=1 targ v(z) val='vdd/2' td=119n rise=1
.meas tran fall_delay trig v(a) val='vdd/2' td=239n fall=1 targ v(z) val='vdd/2' td=239n fall=1
.meas tran z_rise_ps  param='1e12*rise_delay'
.meas tran z_fall_ps  param='1e12*fall_delay'

* -----------------------------------------------------------------------------
*  Driven inputs, worst of each held interval, no limit
* -----------------------------------------------------------------------------
.meas tran driven_seq1_zb_pct max par('100*(vdd-v(xdrv.zb))/vdd') from=10n  to=120n
.meas tran driven_seq2_zb_pct max par('100*v(xdrv.zb)/vdd')       from=130n to=240n
.meas tran driven_seq1_z_pct  max par('100*v(zd)/vdd')            from=10n  to=120n
.meas tran driven_seq2_z_pct  max par('100*(vdd-v(zd))/vdd')      from=130n to=240n

* driven A edges at 40 ns and 50 ns, 20 % to 80 %; the 50 ps ramp takes 30 ps
.meas tran a_fall_slew trig v(ad) val='0.8*vdd' td=39n fall=1 targ v(ad) val='0.2*vdd' td=39n fall=1
.meas tran a_rise_slew trig v(ad) val='0.2*vdd' td=49n rise=1 targ v(ad) val='0.8*vdd' td=49n rise=1
.meas tran driven_a_fall_ps param='1e12*a_fall_slew'
.meas tran driven_a_rise_ps param='1e12*a_rise_slew'

.end
