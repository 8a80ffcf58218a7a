# Mirror

## 1. Description

The mirror primitive (`buswell.primitives.mirror`) is a current mirror of two sg13_lv_nmos or two
sg13_lv_pmos devices placed in common centroid inside a guard ring. Device A (drain DA) has
`unit_fingers` fingers and device B (drain DB) has `ratio` times as many. Both devices share the
gate G and the source S. Their body B is the guard ring, which is a ptap ring around NMOS and an
ntap ring with its NWell around PMOS. A is diode-connected outside the cell.

The catalog builds each type and pattern at the lower and upper bounds of every parameter, as
`mirror_<type>_<pattern>_<min|max>` (for example `mirror_n_abba_min`).

## 2. Rows and dummies

A row is one finger array whose strips run S, S, D, S, D, S and so on to S, S. Each drain strip
serves the two fingers beside it, which belong to one device and form a unit. The strips between
units are source strips.

The outermost finger at each end of a row is a dummy between two S strips, so every active finger
has a finger on both sides. The dummy's gate, drain and source are all S, and it draws no
current. The S strip next to a dummy serves only one active finger. It carries every other
contact, Via1 and Via2 of an inner S strip, which gives each active finger the same cut
resistance.

## 3. Placement

The centroid of a device is the mean of its gate areas, which are all equal. The units of A and
B are spread evenly over half of an abba row, or over the lower row of cross, each at the middle
of its share of the span. A and B then sample a gradient, and the drop along the source plate,
alike beyond the first moment.

In the abba pattern one row holds every unit. Its second half is the first half reversed (A B B A
for equal devices), with an odd unit of A or of B at the centre. Because the row reads the same
from both ends, the centroids of A and B both lie on its centre line. A row in which A and B both
have an odd number of units has no such sequence.

In the cross pattern two rows are drawn. The upper row is the lower one turned by 180 degrees
about the centre of the pair (A B over B A for equal devices). Every unit then has an image
through that centre, so both centroids lie on it. Half of A's units go in each row.

The centroid check (`make centroid-check`) requires the gate-area centroids of A and B to
coincide exactly on the kit's grid.

## 4. Routing

The active fingers of a row run down to a GatPoly bar with a Metal1 bus, which is the G pin. DA
strips rise on Metal2 to the DA bus above the row and DB strips fall to the DB bus below it.
Every S strip stacks Via1 and Via2 up to one Metal3 plate over the rows. The plate is labelled
at its centre, which is the common centroid of the devices in x, so A and B see the same source
plate on both sides. It also covers the buses unless that would make it wide enough to need
slits (Slt.c).

In the cross pattern the upper row is turned, so its gate bar and DB bus lie above it, and the
two rows share the DA bus between them. Metal1 risers at both sides join the two gate bars, and
Metal3 risers at both sides join the two DB buses.

## 5. Parameters

The parameters below are fields of the `Mirror` dataclass. A value out of bounds, or a length
that is not a whole number of 0.005 um grid steps, raises `ParamError` before anything is drawn.

| Parameter      | Default | Min  | Max  | Unit | Description                          |
|----------------|---------|------|------|------|--------------------------------------|
| `type`         | n       |      |      |      | n (sg13_lv_nmos) or p (sg13_lv_pmos) |
| `unit_fingers` | 4       | 4    | 8    |      | fingers of A, even                   |
| `ratio`        | 1       | 1    | 8    |      | fingers of B per finger of A         |
| `finger_w`     | 2.0     | 0.75 | 10.0 | um   | width of one finger                  |
| `length`       | 0.5     | 0.13 | 2.0  | um   | gate length                          |
| `pattern`      | abba    |      |      |      | abba (one row) or cross (two rows)   |
| `ring_w`       | 0.5     | 0.3  | 2.0  | um   | width of the guard ring              |

Pattern cross needs a `unit_fingers` that is a multiple of 4. Pattern abba needs a multiple of 4
or an even `ratio`.

## 6. Pins

The pins are listed in the order of the `.subckt` line, the LEF and the GDS labels.

| Pin | Layer  | LEF use               | Function                      |
|-----|--------|-----------------------|-------------------------------|
| DA  | Metal2 | SIGNAL                | drain of A, the input branch  |
| DB  | Metal2 | SIGNAL                | drain of B, the output branch |
| G   | Metal1 | SIGNAL                | common gate                   |
| S   | Metal3 | SIGNAL                | common source plate           |
| B   | Metal1 | GROUND (n), POWER (p) | guard ring and body           |

The schematic holds MA and MB, and the dummies as one device MD whose drain, gate and source
are all S.

## 7. Ratio bench

