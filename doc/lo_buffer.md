# lo_buffer

## 1. Description

The LO buffer drives the two gates of the commutating switch pair from the block's two LO inputs.
Both chains are drawn in one cell, because non-overlap is a property of the pair. Each chain takes
its LO sine (0.5 V amplitude about VDD/2, DC-coupled) into a NAND2 with the inverse of PD, then a
NOR2 with the other chain's gate, then an even number of tapered inverters whose last output is
the switch gate. With the LO running, a gate can therefore rise only after the NOR has seen the
other gate fall, so the two gates never conduct together. With both gates low for a short gap in
every half cycle, the duty of each gate is below 50 %.

When PD falls while both LO inputs stand above the NAND's threshold (an LO stopped high, or resting
at VDD/2 before it starts), both NAND outputs fall together and release both NORs at once. Both
gates then rise together, and both switches conduct until the NOR latch resolves.

PD high holds the NAND's output high whatever the LO does, so the NOR's output and both gates stay
low and no stage toggles. The LO still drives the NAND's gate capacitance, but that charge comes
from the oscillator and not from VDD. The only VDD current in power-down is leakage.

## 2. Chain

Each chain is the seven or nine stages of the table below, PMOS over NMOS, with the given NMOS and
PMOS widths. Every device is `sg13_lv_nmos` or `sg13_lv_pmos` at the kit's shortest gate
(0.13 um). An inverter's PMOS is twice its NMOS, and its fingers are at most 2 um (NMOS) and
4 um (PMOS) wide, in an even count when there is more than one.

| Stage     | Function                          | NMOS (um)        | PMOS (um)        |
|-----------|-----------------------------------|------------------|------------------|
| `pd`      | PD inverter                       | 0.75             | 0.75             |
| `nand_lo` | NAND2 input, gate on LO           | 1.0 (series)     | 1.0              |
| `nand_pd` | NAND2 input, gate on PD's inverse | 1.0 (series)     | 1.0              |
| `nor_in`  | NOR2 input from the NAND          | 1.0              | 3.0 (series)     |
| `nor_fb`  | NOR2 input from the other gate    | 1.0              | 3.0 (series)     |
| `inv1` .. | tapered inverters, last one last  | see section 4    | twice the NMOS   |

The NOR's series PMOS are wide because the NOR's rising edge, after the other gate has fallen,
starts every gate's rise, and the gap that it sets is what the duty loses. Each inverter is
`taper` times wider than the one before it, from the last inverter's `last_w` down, and never
narrower than 0.75 um, the narrowest finger whose strip holds two Via1.

## 3. Construction

All PMOS devices of both chains stand in one row inside one ntap ring, and all NMOS devices in one
row inside one ptap ring below it. Each stage is a column of one PMOS over one NMOS of the same
finger count, so their strips line up. Chain 2 is chain 1 mirrored about the cell's vertical
centre line, and the two last inverters stand side by side at the centre, where the block's switch
pair can sit.

Every device is a finger array with a GatPoly bar on the side that faces the other row, and the
bar's Metal1 carries the gate up to a Via1 beside the array. A Metal2 riser joins the NMOS bar and
the PMOS bar of a column across both rings, so that the gates never cross a ring in poly. Drains
rise on Metal2 from their strips to the channel between the rings, where each net of the chains
runs on a Metal3 track. PMOS and NMOS drains of one column are the same net, so each of their
risers runs straight across the channel. Sources go the other way, to the far side of their own
ring, and land on its Metal1 through a Via1. The two series nodes (the NAND's NMOS and the NOR's
PMOS) run on a Metal3 track between their row and its ring.

The tracks are assigned from the left, lowest free track first, and each net of chain 2 takes the
track of its chain 1 twin. The two feedback nets cross each other's chain, so G1 and G2 lie on two
tracks and are the one part of the wiring that is not mirrored. PD runs on one track across the
whole cell.

## 4. Parameters

The parameters are the fields of `LoBuffer` and are listed in the table below. `last_w` must lie
on the kit's 5 nm grid. A value of the wrong type, out of bounds or off the grid raises
`ParamError` before anything is drawn.

| Parameter | Type | Default | Min | Max  | Unit | Description                                       |
|-----------|------|---------|-----|------|------|---------------------------------------------------|
| `stages`  | int  | 2       | 2   | 4    |      | inverters after the NOR, an even count            |
| `taper`   | real | 3.0     | 2.0 | 3.0  |      | width ratio of each inverter to the one before it |
| `last_w`  | real | 2.4     | 1.5 | 16.0 | um   | NMOS width of the last inverter                   |
| `ring_w`  | real | 0.5     | 0.3 | 2.0  | um   | width of both guard rings                         |

The count is even so that a gate is in phase with its NOR, which is high only while the other gate
is low.

## 5. Pins

The pins are listed below in the order of the GDS labels, the `.subckt` line and the LEF.

