# Layout checks

buswell has five layout checks of its own, which run on the built GDS ahead of sign-off. The ring
check requires every MOS gate to lie inside a closed guard ring of its kind. The centroid check
requires the matched device groups of every switch pair, mirror and capacitor array to share one
centroid. The MIM check requires the drawn MIM rectangles to equal the schematic's cap_cmim
instances in size, exactly. The series check holds the resistance of the wiring of every
capacitor bottom net under a limit. The route check requires the LO and LOB lanes of every LO
route to be drawn to one width and one length. All five are written in KLayout Python (`klayout.db`) and take
their layers and rules from the kit under `$PDK_ROOT`. Each GDS must hold exactly one top cell,
which is read flat on the kit's layers, and every line a check prints names that cell.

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

## 4. Series check

A capacitor array's bottom plates sit in series with the source and switch resistance of the
N-path filter, so the wiring that joins the plates of one bottom net must add almost nothing. The
series check counts that wiring from the GDS alone, in squares of metal and cuts of via, and
solves it as a resistor network.

A bottom net is the net under a text B0, B1 and so on, on the Metal5 text layer, where the cell
writes its bottom-net pins. Nets are extracted as in the centroid check, through the metal stack
from Metal1 to TopMetal2 and from MIM to TopMetal1 through Vmim, with the Metal5 under a MIM not
joined to it. TOP, VSS and every other text name no bottom net.

### 4.1 Network

The resistor network of a bottom net is built from its shapes as follows.
- Each merged Metal5 polygon of the net is one node, a plate or a group of plates joined by
  Metal5 bridges. It is taken as an equipotential, because a plate's own resistance is under a
  square and is spread over the MIM it feeds.
- Each merged polygon of the net on Metal2, Metal3 or Metal4 must be a rectangle. A T, an L or a
  jog cannot be counted in squares and stops the check.
- A via group is the set of cuts of one via layer (Via2, Via3 or Via4) inside one connected piece
  of the lower metal AND the upper metal. Its resistance is the cut resistance divided by the
  number of cuts. It attaches to both metals at the centre of its cuts' bounding box.
- Between two neighbouring attachments on a rectangle, the resistance is their distance along the
  rectangle's long axis divided by its width, times the layer's sheet resistance. Attachments at
  one position are joined, and metal beyond the last attachment carries no current.

The network is solved by nodal analysis with the plate under the net's text grounded. The
effective resistance to each other plate is the diagonal entry of the inverse of the remaining
conductance matrix, and the net's series resistance is the largest of them. A net on one plate
reads 0 ohm. The squares printed for a net are summed over every segment of every rectangle.

### 4.2 Values and limits

The sheet and cut resistances are read from the resist and contact lines of the high-end variant
(hrhc) in the extract section of the kit's Magic technology file. A kit layer is matched to
its line through the Magic types that the file's GDS output style writes to that layer's GDS
number, which makes Magic's metalN the kit's MetalN and viaN the kit's ViaN. A value that is
missing, given twice with different numbers or not positive stops the check. The values read
today are given in the following table.

| Layer                  | Resistance      |
|------------------------|-----------------|
| Metal2, Metal3, Metal4 | 103 mohm/square |
| Via2, Via3, Via4       | 20 ohm a cut    |

A cell passes when every bottom net meets both limits below. `--max OHM` lowers the resistance
limit and cannot raise it.

| Limit                                  | Value          |
|----------------------------------------|----------------|
| Series resistance of each bottom net   | at most 10 ohm |
| Cuts in each via group of a bottom net | at least 2     |

### 4.3 Layouts that cannot be counted

A bottom net is counted only when all of its current paths are modelled. The check therefore
stops, with no verdict, on any of the following:
- no bottom-net text in the cell, or a bottom-net text with no Metal5 under its origin;
- one name on two nets that are not joined, or a bottom net that also carries another name (B1,
  TOP or VSS);
- a Metal5 plate under a MIM on a net with no text, which is where an open route leaves a plate;
- a bottom net on any layer other than Metal2 to Metal5 and Via2 to Via4;
- Metal5 of a bottom net more than MIM.c plus MIM.b beyond the bounding box of a MIM, which would
  be a Metal5 route taken as an equipotential;
- a route that is not a rectangle, a cut not covered by both of its metals, or a plate that the
  counted layers do not reach.

### 4.4 What is left out

