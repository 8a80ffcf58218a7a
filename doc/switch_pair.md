# switch_pair

## 1. Description

The switch pair is the commutating switch of the two-path mixer. It contains two sg13_lv_nmos
switches that share COM, drawn as one finger array inside a ptap guard ring that the same call
draws. Switch A is device M1 (OUT1, G1) and switch B is device M2 (OUT2, G2). The fingers go in
pairs that share a drain, and the pairs are placed in the order A B B A, repeated, so that both
switches have one centroid. Dummy fingers stand at both ends of the array and between any two
pairs of one switch, so every active finger has a gate on both sides at the same pitch. The two
paths are drawn alike: each output has the same number of drain strips of the same size, and
each of its risers crosses the other switch's gate bar and one side of the ring once.

## 2. Placement

For `fingers` = 4 the row reads, finger by finger, D A A B B C B B A A D. D is an end dummy and C
a dummy between two pairs of one switch. Each OUT strip is the drain of the two fingers of its
pair, so OUT1 and OUT2 each have `fingers` / 2 inner drain strips and no strip at the edge of the
array. Every other strip between the end dummies is COM, and the outermost strip at each end
belongs to the end dummy and is tied to B.

Every strip holds two columns of contacts, Via1 and Via2, which halves the contact and via
resistance that each finger sees against a strip of one column. The strip pitch is set by the
contacts or by keeping the Via1 pairs of neighbouring strips more than V1.b1 apart, so that the
kit's deck does not count the Via1 of the whole array as one array. Because a C dummy separates
any two pairs of one switch, each COM strip serves at most one finger of the switch that is on,
and each OUT strip serves the two fingers of its pair. Every finger therefore sees the same strip
resistance, with every strip fully cut.

The end dummies have their gate and their outer strip tied to B, so each is an off device from
COM to B. The left one's gate rises to a GatPoly head beside the A bar and the right one's beside
the B bar, so the pair turned by 180 degrees keeps them. A Metal1 tie joins each head and the
dummy's outer strip to the ring. A C dummy has COM on both sides, and its gate is tied to COM at
both ends through a GatPoly head Cnt.e off the diffusion and a Metal1 strap across the two COM
strips beside it. The gate bars stand far enough off the diffusion to clear these heads.

## 3. Routing

The fingers of switch A run down to a GatPoly bar under a Metal1 bus (G1), and those of switch B
run up to a second bar (G2). Both bars span the active fingers. OUT1 strips rise on Metal2 to a
bus above the ring, and OUT2 strips fall to a bus below it. Over the array a riser is as wide as
the strip pitch allows. Past the COM pads it widens to the pitch of two strips less the
wide-metal space, so that each riser crosses the other gate bar and the ring on a wide strap.
COM strips stack Via1 and Via2 to a Metal3 plate over the active area.

Each pin is labelled at the centre of its bus. The OUT1 risers sit at the outer pairs of each
A B B A group and the OUT2 risers at the inner ones, so along its bus OUT1 has the longer way to
the label. This is the source of most of the extracted Ron mismatch in section 7.

## 4. Parameters

The parameters are the fields of `SwitchPair` and are listed in the table below. Every length must
lie on the kit's 5 nm grid. A value of the wrong type, out of bounds or off the grid raises
`ParamError` before anything is drawn.

| Parameter  | Type | Default | Min  | Max  | Unit | Description                         |
|------------|------|---------|------|------|------|-------------------------------------|
| `fingers`  | int  | 4       | 4    | 16   |      | fingers per switch, a multiple of 4 |
| `finger_w` | real | 5.0     | 0.75 | 10.0 | um   | width of one finger                 |
| `length`   | real | 0.13    | 0.13 | 1.0  | um   | gate length                         |
| `ring_w`   | real | 0.5     | 0.3  | 2.0  | um   | width of the guard ring             |

The width of one switch is `fingers` x `finger_w`, 20 um at the defaults. The largest finger width
and the shortest length are the kit's sg13_lv_nmos limits (nmos_maxW and nmos_minL). The fingers
must be a multiple of 4, because each switch needs an even number of pairs for the A B B A order
to give both switches one centroid. A finger must be wide enough for two contacts and two Via1 in
a column.

The pair always draws its own ring. A block that places the pair inside a ring of its own keeps
both rings.

## 5. Pins

