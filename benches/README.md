# Benches

The benches measure the figures that sign-off holds against the limits in `signoff/*.limits.toml`.
Each bench has its own folder under `benches/` and is either an ngspice deck with a `.control`
script or a Python script. Every figure is printed on a line of its own as `name = number`, and
the name ends in the figure's unit (`ron1_min_ohm` in ohm, `c_unit_vga_ff` in fF).

## 1. Benches of the primitives

Table 1 lists the benches of the primitives and the cells that each one measures.

| bench | deck or script | cells |
|---|---|---|
| `ron_pair` | `benches/switch_pair/ron_pair.sp` | `switch_pair_min`, `switch_pair_typ`, `switch_pair_max`, `switch_pair_mixer` |
| `cap_pair` | `benches/switch_pair/cap_pair.sp` | `switch_pair_min`, `switch_pair_typ`, `switch_pair_max` |
| `ron_wiring_min`, `ron_wiring_typ`, `ron_wiring_max` | `benches/switch_pair/ron_wiring.py` | `switch_pair_min`, `switch_pair_typ`, `switch_pair_max`, one each |
| `mirror_ratio` | `benches/mirror/ratio.sp` | `mirror_n_abba_min`, `mirror_n_abba_max`, `mirror_n_cross_min`, `mirror_n_cross_max`, `mirror_p_abba_min`, `mirror_p_abba_max`, `mirror_p_cross_min`, `mirror_p_cross_max` |
| `cap_ratio` | `benches/cap_array/ratio.sp` | `cap_array_binary_min`, `cap_array_binary_max`, `cap_array_bank_min`, `cap_array_bank_max`, `cap_array_vga` |
| `lo_cap` | `benches/lo_route/lo_cap.sp` | `lo_route_min`, `lo_route_max` |
| `lo_tran` | `benches/lo_buffer/lo_tran.sp`, with `benches/lo_buffer/edges.py` after each run | `lo_buffer_min`, `lo_buffer_typ`, `lo_buffer_max` |
| `reach_ptap_min`, `reach_ptap_max`, `reach_ntap_min`, `reach_ntap_max` | `benches/guard_ring/reach.py` | `guard_ring_ptap_min`, `guard_ring_ptap_max`, `guard_ring_ntap_min`, `guard_ring_ntap_max`, one each |

Table 2 gives the figures. In a figure's name, SIZE stands for `min`, `typ` or `max` (or `mixer`
for the block's pair in `ron_pair`), and CELL for
the cell's name without its primitive's prefix (`n_abba_min`, `binary_max`, `vga`). Each deck's
header holds the full definition and the test conditions.

