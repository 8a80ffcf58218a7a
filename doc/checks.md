# Layout checks

buswell has three layout checks of its own, which run on the built GDS ahead of sign-off. The ring
check requires every MOS gate to lie inside a closed guard ring of its kind. The centroid check
requires the matched device groups of every switch pair, mirror and capacitor array to share one
centroid. The MIM check requires the drawn MIM rectangles to equal the schematic's cap_cmim
instances in size, exactly. All three are written in KLayout Python (`klayout.db`) and take their
layers and rules from the kit under `$PDK_ROOT`. Each GDS must hold exactly one top cell, which is
read flat on the kit's layers, and every line a check prints names that cell.

## 1. Ring check

An NMOS gate must lie inside a closed ptap ring (a p+ substrate tie), and a PMOS gate inside a
closed ntap ring (an n+ well tie). A gate is a merged piece of GatPoly AND Activ. It is NMOS when
it lies wholly outside both NWell and pSD, and PMOS when it lies wholly inside both. A gate that is
neither has no ring kind and fails.

The two kinds of tie are read from the layers below.

| Tie  | Layers                              |
|------|-------------------------------------|
| ptap | Activ AND pSD NOT NWell             |
| ntap | Activ AND NWell NOT pSD NOT GatPoly |

The contacted band of a ring is its tie AND Metal1 AND the contacts, each grown by half the
larger of Cnt.b and Cnt.b1 plus one grid step. Contacts at their drawn spacing merge into one
band, while the gap of a missing contact stays open. A gate is ringed when it lies in a hole of the
merged band of its kind. A cut ring, a missing contact or a tie bar on one side leaves no hole, and
the gates it should enclose fail.

## 2. Centroid check

Nets are extracted from source/drain (Activ NOT GatPoly) and GatPoly through Cont and the metal
stack up to TopMetal2. A MIM joins TopMetal1 through Vmim. The Metal5 under a MIM is its bottom
plate and is not joined to it. A text on a metal's text layer names the net under its origin. A
net with several texts is named by their sorted, distinct strings joined with `+` (S+X), and a net
without a text keeps the extractor's internal name (`$n`).

The devices are recognised as shown in the following table.

| Kind | Device                   | Terminals                                                                  | Weight    |
|------|--------------------------|----------------------------------------------------------------------------|-----------|
| MOS  | merged GatPoly AND Activ | its gate net and the nets of the one or two source/drain pieces it touches | gate area |
| MIM  | merged MIM               | its own net (top) and the net of the Metal5 under it (bottom)              | MIM area  |

A group contains the devices of one kind with one set of terminal net names, and is named by those
names sorted and joined with commas (COM,G1,OUT1). Nets that bear one name count as one, as the pin
texts of a cell join them. A device whose terminals all bear one name is a shorted dummy and
belongs to no group.

The centroid of a group is the area-weighted mean of its devices' centroids, computed in exact
rational arithmetic from the integer vertex coordinates. The groups of one kind coincide when
their centroids are equal. There is no tolerance, because every layout is drawn on the kit's 5 nm
grid and one device moved by one grid step must fail. Coordinates are printed in um with six
decimals, or with as many more as it takes to print two unequal centroids of the cell differently.

## 3. MIM check

The MIM check compares each cell's layout with its schematic, the file `CELL.spice` in the views
folder (`views/` in the working folder unless `--views DIR` is given), where CELL is the GDS's top
cell. It reads the cap_cmim instances of `.subckt CELL` and the merged shapes of the MIM and Vmim
layers, and applies the following rules.

- Every merged MIM polygon is a rectangle. A MIM of another shape, or one with a hole, fails and is
  not taken as a unit.
- The drawn rectangles, each as (width along x, length along y), equal the schematic's cap_cmim
  instances, each as (w, l), as a multiset. The generator writes w as a unit's x size and l as its
  y size. The sizes are compared exactly, in the GDS's database units and in the exact value of
  the schematic's numbers, so a unit one grid step short fails, and so does a unit drawn turned by
  90 degrees against its w and l.
- Every Vmim lies inside MIM, which means that Vmim NOT MIM is empty. A cut flush with the MIM's
  edge passes, and a cut one grid step past it fails.
- A cell with neither MIM nor cap_cmim passes. A cell with MIM and no cap_cmim, or with cap_cmim
  and no MIM, fails on its sizes.

The check reads a cap_cmim only as an X instance (`XNAME PLUS MINUS cap_cmim w=... l=...`) that
gives w and l and nothing else. A length is a number with one of SPICE's scale factors (t, g, meg,
k, mil, m, u, n, p, f, a, in any case) or with none, which is metres. `+` continuation lines are
joined, and comments (`*` lines, and `$` or `;` after a blank) are dropped. Any line of the
subcircuit that names cap_cmim in another form stops the check, as do a missing w or l, a w or l
that is not such a positive length (`4um` has an unknown suffix), any other parameter (`m=2`), a
file with no `.subckt CELL` or more than one, and an instance of another subcircuit of the same
file.

Which unit of a size is the one too many cannot be told from sizes alone. A size whose drawn and
schematic counts differ therefore gets one line, which gives every drawn unit of that size with
the centre of its bounding box and every cap_cmim of that size by its instance name.

The MIM check does not check the following.
- Nets and terminals. Which bottom net a unit belongs to is left to lvs and to the centroid check.
- Hierarchy in the schematic. The check reads the cell's `.subckt` alone. An instance of another
  subcircuit of the same file stops it, and the kit's other devices are not looked into.
- The kit's rules for MIM and Vmim (MIM.a to MIM.g, the Vmim enclosure MIM.d, the cut size and
  space), the plates under and over a unit, and the grid. These belong to the kit's DRC.
