lo_tran: gate overlap, duty and supply current of the LO buffer chains, running and powered down
* ==================================================================================================
* lo_tran.sp
* LO buffer chains into their switch pairs at 433 MHz
* ==================================================================================================
* Each pair of chains drives the switches it is sized for: lo_buffer_min the smallest pair,
* lo_buffer_typ the block's pair (switch_pair_mixer, from sizes.toml) and lo_buffer_max six
* switch_pair_typ in parallel (120 um a gate, where its last stage is sized for 112 um). COM, both
* OUTs and the body stand at 0 V as in the block. switch_pair_max is no chain's load, because its
* 1 um gates hold about 2.4 pF each. Each size is placed twice, running (PD low) and powered down
* (PD high), both with the LO running, on supplies of their own. The powered-down chains drive no
* pair, because their gates stand still and the pairs would only slow the run.
* The LO is two sines of 0.5 V amplitude about vdd/2 in antiphase.
*
* Senses, read once here:
* - a supply's current: ngspice gives the current into a source's positive node, so a supply
*   that delivers current reads negative, and idd and ipd are minus the integral of i(V) over
*   whole LO cycles on the simulator's own time points, divided by their time;
* - the switch threshold vth_SIZE_v: the gate voltage at which the matching pair's switch 1 draws
*   100 nA x W/L from OUT1 at 50 mV to COM at 0 V; the drain current is minus i(Vth_d...);
* - the gates of the powered-down chains: the higher of the two gates' highest voltages.
* The gate record of each running size (edges_SIZE.txt, time and both gates on a 1 ps grid over the
* same whole cycles) goes to benches/lo_buffer/edges.py, which prints overlap, duty, skew and edges.
.param flo     = 433meg
.param vlo     = 0.5
.param vds_th  = 50m
.param ith     = 100n
.csparam flo   = {flo}
.csparam ith   = {ith}

* Drawn W/L of switch 1 of the pair that each chain drives: 4 x 0.75, 4 x 4.2 and 4 x 5 um, all
* 0.13 um long
.csparam wl_min = {3.0 / 0.13}
.csparam wl_typ = {16.8 / 0.13}
.csparam wl_max = {20.0 / 0.13}

* LO and PD ----------------------------------------------------------------------------------------
Vlop   lop   0  sin({vdd / 2} {vlo} {flo} 0 0 0)
Vlon   lon   0  sin({vdd / 2} {vlo} {flo} 0 0 180)
Vpdlo  pdlo  0  0
Vpdhi  pdhi  0  {vdd}

* Running chains -----------------------------------------------------------------------------------
*          LOP  LON  PD    G1      G2      VDD      VSS
Vdd_min    vdd_min  0  {vdd}
Xmin       lop  lon  pdlo  g1_min  g2_min  vdd_min  0  lo_buffer_min
Vdd_typ    vdd_typ  0  {vdd}
Xtyp       lop  lon  pdlo  g1_typ  g2_typ  vdd_typ  0  lo_buffer_typ
Vdd_max    vdd_max  0  {vdd}
Xmax       lop  lon  pdlo  g1_max  g2_max  vdd_max  0  lo_buffer_max

*          COM  OUT1  OUT2  G1      G2      B
Xpmin      0    0     0     g1_min  g2_min  0  switch_pair_min
Xptyp      0    0     0     g1_typ  g2_typ  0  switch_pair_mixer
Xpmax1     0    0     0     g1_max  g2_max  0  switch_pair_typ
Xpmax2     0    0     0     g1_max  g2_max  0  switch_pair_typ
Xpmax3     0    0     0     g1_max  g2_max  0  switch_pair_typ
Xpmax4     0    0     0     g1_max  g2_max  0  switch_pair_typ
Xpmax5     0    0     0     g1_max  g2_max  0  switch_pair_typ
Xpmax6     0    0     0     g1_max  g2_max  0  switch_pair_typ

* Powered-down chains ------------------------------------------------------------------------------
Vpd_min    vpd_min  0  {vdd}
Xdmin      lop  lon  pdhi  d1_min  d2_min  vpd_min  0  lo_buffer_min
Vpd_typ    vpd_typ  0  {vdd}
Xdtyp      lop  lon  pdhi  d1_typ  d2_typ  vpd_typ  0  lo_buffer_typ
Vpd_max    vpd_max  0  {vdd}
Xdmax      lop  lon  pdhi  d1_max  d2_max  vpd_max  0  lo_buffer_max

* Switch thresholds --------------------------------------------------------------------------------
Vth_g      gth     0  0
Vth_dmin   dth_min 0  {vds_th}
Vth_dtyp   dth_typ 0  {vds_th}
Vth_dmax   dth_max 0  {vds_th}
Xtmin      0  dth_min  0  gth  0  0  switch_pair_min
Xttyp      0  dth_typ  0  gth  0  0  switch_pair_mixer
Xtmax      0  dth_max  0  gth  0  0  switch_pair_typ

* Measurement --------------------------------------------------------------------------------------
.save v(gth) i(vth_dmin) i(vth_dtyp) i(vth_dmax)
.save v(g1_min) v(g2_min) v(g1_typ) v(g2_typ) v(g1_max) v(g2_max)
.save v(d1_min) v(d2_min) v(d1_typ) v(d2_typ) v(d1_max) v(d2_max)
.save i(vdd_min) i(vdd_typ) i(vdd_max) i(vpd_min) i(vpd_typ) i(vpd_max)
.option method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
let tlo    = 1 / flo
let tstart = 3 * tlo
let tstop  = 7 * tlo

* thresholds
dc vth_g 0 1.2 1m
foreach size min typ max
  let ithr = -ith * wl_$size
  meas dc vth_{$size}_v find v(gth) when i(vth_d{$size}) = $&ithr
end
print vth_min_v vth_typ_v vth_max_v

* three LO cycles of settling, then four measured
tran 1p $&tstop $&tstart 10p
foreach size min typ max
  meas tran qdd_$size integ i(vdd_$size) from=$&tstart to=$&tstop
  meas tran qpd_$size integ i(vpd_$size) from=$&tstart to=$&tstop
  meas tran top1_$size max v(d1_$size) from=$&tstart to=$&tstop
  meas tran top2_$size max v(d2_$size) from=$&tstart to=$&tstop
  let idd_{$size}_ua  = -1e6 * qdd_$size / (tstop - tstart)
  let ipd_{$size}_ua  = -1e6 * qpd_$size / (tstop - tstart)
  let vg_pd_{$size}_v = (top1_$size gt top2_$size) * top1_$size + (top1_$size le top2_$size) * top2_$size
end

print idd_min_ua idd_typ_ua idd_max_ua
print ipd_min_ua ipd_typ_ua ipd_max_ua
print vg_pd_min_v vg_pd_typ_v vg_pd_max_v

* gate records on a 1 ps grid over the measured cycles
linearize v(g1_min) v(g2_min) v(g1_typ) v(g2_typ) v(g1_max) v(g2_max)
foreach size min typ max
  wrdata edges_{$size}.txt v(g1_$size) v(g2_$size)
end
.endc
.end