| bench | figure | unit | definition |
|---|---|---|---|
| `ron_pair` | `ron1_SIZE_ohm` | ohm | on-resistance of switch 1 (COM to OUT1), dV/dI for a +-10 uA step at OUT1 with COM at 0 V |
| `ron_pair` | `ron2_SIZE_ohm` | ohm | on-resistance of switch 2 (COM to OUT2), measured in the same way |
| `ron_pair` | `mismatch_SIZE_pct` | % | \|R1 - R2\| / ((R1 + R2) / 2) |
| `ron_pair` | `mismatch_signed_SIZE_pct` | % | (R1 - R2) / ((R1 + R2) / 2), signed |
| `cap_pair` | `c_out1_SIZE_ff` | fF | capacitance of OUT1 to every other pin, both switches off |
| `cap_pair` | `c_out2_SIZE_ff` | fF | capacitance of OUT2, measured in the same way |
| `cap_pair` | `cout_mismatch_SIZE_pct` | % | \|C(OUT1) - C(OUT2)\| / ((C(OUT1) + C(OUT2)) / 2) |
| `cap_pair` | `c_g1_out1_SIZE_ff` | fF | capacitance of G1 to OUT1 |
| `cap_pair` | `c_g2_out2_SIZE_ff` | fF | capacitance of G2 to OUT2 |
| `cap_pair` | `cgo_mismatch_SIZE_pct` | % | \|C(G1,OUT1) - C(G2,OUT2)\| / ((C(G1,OUT1) + C(G2,OUT2)) / 2) |
| `cap_pair` | `c_g2_out1_SIZE_ff`, `c_g1_out2_SIZE_ff` | fF | capacitance of each gate to the other switch's output |
| `ron_wiring_SIZE` | `ron1_bare_SIZE_ohm`, `ron2_bare_SIZE_ohm` | ohm | `ron1_SIZE_ohm` and `ron2_SIZE_ohm` of `ron_pair` on the committed schematic (bare kit devices) |
| `ron_wiring_SIZE` | `ron1_extracted_SIZE_ohm`, `ron2_extracted_SIZE_ohm` | ohm | the same on the extracted cell |
| `ron_wiring_SIZE` | `ron_wiring_SIZE_pct` | % | 100 x (R_extracted / R_bare - 1), the larger of the two switches |
| `mirror_ratio` | `ratio_err_CELL_pct` | % | I(DB) / (ratio x I(DA)) - 1, signed, with both drains at one voltage |
| `mirror_ratio` | `ratio_abs_CELL_pct` | % | magnitude of `ratio_err_CELL_pct` |
| `mirror_ratio` | `gm_id_CELL_per_v` | 1/V | gm/Id of A, ln(1.01) over the change of V(G) when Iref rises by 1 % |
| `cap_ratio` | `ratio_abs_CELL_pct` | % | largest \|C_k / (2^k C_0) - 1\| over the bits (binary and vga), or \|C_k / mean - 1\| over the nets (bank) |
| `cap_ratio` | `c_unit_CELL_ff` | fF | C_0 (binary and vga) or the mean capacitance of a net (bank) |
| `cap_ratio` | `err_top_CELL_pct` | % | C_top / (2^(n-1) C_0) - 1, signed, the top bit of an n-bit array against its weight (binary and vga) |
| `cap_ratio` | `err_b0_CELL_pct` | % | C_0 / mean - 1, signed (bank) |
| `lo_cap` | `c_lo_SIZE_ff` | fF | capacitance of LO to every other node, with LOB and the shield at AC ground |
| `lo_cap` | `c_lob_SIZE_ff` | fF | capacitance of LOB, measured in the same way |
| `lo_cap` | `c_lo_lob_SIZE_ff` | fF | capacitance between LO and LOB |
| `lo_cap` | `balance_SIZE_pct` | % | \|C(LO) - C(LOB)\| / ((C(LO) + C(LOB)) / 2) |
| `lo_cap` | `c_per_um_SIZE_ff` | fF/um | (C(LO) + C(LOB)) / 2 per um of lane |
| `lo_tran` | `vth_SIZE_v` | V | switch threshold: the gate voltage at which switch 1 of the pair that the chains drive draws 100 nA x W/L at 50 mV |
| `lo_tran` | `overlap_SIZE_ps` | ps | time per LO cycle with both gates above `vth_SIZE_v` |
| `lo_tran` | `duty1_SIZE_pct`, `duty2_SIZE_pct` | % | share of the record with G1 (G2) above vdd/2 |
| `lo_tran` | `duty_SIZE_pct` | % | the lower of the two duties |
| `lo_tran` | `skew12_SIZE_ps`, `skew21_SIZE_ps` | ps | from G1 (G2) falling through `vth_SIZE_v` to G2 (G1) rising through it, the least over the record, negative for an overlap |
| `lo_tran` | `rise1_SIZE_ps`, `fall1_SIZE_ps`, `rise2_SIZE_ps`, `fall2_SIZE_ps` | ps | 10 % to 90 % of vdd and back, the slowest complete edge of each gate |
| `lo_tran` | `idd_SIZE_ua` | uA | mean VDD current of the running chains over whole LO cycles |
| `lo_tran` | `ipd_SIZE_ua` | uA | the same for the chains held in power-down with the LO running |
| `lo_tran` | `vg_pd_SIZE_v` | V | highest voltage of either gate of the powered-down chains |
| `reach_*` | `reach_um` | um | largest distance from a point inside the ring to the ring's tie diffusion |
| `reach_*` | `lu_margin_um` | um | LU.b (ptap) or LU.a (ntap) minus `reach_um` |

