crest_c2pd_1 keeper overdrive margin probe
*======================================================================
* review2_case3_c2pd.sp
* Keeper overdrive margin of crest_c2pd_1
*======================================================================

*----------------------------------------------------------------------
* Models, supply and sizes
*----------------------------------------------------------------------
.lib cornerMOSlv.lib mos_ss
.temp -40

.param vdd = 0.81
.param l   = 0.13u
.param wns = 0.60u
.param wps = 0.90u
.param lk  = 0.26u
.param wno = 0.74u
.param wpo = 1.12u

*----------------------------------------------------------------------
* Cell
*----------------------------------------------------------------------
* The feedback inverter input is a port (zk), tied to Z in the cell
.subckt c2pd a b zk z vdd vss wnk=0.31u wpk=1.15u

* NMOS halves, ground to zb: B, A and A, B
Xn1b   h1   b   vss  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn1a   zb   a   h1   vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn2a   h2   a   vss  vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1
Xn2b   zb   b   h2   vss  sg13_lv_nmos w={wns} l={l} ng=1 m=1

* PMOS halves, VDD to zb: B, A and A, B
Xp1b   q1   b   vdd  vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1
Xp1a   zb   a   q1   vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1
Xp2a   q2   a   vdd  vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1
Xp2b   zb   b   q2   vdd  sg13_lv_pmos w={wps} l={l} ng=1 m=1

* Weak feedback inverter
Xkn    zb   zk  vss  vss  sg13_lv_nmos w={wnk} l={lk} ng=1 m=1
Xkp    zb   zk  vdd  vdd  sg13_lv_pmos w={wpk} l={lk} ng=1 m=1

* Output inverter
Xon    z    zb  vss  vss  sg13_lv_nmos w={wno} l={l} ng=1 m=1
Xop    z    zb  vdd  vdd  sg13_lv_pmos w={wpo} l={l} ng=1 m=1
.ends c2pd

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
* Keepers are sized for about 130 mV at ss, 0.81 V, -40 C (ss copies)
* and for the worst of ss, sf and fs at both temperatures (skew copies).
Vdd    vdd  0  {vdd}
Vhi    hi   0  {vdd}

* Open loop, keeper input held at the old Z
Xss_down     a   b   0   zss_down     vdd  0  c2pd  wnk=0.31u  wpk=1.15u
Xss_up       a   b   hi  zss_up       vdd  0  c2pd  wnk=0.31u  wpk=1.15u
Xskew_down   a   b   0   zskew_down   vdd  0  c2pd  wnk=0.22u  wpk=0.95u
Xskew_up     a   b   hi  zskew_up     vdd  0  c2pd  wnk=0.22u  wpk=0.95u

* Closed loop
Xss_set      a   b   zss_set     zss_set     vdd  0  c2pd  wnk=0.31u  wpk=1.15u
Xss_clear    ac  bc  zss_clear   zss_clear   vdd  0  c2pd  wnk=0.31u  wpk=1.15u
Xskew_set    a   b   zskew_set   zskew_set   vdd  0  c2pd  wnk=0.22u  wpk=0.95u
Xskew_clear  ac  bc  zskew_clear zskew_clear vdd  0  c2pd  wnk=0.22u  wpk=0.95u

* Loads
Xlss_down     zss_down     yss_down     vdd  0  load_inv
Xlss_up       zss_up       yss_up       vdd  0  load_inv
Xlskew_down   zskew_down   yskew_down   vdd  0  load_inv
Xlskew_up     zskew_up     yskew_up     vdd  0  load_inv
Xlss_set      zss_set      yss_set      vdd  0  load_inv
Xlss_clear    zss_clear    yss_clear    vdd  0  load_inv
Xlskew_set    zskew_set    yskew_set    vdd  0  load_inv
Xlskew_clear  zskew_clear  yskew_clear  vdd  0  load_inv

* Output inverter with input tied to output
Xtn    trip  trip  0    0    sg13_lv_nmos w={wno} l={l} ng=1 m=1
Xtp    trip  trip  vdd  vdd  sg13_lv_pmos w={wpo} l={l} ng=1 m=1

* Closed-loop Z past VDD/2, as 0/1 flags
Bss_set      fss_set      0  v = v(zss_set)     > {vdd/2} ? 1 : 0
Bss_clear    fss_clear    0  v = v(zss_clear)   < {vdd/2} ? 1 : 0
Bskew_set    fskew_set    0  v = v(zskew_set)   > {vdd/2} ? 1 : 0
Bskew_clear  fskew_clear  0  v = v(zskew_clear) < {vdd/2} ? 1 : 0

*----------------------------------------------------------------------
* Stimulus
*----------------------------------------------------------------------
* Vector per 10 ns slot, 50 ps edges. The set copies see (A B) = 00,
* 11, 00 and the clear copies 11, 11, 00. The pull-down fight settles
* in slot 1 and the pull-up fight in slot 2. The closed-loop copies
* start from a given Z, because at a skewed corner the gate can hold
* two stable states for one input vector.
Va   a   0  pwl(0n 0  10n 0  10.05n {vdd}  20n {vdd}  20.05n 0)
Vb   b   0  pwl(0n 0  10n 0  10.05n {vdd}  20n {vdd}  20.05n 0)
Vac  ac  0  pwl(0n {vdd}  20n {vdd}  20.05n 0)
Vbc  bc  0  pwl(0n {vdd}  20n {vdd}  20.05n 0)

.ic v(zss_set)=0  v(zskew_set)=0  v(zss_clear)={vdd}  v(zskew_clear)={vdd}

.tran 10p 30n 0 10p

*----------------------------------------------------------------------
* Margin, mV, and closed-loop delay, ns
*----------------------------------------------------------------------
* Delay is the slot length less the time Z spends past VDD/2, so a gate
* that never switches reads 10 ns instead of failing the measure.
.meas tran trip_v         find v(trip)            at=19.9n
.meas tran ss_down_v      find v(xss_down.zb)     at=19.9n
.meas tran ss_up_v        find v(xss_up.zb)       at=29.9n
.meas tran skew_down_v    find v(xskew_down.zb)   at=19.9n
.meas tran skew_up_v      find v(xskew_up.zb)     at=29.9n
.meas tran ss_set_t       integ v(fss_set)        from=10n to=20n
.meas tran ss_clear_t     integ v(fss_clear)      from=20n to=30n
.meas tran skew_set_t     integ v(fskew_set)      from=10n to=20n
.meas tran skew_clear_t   integ v(fskew_clear)    from=20n to=30n

.meas tran trip_mv                 param='1000*trip_v'
.meas tran ss_margin_down_mv       param='1000*(trip_v-ss_down_v)'
.meas tran ss_margin_up_mv         param='1000*(ss_up_v-trip_v)'
.meas tran skew_margin_down_mv     param='1000*(trip_v-skew_down_v)'
.meas tran skew_margin_up_mv       param='1000*(skew_up_v-trip_v)'
.meas tran ss_set_delay_ns         param='1e9*(10n-ss_set_t)'
.meas tran ss_clear_delay_ns       param='1e9*(10n-ss_clear_t)'
.meas tran skew_set_delay_ns       param='1e9*(10n-skew_set_t)'
.meas tran skew_clear_delay_ns     param='1e9*(10n-skew_clear_t)'

.end