The pins are listed below in the order shared by the `.subckt` line, the LEF macro and the GDS
labels.

| No. | Pin  | Layer  | LEF use | Description                                  |
|-----|------|--------|---------|----------------------------------------------|
| 1   | COM  | Metal3 | SIGNAL  | common node of both switches                 |
| 2   | OUT1 | Metal2 | SIGNAL  | output of switch A, bus above the ring       |
| 3   | OUT2 | Metal2 | SIGNAL  | output of switch B, bus below the ring       |
| 4   | G1   | Metal1 | SIGNAL  | gate of switch A, bar below the array        |
| 5   | G2   | Metal1 | SIGNAL  | gate of switch B, bar above the array        |
| 6   | B    | Metal1 | GROUND  | body and dummies, the bottom side of the ring |

The schematic holds four devices. M1 and M2 have `fingers` fingers each. MD is the two end dummies
as one device of two fingers, with drain COM and gate, source and body B. MC is the dummies between
pairs of one switch, `fingers` / 2 - 1 fingers with drain, gate and source COM.

## 6. Built cells

The library builds and signs off the four cells in the table below. `switch_pair_mixer` is the
block's pair at the size that `designs/npath_mixer/sizes.toml` gives, and the gate load of
`lo_buffer_typ`. Its binding row is the Ron mismatch (at most 1 %) of `ron_pair`, and its Ron is
printed.

| Cell                | `fingers` | `finger_w` | `length` | `ring_w` | Size (um)     |
|---------------------|-----------|------------|----------|----------|---------------|
| `switch_pair_min`   | 4         | 0.75       | 0.13     | 0.3      | 12.26 x 6.46  |
| `switch_pair_typ`   | 4         | 5.0        | 0.13     | 0.5      | 12.60 x 11.22 |
| `switch_pair_max`   | 16        | 10.0       | 1.0      | 2.0      | 76.32 x 19.28 |
| `switch_pair_mixer` | 4         | 4.2        | 0.13     | 0.5      | 12.60 x 10.54 |

## 7. Benches and figures

Three benches measure the pairs after extraction with wire resistance. `ron_pair` measures each
switch's on-resistance from two DC operating points, with COM at 0 V, the gate of the switch under
test at vdd and a test current of +-10 uA into its output. `cap_pair` holds both switches off,
with every pin at 0 V DC, and reads capacitances from an AC run at 433 MHz in which one node is
driven and every other pin is held at AC ground. `ron_wiring_<size>` runs `ron_pair` on the
extracted cell and on the committed schematic, and gives how much the wiring adds to Ron.

The rows of the pair are listed below, where `<size>` is `min`, `typ` or `max`. Every row is
judged at the six corners of the specification, except the sigma rows of section 9.

| Row                                              | Figure                                      | Limit  | Kind    |
|--------------------------------------------------|---------------------------------------------|--------|---------|
| `pair_mismatch_<size>`                           | \|R1 - R2\| / mean                          | <= 1 % | binding |
| `pair_cout_mismatch_<size>`                      | \|C(OUT1) - C(OUT2)\| / mean                | <= 5 % | binding |
| `pair_cgo_mismatch_<size>`                       | \|C(G1,OUT1) - C(G2,OUT2)\| / mean          | <= 5 % | binding |
| `pair_ron1_<size>`, `pair_ron2_<size>`           | Ron of each switch                          | none   | stretch |
| `pair_c_out1_<size>`, `pair_c_out2_<size>`       | C of each output                            | none   | stretch |
| `pair_c_g1_out1_<size>`, `pair_c_g2_out2_<size>` | C of each gate to its output                | none   | stretch |
| `pair_wiring_typ`                                | 100 (R_extracted / R_bare - 1), worse switch | <= 5 % | stretch |
| `pair_wiring_min`, `pair_wiring_max`             | the same                                    | none   | stretch |
| `pair_mismatch_sigma_<size>`                     | sigma of (R1 - R2) / mean, 20 samples at tt | none   | stretch |

The figures in the table below are from the sign-off run `signoff run signoff/primitives.toml` at
commit d2c0cc7, at tt. The worst corner of the Ron and OUT capacitance rows is ff_cold, where Ron
is lowest, and they hold there with a Ron mismatch of 0.10, 0.37 and 0.34 % and an OUT
capacitance mismatch of 0.27, 0.09 and 0.05 % (min, typ, max). The gate-to-output mismatch is at
most 0.06 % at every corner.