The `cap_pair` bench holds both switches off, with every pin at 0 V DC, and reads the capacitances
at the LO frequency. One node of each pair is driven at a time, and each other pin is held at AC
ground by a source of its own. A capacitance read in the wrong sense comes out negative and fails
the run, so that a mismatch never rests on a reversed current.

The `lo_cap` bench drives one lane of a route at a time at the LO frequency and holds the other
lane and the shield at AC ground, so C(LO) contains the coupling to LOB. Each route is placed
twice, once for each driven lane, and a figure read in the wrong sense fails the run as in
`cap_pair`. The lane lengths that `c_per_um_SIZE_ff` divides by are written in the deck, and
`tests/test_lo_cap.py` holds them equal to the catalog's.

The `lo_tran` bench runs each size of `lo_buffer` twice at 433 MHz, with PD low and with PD high,
and the LO running in both (two sines of 0.5 V amplitude about vdd/2 in antiphase). The running
chains drive the switches they are sized for: `lo_buffer_min` the smallest pair, `lo_buffer_typ`
the block's pair `switch_pair_mixer` and `lo_buffer_max` six `switch_pair_typ` in parallel. The
powered-down chains drive no pair. After three LO cycles of settling, four whole cycles are
measured. The supply currents are integrated on ngspice's own time points, and the gates are
written on a 1 ps grid over the same cycles, to `edges_SIZE.txt` in the run folder. The script
reads those records and the printed thresholds:

    python3 benches/lo_buffer/edges.py --vdd VDD --f-lo F DIR SIZE [SIZE ...]

It finds every crossing by linear interpolation between samples, so overlap and duty are not
quantised to the grid. It exits 1 with `edges: FAIL:` and the reason, printing no figure for any
size, on a missing, empty, garbled or non-uniform record, a record that is not a whole number of
LO cycles, a missing or garbled threshold line and a gate without a complete rising and falling
edge through the threshold, vdd/2, 10 % and 90 % of vdd. A stuck or starved gate therefore fails
the run. It exits 2 on a missing or malformed option.

The wiring benches give the share of each switch's on-resistance that comes from the layout's
contacts, vias, strips, risers and buses. Sign-off simulates only extracted cells, so each bench
is a script that runs `ron_pair.sp` twice in its run folder with the corner's header, once on the
extracted cell and once on the committed schematic of the same size. The other two sizes come from
their committed views in both runs. The script fails, printing no figure, on a missing or empty
netlist, a missing cell, an ngspice error, an unparsed figure or a Ron that is not positive.

## 2. Running the benches

`signoff run signoff/primitives.toml` runs every deck of Table 1 at each corner of
`signoff/primitives.limits.toml`. The decks hold no models, temperature, supply or cell netlists
of their own. For each run, signoff supplies the corner's models and temperature, the supply as
the parameter `vdd`, and the cells as extracted from their layouts. Every cell is extracted with
wire resistance (`rc`), as `signoff/primitives.toml` sets. Every run has its own folder, and an
ngspice error fails the run.

The signed figures serve the rows with `samples`, whose statistic is the sigma over mismatch
samples, because the spread of a magnitude is not the spread of the quantity. For such a row,
signoff runs the deck once for each sample at tt, with the kit's mismatch sections of the corner
libraries (`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch`) in place of the plain ones
and `.option seed=1` to `seed=20`, so that every device instance of the extracted cells (each MOS
finger and each MIM unit) draws its own threshold, mobility, width and length or capacitance from
the kit's agauss terms, which act while the instance's `mm_ok` keeps its default of 1. Note that
the extracted wire resistors are plain resistors and do not vary.

While designing, one bench can be run at chosen corners with
`signoff sim signoff/primitives.toml ron_pair --corner tt`, and a sigma row can be given more
samples with `--samples 200`. The tests run the decks through
`tests/deckrun.py`, which builds the same header and includes either the committed schematics or
the extracted layouts.

