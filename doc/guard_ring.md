# guard_ring

## 1. Description

The guard ring is a closed ring of diffusion, implant, contacts and Metal1 around a rectangular
box. A ptap ring is p+ Activ in pSD outside NWell and ties the p-substrate around NMOS devices. An
ntap ring is n+ Activ without pSD in an NWell that also fills the box, and ties the well around
PMOS devices. The switch pair and the mirror draw the same ring around their own devices.

## 2. Construction

The contacts sit on one lattice that starts at the outer corner of the ring. Its pitch is
Cnt.a + Cnt.b, or Cnt.a + Cnt.b1 when the ring is wide enough for more than Cnt.b1_nr rows, because
the wider spacing then applies to the square contact arrays at the corners. The box is grown by up to one pitch to fit the
lattice, so the contact rows run unbroken round every corner. The Metal1 of the bottom side is the
pin.

## 3. Parameters

The parameters are the fields of `GuardRing` and are listed in the table below. Every length must
lie on the kit's 5 nm grid. A value of the wrong type, out of bounds or off the grid raises
`ParamError` before anything is drawn.

| Parameter | Type | Default | Min | Max  | Unit | Description                       |
|-----------|------|---------|-----|------|------|-----------------------------------|
| `kind`    | text | ptap    |     |      |      | `ptap` or `ntap`                  |
| `inner_w` | real | 5.0     | 1.0 | 39.5 | um   | width of the box inside the ring  |
| `inner_h` | real | 5.0     | 1.0 | 39.5 | um   | height of the box inside the ring |
| `width`   | real | 0.5     | 0.3 | 2.0  | um   | width of the ring                 |

The largest box, once grown to the lattice, stays under twice LU.a and LU.b across, so every point
inside lies within the latch-up distance of the ring. The narrowest ring holds one contact with its
Activ enclosure (Cnt.a + 2 Cnt.c).

## 4. Pins

The cell has the single pin in the table below.

| No. | Pin | Layer  | LEF use                       | Description                  |
|-----|-----|--------|-------------------------------|------------------------------|
| 1   | B   | Metal1 | GROUND (ptap) or POWER (ntap) | the ring, on its bottom side |

## 5. Built cells

The library builds and signs off the four cells in the table below.

| Cell                  | `kind` | `inner_w` x `inner_h` | `width` |
|-----------------------|--------|-----------------------|---------|
| `guard_ring_ptap_min` | ptap   | 1.0 x 1.0 um          | 0.3 um  |
| `guard_ring_ptap_max` | ptap   | 39.5 x 39.5 um        | 2.0 um  |
| `guard_ring_ntap_min` | ntap   | 1.0 x 1.0 um          | 0.3 um  |
| `guard_ring_ntap_max` | ntap   | 39.5 x 39.5 um        | 2.0 um  |

## 6. Reach bench

The script `benches/guard_ring/reach.py` measures how far the inside of a ring lies from its tie,
against the latch-up rule of the kit. Every N+ Activ in PWell must lie within LU.b of a pSD-PWell
tie, and every P+ Activ in NWell within LU.a of an NWell tie. The tie is Activ in pSD outside NWell
for ptap, and Activ in NWell outside pSD for ntap. The reach is the largest distance by which a
hole of the merged tie can be shrunk before nothing is left, taken over every hole. The GDS must
hold exactly one top cell.

    python3 benches/guard_ring/reach.py GDS ptap|ntap

The script prints the two figures in the table below as `name = value`, with three decimals.

| Figure         | Unit | Definition                                               | Limit |
|----------------|------|----------------------------------------------------------|-------|
| `reach_um`     | um   | largest distance from a point inside the ring to its tie | none  |
| `lu_margin_um` | um   | LU.b (ptap) or LU.a (ntap) minus `reach_um`              | >= 0  |

The exit status is given in the table below. An error is written to stderr, prefixed with
`reach:`, and no figure is printed.

| Status | Meaning                                                                                            |
|--------|----------------------------------------------------------------------------------------------------|
| 0      | both figures printed                                                                               |
| 1      | wrong arguments, a kit or GDS that cannot be read, not one top cell, or no closed ring of the kind |

Sign-off refuses a command bench that does not read the extracted netlist, and the netlist of a
ring holds no device. The `ring_lu_margin_*` rows are therefore listed in `signoff/pending`, and
`tests/test_guard_ring_reach.py` runs the script on every built ring and requires
`lu_margin_um` >= 0.