The testbench `benches/mirror/ratio.sp` measures every catalog cell at one operating point. A
reference current Iref feeds A, which is diode-connected through a 0 V source. An ideal
voltage-controlled source holds DB at V(DA), so that both drains stand at one voltage and the
error comes from the layout (source-wire drops) and not from the output conductance. S is at 0 V
for NMOS and at vdd for PMOS, and B is on S. Iref is `unit_fingers` x jsq x W/L with a density
jsq of 2 uA a square, which puts both device types in moderate inversion at tt. A second
operating point with jsq 1 % higher gives gm/Id of A for the hand figure of section 8.

The bench prints the figures below for each cell tag `<type>_<pattern>_<min|max>`.

| Figure                | Definition                                                     | Unit | Limit     |
|-----------------------|----------------------------------------------------------------|------|-----------|
| `ratio_err_<tag>_pct` | 100 (I(DB) / (ratio I(DA)) - 1), signed                        | %    | none      |
| `ratio_abs_<tag>_pct` | absolute value of `ratio_err_<tag>_pct`                        | %    | at most 1 |
| `gm_id_<tag>_per_v`   | gm/Id of A, ln(1.01) over the change of V(G) for 1 % more Iref | 1/V  | none      |

The limit applies at every corner of the sign-off, on the layout extracted with wire
resistance. The tests also require the bare devices and the extracted layout to agree within
1 % at tt.

## 8. Random mismatch

The ratio row of section 7 is systematic. It comes from one netlist with no random variation, so
it holds the layout's source-wire drops alone. The stretch rows `mirror_ratio_sigma_<tag>` give
the spread that the kit's mismatch models add, as the standard deviation of the signed
`ratio_err_<tag>_pct` over 20 mismatch samples at tt. Every finger of the extracted layout is a
device instance with draws of its own.

The hand figure takes the kit's spreads for one instance, A_vt of 3.9 mV um (sg13_lv_nmos) or
2.2 mV um (sg13_lv_pmos) for the threshold and 0.5 or 0.33 % um for the mobility, both over
sqrt(W L), and 4 nm of width and 2 nm of length whatever the size. With A of u fingers and B of
r u fingers, each W_f by L, the sigma of the ratio error is

    sqrt(1/u + 1/(r u)) x sqrt((gm/Id x A_vt)^2 / (W_f L) + A_u^2 / (W_f L) + (dW / W_f)^2 + (dL / L)^2)

where gm/Id is the bench's `gm_id_<tag>_per_v` at tt and the current is taken as proportional to
the mobility, W and 1 / L. The threshold term alone is Pelgrom's figure. The function
`mirror_ratio_sigma` of `buswell.mismatch` computes both from the kit's model files.

The table below gives, for each cell, the systematic error and gm/Id from the sign-off run
`signoff run signoff/primitives.toml --only spec` at commit 6b682ac, the sigma of its 20 samples,
the sigma of 200 samples from `signoff sim signoff/primitives.toml mirror_ratio --samples 200` at
the same commit, and the hand figures. A sigma from 20 samples is itself uncertain by about 16 %,
and one from 200 samples by about 5 %.

| Cell tag      | Systematic (%) | gm/Id (1/V) | Sigma, 20 (%) | Sigma, 200 (%) | Pelgrom (%) | Hand, all terms (%) |
|---------------|----------------|-------------|---------------|----------------|-------------|---------------------|
| `n_abba_min`  | -0.041         | 11.46       | 7.23          | 9.30           | 10.12       | 10.25               |
| `n_cross_min` | -0.002         | 11.46       | 10.35         | 10.68          | 10.12       | 10.25               |
| `n_abba_max`  | -0.030         | 15.14       | 0.537         | 0.497          | 0.495       | 0.499               |
| `n_cross_max` | -0.059         | 15.15       | 0.423         | 0.463          | 0.496       | 0.499               |
| `p_abba_min`  | -0.033         | 9.02        | 3.55          | 4.20           | 4.49        | 4.70                |
| `p_cross_min` | -0.002         | 9.02        | 4.31          | 4.32           | 4.49        | 4.70                |
| `p_abba_max`  | -0.0006        | 8.42        | 0.126         | 0.153          | 0.155       | 0.163               |
| `p_cross_max` | -0.003         | 8.43        | 0.161         | 0.152          | 0.155       | 0.163               |

The smallest mirrors spread by 4 to 11 % against a systematic error under 0.05 %, so their ratio
is set by random mismatch and not by the layout. The smallest n mirror is the worst, because its
threshold spread of 6.2 mV a device meets a gm/Id of 11.5 /V. The largest mirrors stay near
0.5 % (NMOS) and 0.16 % (PMOS).