The reach script measures the drawn GDS, so it runs once and not at each corner:

    python3 benches/guard_ring/reach.py GDS ptap|ntap

It exits 1 on a missing or garbled GDS, an unknown kind or a layout with no closed tie. Note that
signoff refuses this bench, because a ring's extracted netlist holds no device. The two rows
stand in `signoff/pending`, and `tests/test_guard_ring_reach.py` runs the script on every built
ring instead and requires `lu_margin_um` >= 0.

The hand figure of the short LO route is computed by a script from the PDK's own values, for one
straight lane beside its neighbour:

    python3 benches/lo_route/wire_cap.py --metal 2 --width 0.29 --length 10 --spacing 0.21

The area capacitance to the substrate is taken from the SG13G2 Process Specification (sections
2.16 and 2.17). It gives Metal1's capacitance to the substrate and each metal's to the one below,
and a higher metal sees these oxides and the empty metal levels in series. The specification
gives no fringe or coupling figures, so these are read from the nominal variant of Magic's
extraction table. The neighbour hides most of the inner edge's fringe, so the lane counts the
outer edge and the two ends. The coupling over a run L at a space s is c_sw L / (s + offset), as
Magic computes it, except that Magic rounds the offset to its 5 nm grid. Table 3 lists the lines
printed on success.

| line | unit | meaning |
|---|---|---|
| `area_af_per_um2` | aF/um2 | area capacitance to the substrate, from the specification |
| `area_magic_af_per_um2` | aF/um2 | Magic's area capacitance, for reference |
| `fringe_af_per_um` | aF/um | fringe of one edge to the substrate |
| `sidewall_af`, `sidewall_offset_um` | aF, um | c_sw and offset of the coupling |
| `c_area_ff`, `c_fringe_ff`, `c_couple_ff` | fF | the lane's area, outer fringe and coupling parts |
| `c_lane_ff` | fF | their sum, the hand figure of `c_lo_SIZE_ff` |
| `c_isolated_ff` | fF | the same wire alone, with the fringe of both edges |

The script exits 1 on a missing or unreadable kit file, a missing row or value, a garbled number
or a space within the sidewall offset, and 2 on a missing or malformed option.
`tests/test_wire_cap.py` holds `c_lo_min_ff` and `c_lob_min_ff` of the extracted `lo_route_min`
within 10 % of `c_lane_ff`.

## 3. Benches of the npath_mixer block

The block's decks are in `benches/npath_mixer/`, and `signoff run signoff/npath_mixer.toml` runs
them at the six corners and, for the sampled rows, over 20 mismatch samples at tt. Until the
block has a layout, signoff runs them on the schematic that `make views` renders. Table 4 lists
the figures of the benches that are written or whose definitions are settled.

