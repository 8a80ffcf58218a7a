# buswell

## 1. Design

buswell is a Python library of gdstk layout primitives for IHP SG13G2 1.2 V CMOS, and the blocks
built from them. Each primitive is a function of typed, bounded parameters that returns one cell
with three views built from one pin tuple: the GDS (labels on metal, in the top cell), a SPICE
`.subckt` and a LEF macro. Layer numbers and rule values are read from the kit under `$PDK_ROOT`
at run time, and no rule value is typed into the code.

The first block is `npath_mixer`, a 433 MHz two-path passive mixer front end (LO buffers, cap_cmim
baseband capacitors, power-down) for a duty-cycled wake-up receiver. The next release adds a
charge pump, a 4-bit varactor DAC, a binary-capacitor VGA and a frequency-tracking loop. The
block's schematic and its ron and tran benches are built (doc/npath_mixer_tran.md), and its
layout, its other benches and the next release stand as rows of `signoff/pending`.

## 2. Primitives

Each primitive is signed off at its smallest and largest parameters, with a LEF and a testbench
of its own. The primitives built so far are listed below, with their pins in order.

| primitive | pins | cells signed off | datasheet |
|---|---|---|---|
| `switch_pair` | COM OUT1 OUT2 G1 G2 B | min, typ (20 um a switch), max, mixer (the block's, from sizes.toml) | doc/switch_pair.md |
| `guard_ring` | B | ptap and ntap, min and max | doc/guard_ring.md |
| `mirror` | DA DB G S B | n and p, abba and cross, min and max | doc/mirror.md |
| `cap_array` | TOP B0 .. Bn-1 VSS | binary and bank, min and max, the VGA's 0.43 pF set | doc/cap_array.md |
| `lo_route` | LO LOB (VSS with the shield) | min (straight, unshielded) and max (shielded hairpin) | doc/lo_route.md |
| `lo_buffer` | LOP LON PD G1 G2 VDD VSS | min, typ (for the block's switch, from sizes.toml), max | doc/lo_buffer.md |

## 3. Commands

The two commands below are all that a fresh clone needs. Both create the virtual environment
`.venv` and install the package into it when it is missing (the target `venv`).

| command | what it runs |
|---|---|
| `make` | the main job: every view, the ring, centroid, MIM, series and route checks, and `signoff run` on every configuration |
| `make test` | the tests: the same stages with pytest, each stage's minutes, the block's budget and model comparison, and `signoff/pending` |

A new user sees `SIGNOFF OPEN` as the last line of both sign-off runs. OPEN means that every
failure is listed in `signoff/pending`, one row each with its reason. The primitives stay open on
two rows whose reason starts with 'tool:', because signoff refuses a bench for a guard ring, whose
extracted netlist holds no device. They also stay open on two planted faults of the switch pair
that their rows do not catch, which are listed as misses with the figures that they read. Two
more 'tool:' rows record that lvs and the kit's DRC pass a MIM drawn smaller than its cap_cmim,
which `make mim-check` catches instead. The block stays open on every row of its specification,
because it has no layout yet. Signoff holds its schematic to each row that has a bench, and those
items pass. CI (`.ci/run`) installs the system packages and then calls
`make test` as written here.

`make sizes` writes `designs/npath_mixer/sizes.toml` and its datasheet `doc/sizing.rst` from the
two-path model and the kit's models. It is the only writer of sizes.toml, and
`make views` only reads it, so that a fault patch on the file stands. A test holds both committed
files equal to the command's output, so a change to the model or the kit shows there.

After the block's sign-off, `make budget` prints each bench's run count and c, the CPU seconds
per simulated us, with its CPU seconds taken by the measured ratio of the extracted study core to
the schematic, and the projection of `.ci/run` on two cores once every row runs on the extracted
block. It fails when the projection is not under 55 minutes; `tools/budget.toml` gives the terms
and the runs that measured them. `make core` writes that study core, the block's schematic with
the primitives' extracted `switch_pair_mixer` and `lo_buffer_typ` from the last primitives
sign-off (build/core/npath_mixer.spice), for the Bench cost study. It
is never a sign-off view. `make model-check` compares the two-path equations with the block's gain
and bandwidth at tt, and the wake time with the estimator's reading of eq. 4's band. `make mc N=200` runs the block's sampled benches with N mismatch samples through
`signoff sim` and prints their spread.

`make bench-draw` is a benchmark and not a test. It times the drawing of 100 switch pairs
(4 to 16 fingers of 1 to 4.5 um) in one process, beside KLayout drawing 100 of the kit's SG13_dev
nmos PCells through its own PCell path. On the chip machine it read 0.72 s for the switch pairs'
whole process against 3.29 s for KLayout's (`make bench-draw` on the drawing code of commit
b173e13, which snaps each coordinate of a cut array once).

## 4. Sign-off

`signoff`, the sign-off command of this machine, is a tool that the project needs. The project
runs `signoff run signoff/primitives.toml` and `signoff run signoff/npath_mixer.toml`. Only a last
line `SIGNOFF PASS` is signed off. The specification's limits and corners are locked in
`signoff/primitives.limits.toml` and `signoff/npath_mixer.limits.toml`, which each configuration
includes and signoff compares with the lock.

The project's own layout checks run before the sign-off. They are described in doc/checks.md.

| check | command |
|---|---|
| every MOS gate inside a closed guard ring of its kind | `make ring-check` |
| the device groups of every pair, mirror and array on one centroid, exactly | `make centroid-check` |
| every drawn MIM rectangle equal in size to the schematic's cap_cmim, exactly, and every Vmim inside MIM | `make mim-check` |
| the wiring of every capacitor bottom net at most 10 ohm, with two or more cuts in every via | `make series-check` |
| LO and LOB of every LO route of one width and of lengths within one grid step | `make route-check` |

## 5. Tools

The project calls the following tools, all present on the chip machine:
- `signoff`, with ngspice, Magic, Netgen and KLayout, which it calls;
- the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`);
- Python 3.11 with gdstk, Jinja2, numpy, klayout, pypdf (to read the kit's process specification)
  and pytest, installed into `.venv` by `make`.

## 6. Repository

The tree is laid out as the table shows.

| path | contents |
|---|---|
| `buswell/` | the library: kit reader, geometry, cell views, devices, primitives, catalog, build |
| `buswell/checks/` | the ring, centroid, MIM, series and route checks |
| `buswell/sizing/` | the two-path model, the front-end network, the kit figures and `make sizes` |
| `designs/npath_mixer/` | the block's sizes (`sizes.toml`, generated by `make sizes`) |
| `benches/` | testbenches and their measurement scripts (benches/README.md) |
| `signoff/` | the configurations, the locked limits and `pending` |
| `views/` | committed SPICE and LEF views, generated by `make update-views` |
| `tests/` | pytest, with inputs written here in `tests/cases/` |
| `doc/` | datasheets, the review table (design_review.rst) and studies |
| `tools/` | the stage timer of `make test` and the drawing benchmark of `make bench-draw` |
