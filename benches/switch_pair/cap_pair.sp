cap_pair: output and gate-to-output capacitance of switch_pair_min, _typ and _max, and their mismatch
* ==================================================================================================
* cap_pair.sp
* Output capacitance symmetry of the switch pairs
* ==================================================================================================
* AC at 433 MHz, the LO frequency. Every pin stands at 0 V DC, so both switches are off and the
* junctions are at zero bias. Each pair is placed once for each driven node (OUT1, OUT2, G1, G2),
* which takes AC 1 V while every other pin is held at AC ground by its own 0 V source.
* C = Im(I) / (2 pi f). The driven source delivers its current out of its positive node, so a
* node's total capacitance is -Im(I) of its own source. A held node's source takes the coupled
* current in, so a gate-to-output capacitance is +Im(I) of the output's source. A capacitance
* read in the wrong sense comes out negative and fails the run.

* switch_pair_min ----------------------------------------------------------------------------------
*               COM          OUT1          OUT2          G1          G2          B
Xmin_out1       com_min_out1 out1_min_out1 out2_min_out1 g1_min_out1 g2_min_out1 b_min_out1 switch_pair_min
Vcom_min_out1   com_min_out1  0  0
Vout1_min_out1  out1_min_out1 0  dc 0 ac 1
Vout2_min_out1  out2_min_out1 0  0
Vg1_min_out1    g1_min_out1   0  0
Vg2_min_out1    g2_min_out1   0  0
Vb_min_out1     b_min_out1    0  0

Xmin_out2       com_min_out2 out1_min_out2 out2_min_out2 g1_min_out2 g2_min_out2 b_min_out2 switch_pair_min
Vcom_min_out2   com_min_out2  0  0
Vout1_min_out2  out1_min_out2 0  0
Vout2_min_out2  out2_min_out2 0  dc 0 ac 1
Vg1_min_out2    g1_min_out2   0  0
Vg2_min_out2    g2_min_out2   0  0
Vb_min_out2     b_min_out2    0  0

Xmin_g1         com_min_g1   out1_min_g1   out2_min_g1   g1_min_g1   g2_min_g1   b_min_g1   switch_pair_min
Vcom_min_g1     com_min_g1    0  0
Vout1_min_g1    out1_min_g1   0  0
Vout2_min_g1    out2_min_g1   0  0
Vg1_min_g1      g1_min_g1     0  dc 0 ac 1
Vg2_min_g1      g2_min_g1     0  0
Vb_min_g1       b_min_g1      0  0

Xmin_g2         com_min_g2   out1_min_g2   out2_min_g2   g1_min_g2   g2_min_g2   b_min_g2   switch_pair_min
Vcom_min_g2     com_min_g2    0  0
Vout1_min_g2    out1_min_g2   0  0
Vout2_min_g2    out2_min_g2   0  0
Vg1_min_g2      g1_min_g2     0  0
Vg2_min_g2      g2_min_g2     0  dc 0 ac 1
Vb_min_g2       b_min_g2      0  0

* switch_pair_typ ----------------------------------------------------------------------------------
*               COM          OUT1          OUT2          G1          G2          B
Xtyp_out1       com_typ_out1 out1_typ_out1 out2_typ_out1 g1_typ_out1 g2_typ_out1 b_typ_out1 switch_pair_typ
Vcom_typ_out1   com_typ_out1  0  0
Vout1_typ_out1  out1_typ_out1 0  dc 0 ac 1
Vout2_typ_out1  out2_typ_out1 0  0
Vg1_typ_out1    g1_typ_out1   0  0
Vg2_typ_out1    g2_typ_out1   0  0
Vb_typ_out1     b_typ_out1    0  0

Xtyp_out2       com_typ_out2 out1_typ_out2 out2_typ_out2 g1_typ_out2 g2_typ_out2 b_typ_out2 switch_pair_typ
Vcom_typ_out2   com_typ_out2  0  0
Vout1_typ_out2  out1_typ_out2 0  0
Vout2_typ_out2  out2_typ_out2 0  dc 0 ac 1
Vg1_typ_out2    g1_typ_out2   0  0
Vg2_typ_out2    g2_typ_out2   0  0
Vb_typ_out2     b_typ_out2    0  0

