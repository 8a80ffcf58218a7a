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
jsq of 2 uA a square, which puts both device types in moderate inversion at tt.

The bench prints the figures below for each cell tag `<type>_<pattern>_<min|max>`.

| Figure                | Definition                              | Unit | Limit     |
|-----------------------|-----------------------------------------|------|-----------|
| `ratio_err_<tag>_pct` | 100 (I(DB) / (ratio I(DA)) - 1), signed | %    | none      |
| `ratio_abs_<tag>_pct` | absolute value of `ratio_err_<tag>_pct` | %    | at most 1 |

The limit applies at every corner of the sign-off, on the layout extracted with wire
resistance. The tests also require the bare devices and the extracted layout to agree within
1 % at tt.
