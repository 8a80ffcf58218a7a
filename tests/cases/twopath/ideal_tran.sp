ideal two-path mixer in the tran bench's form: two equal tones, records for its post-processing
* ==================================================================================================
* ideal_tran.sp
* Ideal two-path mixer with the tran bench's outputs
* ==================================================================================================
* Ideal switches with a series resistor and pulse gates replace the block, so the bench's own
* post-processing can be read against the sizing equations. The gates swing from 0 to vdd and
* leave a gap of 2 ps at each transition, and the switches turn on above vdd/2. The deck writes
* what benches/npath_mixer/tran.sp writes: conditions.txt, tran.txt and the vth_switch_v line.

* Parameters ---------------------------------------------------------------------------------------
.param vdd      = 1.2
.param rs       = 300
.param rsw      = 40
.param cg       = 33p
.param cd       = 33p
.param pav_dbm  = -60
.param emf      = {sqrt(8 * rs * 1e-3 * pow(10, pav_dbm / 10))}
.param flo      = 433meg
.param f_if     = 500k
.param f_off    = 10meg
.param nsettle  = 217
.param nwindow  = 195
.param tedge    = 1p
.param gap      = 2p

.param tlo      = {1 / flo}
.param width    = {tlo / 2 - gap - tedge}
.csparam flo     = {flo}
.csparam emf     = {emf}
.csparam f_if    = {f_if}
.csparam f_off   = {f_off}
.csparam nsettle = {nsettle}
.csparam nwindow = {nwindow}
.csparam vth     = {vdd / 2}

* Source -------------------------------------------------------------------------------------------
Vif     emf  mid  sin(0 {emf} {flo + f_if})
Voff    mid  0    sin(0 {emf} {flo + f_off})
Rs      emf  rf   {rs}

* Switches and drive -------------------------------------------------------------------------------
Sp      rf   bbp  g1   0  ideal
Sn      rf   bbn  g2   0  ideal
Vg1     g1   0    PULSE(0 {vdd} {gap}           {tedge} {tedge} {width} {tlo})
Vg2     g2   0    PULSE(0 {vdd} {tlo / 2 + gap} {tedge} {tedge} {width} {tlo})
.model  ideal sw (vt={vdd / 2} vh=0 ron={rsw} roff=1e12)

* Banks --------------------------------------------------------------------------------------------
Cgp     bbp  0    {cg}
Cgn     bbn  0    {cg}
Cd      bbp  bbn  {cd}

* Analysis -----------------------------------------------------------------------------------------
.options method=trap reltol=1e-4
.save v(bbp) v(bbn) v(g1) v(g2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tlo    = 1 / flo
let tstart = nsettle * tlo
let tstop  = (nsettle + nwindow) * tlo
let tgrid  = tlo / 200
let tmax   = tlo / 100
let vth_switch_v = vth
print vth_switch_v
echo "emf_v $&emf" > conditions.txt
echo "f_if_hz $&f_if" >> conditions.txt
echo "f_off_hz $&f_off" >> conditions.txt
echo "f_lo_hz $&flo" >> conditions.txt
tran $&tgrid $&tstop $&tstart $&tmax
let vbb = v(bbp) - v(bbn)
let g1  = v(g1)
let g2  = v(g2)
linearize vbb g1 g2
wrdata tran.txt vbb g1 g2
.endc

.end
