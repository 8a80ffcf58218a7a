ron_pair: on-resistance of each switch of switch_pair_min, _typ and _max, and their mismatch
* Definition (architecture, section 4, bench ron): COM held at 0 V, one switch's gate at vdd and
* the other's at 0 V, both OUT nodes near 0 V; R = dV/dI at the switch's OUT for a +-10 uA step.
* mismatch = |R1 - R2| / ((R1 + R2) / 2), in percent. Each pair is instantiated twice, once with
* G1 high (x..1) and once with G2 high (x..2), so that one operating point gives both switches.
.param istep = 10u
Vg on 0 {vdd}
Vcom com 0 0

Xmin1 com o1min1 o2min1 on 0 0 switch_pair_min
Imin1 0 o1min1 dc {istep}
Vmin1 o2min1 0 0
Xmin2 com o1min2 o2min2 0 on 0 switch_pair_min
Imin2 0 o2min2 dc {istep}
Vmin2 o1min2 0 0

Xtyp1 com o1typ1 o2typ1 on 0 0 switch_pair_typ
Ityp1 0 o1typ1 dc {istep}
Vtyp1 o2typ1 0 0
Xtyp2 com o1typ2 o2typ2 0 on 0 switch_pair_typ
Ityp2 0 o2typ2 dc {istep}
Vtyp2 o1typ2 0 0

Xmax1 com o1max1 o2max1 on 0 0 switch_pair_max
Imax1 0 o1max1 dc {istep}
Vmax1 o2max1 0 0
Xmax2 com o1max2 o2max2 0 on 0 switch_pair_max
Imax2 0 o2max2 dc {istep}
Vmax2 o1max2 0 0

.save v(o1min1) v(o2min2) v(o1typ1) v(o2typ2) v(o1max1) v(o2max2)
.control
op
alterparam istep = -10u
reset
op
let ron1_min_ohm = (op1.v(o1min1) - op2.v(o1min1)) / 20u
let ron2_min_ohm = (op1.v(o2min2) - op2.v(o2min2)) / 20u
let ron1_typ_ohm = (op1.v(o1typ1) - op2.v(o1typ1)) / 20u
let ron2_typ_ohm = (op1.v(o2typ2) - op2.v(o2typ2)) / 20u
let ron1_max_ohm = (op1.v(o1max1) - op2.v(o1max1)) / 20u
let ron2_max_ohm = (op1.v(o2max2) - op2.v(o2max2)) / 20u
let mismatch_min_pct = 200 * abs(ron1_min_ohm - ron2_min_ohm) / (ron1_min_ohm + ron2_min_ohm)
let mismatch_typ_pct = 200 * abs(ron1_typ_ohm - ron2_typ_ohm) / (ron1_typ_ohm + ron2_typ_ohm)
let mismatch_max_pct = 200 * abs(ron1_max_ohm - ron2_max_ohm) / (ron1_max_ohm + ron2_max_ohm)
print ron1_min_ohm ron2_min_ohm mismatch_min_pct
print ron1_typ_ohm ron2_typ_ohm mismatch_typ_pct
print ron1_max_ohm ron2_max_ohm mismatch_max_pct
.endc
.end
