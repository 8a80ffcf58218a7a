idd_inverter: supply current of a kit inverter into a MIM load against C V f
* ==================================================================================================
* idd_inverter.sp
* Inverter supply current against C V f
* ==================================================================================================
* Every current is read in ngspice's sense, as the current into the source's positive node. The
* supply and the AC drive deliver their current out of that node, so both read negative and take a
* minus sign. The load's capacitance is -Im(I) / (2 pi f) of Vcac on a second cap_cmim of the same
* size, and a capacitance read in the wrong sense comes out negative and fails the run.

* Parameters ---------------------------------------------------------------------------------------
* The inverter's own switched charge (drain junctions, Miller overlap, channel charge) grows with
* width. It reads about 3 % of the load at these widths and 10 % at four times them, while at 0.6
* times them the PMOS no longer pulls the output to VDD within half a period at tt.
.param flo      = 433meg
.param tedge    = 20p
.param nsettle  = 4
.param nmeasure = 10
.param wn       = 5u
.param wp       = 10u
.param ngn      = 5
.param ngp      = 10
.param wload    = 20u
.param lload    = 20u
.param tmax     = 5p

.param tlo      = {1 / flo}
.param tstart   = {nsettle * tlo}
.param tstop    = {(nsettle + nmeasure) * tlo}

.csparam vdd    = {vdd}
.csparam flo    = {flo}
.csparam tlo    = {tlo}
.csparam tstart = {tstart}
.csparam tstop  = {tstop}

* Inverter and load --------------------------------------------------------------------------------
Vdd_typ  vdd_typ  0    {vdd}
Vin      in       0    PULSE(0 {vdd} {tlo / 4} {tedge} {tedge} {tlo / 2 - tedge} {tlo})
XMP      out      in   vdd_typ  vdd_typ  sg13_lv_pmos  w={wp} l=0.13u ng={ngp}
XMN      out      in   0        0        sg13_lv_nmos  w={wn} l=0.13u ng={ngn}
XC       out      0    cap_cmim w={wload} l={lload}

* Load capacitance ---------------------------------------------------------------------------------
XCac     cac      0    cap_cmim w={wload} l={lload}
Vcac     cac      0    dc 0 ac 1

* Analysis -----------------------------------------------------------------------------------------
.option method=gear reltol=1e-3
.save i(vdd_typ) i(vcac) v(out)
.tran {tmax} {tstop} 0 {tmax}

.control
run

* supply current over whole LO periods
meas tran qdd_typ integ i(vdd_typ) from={tstart} to={tstop}
let idd_typ_ua = -1e6 * qdd_typ / (tstop - tstart)

* plain mean of the raw samples
let window      = (time ge tstart) and (time le tstop)
let idd_mean_ua = -1e6 * mean(i(vdd_typ) * window) / mean(window)

* output swing at the start of the input edges
meas tran out_high_v find v(out) at={tstop - 3 * tlo / 4}
meas tran out_low_v  find v(out) at={tstop - tlo / 4}

print idd_typ_ua idd_mean_ua out_high_v out_low_v

* load capacitance and C V f
ac lin 1 $&flo $&flo
let c_load_ff  = -1e15 * imag(i(vcac)) / (2 * pi * real(frequency))
let idd_cvf_ua = 1e-9 * c_load_ff * vdd * flo
if c_load_ff < 0
  echo "Error: c_load_ff is negative, so a current is read in the wrong sense"
end

print c_load_ff idd_cvf_ua
.endc

.end
