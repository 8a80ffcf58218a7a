pd: power-down supply current and switch gates of npath_mixer
* ==================================================================================================
* pd.sp
* Power-down current with the LO running and held
* ==================================================================================================
* PD is high on three blocks, each on a supply of its own: xlo with the LO running (two sines of
* 0.5 V amplitude about vdd/2 in antiphase), xhigh with LOP held at vdd and LON at 0 V, and xlow
* with LOP at 0 V and LON at vdd. RF sees 300 ohm to 0 V.
*
* Senses, read once here:
* - a supply's current: ngspice gives the current into a source's positive node, so a supply that
*   delivers current reads negative, and each state's current is minus the integral of its i(V)
*   over the window on the simulator's own points, divided by the window. The LO and PD sources
*   are not counted;
* - a state's gate voltage: the higher of the highest V(g1) and V(g2) over the window.
* The deck prints each state's gate voltage and writes it to pd.txt with the state's current.
* benches/npath_mixer/pd.py judges the gates and prints the currents.
.param flo = 433meg
.param vlo = 0.5
.param rs  = 300
* The chains stand still in power-down, so 5 LO cycles of settling and a window of 20 (58 ns)
* suffice.
.param nsettle = 5
.param nwindow = 20
.param tmax    = 20p
.csparam flo     = {flo}
.csparam nsettle = {nsettle}
.csparam nwindow = {nwindow}
.csparam tmax    = {tmax}

* LO and PD ----------------------------------------------------------------------------------------
* Both LO inputs start at their peak, LON held there for the first half cycle, so that the
* operating point charges each NAND's inner node as far as the running LO does. From vdd/2 the node
* creeps up over hundreds of cycles, and its charge would read as supply current in the window.
Vlop   lop   0  sin({vdd / 2} {vlo} {flo} 0 0 90)
Vlon   lon   0  sin({vdd / 2} {vlo} {flo} {0.5 / flo} 0 90)
Vhi    hi    0  {vdd}
Vpd    pd    0  {vdd}

* Supplies -----------------------------------------------------------------------------------------
Vdd_lo    vdd_lo    0  {vdd}
Vdd_high  vdd_high  0  {vdd}
Vdd_low   vdd_low   0  {vdd}

* Blocks -------------------------------------------------------------------------------------------
*        RF       BBP       BBN       LOP  LON  PD  VDD       VSS
Rs_lo    rf_lo    0  {rs}
Xlo      rf_lo    bbp_lo    bbn_lo    lop  lon  pd  vdd_lo    0    npath_mixer
Rs_high  rf_high  0  {rs}
Xhigh    rf_high  bbp_high  bbn_high  hi   0    pd  vdd_high  0    npath_mixer
Rs_low   rf_low   0  {rs}
Xlow     rf_low   bbp_low   bbn_low   0    hi   pd  vdd_low   0    npath_mixer

* Measurement --------------------------------------------------------------------------------------
.save i(vdd_lo) i(vdd_high) i(vdd_low)
.save v(xlo.g1) v(xlo.g2) v(xhigh.g1) v(xhigh.g2) v(xlow.g1) v(xlow.g2)
.option method=gear reltol=1e-3
.control
let tlo    = 1 / flo
let tstart = nsettle * tlo
let tstop  = (nsettle + nwindow) * tlo
tran $&tmax $&tstop 0 $&tmax

echo "state ipd_ua vg_v" > pd.txt
foreach state lo high low
  meas tran q_$state integ i(vdd_$state) from=$&tstart to=$&tstop
  meas tran top1_$state max v(x{$state}.g1) from=$&tstart to=$&tstop
  meas tran top2_$state max v(x{$state}.g2) from=$&tstart to=$&tstop
  let ipd = -1e6 * q_$state / (tstop - tstart)
  let vg  = (top1_$state gt top2_$state) * top1_$state + (top1_$state le top2_$state) * top2_$state
  let vg_{$state}_v = vg
  echo "$state $&ipd $&vg" >> pd.txt
end
print vg_lo_v vg_high_v vg_low_v

* cost of the run, for the budget
echo "simulated time (seconds) = $&tstop"
rusage trantime
.endc
.end