The count is the DC resistance of the drawn routes at the high-end corner. It leaves out the
following:
- the resistance of the plates and of their Metal5 bridges;
- current crowding at a via array, where the outer cuts carry more than the inner ones, and the
  spreading of current between a via group and a wider strap or a corner;
- the typical and low-end corners, which read lower (88 and 73 mohm/square, 9 and 5 ohm a cut);
- the resistance of the TOP plate and its TopMetal1 sheet.

Note that a route is counted from the centre of each via group, so the metal under half of the
group is counted as well. This adds, at each via group, half the group's length along the route
divided by the route's width.

## 5. Route check

The two lanes of an LO route must load the oscillator equally, and at a bend the outer lane is
longer than the inner one by about twice the lane pitch. A hairpin swaps its lanes between its two
bends to even this out. A route that lost its crossover would still pass the capacitance balance
row, because two bends of one sense on a 300 um route differ by 0.5 % at the smallest pitch and 4 %
at 3 um, under the row's 5 %. The route check therefore measures each lane as drawn.

A lane is the net under the text LO or LOB on a metal's text layer. Exactly one of each must lie
on a metal shape. From that shape the net is followed through the cuts of the metal stack, Metal1
to TopMetal2, and the lane is the union of its shapes on every metal, seen from above. The
crossover's piece on the metal above lies in the lane's own track, so the union is one path.

The union must be one polygon without holes, in the shape of a Manhattan path of one width w with
flush ends. The length L and the width follow from its area A and perimeter P, because
A = w L and P = 2 L + 2 w, so L = (P + sqrt(P^2 - 16 A)) / 4, the longer of the two. The values are
exact in the GDS's database units, and a union whose P^2 - 16 A is not the square of a whole number,
or whose L and w do not give back A, is no such path and stops the check. Note that a branch as wide
as the lane reads as more length, as it is in metal.

A route passes when both lanes have one width and their lengths differ by at most one grid step
of the kit (5 nm). The planted fault lo_route_crossover_dropped draws the hairpin of lo_route_max
with each lane kept on its side, so that LO reads 386.500 um and LOB 404.500 um, and the check
fails.

## 6. Running the checks

`make ring-check`, `make centroid-check`, `make mim-check`, `make series-check` and
`make route-check` read the GDS that `make views` writes into `build/gds` (`GDS_DIR` selects
another folder). The ring check and the MIM check read every cell, the centroid check the cells
with groups, the series check every capacitor array (`cap_array_*.gds`) and the route check every
LO route (`lo_route_*.gds`). `make mim-check` compares each cell with the committed schematics of
`views/` (`VIEWS_DIR` selects another folder). All five run ahead of `signoff run` in `make` and
in `make test`. The checks can also be started directly.

    python -m buswell.checks.ring GDS [GDS ...]
    python -m buswell.checks.centroid [--expect N] GDS [GDS ...] [--expect N GDS ...]
    python -m buswell.checks.mim [--views DIR] GDS [GDS ...]
    python -m buswell.checks.series [--max OHM] GDS [GDS ...]
    python -m buswell.checks.route GDS [GDS ...]

An `--expect N` applies to every GDS after it, up to the next `--expect`, and fails a cell with
fewer than N groups. `make centroid-check` gives each cell the count from the catalog. This is two
for a switch pair (its two switches) and for a mirror (A and B), and one for each bottom net (B0,
B1 and so on) of a capacitor array. A cell that has lost a whole group therefore fails even when
the groups left still coincide.

## 7. Output

The verdict lines below are printed on stdout, one file after the other.