| No. | Pin | Layer  | LEF use | Description                                        |
|-----|-----|--------|---------|----------------------------------------------------|
| 1   | LOP | Metal3 | SIGNAL  | LO input of chain 1                                |
| 2   | LON | Metal3 | SIGNAL  | LO input of chain 2                                |
| 3   | PD  | Metal3 | SIGNAL  | power-down, active high, one track across the cell |
| 4   | G1  | Metal3 | SIGNAL  | gate of switch 1, output of chain 1                |
| 5   | G2  | Metal3 | SIGNAL  | gate of switch 2, output of chain 2                |
| 6   | VDD | Metal1 | POWER   | the ntap ring, its side that faces the channel     |
| 7   | VSS | Metal1 | GROUND  | the ptap ring, its bottom side                     |

## 6. Built cells

The library builds and signs off the three cells in the table below. `lo_buffer_typ` is sized for
the block's switch of `designs/npath_mixer/sizes.toml` (4 fingers of 4.2 um), with a last NMOS of
a seventh of the switch's width, so that the last inverter's input (its NMOS and a PMOS twice as
wide) is 3/7 of the switch's gate width. Each cell drives the switches that it is sized for in the bench.

| Cell            | `stages` | `taper` | `last_w` | `ring_w` | Inverters (NMOS um)     | Gate load in the bench          | Size (um)     |
|-----------------|----------|---------|----------|----------|-------------------------|---------------------------------|---------------|
| `lo_buffer_min` | 2        | 2.0     | 1.5      | 0.3      | 0.75, 1.5               | `switch_pair_min`               | 29.68 x 12.58 |
| `lo_buffer_typ` | 2        | 3.0     | 2.4      | 0.5      | 0.8, 2.4                | `switch_pair_mixer`             | 31.04 x 12.92 |
| `lo_buffer_max` | 4        | 3.0     | 16.0     | 2.0      | 0.75, 1.78, 5.34, 16.0  | six `switch_pair_typ` in parallel | 50.82 x 20.72 |

The largest chains drive six 20 um pairs (120 um a gate), where their last stage is sized for
112 um, and not `switch_pair_max`. That pair's gates are 1 um long and hold about 2.4 pF each,
which no LO chain drives at 433 MHz: a schematic probe of `lo_buffer_max` into it read 25 % duty
at ss_hot, and even a last NMOS of 48 um read only 32 %.

## 7. Transient bench

The deck `benches/lo_buffer/lo_tran.sp` runs every cell at 433 MHz on its extracted netlist, with
wire resistance, at each of the six corners of the specification. The LO inputs are two sines of
0.5 V amplitude about VDD/2 in antiphase. Each cell is placed twice on supplies of its own, once
running (PD low) and once powered down (PD high) with the LO still running. Three LO cycles settle
the chains, and the next four are measured. The binding rows of each cell are given below. They
are rows of the specification's primitives limits, and the bench and the stretch rows (skew, edges,
switch threshold and the other cells' running current) are the project's.

| Row              | Figure            | Limit      | Definition                                                             |
|------------------|-------------------|------------|------------------------------------------------------------------------|
| `lo_overlap_*`   | `overlap_*_ps`    | at most 5  | time per LO cycle with both gates above the switch threshold           |
| `lo_duty_*`      | `duty_*_pct`      | at least 30 | share of the cycle with a gate above VDD/2, the lower of the two gates |
| `lo_pd_gate_*`   | `vg_pd_*_v`       | at most 0.1 | highest voltage of either gate in power-down                          |
| `lo_ipd_*`       | `ipd_*_ua`        | at most 0.5 | mean VDD current in power-down over whole LO cycles                   |
| `lo_idd_typ`     | `idd_typ_ua`      | at most 180 | mean VDD current of lo_buffer_typ running, over whole LO cycles       |

The switch threshold is the gate voltage at which switch 1 of the pair that the cell drives draws
100 nA x W/L at 50 mV, found by a DC sweep in the same run. It reads 0.33 to 0.49 V over the
corners. Each supply current is integrated on ngspice's own time points. The duty row only catches
a stuck or starved gate, because the non-overlap gap itself costs duty, and the block's gain and
attenuation rows judge the rest.

The table below gives the binding figures and the gap between one gate's fall and the other's
rise at each corner, from `signoff run signoff/primitives.toml` at commit ea82fa0.

