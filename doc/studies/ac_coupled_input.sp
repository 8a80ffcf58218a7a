ac_coupled_input: an AC-coupled, self-biased LO input stage at DC
* ==================================================================================================
* ac_coupled_input.sp
* Self-biased LO input stage against a DC-coupled one
* ==================================================================================================
* Run with ngspice -b in a scratch folder that holds a copy of the kit's .spiceinit, because the
* .lib line below finds the kit's models and their OSDI files only through it.
.lib cornerMOSlv.lib mos_tt
.param vdd = 1.2
.temp 27

.subckt inv in out vdd vss
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends

* Supplies and LO pin levels -----------------------------------------------------------------------
Vdd    vdd       0         {vdd}
Vlo_lo lo_lo     0         0
Vlo_hi lo_hi     0         {vdd}

* AC-coupled stages --------------------------------------------------------------------------------
* Cc and Rfb are ideal, with a 10 us time constant (a 16 kHz corner, far below the 433 MHz LO).
Cc_lo  lo_lo     in_ac_lo  1p
Rfb_lo out_ac_lo in_ac_lo  10Meg
Xac_lo in_ac_lo  out_ac_lo vdd   0 inv
Cc_hi  lo_hi     in_ac_hi  1p
Rfb_hi out_ac_hi in_ac_hi  10Meg
Xac_hi in_ac_hi  out_ac_hi vdd   0 inv

* DC-coupled stages --------------------------------------------------------------------------------
Xdc_lo lo_lo     out_dc_lo vdd   0 inv
Xdc_hi lo_hi     out_dc_hi vdd   0 inv

* Trip point sweep ---------------------------------------------------------------------------------
Vsw    in_sw     0         0
Xsw    in_sw     out_sw    vdd   0 inv

.control
op
echo "ac_lo_in_v = $&v(in_ac_lo)"
echo "ac_lo_out_v = $&v(out_ac_lo)"
echo "ac_hi_in_v = $&v(in_ac_hi)"
echo "ac_hi_out_v = $&v(out_ac_hi)"
echo "dc_lo_out_v = $&v(out_dc_lo)"
echo "dc_hi_out_v = $&v(out_dc_hi)"
dc Vsw 0 1.2 0.1m
meas dc trip_v when v(out_sw)=v(in_sw)
echo "trip_v = $&trip_v"
.endc
.end
