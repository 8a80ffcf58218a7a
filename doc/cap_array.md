# cap_array

## 1. Design

cap_array places equal cap_cmim units in common centroid, either as a binary-weighted set or as an
even bank. Every unit shares one top plate (TOP), and each bottom net (B0, B1 ..) gathers units
that are point-symmetric about the centre of the array, so all nets have one centroid. The
function `buswell.primitives.cap_array.cap_array` draws the cell from a `CapArray`.

### 1.1 Units and top plate

Each unit is a MIM with its own Vmim array and a Metal5 bottom plate that encloses it by MIM.c. A
single TopMetal1 sheet covers every unit, the gaps between units and a strip Mn.f wide beyond the
array's edge. Every plate edge therefore sees the same top-plate overlap and the same next Metal5
(a neighbour's plate or the dummy ring) wherever the unit lies. The sheet has a hole over each
grid cell that holds no unit.

The columns line up in every row, and the gaps between columns and between rows are symmetric
about the centre. Each unit side is a whole number of two grid steps (0.01 um), so the centre of
the array, where every net's centroid lies, is a grid point.

### 1.2 Binary mode

Bit k is net Bk and holds 2^k units. Bit 0 is the centre cell of an odd grid, and the other bits
are placed in runs about it. The patterns below list the rows from the top, with D for a dummy
unit.

| bits | units | rows |
|---|---|---|
| 2 | 3 | `101` |
| 3 | 7 | `D22`, `101`, `22D` |
| 4 | 15 | `33331`, `22022`, `13333` |

### 1.3 Bank mode

A bank holds N equal units, N even, in a grid of R rows and C columns, where R is the largest
divisor of N that does not exceed its square root. Counting units from the top left in reading
order, unit i and its point mirror N - 1 - i form net Bk with k the smaller of the two, so a bank
has N/2 nets of two units. Any union of these nets is point-symmetric too. A block can therefore
join them as it needs, for example all to one node or half to each of two nodes, and keep one
centroid.

### 1.4 Shared bottom plates

Neighbouring units of one net sit on one Metal5 plate, as the block's baseband banks need. Units
on separate plates are two MIM.c enclosures and one Mn.f apart (1.8 um), and units on one plate
are MIM.b apart (0.6 um). A gap is narrowed only where every row (or column) shares it, so that
the columns keep one pitch in every row and the centroids stay exact. In a bank the two units of
a net meet only at the centre, so sharing seldom applies there.

### 1.5 Bottom-plate wiring

A bank sits in series with the source and switch resistance of the N-path filter, so the wiring
that joins the plates of one net must add almost nothing. Plates of one net that lie apart are
joined under the array. Each net owns one Metal4 lane across the width of every unit and one
Metal3 lane across its length, so the lanes of all nets fit side by side under any unit. A lane
takes its share of the unit side less the metal space that its own width calls for (Mn.b, Mn.e,
or Mn.f from 10 um up).

Under each of the net's units a Via4 array fills the Metal4 lane over the unit's whole length.
The lane runs to the net's Metal3 spine under the middle row (the upper middle row in an even
grid), where the plates shield the spine from TOP, and a Via3 array fills the crossing. Units of
one net in one column share one lane and need no spine. Every cut keeps Vn.c1 of both metals on
each side, and an array of more than three cuts each way keeps Vn.b1 between cuts.

A lane must hold two cuts side by side (0.70 um), so a unit must be at least 0.94 um wide for
each net. A bank of 16 units therefore needs units of at least 7.52 um a side, and a smaller
unit raises `ParamError`. The lane widths of the signed-off cells follow from these rules and are
listed below.

| cell | nets | unit side (um) | lane width (um) | space (um) |
|---|---|---|---|---|
| cap_array_binary_min | 2 | 4.0 | 1.76 | 0.24 (Mn.e) |
| cap_array_binary_max | 4 | 72.97 | 17.64 | 0.60 (Mn.f) |
| cap_array_bank_min | 2 | 4.0 | 1.76 | 0.24 (Mn.e) |
| cap_array_bank_max | 8 | 72.97 | 8.88 | 0.24 (Mn.e) |
| cap_array_vga | 3 | 16.88 | 5.38 | 0.24 (Mn.e) |

### 1.6 Dummies