| bench | figure | unit | rows |
|---|---|---|---|
| `ron` | `ron_ohm` | ohm | `ron`, `ron_mc` |
| `ron` | `ron_bbp_ohm`, `ron_bbn_ohm` | ohm | none, printed |
| `tran` | `gain_db` | dB | `gain`, `gain_mc` |
| `tran` | `atten_db` | dB | `atten`, `atten_mc` |
| `tran` | `idd_ua` | uA | `idd` |
| `tran` | `overlap_ps` | ps | `overlap` (stretch, the project's) |
| `tran` | `skew_ps` | ps | `skew` (stretch, the project's) |
| `tran` | `vth_switch_v` | V | none, printed |
| `wake` | `wake_us` | us | `wake` |
| `wake` | `pd_rel_db`, `last_rel_db` | dB | none, printed |
| `wake` | `final_gain_db` | dB | none, printed |
| `wake` | `record_after_t0_us` | us | none, printed |
| `bw` | `f3db_mhz` | MHz | `bw` (stretch, the project's, tt, no limit) |
| `bw` | `gain0_db`, `fcorner_mhz` | dB, MHz | none, printed |
| `leak` | `lo_leak_dbm` | dBm | `lo_leak` (stretch), `lo_leak_mc` (stretch, the project's, 20 samples) |
| `pd` | `ipd_ua` | uA | `ipd` |
| `pd` | `pd_gate_v` | V | `pd_gate` (the project's) |
| `pd` | `ipd_lo_ua`, `ipd_high_ua`, `ipd_low_ua` | uA | none, printed |
| `pd` | `vg_lo_v`, `vg_high_v`, `vg_low_v` | V | none, printed |

### 3.1 ron

`ron_ohm` is the on-resistance from `RF` to a baseband node through one switch, the worse of the
two switches, with `PD` low. It is a small-signal resistance taken with RF and baseband at 0 V,
which is the block's operating point. The block's LO inputs are DC-coupled, so each switch is
turned on by static levels on `LOP` and `LON` through its own buffer chain: LOP high and LON low
select RF to BBP (`ron_bbp_ohm`), and the opposite levels RF to BBN (`ron_bbn_ohm`). Each is read
on a block of its own. That switch's baseband node is held at 0 V, and R = dV/dI at RF for a
+-10 uA step about 0 V.

A block with AC-coupled, self-biased LO inputs could not be read this way, because at DC each
input stage rests at its own trip point whatever the LO pins do. Its switches would be read with
the LO running as in the `tran` bench: both baseband nodes held at 0 V, RF driven by +10 uA and,
in a second run, -10 uA, and each switch's resistance taken from V(RF) in its own gate's settled
high phases. Section 2 of the study "Wake and ron bench studies" (in doc/studies) shows the input
stage at its trip point. The block built here does not need that form.

### 3.2 tran

The source is 300 ohm with two tones of equal EMF (1.549 mV, -60 dBm available each) at
f_LO + 500 kHz and f_LO + 10 MHz, and the LO is two sines of 0.5 V amplitude about vdd/2 in
antiphase, with `PD` low. After 174 LO cycles (0.40 us) of settling, the deck integrates the VDD
current over a window of 195 cycles (0.45 us) and writes time, V(BBP) - V(BBN) and both gates on
a grid of T_LO / 200 over the same window to `tran.txt`. The source's figures go to
`conditions.txt`, and `vth_switch_v` (the gate voltage at which a bare kit switch of the block's
size draws 100 nA x W/L at 50 mV) to the log. The max step is T_LO / 96 (24.06 ps), with gear and
reltol 1e-3. The window is shown in "npath_mixer: schematic, ron and tran benches", section 3, and the settling and the step in the
Bench cost study, section 2. After
each run, signoff calls

    python3 benches/npath_mixer/tones.py --vdd VDD DIR

which fits DC and the two tones by least squares at their known frequencies, so that the window
can be shorter than one IF period. `gain_db` is 20 log10 of the 500 kHz amplitude over EMF/2, and
`atten_db` is 20 log10 of the 500 kHz amplitude over the 10 MHz amplitude. `overlap_ps` and
`skew_ps` come from the gate records through `benches/lo_buffer/edges.py`: the time per LO cycle
with both gates above `vth_switch_v`, and the least time from one gate falling through it to the
other rising, negative for an overlap. The script exits 1 with `tones: FAIL:` and prints no
figure on a missing or garbled record, conditions file or threshold line, a record too short to
tell the tones apart (a fit whose condition number exceeds 30, below about 0.42 us), a tone that
reads zero and a gate without complete edges. It exits 2 on a missing or malformed option.

### 3.3 wake

`wake_us` is the time from the release of power-down to the gain lying within +-1 dB of its final
value. The deck `benches/npath_mixer/wake.sp` drives the block as the `tran` bench does, with the
500 kHz IF tone alone, and runs two transients on one block:

1. PD low throughout, with 217 LO cycles (0.50 us) of settling, the `tran` bench's window and a
   20 ps max step. The IF amplitude of this run, fitted with DC by least squares, is the final
   value A_FINAL, and it is also printed as `final_gain_db` against EMF/2.
2. PD high from the start, so that the block sits in its steady power-down (the operating point
   with PD high) with the LO and the tone running, and PD falling in 100 ps at t0 = 2.1 us. The
   record of V(BBP)-V(BBN) is kept from one IF period and ten LO cycles before t0.

The second run stops at checkpoints, the first one LO cycle after t0 plus one IF period and then
every 0.1 us. At each, the deck writes the record and calls `wake.py decide`, which answers through
`decision.raw` whether the estimator can decide yet, can never decide (the power-down check failed
or a file is unreadable), or needs a longer record. The run ends at the first checkpoint that
decides or cannot, and at t0 + 7 us at the latest. The record's end goes to `conditions.txt`.
After the run, signoff calls

    python3 benches/npath_mixer/wake.py measure DIR

which puts the record on a grid of T_LO / 20 by linear interpolation between the simulator's
points, so that one IF period is exactly 17320 steps, and hands it to the estimator
`benches/wake/estimate.py` with A_FINAL. It prints `wake_us`, `pd_rel_db`, `last_rel_db`,
`final_gain_db` and `record_after_t0_us`, or exits 1 with `wake: FAIL:` and no figure when the
estimator refuses the record or a file is missing or garbled. The baseband nodes are held at 0 V
by the bias resistors in both states and RF rests at 0 V, so the banks keep their DC level in
power-down and waking is not a recharge.

The estimator can also be run on its own on any record:

    python benches/wake/estimate.py RECORD --t0 T0 --f-if F_IF --final A_FINAL [--step N]

Table 5 describes the arguments.

| argument | unit | meaning |
|---|---|---|
| `RECORD` | | two text columns, time (s) and V(BBP)-V(BBN) (V), on a uniform grid, with `#` lines skipped |
| `--t0` | s | falling edge of `PD` |
| `--f-if` | Hz | frequency of the IF tone (500e3) |
| `--final` | V | settled IF amplitude at the same corner and tone level |
| `--step` | samples | slide of the window, 10 by default, which is also the figure's resolution |

The amplitude at the IF is a single-bin DFT over exactly one IF period, slid by N samples. Each
estimate is timed at the end of its window, so a rising envelope makes the figure late and never
early. The final value comes from the awake run and not from the record's tail, because on a slow
envelope the tail is still rising. `wake_us` is the last window end after t0 at which the
amplitude lies outside +-1 dB of A_FINAL, minus t0. It reads late by up to about one window.

Table 6 lists the lines printed on success.

| line | unit | meaning |
|---|---|---|
| `pd_rel_db` | dB | loudest power-down window against A_FINAL, two decimals |
| `last_rel_db` | dB | last window against A_FINAL, three decimals |
| `wake_us` | us | wake time, four decimals |

Table 7 gives the exit codes.

| exit | output | cause |
|---|---|---|
| 0 | the lines of Table 6 on stdout | the record decides the wake time |
| 1 | `wake: FAIL: ` and the reason on stderr, no `wake_us` line | the record cannot decide the wake time (see the list below) |
| 2 | the usage message on stderr | a missing or malformed option |

A record is refused with exit 1 when any of the following holds:

- The power-down amplitude is not at least 20 dB below A_FINAL. A PD that does nothing would
  otherwise read a wake time of 0.
- The last window is not within 0.5 dB of A_FINAL, because the record is too short or the gain
  has not settled.
- No window after t0 lies outside +-1 dB. The record then cannot place the wake.
- The record holds no full IF window before t0 or does not extend one full window past t0.
- The record is missing, empty, garbled, not finite or not on a uniform grid, or one IF period is
  not a whole number of its steps.
- A_FINAL is not a positive number or t0 is not a number.

### 3.4 pd

`ipd_ua` is the supply current of the block in power-down, the largest of three states. The deck
`benches/npath_mixer/pd.sp` places three blocks with `PD` at vdd, each on a supply of its own,
with RF on 300 ohm to 0 V. The LO runs on `xlo` as in the `tran` bench, `xhigh` holds `LOP` at
vdd and `LON` at 0 V, and `xlow` holds the opposite levels. One transient of 25 LO cycles (58 ns)
is run with gear, reltol 1e-3 and a 20 ps max step, and the current of each state is the
integral of its supply current over the last 20 cycles on the simulator's own points, divided by
their time. Both LO inputs start at their peak (`LON` is held there for the first half cycle), so
that the operating point charges the inner node of each NAND as far as the running LO does.
Started from vdd/2, that node creeps up over hundreds of cycles, and its charge reads as supply
current (3.4 nA after 10 cycles against 0.99 nA at tt). The deck prints the highest gate voltage
of each state and writes the currents and gates to `pd.txt`. After each run, signoff calls

    python3 benches/npath_mixer/pd.py DIR

Table 8 gives the figures.

| figure | unit | definition |
|---|---|---|
| `ipd_lo_ua`, `ipd_high_ua`, `ipd_low_ua` | uA | mean VDD current with the LO running, with LOP held high and with LOP held low |
| `ipd_ua` | uA | the largest of the three |
| `pd_gate_v` | V | the highest gate voltage of the three states (row `pd_gate`, at most 0.1 V) |
| `vg_lo_v`, `vg_high_v`, `vg_low_v` | V | the higher of the highest V(g1) and V(g2) over the window, printed by the deck |

When a gate is above 0.1 V in any state (review R13), the script prints `pd_gate_v` alone,
writes `pd: FAIL:` and the gates to stderr and exits 0, so that row `pd_gate` fails on its value
and row `ipd`, which has no figure, fails too. An exit of 1 would make signoff drop the gate
figure with the run. The script exits 1 with `pd: FAIL:` and no current when a current is not
above zero, and on a missing or garbled `pd.txt` (a wrong header, a missing, repeated or unknown
state, or a line that is not a state and two finite numbers). It exits 2 on a missing argument. The
leakage reads a thousandth of the limit or less, so the bench lists `ipd_ua` in `as_printed`.

### 3.5 bw

`f3db_mhz` is the frequency at which the baseband response has fallen 3 dB (half power) below its
low-frequency gain, the bandwidth f_BW of eq. 4. The 300 ohm source carries six tones of equal EMF
(1.549 mV, -60 dBm available each) at f_LO + 0.5, 2, 3.5, 5, 6.5 and 8 MHz. LO, `PD`, settling
(217 LO cycles) and solver options (gear, reltol 1e-3, max step 20 ps) are those that `tran` had
before the bench cost study. After
the settling, the deck writes time and V(BBP) - V(BBN) on a grid of T_LO / 200 over 310 LO
cycles (0.716 us) to `bw.txt`, and the EMF and the offsets to `conditions.txt`. After each run,
signoff calls

    python3 benches/npath_mixer/bandwidth.py DIR

which fits DC and the six tones by least squares at their known frequencies with the fit of
`tones.py`, and divides each amplitude by EMF/2. The line 1/|H|^2 = a + b f^2 through the six
points gives the low-frequency gain and the first-order corner. `f3db_mhz` is the lowest
frequency at which (gain0 / |H|)^2 reaches 2, interpolated linearly in f^2 between the two tones
around it, so that a first-order response reads its corner exactly. Table 9 lists the lines
printed on success.

| line | unit | meaning |
|---|---|---|
| `f3db_mhz` | MHz | half-power frequency below the low-frequency gain (row `bw`) |
| `gain0_db` | dB | low-frequency gain against EMF/2, 20 log10(1/sqrt(a)) |
| `fcorner_mhz` | MHz | sqrt(a/b), the corner of the first-order fit |

The offsets lie 1.5 MHz apart so that the fit can tell them apart on a short window. The window
was chosen by `doc/studies/bw_window.py`, which cuts shorter records from one 2 us run at tt: the
fit accepts 300 LO cycles and longer, and 310 cycles (condition number 19.2) keeps clear of its
limit of 30. The script exits 1 with `bandwidth: FAIL:` and prints no figure on a missing or
garbled record or conditions file, fewer than three tones or a tone given twice, a record too
short to tell the tones apart, a tone that reads zero, a response that does not fall off as first
order, and a response already 3 dB down at the lowest tone or not 3 dB down by the highest. It
exits 2 on a missing argument. `tests/test_bandwidth.py` runs the deck with the block replaced by
the ideal circuit of `tests/cases/twopath/ideal_tran.sp`, which must read within 3 % of eq. 4,
and with its banks doubled and halved.

### 3.6 leak

`lo_leak_dbm` is the power at f_LO that the block delivers into the 300 ohm source resistor at
`RF`, with `PD` low, the LO running as in the `tran` bench and no RF tone. The deck
`benches/npath_mixer/leak.sp` places the resistor alone from RF to 0 V. After 152 LO cycles
(0.35 us) of settling, it writes V(RF) on a grid of T_LO / 200 over exactly 22 LO cycles (51 ns)
to `leak.txt`, and f_LO and the resistance to `conditions.txt`. The solver runs gear with reltol
1e-3 and a 5 ps max step. The `.tran` card takes its times from parameter
expressions, because `$&` in a control script keeps six digits and would end the window up to
0.005 cycles short. After each run, signoff calls

    python3 benches/npath_mixer/leak.py DIR

which fits DC and the tone at f_LO by least squares with the fit of `tones.py` and prints
|V|^2 / (2 x 300 ohm) in dBm. Over whole LO cycles, DC, the harmonics of f_LO and tones a whole
number of f_LO / 22 (19.7 MHz) away from it do not enter the fit; once the block has settled,
V(RF) repeats every LO cycle and holds no other tone. The script exits 1 with `leak: FAIL:` and prints
no figure on a missing or garbled record or conditions file, a step more than 0.1 % from the
record's mean step, a record more than 1e-4 cycles from a whole number of LO cycles, and a tone
that reads zero. It exits 2 on a missing argument. `tests/test_leak.py` runs the deck on the
stand-in cell `tests/cases/leak/tone_cell.spice`, which drives a sine current into RF. A tone of
-80 dBm at f_LO must read within 0.1 dB of (I x 300)^2 / (2 x 300 ohm), a current twice as large
must read 6.02 dB higher, and tones of -60 dBm at 2 f_LO and at f_LO + f_LO / 22 must read below
-100 dBm.

The schematic is symmetric, so without mismatch V(RF) repeats every half LO cycle and holds no
steady tone at f_LO. At the six corners the figure is what remains of the start-up offset of
V(BBP) - V(BBN), which reaches RF as a square wave at f_LO, or the solver's own floor once that
offset has decayed. Mismatch gives the block a steady leakage, so the project's stretch row
`lo_leak_mc` reads the same figure in 20 samples at tt. The settling, window and step above are
those of the Bench cost study, section 3. The deck before it settled
for 0.20 us and read 433 cycles at a 10 ps step, which the study found to average out a step
error of up to 3.5 dB that a short window at 10 ps shows. Table 10, for that earlier deck, gives
the figure in dBm after
each settling time, cut from one 2.5 us run of each case with the bench's step and grid, without
mismatch and for two mismatch samples at each corner (signoff's seeds 1 and 2).

| settling (us) | tt | tt, sample 1 | tt, sample 2 | ff_cold | ff_cold, sample 1 | ff_cold, sample 2 |
|---|---|---|---|---|---|---|
| 0.10 | -110.41 | -85.90 | -90.68 | -121.10 | -88.36 | -93.28 |
| 0.20 | -122.17 | -85.69 | -91.40 | -125.26 | -88.15 | -94.19 |
| 0.50 | -150.74 | -85.62 | -91.65 | -126.19 | -88.09 | -94.42 |
| 1.50 | -155.72 | -85.62 | -91.65 | -127.21 | -88.03 | -94.42 |

0.20 us is the shortest settling within 0.3 dB of 1.5 us on every mismatch sample, and 0.10 us
reads up to 1.14 dB off. The step was chosen on the same samples at tt after 0.20 us: a 20 ps
step read them 13.8 and 2.0 dB away from a 5 ps step, and a 10 ps step within 0.1 dB. Without
mismatch at tt, 20 ps and 10 ps read -122.07 and -122.17 dBm. These figures are printed by
`doc/studies/leak_settling.py`.
