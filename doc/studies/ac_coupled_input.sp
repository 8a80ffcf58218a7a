ac_coupled_input: an AC-coupled, self-biased LO input stage at DC (the second review of the plan, case 2)
* One kit inverter (sg13_lv_nmos w 1 um, sg13_lv_pmos w 2 um, both l 0.13 um, ng 1) whose input
* is AC-coupled from the LO pin through Cc and self-biased by Rfb from its output: the input stage
* that the buswell architecture, section 2, allows on LOP and LON. At DC Cc is open, so the input
* sees only Rfb and settles where vin = vout, the trip point, whatever the LO pin's level.
* A DC-coupled inverter driven from the same pin levels is the contrast. The trip point itself is
* read from a DC sweep of the DC-coupled inverter as the input at which vout = vin.
* Cc and Rfb are ideal elements; 1 pF and 10 Mohm (a time constant of 10 us, far below 433 MHz).
.lib cornerMOSlv.lib mos_tt
.param vdd = 1.2
.temp 27

.subckt inv in out vdd vss
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends

Vdd vdd 0 {vdd}
Vlo_lo lo_lo 0 0
Vlo_hi lo_hi 0 {vdd}

* AC-coupled, self-biased: LO pin at 0 V and at VDD
Cc_lo lo_lo in_ac_lo 1p
Rfb_lo out_ac_lo in_ac_lo 10Meg
Xac_lo in_ac_lo out_ac_lo vdd 0 inv
Cc_hi lo_hi in_ac_hi 1p
Rfb_hi out_ac_hi in_ac_hi 10Meg
Xac_hi in_ac_hi out_ac_hi vdd 0 inv

* DC-coupled: the same pin levels straight into the input
Xdc_lo lo_lo out_dc_lo vdd 0 inv
Xdc_hi lo_hi out_dc_hi vdd 0 inv

* the trip point: a DC-coupled inverter swept across the supply
Vsw in_sw 0 0
Xsw in_sw out_sw vdd 0 inv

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