A ring of narrow dummy MIM strips surrounds the array, and a full dummy unit fills each grid cell
that no bit uses (the two corners of the 3-bit pattern). Every dummy plate is tied to VSS. The
ring's Metal5 begins Mn.f past the TOP sheet, so an edge unit sees a plate beyond its edge as an
inner unit does. Without the ring an edge unit would lack that plate, and its capacitance would
differ from an inner unit's. The strips are kept narrow so that a large array stays under the
kit's recommended total MIM area (MIM.gR).

## 2. Parameters

The parameters of `CapArray` are listed below. A value out of bounds raises `ParamError` before
anything is drawn.

| parameter | default | lower | upper | unit | description |
|---|---|---|---|---|---|
| mode | binary | | | | `binary` or `bank` |
| unit_w | 16.88 | 4.0 | 72.97 | um | width of a unit's MIM, on two grid steps |
| unit_l | 16.88 | 4.0 | 72.97 | um | length of a unit's MIM, on two grid steps |
| bits | 3 | 2 | 4 | | number of bits in binary mode |
| units | 12 | 4 | 16 | | number of units in bank mode, even |

The default unit is the VGA's 0.43 pF unit (`square_side(0.43e-12)`). The upper bound on a side
keeps a unit within the kit's cmim_maxC of 8 pF and under MIM.g, and 16 of the largest units use
under half of MIM.gR. The lower bound of 4 um (`LEAST_SIDE`) keeps the worst ratio error under
half of the 1 % limit.

Plates are always shared and the dummies always drawn. The fields `shared` and `dummies`, which
once offered separate plates and no dummies, were removed because no cell of the block builds
either mode. Either field, if given, raises `ParamError` naming it.

The capacitance of a unit is area x cmim_caspec plus perimeter x cmim_cpspec, as in the cap_cmim
model (`unit_capacitance`).

## 3. Pins

The pins are listed below in their order in the SPICE subcircuit, the LEF and the GDS labels. TOP
is the first (PLUS) terminal of every cap_cmim.

| pin | layer | description |
|---|---|---|
| TOP | TopMetal1 | common top plate, over the B0 unit nearest the centre |
| B0 .. Bn-1 | Metal5 | bottom plate of each net, at its unit nearest the centre |
| VSS | Metal5 | dummy plates, on the ring's bottom side |

## 4. Testbench

The testbench `benches/cap_array/ratio.sp` drives TOP with an AC source of 1 V at 1 MHz and holds
each bottom net at 0 V through its own source. The capacitance of net k is C_k = Im(I_k) / (2 pi f
V). VSS and the substrate also sit at 0 V, so only the capacitance between TOP and Bk carries I_k.
At 1 MHz the cap_cmim model, a capacitor behind 55 mOhm, gives an omega R C of about 3e-6 for the
largest unit. The extracted wiring adds at most a few ohm to a net (section 6), which keeps omega R
C under 1e-3 for the largest net of two units, so Im(I) / (omega V) is C to within (omega R C)^2.

The figures are listed below, one of each for every cell (`binary_min`, `binary_max`, `bank_min`,
`bank_max` and `vga`).

| figure | unit | binary mode | bank mode | limit |
|---|---|---|---|---|
| ratio_abs_CELL_pct | % | max over k of \|C_k / (2^k C_0) - 1\| x 100 | max over k of \|C_k / mean - 1\| x 100 | under 1 |
| c_unit_CELL_ff | fF | C_0 | mean of C_k (two units) | 421 to 439 for `vga` at tt |
| err_top_CELL_pct | % | (C_top / (2^(n-1) C_0) - 1) x 100, signed | | none |
| err_b0_CELL_pct | % | | (C_0 / mean - 1) x 100, signed | none |

A missing bottom plate makes C_0 or the mean zero, and the division by zero fails the run.

## 5. Random mismatch

The ratio rows of section 4 are systematic. They come from one netlist with no random variation,
so they hold the layout's wiring alone. The stretch rows `cap_ratio_sigma_CELL` give the spread
that the kit's mismatch model adds, as the standard deviation of the signed error over 20
mismatch samples at tt. A binary array is judged by its top bit against its weight
(`err_top_CELL_pct`) and a bank by B0 against the mean (`err_b0_CELL_pct`).