| Check    | Line                                                                                                                          | Printed                                                    |
|----------|-------------------------------------------------------------------------------------------------------------------------------|------------------------------------------------------------|
| ring     | `ring-check: <cell>: <n> gates, each inside a closed ring`                                                                    | when every gate is ringed                                  |
| ring     | `ring-check: <cell>: <kind> gate at (<x>, <y>) is not inside a closed <tie> ring`                                             | for each NMOS (ptap) or PMOS (ntap) gate not ringed        |
| ring     | `ring-check: <cell>: mos gate at (<x>, <y>) is neither nmos nor pmos, so no ring kind applies`                                | for each gate of no kind                                   |
| centroid | `centroid-check: <cell>: group <name> (<n> devices) at (<x>, <y>)`                                                            | for each group, MOS before MIM, in name order              |
| centroid | `centroid-check: <cell>: <k> groups coincide at (<x>, <y>)`                                                                   | for each kind whose two or more groups coincide            |
| centroid | `centroid-check: <cell>: groups <a> and <b> do not coincide: (<xa>, <ya>) vs (<xb>, <yb>) um`                                 | for each group b apart from a, the first group of its kind |
| centroid | `centroid-check: <cell>: no two groups to compare`                                                                            | when no kind has two groups                                |
| centroid | `centroid-check: <cell>: <k> groups found, <N> expected`                                                                      | last, when there are fewer groups than `--expect`          |
| mim      | `mim-check: <cell>: <n> MIM rectangles equal the schematic's <n> cap_cmim in w and l, and every Vmim lies inside MIM`         | when a cell with MIM passes                                |
| mim      | `mim-check: <cell>: no MIM and no cap_cmim, nothing to compare`                                                               | when a cell with neither passes                            |
| mim      | `mim-check: <cell>: MIM at (<x>, <y>) is not a rectangle`                                                                     | for each merged MIM of another shape                       |
| mim      | `mim-check: <cell>: MIM of w x l = <w> x <l> um: <n> drawn at (<x>, <y>) ..., <m> cap_cmim in the schematic (<names>)`        | for each size whose two counts differ                      |
| mim      | `mim-check: <cell>: Vmim at (<x>, <y>) is not inside MIM`                                                                     | for each Vmim shape not wholly inside MIM                  |
| series   | `series-check: <cell>: <net> on <p> plates: <r> ohm, <s> squares, <g> via groups, least <c> cuts`                             | for each bottom net, in number order                       |
| series   | `series-check: <cell>: passes, <k> bottom nets, worst <net> at <r> ohm (limit <m> ohm), every via group of 2 or more cuts`    | last, when the cell passes                                 |
| series   | `series-check: <cell>: fails, worst <net> at <r> ohm (limit <m> ohm); over the limit: <nets>; a via group of one cut: <nets>` | last, when the cell fails                                  |
| route    | `route-check: <cell>: LO <a> um and LOB <b> um, <w> um wide, equal within one grid step`                                     | when the cell passes                                       |
| route    | `route-check: <cell>: LO <a> um and LOB <b> um differ by <d> um, more than one grid step of <g> um`                           | when the lengths differ                                    |
| route    | `route-check: <cell>: LO is <wa> um wide and LOB <wb> um`                                                                     | when the widths differ                                     |

The ring check orders its failing gates by the centre (x, y) of their bounding boxes and prints
coordinates in um with three decimals. The centroid check prints its pass lines (coincide, no two
groups) only when the cell passes. The MIM check prints its failing lines in the order of the
table, the shapes and the Vmim by the centre (x, y) of their bounding boxes and the sizes by (w,
l). It prints lengths and coordinates in um exactly, with three decimals or as many more as they
need (7.2975). In a size line the drawn units follow in (x, y) order and the cap_cmim in the
schematic's order, and either list is left out when its count is 0. The series check prints ohms
with three decimals and squares with one. A net on one plate is printed as `on one plate`, and a
net with no via group ends after its ohms. The worst net is the first in number order among nets
equal to a micro-ohm, and each list of the fail line is printed only when it holds a net. The
route check prints lengths and widths in um with three decimals.

An error is printed on stderr as `<check>-check: error: <message>` (`mim-check: error: ...`), and
the file it concerns gets no verdict line.

## 8. Exit status

Every check exits with one of the statuses in the following table. With several files the worst
status is returned (2 over 1 over 0).

| Status | Meaning                                                                                   |
|--------|-------------------------------------------------------------------------------------------|
| 0      | Every cell passes.                                                                        |
| 1      | A cell fails one of the rules of its check.                                               |
| 2      | The check could not run, and the file concerned has no verdict line.                      |

A check could not run on no argument, a bad option, a missing, garbled or truncated GDS, a GDS
without exactly one top cell, a layer that the kit's layer table does not hold, no kit under
`$PDK_ROOT`, no `klayout.db`, or any internal error. The centroid check also stops on a gate with
no source/drain or more than two and on a MIM not wholly over one Metal5 net. The MIM check stops
on a missing schematic or one without exactly one `.subckt` of the cell, and on a cap_cmim line
whose w or l cannot be read or has an unknown unit suffix. The series check stops on a resistance
missing from the kit's Magic technology file and on a layout that it cannot count (section 4.3).
The route check stops on a cell without exactly one LO and one LOB text, on a text that lies on no
metal, and on a lane that is not one path of one width (section 5).