| Figure at tt                  | min           | typ           | max           |
|-------------------------------|---------------|---------------|---------------|
| Ron of switch A (ohm)         | 244.87        | 32.215        | 18.853        |
| Ron of switch B (ohm)         | 244.68        | 32.119        | 18.896        |
| Ron of the bare devices (ohm) | 239.06        | 31.069        | 18.356        |
| Ron mismatch (%)              | 0.08          | 0.30          | 0.23          |
| Wiring share of Ron (%)       | 2.43          | 3.69          | 2.94          |
| C(OUT1), C(OUT2) (fF)         | 6.438, 6.421  | 28.75, 28.72  | 214.69, 214.60 |
| OUT capacitance mismatch (%)  | 0.27          | 0.09          | 0.04          |
| C(G1,OUT1), C(G2,OUT2) (fF)   | 1.5757, 1.5766 | 9.8938, 9.8942 | 85.503, 85.504 |
| Gate-to-output mismatch (%)   | 0.06          | 0.004         | 0.001         |
| C(G2,OUT1), C(G1,OUT2) (fF)   | 0.280, 0.307  | 0.289, 0.318  | 2.070, 2.104  |

The wiring share at the typical size is highest at ff_cold, 4.57 %, where the bare devices are
fastest. Note that the extracted wire capacitance is the same at every corner. Only the devices'
capacitance follows the kit's cap corner.

## 8. Crossings

The benches `ron_pair` and `cap_pair` were also run once at four crossings outside the
specification's corners, with `signoff sim` on a scratch configuration of the same cells at commit
d2c0cc7. Every row holds at each of them, as the table below gives. The gate-to-output mismatch
is at most 0.06 % at every crossing.

| Crossing                         | Ron mismatch (%), min / typ / max | OUT C mismatch (%), min / typ / max |
|----------------------------------|-----------------------------------|-------------------------------------|
| ss, 1.08 V, -40 C                | 0.06 / 0.26 / 0.28 | 0.27 / 0.09 / 0.04 |
| ff, 1.08 V, 85 C                 | 0.06 / 0.24 / 0.16 | 0.27 / 0.09 / 0.04 |
| ff, 1.2 V, 27 C, res and cap wcs | 0.08 / 0.30 / 0.23 | 0.27 / 0.09 / 0.05 |
| ss, 1.2 V, 27 C, res and cap bcs | 0.07 / 0.29 / 0.22 | 0.27 / 0.09 / 0.04 |

## 9. Random mismatch

The Ron mismatch of section 7 is systematic. It comes from one netlist with no random variation,
so it holds the layout's asymmetry alone. The stretch rows `pair_mismatch_sigma_<size>` give the
spread that the kit's mismatch models add, as the standard deviation of the signed figure
100 (R1 - R2) / mean over 20 mismatch samples at tt. The signed figure is used because the spread
of \|R1 - R2\| is not the spread of R1 - R2. Each switch is read on its own instance of the pair,
and every finger draws its own values, so the spread is that of the two switches of one pair.

The table below gives the systematic figure and the sigma from the sign-off run
`signoff run signoff/primitives.toml --only spec` at commit 6b682ac (20 samples), and the sigma
from `signoff sim signoff/primitives.toml ron_pair --samples 200` at the same commit. A sigma from
20 samples is itself uncertain by about 16 %.

| Figure at tt                                   | min  | typ  | max   |
|------------------------------------------------|------|------|-------|
| Ron mismatch (R1 - R2) / mean, one netlist (%) | 0.08 | 0.30 | -0.23 |
| Sigma of the same, 20 samples (%)              | 1.24 | 0.85 | 0.084 |
| Sigma of the same, 200 samples (%)             | 1.40 | 0.77 | 0.088 |

At the two smaller sizes the random part dominates. The smallest pair's sigma lies above the 1 %
limit of `pair_mismatch_min`, and with a normal spread about half of the smallest pairs and one
typical pair in four or five would read more than 1 %. The largest pair, with 410 times the gate
area of the smallest, stays within 0.5 % at three sigma.

No hand figure is given for the pair. In the triode region the share of Ron that follows the
threshold depends on the overdrive, which no bench prints.