Each unit of the extracted layout is one cap_cmim with a draw of its own. The kit scales a unit of
w by l um by 1 + d / sqrt(w l), where d has a sigma of 1 %, so a unit has a relative sigma s of
1 % / sqrt(w l). The top bit of n bits holds 2^(n-1) units against one, which gives a sigma of
s sqrt(1 + 2^-(n-1)). B0 of a bank of N units holds two units against the mean of N/2 nets, which
gives s sqrt((1 - 2/N) / 2). The function `cap_error_sigma` of `buswell.mismatch` computes both
and reads the 1 % from the kit's model. The extracted wiring adds capacitance that does not vary,
about 3 % of the smallest unit, so the simulated sigma can read slightly below the hand figure.

The table below gives, for each cell, the systematic signed error and the sigma of 20 samples
from the sign-off run `signoff run signoff/primitives.toml` at commit df72dd5, the sigma of 200
samples from `signoff sim signoff/primitives.toml cap_ratio --samples 200` at the same commit, and
the hand figure. A sigma from 20 samples is itself uncertain by about 16 %, and one from 200
samples by about 5 %.

| cell | unit (um) | systematic (%) | sigma, 20 (%) | sigma, 200 (%) | hand (%) |
|---|---|---|---|---|---|
| `binary_min` | 4 x 4 | 0.275 | 0.218 | 0.303 | 0.306 |
| `binary_max` | 72.97 x 72.97 | 0.0040 | 0.0157 | 0.0148 | 0.0145 |
| `bank_min` | 4 x 4 | -0.0095 | 0.105 | 0.119 | 0.125 |
| `bank_max` | 72.97 x 72.97 | 0.0073 | 0.0097 | 0.0084 | 0.0091 |
| `vga` | 16.88 x 16.88 | 0.029 | 0.058 | 0.070 | 0.066 |

Random mismatch exceeds the systematic error in every cell but the smallest binary array. There
the two add to about 1.2 % at three sigma, and one of the 200 samples read 1.09 % against the
1 % limit. The other cells stay under 0.3 % at three sigma.

## 6. Results

The ratio rows hold at all six corners of the specification in `signoff run
signoff/primitives.toml` at commit df72dd5. The worst corner of each cell, read with `signoff sim
signoff/primitives.toml cap_ratio` at the same commit, is listed below. The cap
arrays are extracted with wire resistance (`parasitics = "rc"`), and each bottom net holds a
resistor network in the extracted netlist.

| cell | worst ratio error (%) | corner | C_0 or mean at tt (fF) |
|---|---|---|---|
| `binary_min` | 0.304 | ff_cold | 25.34 |
| `binary_max` | 0.0059 | ff_cold | 8009 |
| `bank_min` | 0.0105 | ff_cold | 50.82 |
| `bank_max` | 0.0081 | ff_cold | 16020 |
| `vga` | 0.032 | ff_cold | 432.7 |

The series resistance of each cell's worst bottom net, from `make series-check` at the kit's
high-end values (103 mohm a square, 20 ohm a cut) at commit df72dd5, is listed below with
Magic's extraction of the same net at tt (`signoff extract` at commit f0defff, the effective
resistance of the extracted network from the pin to the far unit). Magic reads 13 % under the
count at its own typical values (4.51 ohm for B0 of `bank_max`), because the count takes each via
group at its centre.

| cell | worst net | squares | series-check (ohm) | Magic at tt (ohm) |
|---|---|---|---|---|
| `binary_min` | B1 | 7.7 | 4.55 | 2.33 |
| `binary_max` | B1 | 25.4 | 2.66 | 1.90 |
| `bank_min` | B1 | 7.7 | 4.55 | 2.31 |
| `bank_max` | B0 | 50.5 | 5.34 | 3.92 |
| `vga` | B1 | 6.9 | 1.15 | 0.81 |

The bench was also run once at four crossings outside the specification's corners, with `signoff
sim` on a scratch configuration of the same cells at commit df72dd5. Every ratio error stays
under 1 %, as the table below gives.

| crossing | binary_min | binary_max | bank_min | bank_max | vga |
|---|---|---|---|---|---|
| ss, 1.08 V, -40 C | 0.275 | 0.0053 | 0.0095 | 0.0073 | 0.029 |
| ff, 1.08 V, 85 C | 0.275 | 0.0053 | 0.0095 | 0.0073 | 0.029 |
| ff, 1.2 V, 27 C, res and cap wcs | 0.251 | 0.0048 | 0.0087 | 0.0066 | 0.026 |
| ss, 1.2 V, 27 C, res and cap bcs | 0.303 | 0.0059 | 0.0105 | 0.0081 | 0.032 |
