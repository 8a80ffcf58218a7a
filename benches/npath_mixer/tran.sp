tran: conversion gain, 10 MHz attenuation, supply current and gate overlap of npath_mixer
* ==================================================================================================
* tran.sp
* Two equal RF tones through the mixer at 433 MHz
* ==================================================================================================
* The source is 300 ohm with two tones of equal EMF, each -60 dBm available, at f_LO + 500 kHz and
* f_LO + 10 MHz. The LO is two sines of 0.5 V amplitude about vdd/2 in antiphase, and PD is low.
* After the settling cycles, the capture window is a whole number of LO cycles.
*
* Senses, read once here:
* - idd: ngspice gives the current into a source's positive node, so the supply that delivers
*   current reads negative, and idd is minus the integral of i(Vdd) over the window on the
*   simulator's own points, divided by its length. The LO and RF sources are not counted;
* - the switch threshold vth_switch_v: the gate voltage at which a bare kit switch of the block's
*   size draws 100 nA x W/L from its drain at 50 mV to its source at 0 V; the drain current is
*   minus i(Vth_d);
* - the record tran.txt holds time, V(BBP) - V(BBN) and both gates on a grid of T_LO / 200 over
*   the window. benches/npath_mixer/tones.py fits the tones and reads the overlap from it, with
*   the source's figures from conditions.txt.
.param flo     = 433meg
.param vlo     = 0.5
.param rs      = 300
.param pav_dbm = -60
.param emf     = {sqrt(8 * rs * 1e-3 * pow(10, pav_dbm / 10))}
.param f_if    = 500k
.param f_off   = 10meg
* 174 LO cycles (0.40 us) of settling and a window of 195 (0.45 us), fitted at the two tones,
* read the gain and the attenuation within 0.07 dB of a 2 us FFT after 0.5 us at tt and ff_cold.
* The solver's step is the max step nearly everywhere, so the run's cost follows it. T_LO / 96
* (24.06 ps) read within 0.06 dB of 0.50 us of settling at 20 ps, at tt, ff_hot, ff_cold and two
* mismatch samples on the schematic and on the study core; 25 ps missed by 0.12 dB on one sample,
* and 30 ps by 0.36 dB (Bench cost study, section 2).
.param nsettle = 174
.param nwindow = 195
.param tmax    = {1 / flo / 96}
.param vds_th  = 50m
.param ith     = 100n
.csparam flo     = {flo}
.csparam emf     = {emf}
.csparam f_if    = {f_if}
.csparam f_off   = {f_off}
.csparam nsettle = {nsettle}
.csparam nwindow = {nwindow}
.csparam tmax    = {tmax}
.csparam ith     = {ith}

* Drawn W/L of one switch of sizes.toml: 4 fingers of 4.2 x 0.13 um
.csparam wl_switch = {16.8 / 0.13}

* LO, PD and supply --------------------------------------------------------------------------------
Vlop   lop   0  sin({vdd / 2} {vlo} {flo} 0 0 0)
Vlon   lon   0  sin({vdd / 2} {vlo} {flo} 0 0 180)
Vpd    pd    0  0
Vdd    vdd   0  {vdd}

* RF source ----------------------------------------------------------------------------------------
Vif    emf   mid  sin(0 {emf} {flo + f_if})
Voff   mid   0    sin(0 {emf} {flo + f_off})
Rs     emf   rf   {rs}

* Block --------------------------------------------------------------------------------------------
*      RF  BBP  BBN  LOP  LON  PD  VDD  VSS
Xdut   rf  bbp  bbn  lop  lon  pd  vdd  0    npath_mixer

* Switch threshold ---------------------------------------------------------------------------------
Vth_g  gth  0  0
Vth_d  dth  0  {vds_th}
XMth   dth  gth  0  0  sg13_lv_nmos w=16.8u l=0.13u ng=4

* Measurement --------------------------------------------------------------------------------------
.save v(bbp) v(bbn) v(xdut.g1) v(xdut.g2) i(vdd) v(gth) i(vth_d)
.option method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
let tlo    = 1 / flo
let tstart = nsettle * tlo
let tstop  = (nsettle + nwindow) * tlo
let tgrid  = tlo / 200

* threshold
dc vth_g 0 1.2 1m
let ithr = -ith * wl_switch
meas dc vth_switch_v find v(gth) when i(vth_d) = $&ithr
print vth_switch_v
echo "emf_v $&emf" > conditions.txt
echo "f_if_hz $&f_if" >> conditions.txt
echo "f_off_hz $&f_off" >> conditions.txt
echo "f_lo_hz $&flo" >> conditions.txt

* settling, then the window
tran $&tgrid $&tstop $&tstart $&tmax
meas tran qdd integ i(vdd) from=$&tstart to=$&tstop
let idd_ua = -1e6 * qdd / (tstop - tstart)
print idd_ua
let vbb = v(bbp) - v(bbn)
let g1  = v(xdut.g1)
let g2  = v(xdut.g2)
linearize vbb g1 g2
wrdata tran.txt vbb g1 g2

* cost of the run, for the budget
echo "simulated time (seconds) = $&tstop"
rusage trantime
.endc
.end
