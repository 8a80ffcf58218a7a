wake: time from power-down release to the gain within 1 dB of its final value, npath_mixer
* ==================================================================================================
* wake.sp
* Power-down release with the LO and the IF tone running
* ==================================================================================================
* The deck runs two transients on one block. The first holds PD low throughout and reads the
* settled IF amplitude after 0.50 us over the tran bench's window, which is the final value. The
* second holds PD high from the start, so the block is in its steady power-down with the LO and
* the tone running, and releases it at t0. It stops at checkpoints and asks
* benches/npath_mixer/wake.py whether the estimator can decide yet. It ends at the first
* checkpoint that decides, or that never can, and at t0 + 7 us at the latest.
*
* Senses, read once here:
* - V(BBP) - V(BBN) is written from one IF period before t0 on the simulator's own points, and
*   wake.py puts it on the grid T_LO / 20 before the estimator reads it;
* - PD is high (asserted) before t0 and falls in 100 ps.
.param flo     = 433meg
.param vlo     = 0.5
.param rs      = 300
.param pav_dbm = -60
.param emf     = {sqrt(8 * rs * 1e-3 * pow(10, pav_dbm / 10))}
.param f_if    = 500k
* 217 LO cycles (0.50 us) of settling, the tran bench's window and a 20 ps max step. The tran
* bench settles for 0.40 us at T_LO / 96; 0.40 us here moved the wake time by 0.3 % and would save
* 2 % of this deck's simulated time, and 40 ps moved it by 2.2 % (Bench cost study, section 2).
.param nsettle = 217
.param nwindow = 195
.param tmax    = 20p
* PD falls one IF period plus 0.1 us after the start, so that the estimator sees a whole window
* of power-down after the tone's own start-up
.param t0      = 2.1u
.param tfall   = 100p
.param tcheck  = 0.1u
.param tlimit  = 7u
.param pd_high = 0
.csparam flo     = {flo}
.csparam emf     = {emf}
.csparam f_if    = {f_if}
.csparam nsettle = {nsettle}
.csparam nwindow = {nwindow}
.csparam tmax    = {tmax}
.csparam t0      = {t0}
.csparam tcheck  = {tcheck}
.csparam tlimit  = {tlimit}

* LO, PD and supply --------------------------------------------------------------------------------
Vlop   lop   0  sin({vdd / 2} {vlo} {flo} 0 0 0)
Vlon   lon   0  sin({vdd / 2} {vlo} {flo} 0 0 180)
Vpd    pd    0  pwl(0 {pd_high * vdd} {t0} {pd_high * vdd} {t0 + tfall} 0)
Vdd    vdd   0  {vdd}

* RF source ----------------------------------------------------------------------------------------
Vif    emf   0    sin(0 {emf} {flo + f_if})
Rs     emf   rf   {rs}

* Block --------------------------------------------------------------------------------------------
*      RF  BBP  BBN  LOP  LON  PD  VDD  VSS
Xdut   rf  bbp  bbn  lop  lon  pd  vdd  0    npath_mixer

* Measurement --------------------------------------------------------------------------------------
.save v(bbp) v(bbn)
.option method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
let tlo    = 1 / flo
let tif    = 1 / f_if
let tgrid  = tlo / 200

* final value: awake throughout
let tstart = nsettle * tlo
let tstop  = (nsettle + nwindow) * tlo
tran $&tgrid $&tstop $&tstart $&tmax
let vbb = v(bbp) - v(bbn)
linearize vbb
wrdata final.txt vbb
echo "simulated time (seconds) = $&tstop"
rusage trantime
echo "emf_v $&emf" > conditions.txt
echo "f_if_hz $&f_if" >> conditions.txt
echo "f_lo_hz $&flo" >> conditions.txt
echo "t0_s $&t0" >> conditions.txt

* release from power-down, to the first checkpoint
alterparam pd_high = 1
reset
let tkeep = t0 - tif - 10 * tlo
let tend  = t0 + tlimit
let tnext = t0 + tif + tlo
set verdict = 0
stop when time > $&tnext
tran $&tgrid $&tend $&tkeep $&tmax
set tranplot = "$curplot"

* checkpoints: write the record and ask whether the estimator can decide
* The tran plot is current now, and a vector lives in its plot, so the end is set again here.
let tend  = t0 + tlimit
let check = 1
while check > 0
  let vbb = v(bbp) - v(bbn)
  wrdata record.txt vbb
  shell python3 $ROOT/benches/npath_mixer/wake.py decide .
  load decision.raw
  set verdict = "$&decided"
  set checkplot = "$curplot"
  setplot $tranplot
  destroy $checkplot
  let tlast = time[length(time) - 1]
  let check = ($verdict eq 0) * (tlast lt tend - tcheck / 2)
  if check > 0
    delete all
    let tnext = tlast + tcheck
    stop when time > $&tnext
    resume
  end
end
echo "record_end_s $&tlast" >> conditions.txt

* cost of each transient, for the budget
echo "simulated time (seconds) = $&tlast"
rusage trantime
.endc
.end
