bw: -3 dB bandwidth of the npath_mixer baseband response, multi-tone transient
* ==================================================================================================
* bw.sp
* Six RF tones through the mixer at 433 MHz
* ==================================================================================================
* The 300 ohm source carries six tones of equal EMF (-60 dBm available each, as in tran.sp) at
* f_LO plus each offset. LO and PD are those of tran.sp, with 217 LO cycles (0.50 us) of settling
* and a 20 ps max step.
*
* Sense, read once here: the record bw.txt holds time and V(BBP) - V(BBN) on a grid of T_LO / 200
* over the window. benches/npath_mixer/bandwidth.py fits every tone there, takes |H| against EMF/2,
* and gives f3db_mhz where |H| has fallen 3 dB (half power) below the low-frequency gain of the
* first-order fit 1/|H|^2 = a + b f^2.
.param flo     = 433meg
.param vlo     = 0.5
.param rs      = 300
.param pav_dbm = -60
.param emf     = {sqrt(8 * rs * 1e-3 * pow(10, pav_dbm / 10))}

* Offsets 1.5 MHz apart can be told apart on a short window. A 1 MHz grid (0.5, 1, 2, 3, 4, 6 and
* 8 MHz) needs 480 LO cycles to come under the fit's limit of 30.
.param f1      = 0.5meg
.param f2      = 2meg
.param f3      = 3.5meg
.param f4      = 5meg
.param f5      = 6.5meg
.param f6      = 8meg

* A window of 310 LO cycles (0.716 us) gives a condition number of 19.2 and reads f3db 0.16 %
* above a 2 us window of the same run at tt. The fit refuses windows under 300 cycles.
.param nsettle = 217
.param nwindow = 310
.param tmax    = 20p
.csparam flo     = {flo}
.csparam emf     = {emf}
.csparam f1      = {f1}
.csparam f2      = {f2}
.csparam f3      = {f3}
.csparam f4      = {f4}
.csparam f5      = {f5}
.csparam f6      = {f6}
.csparam nsettle = {nsettle}
.csparam nwindow = {nwindow}
.csparam tmax    = {tmax}

* LO, PD and supply --------------------------------------------------------------------------------
Vlop   lop   0  sin({vdd / 2} {vlo} {flo} 0 0 0)
Vlon   lon   0  sin({vdd / 2} {vlo} {flo} 0 0 180)
Vpd    pd    0  0
Vdd    vdd   0  {vdd}

* RF source ----------------------------------------------------------------------------------------
Vtone1 emf   n1   sin(0 {emf} {flo + f1})
Vtone2 n1    n2   sin(0 {emf} {flo + f2})
Vtone3 n2    n3   sin(0 {emf} {flo + f3})
Vtone4 n3    n4   sin(0 {emf} {flo + f4})
Vtone5 n4    n5   sin(0 {emf} {flo + f5})
Vtone6 n5    0    sin(0 {emf} {flo + f6})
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
let tstart = nsettle * tlo
let tstop  = (nsettle + nwindow) * tlo
let tgrid  = tlo / 200

echo "emf_v $&emf" > conditions.txt
echo "tones_hz $&f1 $&f2 $&f3 $&f4 $&f5 $&f6" >> conditions.txt

* settling, then the window
tran $&tgrid $&tstop $&tstart $&tmax
let vbb = v(bbp) - v(bbn)
linearize vbb
wrdata bw.txt vbb

* cost of the run, for the budget
echo "simulated time (seconds) = $&tstop"
rusage trantime
.endc
.end
