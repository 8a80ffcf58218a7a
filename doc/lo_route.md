# lo_route

## 1. Description

The LO route is a pair of lanes, LO and LOB, that carry the two phases of the local oscillator
from the block's LO pins to the buffer chains. A commutating pair is only as balanced as its
drive, so both lanes are drawn to one length and one width with the same neighbours, and they
load the oscillator equally. The route is straight, or a hairpin whose two bends turn the same
way. A shield of grounded lines can be drawn on both outer sides and, where the spacing allows,
between the lanes.

## 2. Construction

The lanes run on one metal (Metal2 to Metal4), one lane pitch apart, and each lane is centred on
the grid half a pitch off the route's centre. Every lane and shield line is drawn as one rectangle
for each straight segment. A segment takes half the line width past each inner corner, so the
union of a line is exactly its width times its centreline length between flush ends.

At a bend the outer lane is longer than the inner one by about twice the lane pitch. The hairpin
therefore swaps its lanes halfway along the rung between its bends, where LO climbs to the metal
above for one lane pitch and LOB stays below. The two crossing paths are mirror images about the
rung's centre. LO is inside at the first bend and outside at the second, and LOB the reverse, so
both lanes come out at the drawn length. Each end of the crossover joins its two metals through an
array of vias over a length of lane that holds at least two cuts with the end enclosure of Vn.c1
on every side. The rung is five lane pitches long, which holds the crossover with a lane space on
either side of its jog, and each leg is at least as long as the rung.

The shield adds a line of the lane width at one lane spacing outside each lane. A middle line
between the lanes, 0.29 um wide (a via with its end enclosure), is added where the spacing holds
it with the metal space on both sides. The middle line is cut at the crossover. Near each end of
the route a strap on the metal above crosses the whole route and joins every shield line through
via arrays. Each strap crosses both lanes alike.

## 3. Parameters

The parameters are the fields of `LoRoute` and are listed in the table below. The length, width
and spacing must each be a whole number of two grid steps (0.01 um), because every lane is centred
on the grid. A value of the wrong type, out of bounds or off the grid raises `ParamError` before
anything is drawn.

| Parameter | Type    | Default | Min  | Max   | Unit | Description                                               |
|-----------|---------|---------|------|-------|------|-----------------------------------------------------------|
| `length`  | real    | 100.0   | 10.0 | 400.0 | um   | drawn length of each lane along its centre                |
| `width`   | real    | 0.5     | 0.29 | 2.0   | um   | width of each lane and of the outer shield lines          |
| `metal`   | integer | 3       | 2    | 4     |      | metal of the lanes (Metal2 to Metal4), crossover above    |
| `spacing` | real    | 0.5     | 0.21 | 2.5   | um   | space between neighbouring lanes and shield lines         |
| `bends`   | integer | 0       | 0    | 2     |      | 0 for a straight pair, 2 for a hairpin (even counts only) |
| `shield`  | boolean | False   |      |       |      | grounded lines beside and between the lanes               |

The spacing must also hold Mn.e (0.24 um) beside a lane wider than Mn.e_w (0.39 um). A hairpin
needs a length of at least 16 lane pitches. The narrowest lane holds a crossover via across it
with its end enclosure on both sides (Vn.a + 2 Vn.c1). An odd number of bends would need a
crossover at a bend, which is not drawn.

## 4. Pins

The pins are listed in the table below, in the order of the GDS labels, the `.subckt` line and
the LEF. Each pin has a square of the lane width at both ends of its line in the LEF, and its
label at the start of the route.

| No. | Pin | Layer        | LEF use | Description                                 |
|-----|-----|--------------|---------|---------------------------------------------|
| 1   | LO  | lanes' metal | SIGNAL  | one phase of the LO                         |
| 2   | LOB | lanes' metal | SIGNAL  | the other phase                             |
| 3   | VSS | lanes' metal | GROUND  | the shield, on one outer line (shield only) |

## 5. Built cells

The library builds and signs off the two cells in the table below. The smallest is a short
straight pair and the largest is long enough to reach from the block's LO pins to the buffers.

| Cell           | `length` | `width` | `metal` | `spacing` | `bends` | `shield` | Size            |
|----------------|----------|---------|---------|-----------|---------|----------|-----------------|
| `lo_route_min` | 10 um    | 0.29 um | 2       | 0.21 um   | 0       | no       | 10.0 x 0.79 um  |
| `lo_route_max` | 400 um   | 2.0 um  | 4       | 2.5 um    | 2       | yes      | 194.25 x 38 um  |

