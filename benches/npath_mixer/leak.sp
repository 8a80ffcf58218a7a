leak: LO leakage power at f_LO at the RF port of npath_mixer into its 300 ohm source resistor
* ==================================================================================================
* leak.sp
* LO leakage at the RF port, no RF tone
* ==================================================================================================
* PD is low and the LO is two sines of 0.5 V amplitude about vdd/2 in antiphase. RF sees only the
* source resistor to ground and no tone. V(RF) is written on a grid of T_LO / 200 over a window of
* exactly 22 LO cycles (51 ns), and benches/npath_mixer/leak.py fits DC and the LO tone to it.
* lo_leak_dbm is the power of that tone in the source resistor, |V|^2 / (2 rs), in dBm.
*
* Sense, read once here: V(RF) is taken from RF to ground, and the fit gives a magnitude, so the
* figure does not depend on the sign or the phase of the tone.
*
* Without mismatch the block is symmetric and V(RF) holds no steady tone at f_LO. The figure is then
* what remains of the start-up offset of BBP - BBN, which reaches RF as a square wave at f_LO and
* decays by about 10 dB per 0.1 us at tt, or the solver's own floor.
.param flo     = 433meg
.param vlo     = 0.5
.param rs      = 300
* The leakage of a mismatched block settles over about 0.4 us. A 22-cycle window after 0.20 us
* at a 10 ps max step reads up to 3.5 dB off a 2.5 ps run, because the solver's steps fall on the
* LO differently from cycle to cycle, and only a long window averages that out; at 5 ps it reads
* within 0.12 dB of 2.5 ps. 152 cycles (0.35 us) of settling and 22 cycles at 5 ps read within
* 0.2 dB of the earlier 433-cycle window at 10 ps after 0.20 us on two mismatch samples at tt,
* on the schematic and on the study core, and at tt on the study core, in about 0.6 of its CPU
* time. The symmetric schematic's tt figure, the start-up residue, reads 3.8 dB higher (Bench cost
* study, section 3).
.param nsettle = 152
.param nwindow = 22
.param tmax    = 5p
.csparam flo     = {flo}
.csparam rs      = {rs}
.csparam tstop   = {(nsettle + nwindow) / flo}

* LO, PD and supply --------------------------------------------------------------------------------
Vlop   lop   0  sin({vdd / 2} {vlo} {flo} 0 0 0)
Vlon   lon   0  sin({vdd / 2} {vlo} {flo} 0 0 180)
Vpd    pd    0  0
Vdd    vdd   0  {vdd}

* RF termination -----------------------------------------------------------------------------------
Rs     rf    0  {rs}

* Block --------------------------------------------------------------------------------------------
*      RF  BBP  BBN  LOP  LON  PD  VDD  VSS
Xdut   rf  bbp  bbn  lop  lon  pd  vdd  0    npath_mixer

* Measurement --------------------------------------------------------------------------------------
.save v(rf)
.option method=gear reltol=1e-3

* The times are set here and not by $& in the control script, which keeps 6 digits and would cut
* the window short of whole cycles by up to 0.005 cycles.
.tran {1 / flo / 200} {(nsettle + nwindow) / flo} {nsettle / flo} {tmax}

.control
set wr_singlescale
set wr_vecnames
* Twelve digits keep the record's times uniform to far below a step at 1 us.
set numdgt=12
echo "f_lo_hz $&flo" > conditions.txt
echo "rs_ohm $&rs" >> conditions.txt

* settling, then the window
run
let vrf = v(rf)
linearize vrf
wrdata leak.txt vrf

* cost of the run, for the budget
echo "simulated time (seconds) = $&tstop"
rusage trantime
.endc
.end