| Cell            | Figure                | tt     | ss_hot | ff_cold | ff_hot | sf     | fs     |
|-----------------|-----------------------|--------|--------|---------|--------|--------|--------|
| `lo_buffer_min` | overlap (ps)          | 0      | 0      | 0       | 0      | 0      | 0      |
|                 | duty (%)              | 43.9   | 40.3   | 46.0    | 45.7   | 44.1   | 43.7   |
|                 | gap G1 to G2 (ps)     | 124.8  | 212.5  | 77.1    | 74.4   | 123.3  | 126.3  |
|                 | ipd (uA)              | 0.016  | 0.016  | 0.014   | 0.071  | 0.015  | 0.016  |
|                 | idd (uA)              | 66.1   | 57.4   | 79.1    | 87.9   | 66.3   | 65.9   |
| `lo_buffer_typ` | overlap (ps)          | 0      | 0      | 0       | 0      | 0      | 0      |
|                 | duty (%)              | 43.1   | 38.9   | 45.4    | 45.1   | 43.3   | 42.8   |
|                 | gap G1 to G2 (ps)     | 138.0  | 234.7  | 85.7    | 81.6   | 136.8  | 139.3  |
|                 | ipd (uA)              | 0.016  | 0.016  | 0.014   | 0.085  | 0.015  | 0.016  |
|                 | idd (uA)              | 93.2   | 80.7   | 110.4   | 119.2  | 93.1   | 93.3   |
| `lo_buffer_max` | overlap (ps)          | 0      | 0      | 0       | 0      | 0      | 0      |
|                 | duty (%)              | 38.7   | 32.2   | 42.4    | 41.9   | 39.0   | 38.4   |
|                 | gap G1 to G2 (ps)     | 239.6  | 391.8  | 155.0   | 156.1  | 236.4  | 243.0  |
|                 | ipd (uA)              | 0.021  | 0.022  | 0.022   | 0.331  | 0.025  | 0.021  |
|                 | idd (uA)              | 442.0  | 384.2  | 509.7   | 522.3  | 439.6  | 444.5  |

The gates of the powered-down chains stand at 6 uV or less at every corner. The slowest edge of
lo_buffer_typ's gates is 106 ps (10 % to 90 %, rise at ss_hot). Note that the edge times are read
on a record of ngspice's points up to 10 ps apart. A run of the same cells at 2 ps steps read
every edge 1.6 to 5.0 ps faster, so the edge times are printed and not bound.

## 8. Hand checks

The supply current is checked twice against C V f. On a kit inverter into a 0.6 pF cap_cmim at
433 MHz, the bench's integral reads within 5 % of the capacitor's C V f at tt and ff_hot
(`tests/test_idd_hand.py`). On the extracted `lo_buffer_typ` into `switch_pair_mixer` at ff_hot,
C V f summed over every extracted net that toggles, with each device's own capacitance from an AC
run of the kit's models along its edge, reads 114.8 uA against 119.2 uA measured
(`tests/test_lo_buffer_cvf.py`, band 0.70 to 1.05). The wiring holds 31.8 uA of it and the devices
83.0 uA, and the two gate nets carry 49 %, so a budget of the gate nets alone says little about
the supply row.

The overlap, duty, skew and edge measurements of `benches/lo_buffer/edges.py` are held to ideal
pulse trains with known overlaps of 3 and 7 ps in both orders of which gate leads, to cases at
4.9 and 5.1 ps and at 29.9 and 30.1 % duty, and to missing, garbled and undecided records
(`tests/test_lo_buffer_edges.py`). The logic of each cell's netlist is read at switch level in
`tests/test_lo_buffer.py`: PD high holds both gates low for every LO level, each gate follows its
own LO, and a gate stays low while the other is high.

## 9. Crossings

The deck was run once outside CI at the two crossings of the corners that bear on a chain with no
kit passive, on the same extraction as the sign-off run, with `tests/deckrun.py`'s header set to
each crossing. Every binding row held on all three cells. The table below gives the figures
nearest their limits.

| Crossing          | Figure                  | lo_buffer_min | lo_buffer_typ | lo_buffer_max |
|-------------------|-------------------------|---------------|---------------|---------------|
| ss, 1.08 V, -40 C | duty (%)                | 40.3          | 38.9          | 32.1          |
|                   | overlap (ps)            | 0             | 0             | 0             |
|                   | idd (uA)                | 56.9          | 80.4          | 385.9         |
| ff, 1.08 V, 85 C  | duty (%)                | 44.0          | 43.2          | 38.8          |
|                   | overlap (ps)            | 0             | 0             | 0             |
|                   | ipd (uA)                | 0.061         | 0.073         | 0.271         |

The crossings of the passive corners (ff with res and cap wcs, ss with bcs) were not run, because
the chains hold no kit resistor or capacitor and their extraction has no corner of its own.

## 10. Planted faults

Two faults are patches on `buswell/primitives/lo_buffer.py`, applied by the sign-off to a copy of
the project. Both are caught in `signoff run signoff/primitives.toml`.

| Fault                      | What the patch does                                    | Caught by                        |
|----------------------------|--------------------------------------------------------|----------------------------------|
| `lo_buffer_gating_removed` | each NOR takes PD in place of the other chain's gate   | row `lo_overlap_typ`             |
| `lo_buffer_pd_ignored`     | each NAND takes LO in place of PD's inverse            | row `lo_pd_gate_typ`             |

In the sign-off run at commit ea82fa0, the first read 22.5 to 203.6 ps of overlap a cycle on
lo_buffer_typ and the second 1.14 to 1.36 V on its powered-down gates, each failing its row at
all six corners.