- The capacitance itself. Units are compared by their sizes, not by their value.

The check exists because the extraction does not hold the drawn size. A fault that drew a B0 unit
of cap_array_bank_min 0.365 um narrow on one side, which left its outer Vmim cuts 5 nm past the
MIM, was extracted by Magic as `cap_cmim l=4u w=3.995u`. That is 0.12 % under the schematic's
4 x 4 um, so lvs passed within its 1 %, while the drawn 3.635 x 4 um unit is 9.0 % under it by
the cap_cmim model's area and perimeter terms. The planted fault cap_array_units_shrunk draws that
case on both B0 units, on point-mirrored sides, so that B0's centroid stays put. Magic extracts
both units as w=3.995u, and the kit's DRC, lvs and the centroid check all pass. Only the MIM check
fails.

## 4. Running the checks

`make ring-check`, `make centroid-check` and `make mim-check` read the GDS that `make views`
writes into `build/gds` (`GDS_DIR` selects another folder). `make mim-check` gives every built cell
to the MIM check with the committed schematics of `views/` (`VIEWS_DIR` selects another folder). The
checks can also be started directly.

    python -m buswell.checks.ring GDS [GDS ...]
    python -m buswell.checks.centroid [--expect N] GDS [GDS ...] [--expect N GDS ...]
    python -m buswell.checks.mim [--views DIR] GDS [GDS ...]

An `--expect N` applies to every GDS after it, up to the next `--expect`, and fails a cell with
fewer than N groups. `make centroid-check` gives each cell the count from the catalog. This is two
for a switch pair (its two switches) and for a mirror (A and B), and one for each bottom net (B0,
B1 and so on) of a capacitor array. A cell that has lost a whole group therefore fails even when
the groups left still coincide.

## 5. Output

The verdict lines below are printed on stdout, one file after the other.

| Check    | Line                                                                                                                   | Printed                                                    |
|----------|------------------------------------------------------------------------------------------------------------------------|------------------------------------------------------------|
| ring     | `ring-check: <cell>: <n> gates, each inside a closed ring`                                                             | when every gate is ringed                                  |
| ring     | `ring-check: <cell>: <kind> gate at (<x>, <y>) is not inside a closed <tie> ring`                                      | for each NMOS (ptap) or PMOS (ntap) gate not ringed        |
| ring     | `ring-check: <cell>: mos gate at (<x>, <y>) is neither nmos nor pmos, so no ring kind applies`                         | for each gate of no kind                                   |
| centroid | `centroid-check: <cell>: group <name> (<n> devices) at (<x>, <y>)`                                                     | for each group, MOS before MIM, in name order              |
| centroid | `centroid-check: <cell>: <k> groups coincide at (<x>, <y>)`                                                            | for each kind whose two or more groups coincide            |
| centroid | `centroid-check: <cell>: groups <a> and <b> do not coincide: (<xa>, <ya>) vs (<xb>, <yb>) um`                          | for each group b apart from a, the first group of its kind |
| centroid | `centroid-check: <cell>: no two groups to compare`                                                                     | when no kind has two groups                                |
| centroid | `centroid-check: <cell>: <k> groups found, <N> expected`                                                               | last, when there are fewer groups than `--expect`          |
| mim      | `mim-check: <cell>: <n> MIM rectangles equal the schematic's <n> cap_cmim in w and l, and every Vmim lies inside MIM`  | when a cell with MIM passes                                |
| mim      | `mim-check: <cell>: no MIM and no cap_cmim, nothing to compare`                                                        | when a cell with neither passes                            |
| mim      | `mim-check: <cell>: MIM at (<x>, <y>) is not a rectangle`                                                              | for each merged MIM of another shape                       |
| mim      | `mim-check: <cell>: MIM of w x l = <w> x <l> um: <n> drawn at (<x>, <y>) ..., <m> cap_cmim in the schematic (<names>)` | for each size whose two counts differ                      |
| mim      | `mim-check: <cell>: Vmim at (<x>, <y>) is not inside MIM`                                                              | for each Vmim shape not wholly inside MIM                  |

The ring check orders its failing gates by the centre (x, y) of their bounding boxes and prints
coordinates in um with three decimals. The centroid check prints its pass lines (coincide, no two
groups) only when the cell passes. The MIM check prints its failing lines in the order of the
table, the shapes and the Vmim by the centre (x, y) of their bounding boxes and the sizes by (w,
l). It prints lengths and coordinates in um exactly, with three decimals or as many more as they
need (7.2975). In a size line the drawn units follow in (x, y) order and the cap_cmim in the
schematic's order, and either list is left out when its count is 0.

An error is printed on stderr as `ring-check: error: <message>`, `centroid-check: error:
<message>` or `mim-check: error: <message>`, and the file it concerns gets no verdict line.

## 6. Exit status

All three checks exit with the status given in the following table.

| Status | Meaning                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                           |
|--------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| 0      | Every cell passes.                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                                |
| 1      | A cell fails. A gate is not ringed, the groups of a kind do not coincide, there are fewer groups than `--expect`, a MIM is not a rectangle, the drawn MIM sizes differ from the schematic's cap_cmim, or a Vmim lies outside MIM.                                                                                                                                                                                                                                                                                                                 |
| 2      | The check could not run, and the file concerned has no verdict line. Causes include no argument, a bad option, a missing, garbled or truncated GDS, a GDS without exactly one top cell, a layer that the kit's layer table does not hold, no kit under `$PDK_ROOT`, no `klayout.db`, a gate with no source/drain or more than two, a MIM not wholly over one Metal5 net, a missing schematic or one without exactly one `.subckt` of the cell, a cap_cmim line whose w or l cannot be read or has an unknown unit suffix, and any internal error. |

With several files the worst status is returned (2 over 1 over 0).
