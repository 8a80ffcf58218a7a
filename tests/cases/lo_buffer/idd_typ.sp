idd_typ: supply current of lo_buffer_typ running into its switch pair, for the C V f hand check
* ==================================================================================================
* idd_typ.sp
* lo_buffer_typ into switch_pair_mixer at 433 MHz
* ==================================================================================================
* The LO, the window and the measurement lines are those of benches/lo_buffer/lo_tran.sp, so that
* idd_typ_ua reads as the bench's. A supply that delivers current reads negative in ngspice, so
* idd takes a minus sign.
.param flo     = 433meg
.param vlo     = 0.5
.csparam flo   = {flo}

* LO and PD ----------------------------------------------------------------------------------------
Vlop   lop   0  sin({vdd / 2} {vlo} {flo} 0 0 0)
Vlon   lon   0  sin({vdd / 2} {vlo} {flo} 0 0 180)
Vpdlo  pdlo  0  0

* Chains and pair ----------------------------------------------------------------------------------
*          LOP  LON  PD    G1      G2      VDD      VSS
Vdd_typ    vdd_typ  0  {vdd}
Xtyp       lop  lon  pdlo  g1_typ  g2_typ  vdd_typ  0  lo_buffer_typ

*          COM  OUT1  OUT2  G1      G2      B
Xptyp      0    0     0     g1_typ  g2_typ  0  switch_pair_mixer

* Measurement --------------------------------------------------------------------------------------
.save v(g1_typ) v(g2_typ) i(vdd_typ)
.option method=gear reltol=1e-3
.control
let tlo    = 1 / flo
let tstart = 3 * tlo
let tstop  = 7 * tlo

* three LO cycles of settling, then four measured
tran 1p $&tstop $&tstart 10p
meas tran qdd_typ integ i(vdd_typ) from=$&tstart to=$&tstop
let idd_typ_ua = -1e6 * qdd_typ / (tstop - tstart)
print idd_typ_ua
.endc
.end
