ron_pair: on-resistance of each switch of switch_pair_min, _typ, _max and _mixer, and their mismatch
* ==================================================================================================
* ron_pair.sp
* On-resistance and mismatch of the switch pairs
* ==================================================================================================
* Each pair is placed twice, with G1 high (x..1) and with G2 high (x..2), so that each operating
* point serves both switches. The second operating point reverses the test current with isign, and
* R is the change of V(OUT) over 2 istep. Under mismatch the two switches are read on two
* instances, and every device draws its own values, so the spread is that of one pair.
.param istep = 10u
.param isign = 1
.csparam istep = {istep}

* Sources ------------------------------------------------------------------------------------------
Vg     on      0       {vdd}
Vcom   com     0       0

* Switch pairs -------------------------------------------------------------------------------------
*      COM     OUT1    OUT2    G1   G2   B
Xmin1  com     o1min1  o2min1  on   0    0    switch_pair_min
Imin1  0       o1min1  dc {isign * istep}
Vmin1  o2min1  0       0
Xmin2  com     o1min2  o2min2  0    on   0    switch_pair_min
Imin2  0       o2min2  dc {isign * istep}
Vmin2  o1min2  0       0

Xtyp1  com     o1typ1  o2typ1  on   0    0    switch_pair_typ
Ityp1  0       o1typ1  dc {isign * istep}
Vtyp1  o2typ1  0       0
Xtyp2  com     o1typ2  o2typ2  0    on   0    switch_pair_typ
Ityp2  0       o2typ2  dc {isign * istep}
Vtyp2  o1typ2  0       0

Xmax1  com     o1max1  o2max1  on   0    0    switch_pair_max
Imax1  0       o1max1  dc {isign * istep}
Vmax1  o2max1  0       0
Xmax2  com     o1max2  o2max2  0    on   0    switch_pair_max
Imax2  0       o2max2  dc {isign * istep}
Vmax2  o1max2  0       0

Xmix1  com     o1mix1  o2mix1  on   0    0    switch_pair_mixer
Imix1  0       o1mix1  dc {isign * istep}
Vmix1  o2mix1  0       0
Xmix2  com     o1mix2  o2mix2  0    on   0    switch_pair_mixer
Imix2  0       o2mix2  dc {isign * istep}
Vmix2  o1mix2  0       0

* Measurement --------------------------------------------------------------------------------------
.save v(o1min1) v(o2min2) v(o1typ1) v(o2typ2) v(o1max1) v(o2max2) v(o1mix1) v(o2mix2)
.control
let di = 2 * istep
op
alterparam isign = -1
reset
op
let ron1_min_ohm     = (op1.v(o1min1) - op2.v(o1min1)) / di
let ron2_min_ohm     = (op1.v(o2min2) - op2.v(o2min2)) / di
let ron1_typ_ohm     = (op1.v(o1typ1) - op2.v(o1typ1)) / di
let ron2_typ_ohm     = (op1.v(o2typ2) - op2.v(o2typ2)) / di
let ron1_max_ohm     = (op1.v(o1max1) - op2.v(o1max1)) / di
let ron2_max_ohm     = (op1.v(o2max2) - op2.v(o2max2)) / di
let ron1_mixer_ohm   = (op1.v(o1mix1) - op2.v(o1mix1)) / di
let ron2_mixer_ohm   = (op1.v(o2mix2) - op2.v(o2mix2)) / di
let mismatch_min_pct = 200 * abs(ron1_min_ohm - ron2_min_ohm) / (ron1_min_ohm + ron2_min_ohm)
let mismatch_typ_pct = 200 * abs(ron1_typ_ohm - ron2_typ_ohm) / (ron1_typ_ohm + ron2_typ_ohm)
let mismatch_max_pct = 200 * abs(ron1_max_ohm - ron2_max_ohm) / (ron1_max_ohm + ron2_max_ohm)
let mismatch_mixer_pct = 200 * abs(ron1_mixer_ohm - ron2_mixer_ohm) / (ron1_mixer_ohm + ron2_mixer_ohm)
let mismatch_signed_min_pct = 200 * (ron1_min_ohm - ron2_min_ohm) / (ron1_min_ohm + ron2_min_ohm)
let mismatch_signed_typ_pct = 200 * (ron1_typ_ohm - ron2_typ_ohm) / (ron1_typ_ohm + ron2_typ_ohm)
let mismatch_signed_max_pct = 200 * (ron1_max_ohm - ron2_max_ohm) / (ron1_max_ohm + ron2_max_ohm)
print ron1_min_ohm ron2_min_ohm mismatch_min_pct mismatch_signed_min_pct
print ron1_typ_ohm ron2_typ_ohm mismatch_typ_pct mismatch_signed_typ_pct
print ron1_max_ohm ron2_max_ohm mismatch_max_pct mismatch_signed_max_pct
print ron1_mixer_ohm ron2_mixer_ohm mismatch_mixer_pct
.endc
.end
