ratio: current-ratio error of each mirror cell at equal drain voltages
* ==================================================================================================
* ratio.sp
* Current-ratio error of every mirror cell
* ==================================================================================================
* DB is held at V(DA) by an ideal voltage-controlled source, so that both drains stand at one
* voltage and the error is the layout's (source-wire drops) and not the output conductance's.
* Iref is unit fingers x jsq x W/L. At jsq = 2 uA a square both sg13_lv_nmos and sg13_lv_pmos
* sit in moderate inversion at tt (gm/Id of about 9 to 15 /V over L = 0.13 um to 2 um), where a
* bias or charge-pump mirror on the 1.2 V supply sits. A second operating point with jsq 1 % higher
* gives gm/Id of A as ln(1.01) over the change of V(G), for the hand figure of random mismatch.

* Sizes --------------------------------------------------------------------------------------------
* u, r, w and l must be the sizes of the min and max cells, the bounds of Mirror. They are
* compared by tests/test_mirror.py.
.param jsq      = 2u
.param u_min    = 4    r_min = 1    w_min = 0.75    l_min = 0.13
.param u_max    = 8    r_max = 8    w_max = 10      l_max = 2
.param iref_min = {u_min * jsq * w_min / l_min}
.param iref_max = {u_max * jsq * w_max / l_max}

* ratios for the control script
.csparam r_min = {r_min}
.csparam r_max = {r_max}

* supply
Vdd   vdd   0     {vdd}

* NMOS mirrors -------------------------------------------------------------------------------------
* A is diode-connected through Va, which senses the current into DA. Vb senses the current into DB.
Ina1  0     gna1  dc   {iref_min}
Vana1 gna1  dna1  0
Xna1  dna1  dnb1  gna1 0   0   mirror_n_abba_min
Ena1  ena1  0     dna1 0   1
Vbna1 ena1  dnb1  0

Ina2  0     gna2  dc   {iref_max}
Vana2 gna2  dna2  0
Xna2  dna2  dnb2  gna2 0   0   mirror_n_abba_max
Ena2  ena2  0     dna2 0   1
Vbna2 ena2  dnb2  0

Inc1  0     gnc1  dc   {iref_min}
Vanc1 gnc1  dnc1  0
Xnc1  dnc1  dnbc1 gnc1 0   0   mirror_n_cross_min
Enc1  enc1  0     dnc1 0   1
Vbnc1 enc1  dnbc1 0

Inc2  0     gnc2  dc   {iref_max}
Vanc2 gnc2  dnc2  0
Xnc2  dnc2  dnbc2 gnc2 0   0   mirror_n_cross_max
Enc2  enc2  0     dnc2 0   1
Vbnc2 enc2  dnbc2 0

* PMOS mirrors -------------------------------------------------------------------------------------
* Iref is drawn out of G. Va and Vb sense the currents out of DA and DB.
Ipa1  gpa1  0     dc   {iref_min}
Vapa1 dpa1  gpa1  0
Xpa1  dpa1  dpb1  gpa1 vdd vdd mirror_p_abba_min
Epa1  epa1  0     dpa1 0   1
Vbpa1 dpb1  epa1  0

Ipa2  gpa2  0     dc   {iref_max}
Vapa2 dpa2  gpa2  0
Xpa2  dpa2  dpb2  gpa2 vdd vdd mirror_p_abba_max
Epa2  epa2  0     dpa2 0   1
Vbpa2 dpb2  epa2  0

Ipc1  gpc1  0     dc   {iref_min}
Vapc1 dpc1  gpc1  0
Xpc1  dpc1  dpbc1 gpc1 vdd vdd mirror_p_cross_min
Epc1  epc1  0     dpc1 0   1
Vbpc1 dpbc1 epc1  0

Ipc2  gpc2  0     dc   {iref_max}
Vapc2 dpc2  gpc2  0
Xpc2  dpc2  dpbc2 gpc2 vdd vdd mirror_p_cross_max
Epc2  epc2  0     dpc2 0   1
Vbpc2 dpbc2 epc2  0