Xtyp_g1         com_typ_g1   out1_typ_g1   out2_typ_g1   g1_typ_g1   g2_typ_g1   b_typ_g1   switch_pair_typ
Vcom_typ_g1     com_typ_g1    0  0
Vout1_typ_g1    out1_typ_g1   0  0
Vout2_typ_g1    out2_typ_g1   0  0
Vg1_typ_g1      g1_typ_g1     0  dc 0 ac 1
Vg2_typ_g1      g2_typ_g1     0  0
Vb_typ_g1       b_typ_g1      0  0

Xtyp_g2         com_typ_g2   out1_typ_g2   out2_typ_g2   g1_typ_g2   g2_typ_g2   b_typ_g2   switch_pair_typ
Vcom_typ_g2     com_typ_g2    0  0
Vout1_typ_g2    out1_typ_g2   0  0
Vout2_typ_g2    out2_typ_g2   0  0
Vg1_typ_g2      g1_typ_g2     0  0
Vg2_typ_g2      g2_typ_g2     0  dc 0 ac 1
Vb_typ_g2       b_typ_g2      0  0

* switch_pair_max ----------------------------------------------------------------------------------
*               COM          OUT1          OUT2          G1          G2          B
Xmax_out1       com_max_out1 out1_max_out1 out2_max_out1 g1_max_out1 g2_max_out1 b_max_out1 switch_pair_max
Vcom_max_out1   com_max_out1  0  0
Vout1_max_out1  out1_max_out1 0  dc 0 ac 1
Vout2_max_out1  out2_max_out1 0  0
Vg1_max_out1    g1_max_out1   0  0
Vg2_max_out1    g2_max_out1   0  0
Vb_max_out1     b_max_out1    0  0

Xmax_out2       com_max_out2 out1_max_out2 out2_max_out2 g1_max_out2 g2_max_out2 b_max_out2 switch_pair_max
Vcom_max_out2   com_max_out2  0  0
Vout1_max_out2  out1_max_out2 0  0
Vout2_max_out2  out2_max_out2 0  dc 0 ac 1
Vg1_max_out2    g1_max_out2   0  0
Vg2_max_out2    g2_max_out2   0  0
Vb_max_out2     b_max_out2    0  0

Xmax_g1         com_max_g1   out1_max_g1   out2_max_g1   g1_max_g1   g2_max_g1   b_max_g1   switch_pair_max
Vcom_max_g1     com_max_g1    0  0
Vout1_max_g1    out1_max_g1   0  0
Vout2_max_g1    out2_max_g1   0  0
Vg1_max_g1      g1_max_g1     0  dc 0 ac 1
Vg2_max_g1      g2_max_g1     0  0
Vb_max_g1       b_max_g1      0  0

Xmax_g2         com_max_g2   out1_max_g2   out2_max_g2   g1_max_g2   g2_max_g2   b_max_g2   switch_pair_max
Vcom_max_g2     com_max_g2    0  0
Vout1_max_g2    out1_max_g2   0  0
Vout2_max_g2    out2_max_g2   0  0
Vg1_max_g2      g1_max_g2     0  0
Vg2_max_g2      g2_max_g2     0  dc 0 ac 1
Vb_max_g2       b_max_g2      0  0

* Measurement --------------------------------------------------------------------------------------
.save i(vout1_min_out1) i(vout2_min_out2) i(vout1_min_g1) i(vout2_min_g1) i(vout1_min_g2) i(vout2_min_g2)
.save i(vout1_typ_out1) i(vout2_typ_out2) i(vout1_typ_g1) i(vout2_typ_g1) i(vout1_typ_g2) i(vout2_typ_g2)
.save i(vout1_max_out1) i(vout2_max_out2) i(vout1_max_g1) i(vout2_max_g1) i(vout1_max_g2) i(vout2_max_g2)
.control
ac lin 1 433meg 433meg
let w = 2 * pi * real(frequency)