## 6. Capacitance bench

The deck `benches/lo_route/lo_cap.sp` is an AC run at 433 MHz on the extracted cells. Each lane
in turn is driven with 1 V while the other lane and the shield are held at AC ground, and a lane's
capacitance is the imaginary part of its own source's current over omega. The binding row of each
cell is the balance |C(LO) - C(LOB)| / mean, at most 5 %.

Magic extracts a route's capacitance at one typical style, and its resistance extraction gives a
cell with no device no resistor. Every corner therefore reads the same figures. The table below
gives them from `signoff run signoff/primitives.toml` at commit 098b94a.

| Figure               | lo_route_min | lo_route_max | Unit  |
|----------------------|--------------|--------------|-------|
| C(LO)                | 2.714        | 39.497       | fF    |
| C(LOB)               | 2.714        | 39.359       | fF    |
| C(LO, LOB)           | 2.277        | 1.320        | fF    |
| balance              | 0.000        | 0.350        | %     |
| C per um of a lane   | 0.271        | 0.099        | fF/um |

On the straight pair the two lanes are mirror images, and most of each lane's capacitance is the
coupling to the other lane at 0.21 um. A hand figure of that pair from the kit's values
(`benches/lo_route/wire_cap.py`) gives 2.738 fF: 0.055 fF of area to the substrate from the
SG13G2 Process Specification (sections 2.16 and 2.17), 0.368 fF of fringe on the outer edge and
the ends, and 2.315 fF of coupling, both from Magic's extraction table. The bench reads 0.9 %
under it, and `tests/test_wire_cap.py` holds the two within 10 %. On the hairpin the shield takes most of the coupling. Its
lanes differ in their drawing only at the crossover, where LO runs one lane pitch and two via
joints on Metal5, so the 0.35 % left is taken to come from there.

The deck was also run once outside CI at the four crossings of the corners (ss at 1.08 V and
-40 C, ff at 1.08 V and 85 C, ff with res and cap wcs, ss with res and cap bcs), on the same
extraction with tests/deckrun.py's header changed to each corner's libraries, and it read the
figures of the table at each. Note that the extraction has no corner of its own, so a metal
capacitance that moves with the process is not seen. The balance is a ratio of two lanes drawn on
the same layers over nearly all their length, so it moves little under such a shift, but the
capacitance per um is a typical value.

## 7. Drawn-length check

`make route-check` reads both lanes of every built route from the GDS and requires one width and
lengths within one grid step (doc/checks.md, section 5). It carries the planted fault
lo_route_crossover_dropped, a hairpin drawn without its crossover. Its LO is 386.5 um and its LOB
404.5 um, yet the balance row reads 3.8 % at tt on that fault's extraction (signoff's pex on the
patched cell, outside CI), under the row's 5 %.

## 8. Parameter sets outside the built cells

Seven more parameter sets were drawn at commit a3ec1db and run through signoff's drc, lvs, pex and
lef on a configuration of their own, outside CI. All four checks passed on all seven. The table
below gives the balance of each, from the extracted capacitors summed on each lane at tt.

| Shape    | `length` | `width` | `metal` | `spacing` | `shield` | Middle line | C(LO) fF | C(LOB) fF | Balance |
|----------|----------|---------|---------|-----------|----------|-------------|----------|-----------|---------|
| hairpin  | 100 um   | 0.29 um | 2       | 0.21 um   | yes      | no          | 46.179   | 46.248    | 0.15 %  |
| hairpin  | 100 um   | 0.29 um | 2       | 0.21 um   | no       | no          | 27.018   | 26.910    | 0.40 %  |
| hairpin  | 100 um   | 0.29 um | 3       | 0.72 um   | yes      | yes         | 27.531   | 27.717    | 0.67 %  |
| hairpin  | 300 um   | 0.4 um  | 3       | 0.24 um   | yes      | no          | 115.044  | 115.094   | 0.04 %  |
| hairpin  | 400 um   | 2.0 um  | 4       | 2.5 um    | no       | no          | 31.345   | 31.216    | 0.41 %  |
| straight | 10 um    | 0.29 um | 2       | 0.21 um   | yes      | no          | 4.743    | 4.743     | 0.00 %  |
| straight | 400 um   | 2.0 um  | 4       | 2.5 um    | yes      | yes         | 38.325   | 38.325    | 0.00 %  |