* Figures ------------------------------------------------------------------------------------------
.save i(vana1) i(vbna1) i(vana2) i(vbna2) i(vanc1) i(vbnc1) i(vanc2) i(vbnc2)
.save i(vapa1) i(vbpa1) i(vapa2) i(vbpa2) i(vapc1) i(vbpc1) i(vapc2) i(vbpc2)
.save v(gna1) v(gna2) v(gnc1) v(gnc2) v(gpa1) v(gpa2) v(gpc1) v(gpc2)
.control
op
let ratio_err_n_abba_min_pct  = 100 * (i(vbna1) / (r_min * i(vana1)) - 1)
let ratio_err_n_abba_max_pct  = 100 * (i(vbna2) / (r_max * i(vana2)) - 1)
let ratio_err_n_cross_min_pct = 100 * (i(vbnc1) / (r_min * i(vanc1)) - 1)
let ratio_err_n_cross_max_pct = 100 * (i(vbnc2) / (r_max * i(vanc2)) - 1)
let ratio_err_p_abba_min_pct  = 100 * (i(vbpa1) / (r_min * i(vapa1)) - 1)
let ratio_err_p_abba_max_pct  = 100 * (i(vbpa2) / (r_max * i(vapa2)) - 1)
let ratio_err_p_cross_min_pct = 100 * (i(vbpc1) / (r_min * i(vapc1)) - 1)
let ratio_err_p_cross_max_pct = 100 * (i(vbpc2) / (r_max * i(vapc2)) - 1)
let ratio_abs_n_abba_min_pct  = abs(ratio_err_n_abba_min_pct)
let ratio_abs_n_abba_max_pct  = abs(ratio_err_n_abba_max_pct)
let ratio_abs_n_cross_min_pct = abs(ratio_err_n_cross_min_pct)
let ratio_abs_n_cross_max_pct = abs(ratio_err_n_cross_max_pct)
let ratio_abs_p_abba_min_pct  = abs(ratio_err_p_abba_min_pct)
let ratio_abs_p_abba_max_pct  = abs(ratio_err_p_abba_max_pct)
let ratio_abs_p_cross_min_pct = abs(ratio_err_p_cross_min_pct)
let ratio_abs_p_cross_max_pct = abs(ratio_err_p_cross_max_pct)
print ratio_err_n_abba_min_pct  ratio_abs_n_abba_min_pct
print ratio_err_n_abba_max_pct  ratio_abs_n_abba_max_pct
print ratio_err_n_cross_min_pct ratio_abs_n_cross_min_pct
print ratio_err_n_cross_max_pct ratio_abs_n_cross_max_pct
print ratio_err_p_abba_min_pct  ratio_abs_p_abba_min_pct
print ratio_err_p_abba_max_pct  ratio_abs_p_abba_max_pct
print ratio_err_p_cross_min_pct ratio_abs_p_cross_min_pct
print ratio_err_p_cross_max_pct ratio_abs_p_cross_max_pct

* gm/Id of A
alterparam jsq = 2.02u
reset
op
let dln = ln(1.01)
let gm_id_n_abba_min_per_v  = dln / abs(op2.v(gna1) - op1.v(gna1))
let gm_id_n_abba_max_per_v  = dln / abs(op2.v(gna2) - op1.v(gna2))
let gm_id_n_cross_min_per_v = dln / abs(op2.v(gnc1) - op1.v(gnc1))
let gm_id_n_cross_max_per_v = dln / abs(op2.v(gnc2) - op1.v(gnc2))
let gm_id_p_abba_min_per_v  = dln / abs(op2.v(gpa1) - op1.v(gpa1))
let gm_id_p_abba_max_per_v  = dln / abs(op2.v(gpa2) - op1.v(gpa2))
let gm_id_p_cross_min_per_v = dln / abs(op2.v(gpc1) - op1.v(gpc1))
let gm_id_p_cross_max_per_v = dln / abs(op2.v(gpc2) - op1.v(gpc2))
print gm_id_n_abba_min_per_v gm_id_n_abba_max_per_v gm_id_n_cross_min_per_v gm_id_n_cross_max_per_v
print gm_id_p_abba_min_per_v gm_id_p_abba_max_per_v gm_id_p_cross_min_per_v gm_id_p_cross_max_per_v
.endc
.end