* switch_pair_min
let c_out1_min_ff         = -1e15 * imag(i(vout1_min_out1)) / w
let c_out2_min_ff         = -1e15 * imag(i(vout2_min_out2)) / w
let c_g1_out1_min_ff      =  1e15 * imag(i(vout1_min_g1)) / w
let c_g2_out2_min_ff      =  1e15 * imag(i(vout2_min_g2)) / w
let c_g2_out1_min_ff      =  1e15 * imag(i(vout1_min_g2)) / w
let c_g1_out2_min_ff      =  1e15 * imag(i(vout2_min_g1)) / w
let cout_mismatch_min_pct = 200 * abs(c_out1_min_ff - c_out2_min_ff) / (c_out1_min_ff + c_out2_min_ff)
let cgo_mismatch_min_pct  = 200 * abs(c_g1_out1_min_ff - c_g2_out2_min_ff) / (c_g1_out1_min_ff + c_g2_out2_min_ff)

* switch_pair_typ
let c_out1_typ_ff         = -1e15 * imag(i(vout1_typ_out1)) / w
let c_out2_typ_ff         = -1e15 * imag(i(vout2_typ_out2)) / w
let c_g1_out1_typ_ff      =  1e15 * imag(i(vout1_typ_g1)) / w
let c_g2_out2_typ_ff      =  1e15 * imag(i(vout2_typ_g2)) / w
let c_g2_out1_typ_ff      =  1e15 * imag(i(vout1_typ_g2)) / w
let c_g1_out2_typ_ff      =  1e15 * imag(i(vout2_typ_g1)) / w
let cout_mismatch_typ_pct = 200 * abs(c_out1_typ_ff - c_out2_typ_ff) / (c_out1_typ_ff + c_out2_typ_ff)
let cgo_mismatch_typ_pct  = 200 * abs(c_g1_out1_typ_ff - c_g2_out2_typ_ff) / (c_g1_out1_typ_ff + c_g2_out2_typ_ff)

* switch_pair_max
let c_out1_max_ff         = -1e15 * imag(i(vout1_max_out1)) / w
let c_out2_max_ff         = -1e15 * imag(i(vout2_max_out2)) / w
let c_g1_out1_max_ff      =  1e15 * imag(i(vout1_max_g1)) / w
let c_g2_out2_max_ff      =  1e15 * imag(i(vout2_max_g2)) / w
let c_g2_out1_max_ff      =  1e15 * imag(i(vout1_max_g2)) / w
let c_g1_out2_max_ff      =  1e15 * imag(i(vout2_max_g1)) / w
let cout_mismatch_max_pct = 200 * abs(c_out1_max_ff - c_out2_max_ff) / (c_out1_max_ff + c_out2_max_ff)
let cgo_mismatch_max_pct  = 200 * abs(c_g1_out1_max_ff - c_g2_out2_max_ff) / (c_g1_out1_max_ff + c_g2_out2_max_ff)

* sense of every capacitance
* A gate and the other switch's output with no capacitor between them still read a trace of
* either sign through the devices and the wiring's resistance, up to some 1e-5 fF. So only a
* reading below -1 aF fails.
foreach size min typ max
  foreach pair out1 out2 g1_out1 g2_out2 g2_out1 g1_out2
    set figure = c_{$pair}_{$size}_ff
    let value = $figure
    if value < -1e-3
      echo "Error: $figure is negative, so a current is read in the wrong sense"
    end
  end
end

print c_out1_min_ff c_out2_min_ff cout_mismatch_min_pct
print c_g1_out1_min_ff c_g2_out2_min_ff cgo_mismatch_min_pct
print c_g2_out1_min_ff c_g1_out2_min_ff
print c_out1_typ_ff c_out2_typ_ff cout_mismatch_typ_pct
print c_g1_out1_typ_ff c_g2_out2_typ_ff cgo_mismatch_typ_pct
print c_g2_out1_typ_ff c_g1_out2_typ_ff
print c_out1_max_ff c_out2_max_ff cout_mismatch_max_pct
print c_g1_out1_max_ff c_g2_out2_max_ff cgo_mismatch_max_pct
print c_g2_out1_max_ff c_g1_out2_max_ff
.endc
.end
