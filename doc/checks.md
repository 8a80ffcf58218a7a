# Layout checks

buswell has two layout checks of its own, which run on the built GDS ahead of sign-off. The ring
check requires every MOS gate to lie inside a closed guard ring of its kind. The centroid check
requires the matched device groups of every switch pair, mirror and capacitor array to share one
centroid. Both are written in KLayout Python (`klayout.db`) and take their layers and rules from
the kit under `$PDK_ROOT`. Each GDS must hold exactly one top cell, which is flattened and read on
the kit's layers, and every line a check prints names that cell.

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

## 3. Running the checks

`make ring-check` and `make centroid-check` read the GDS that `make views` writes into
`build/gds` (`GDS_DIR` selects another folder). The checks can also be started directly.

    python -m buswell.checks.ring GDS [GDS ...]
    python -m buswell.checks.centroid [--expect N] GDS [GDS ...] [--expect N GDS ...]

An `--expect N` applies to every GDS after it, up to the next `--expect`, and fails a cell with
fewer than N groups. `make centroid-check` gives each cell the count from the catalog. This is two
for a switch pair (its two switches) and for a mirror (A and B), and one for each bottom net (B0,
B1 and so on) of a capacitor array. A cell that has lost a whole group therefore fails even when
the groups left still coincide.

## 4. Output

The verdict lines below are printed on stdout, one file after the other.

| Check    | Line                                                                                           | Printed                                                    |
|----------|------------------------------------------------------------------------------------------------|------------------------------------------------------------|
| ring     | `ring-check: <cell>: <n> gates, each inside a closed ring`                                     | when every gate is ringed                                  |
| ring     | `ring-check: <cell>: <kind> gate at (<x>, <y>) is not inside a closed <tie> ring`              | for each NMOS (ptap) or PMOS (ntap) gate not ringed        |
| ring     | `ring-check: <cell>: mos gate at (<x>, <y>) is neither nmos nor pmos, so no ring kind applies` | for each gate of no kind                                   |
| centroid | `centroid-check: <cell>: group <name> (<n> devices) at (<x>, <y>)`                             | for each group, MOS before MIM, in name order              |
| centroid | `centroid-check: <cell>: <k> groups coincide at (<x>, <y>)`                                    | for each kind whose two or more groups coincide            |
| centroid | `centroid-check: <cell>: groups <a> and <b> do not coincide: (<xa>, <ya>) vs (<xb>, <yb>) um`  | for each group b apart from a, the first group of its kind |
| centroid | `centroid-check: <cell>: no two groups to compare`                                             | when no kind has two groups                                |
| centroid | `centroid-check: <cell>: <k> groups found, <N> expected`                                       | last, when there are fewer groups than `--expect`          |

The ring check orders its failing gates by the centre (x, y) of their bounding boxes and prints
coordinates in um with three decimals. The centroid check prints its pass lines (coincide, no two
groups) only when the cell passes.

An error is printed on stderr as `ring-check: error: <message>` or `centroid-check: error:
<message>`, and the file it concerns gets no verdict line.

## 5. Exit status

Both checks exit with the status given in the following table.

| Status | Meaning                                                                                                                                                                                                                                                                                                                                                                                          |
|--------|--------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| 0      | Every cell passes.                                                                                                                                                                                                                                                                                                                                                                               |
| 1      | A cell fails. A gate is not ringed, the groups of a kind do not coincide, or there are fewer groups than `--expect`.                                                                                                                                                                                                                                                                             |
| 2      | The check could not run, and the file concerned has no verdict line. Causes include no argument, a bad option, a missing, garbled or truncated GDS, a GDS without exactly one top cell, a layer that the kit's layer table does not hold, no kit under `$PDK_ROOT`, no `klayout.db`, a gate with no source/drain or more than two, a MIM not wholly over one Metal5 net, and any internal error. |

With several files the worst status is returned (2 over 1 over 0).
