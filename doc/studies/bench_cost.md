# Bench cost study

The block's sign-off on the schematic took 39.7 minutes of `.ci/run` pinned to two cores, with
about 2,970 CPU s of simulation, at commit d7bb4d3. Once the block has a layout, every row runs on
its RC-extracted netlist, which costs more a run. This study measures each bench's cost on the
schematic and on a stand-in for the extracted block, with ngspice's default sparse solver and with
KLU, and shows for each change of settling, window and step that the bench reads the same figures.
Every figure here is copied from the output of the command named with it.

## 1. Setup

- **Views.** The schematic of `make views`, and the study core of `make core`: the schematic with
  the primitives' extracted `switch_pair_mixer` and `lo_buffer_typ` (signoff's `pex` of
  signoff/primitives.toml, with wire resistance and capacitance) in place of their schematic
  subcircuits. The banks and the bias resistors stay as drawn in the schematic. The core is a study
  view and never a sign-off view; the block's own extraction replaces it.
- **Runs.** `doc/studies/cost.py` writes one configuration for each view and solver, with the
  project's include, vars and cell, and one bench for each deck variant. It runs each through
  `signoff sim`, one thread a run, at tt and at the bench's worst corner (ss_hot for `ron`,
  ff_hot and ff_cold for `tran`, ff_cold for `wake`, tt for `leak`, ff_hot for `pd`, and ff_cold
  for `bw`, whose row runs at tt only), and on two mismatch samples at tt for the benches with a
  sampled row (`ron`, `tran`, `leak`). The old deck of a changed bench is its text at commit
  d7bb4d3. The solver is set through the configuration's `[spice] options`, as the project sets
  it.
- **Bounds.** Gain and attenuation within 0.1 dB, `lo_leak_dbm` within 0.5 dB, and `idd_ua`,
  `ipd_ua`, `ron_ohm`, `wake_us` and `f3db_mhz` within 1 % of the figure they are compared with.
  `pd_gate_v` reads microvolts against its 0.1 V limit and is held within 1 mV.
- **CPU seconds.** Each run prints ngspice's transient analysis time and its simulated time. The
  study ran six `signoff sim` calls at a time on the 8-core machine, beside another study on two
  more cores, so its CPU seconds are higher than on an idle machine; the ratios between runs made
  side by side are what it is for. Section 5 gives the sign-off's own figures.

Commands, from the project's root after `signoff run signoff/primitives.toml` (for its netlists):

    make views core
    .venv/bin/python doc/studies/cost.py -j 6 --fixture tests/cases/bench_cost/old_figures.toml \
        --try "w96:wake:tmax={1 / flo / 96}"
    .venv/bin/python doc/studies/leak_window.py -j 2

`--try NAME:BENCH:PARAM=VALUE,...` adds a variant of a committed deck with parameters set, which
section 2 also uses for the step trials.

## 2. tran and wake: settling and step

ngspice's accounting of one run shows where the time goes. A scratch copy of the tran deck with
0.40 us of settling at 20 ps, run at tt on the schematic with `rusage all` in place of `rusage
trantime`, took 44,832 time points over 0.85 us, a mean step of 19 ps against the 20 ps max step,
3.3 Newton iterations a point, and 93 % of its time in loading the devices. The step is the max
step nearly everywhere, so the cost follows the simulated time divided by the max step. Further
scratch copies with looser tolerances (abstol 1e-10, vntol 1e-5, chgtol 1e-13) or the
trapezoidal method saved 1 to 5 % of that run.

The settling was cut first. The window study of "npath_mixer: schematic, ron and tran benches"
(section 3, Table 3) reads the start-up transient of the tones as -0.064 dB of gain at 0.40 us of
settling, against -0.018 dB at 0.50 us, at tt.

The max step was then tried on the tran deck with 0.40 us of settling:

    .venv/bin/python doc/studies/cost.py --bench tran wake --solver sparse -j 8 \
        --out build/study_trials --try t20:tran:tmax=20p --try t24s:tran:tmax=24.0571p \
        --try t25:tran:tmax=25p --try t29s:tran:tmax=28.8684p --try t30:tran:tmax=30p \
        --try w174:wake:nsettle=174 --try w40:wake:nsettle=174,tmax=40p

Table 1 gives, for each step, the largest difference from the old deck (0.50 us at 20 ps) over
ten points (tt, ff_hot, ff_cold and two samples at tt, on each view), and the mean CPU s of the
five runs on each view, against 26.5 and 64.5 s for the old deck. The runs went eight at a time,
so the CPU s are close to one another only in their ratios.

| max step | gain (dB) | attenuation (dB) | idd (%) | CPU s, schematic | CPU s, core |
|---|---|---|---|---|---|
| 20 ps | -0.243 (schematic, sample 1) | -0.240 | +0.01 | 23.3 | 55.9 |
| T_LO / 96, 24.06 ps | -0.058 (core, ff_hot) | -0.057 | -1.37 (schematic, tt) | 23.1 | 49.4 |
| 25 ps | -0.122 (schematic, sample 1) | -0.107 | -1.02 | 23.0 | 48.3 |
| T_LO / 80, 28.87 ps | +1.219 (schematic, ff_cold) | +1.309 | +2.33 | 21.3 | 42.8 |
| 30 ps | -0.364 (core, tt) | -0.398 | +2.08 | 21.0 | 40.6 |

Two effects show. The gain scatters from run to run by up to a quarter of a dB even at 20 ps,
where schematic sample 1 read 0.24 dB under the old deck with only the settling changed: the
solver's steps fall on the LO edges differently in each run, and the window of 0.45 us does not
average that out. Section 4 shows KLU moving the old deck's sample 1 by 0.15 dB for the same
reason. The supply current is biased by the step: it is the integral of a spiky current on the
simulator's own points, and it reads within 0.01 % of the old deck at 20 ps but 1 to 1.4 % low
at tt from 24 ps up.

T_LO / 96 (24.06 ps) is the longest step whose gain and attenuation stayed within 0.1 dB at all
ten points, and it costs 0.88 of 20 ps on the core. The committed tran deck settles for 0.40 us
(174 cycles) at T_LO / 96. Its supply current at tt on the schematic reads 1.37 % under the old
deck, past the 1 % bound, and stands as a listed miss in signoff/pending
(plan:miss:tran_idd_step); the row idd has 46 % of margin on the schematic.

The wake deck keeps 0.50 us of settling and 20 ps. In the same run, 0.40 us of settling moved its
wake time by up to 0.33 % (schematic, tt) for about 4 % less CPU time, and 0.40 us at 40 ps moved
it by up to 3.6 % (core, ff_cold). In the run of section 4, T_LO / 96 moved it by 1.12 % at tt on
the schematic. Its cost is set by the estimator, which needs one whole IF period (2 us) of
power-down before the release and most of one after it, and no change of step was found that
keeps the figure within 1 %. The wake deck would need a test of its own, about two minutes of CI,
for a saving of under a minute of sign-off on two cores, so its settling was not changed either.

## 3. leak: window and step

The old deck settled for 0.20 us and read 433 cycles (1.00 us) at a 10 ps step. The leakage of
a mismatched block is a small difference of two large LO feedthroughs, and it is sensitive to
where the solver's steps fall on the LO edges.

`doc/studies/leak_window.py -j 2` ran the committed deck at tt and on two mismatch samples at tt,
on both views: once over 0.20 to 0.80 us at a 5 ps step, cut into windows afterwards, and once
over one 22-cycle window after 0.20 us at 10, 5 and 2.5 ps. Table 2 gives lo_leak_dbm of the
cut windows, named by their start and length in LO cycles from 0 s.

| view | run | s87w43 | s108w22 | s130w22 | s152w22 | s174w22 | s217w43 | s303w43 |
|---|---|---|---|---|---|---|---|---|
| schematic | tt | -104.75 | -107.62 | -112.80 | -118.35 | -121.97 | -132.90 | -138.01 |
| schematic | sample 1 | -86.24 | -86.11 | -85.94 | -85.74 | -85.77 | -85.66 | -85.66 |
| schematic | sample 2 | -89.84 | -90.36 | -91.04 | -91.40 | -91.45 | -91.63 | -91.64 |
| core | tt | -94.06 | -93.70 | -93.30 | -93.10 | -92.89 | -92.78 | -92.73 |
| core | sample 1 | -96.04 | -97.20 | -98.56 | -98.96 | -99.45 | -99.52 | -99.56 |
| core | sample 2 | -84.60 | -84.71 | -84.84 | -84.89 | -84.89 | -84.91 | -84.90 |

The leakage of a mismatched block settles over about 0.4 us, by up to 3.5 dB (core, sample 1).
Without mismatch the schematic is symmetric, and its figure is the start-up residue, which falls
by about 10 dB per 0.1 us; the core's own asymmetry gives it a steady figure. Table 3 gives the
22-cycle window after 0.20 us against the step.

| view | run | 10 ps | 5 ps | 2.5 ps | 10 ps - 2.5 ps | 5 ps - 2.5 ps |
|---|---|---|---|---|---|---|
| schematic | tt | -98.15 | -102.33 | -102.27 | +4.12 | -0.05 |
| schematic | sample 1 | -84.42 | -86.36 | -86.40 | +1.97 | +0.03 |
| schematic | sample 2 | -87.93 | -89.39 | -89.30 | +1.36 | -0.09 |
| core | tt | -97.95 | -94.51 | -94.44 | -3.50 | -0.07 |
| core | sample 1 | -95.68 | -95.20 | -95.32 | -0.35 | +0.12 |
| core | sample 2 | -85.46 | -84.53 | -84.53 | -0.93 | -0.01 |

At 10 ps a short window reads up to 3.5 dB off 2.5 ps on a steady figure. The old deck's
433-cycle window at 10 ps read its mismatch samples and the core's tt within 0.2 dB of the
committed deck (section 4), so the long window averaged most of that error out, at the cost of
its length. At 5 ps a 22-cycle window is within 0.12 dB of 2.5 ps. The committed deck settles for
152 cycles (0.35 us) and reads 22 cycles (51 ns) at 5 ps. Trials of 6.01 and 7.22 ps with the
same window on the same points, run with an earlier form of cost.py whose output is not kept,
read core sample 1 0.67 and 1.45 dB off the old deck and were dropped.

A breakpoint every step that forces the steps onto a grid locked to the LO (a triangle source
with its corners every T_LO / 232) made every cycle alike, but ngspice cuts the step after each
breakpoint, and the run took about twice as long; that scratch trial deck and its output were not
kept.

## 4. Figures against the old decks and the solvers

The run of section 1 (`cost.py -j 6 --fixture ...`) compared every bench's figures. Table 4
sums it: the committed decks against the decks at d7bb4d3 with the default solver, and KLU
against the default solver with the same deck.

| bench | points | committed deck against the old one | KLU against the default solver |
|---|---|---|---|
| `tran` | tt, ff_hot, ff_cold, 2 samples; both views | gain and attenuation within 0.064 dB; idd within 0.9 % except schematic tt, -1.37 % (79.71 against 80.81 uA) | committed deck: within 0.021 dB and 0.01 %; old deck: schematic sample 1 read -0.154 dB of gain and -0.157 dB of attenuation, the rest within 0.002 dB |
| `leak` | tt, 2 samples; both views | samples within 0.19 dB, core tt -0.19 dB; schematic tt, the residue, +3.82 dB (-118.35 against -122.17 dBm) | samples and core equal; schematic tt, the residue, -9.53 dB (committed) and -14.91 dB (old) |
| `wake` | tt, ff_cold; both views | unchanged | equal |
| `bw` | tt, ff_cold; both views | unchanged | within 0.03 % |
| `pd` | tt, ff_hot; both views | unchanged | equal |
| `ron` | ss_hot, tt, 2 samples; both views | unchanged | equal |

On the study core KLU read every figure of every deck as the default solver did, to the printed
digits. On the schematic it read them within the bounds except the leakage residue, which no bound
holds, and the old tran deck's sample 1, which moved by 0.15 dB: the same run-to-run scatter of
the gain as in section 2. KLU took 0.58 to 0.80 of the default solver's CPU time on the core, and
0.86 to 1.21 on the schematic, where the matrix is small and the devices take the time. The block's
configuration therefore runs KLU (`[spice] options = "klu"` in signoff/npath_mixer.toml), and
tests/test_bench_cost.py runs the tran deck at tt with both solvers.

Two figures of the committed decks miss their bounds at tt on the schematic and stand as listed
misses in signoff/pending: the tran deck's supply current (plan:miss:tran_idd_step) and the leak
deck's residue (plan:miss:leak_residue_tt). tests/test_bench_cost.py holds every other figure of
the changed decks at tt to the old decks' (tests/cases/bench_cost/old_figures.toml) and marks these
two as expected failures.

## 5. Cost and projection

Table 5 gives the block's sign-off with the committed decks and KLU (`signoff run
signoff/npath_mixer.toml --out DIR` on the working tree of the commit that adds this study, eight
runs at a time on the 8-core machine, read by `tools/budget.py DIR --projection
tools/budget.toml`), beside the run of the same kind before the study ("npath_mixer: power-down, wake, bandwidth and LO leakage",
section 5, Table 4).

| bench | runs | CPU s before | CPU s now | c now (CPU s per simulated us) | extracted, by the study's ratio |
|---|---|---|---|---|---|
| `leak` | 26 | 1987 | 926 | 88.6 | 1703 |
| `wake` | 6 | 925 | 918 | 30.3 | 1506 |
| `tran` | 26 | 819 | 617 | 27.9 | 976 |
| `half_units` fault, `tran` | 6 | 172 | 150 | 29.3 | 237 |
| `bw` | 1 | 44 | 34 | 27.7 | 55 |
| `pd` | 6 | 23 | 23 | 67.4 | 38 |
| `pd_gating_ignored` fault, `pd` | 6 | 31 | 38 | 108.9 | 61 |
| all | | 4001 | 2706 | | 4576 |

The block's simulations take 0.68 of their CPU time before the study. The ratios of the
extracted core to the schematic are those of the run of section 4 with KLU, in tools/budget.toml:
1.58 for tran, 1.64 for wake and bw, 1.84 for leak and 1.62 for pd. With the default solver they
would be 2.2 to 2.7.

`.ci/run` on a clean clone of that commit, pinned to two cores (`taskset -c 0,1`, empty HOME, the
other cores idle), took 38.08 minutes, against 39.7 at commit d7bb4d3. Table 6 gives its stages
and the block's simulations as `make budget` read them in that run.

| stage | minutes before (d7bb4d3) | minutes now |
|---|---|---|
| views and layout checks | | 0.10 |
| pytest | 3.8 | 5.51 |
| signoff-primitives | 8.9 | 8.90 |
| signoff-npath_mixer | 26.7 | 23.35 |
| budget, model-check, set-up | | 0.22 |
| all | 39.7 | 38.08 |

| bench | CPU s before | CPU s now |
|---|---|---|
| `leak` | 1406 | 1036 |
| `wake` | 716 | 759 |
| `tran` | 624 | 556 |
| `half_units` fault, `tran` | 147 | 144 |
| `bw` | 31 | 31 |
| `pd` | 21 | 23 |
| `pd_gating_ignored` fault, `pd` | 25 | 26 |
| all | 2970 | 2574 |

On two cores the leak deck took 0.74 of its CPU time before and the tran deck 0.89, less than the
0.6 and 0.74 that the runs side by side on eight cores read, and the wake deck, whose deck did not
change, read 6 % more; single runs of one deck on idle cores scattered by up to 30 % between
solvers, so these CPU figures carry that much noise. The block's sign-off stage fell by 3.35
minutes, and the tests of the changed decks added most of the 1.7 minutes of pytest.

The repair issue's bars, 32 minutes of `.ci/run` on two cores with 1800 CPU s of the block's
simulations, are not met: the run took 38.08 minutes with 2574 CPU s. The row
plan:npath_mixer:ci_two_cores in signoff/pending carries these figures. What stands in the way
is sections 2 and 3: no step or window that reads the same figures is cheaper, and the wake deck,
now the second cost, is set by its estimator.

`make budget` in the same run projected `.ci/run` on two cores with every row on the extracted
block at 53.0 minutes: 16.4 minutes outside the block's simulations (the terms of tools/budget.toml
before this run), and 4386 CPU s of simulation, the run's 2574 taken by the study's ratios. With
the terms of this run (16.6 minutes) it is 53.2 minutes, under the limit of 55, and the row
plan:npath_mixer:budget left signoff/pending. The projection holds KLU on the extracted block;
with the default solver the ratios are 2.2 to 2.7, and it would be near 75 minutes.

## 6. Not done

- The study core carries the extracted switch pair and LO chains but not the banks' and the
  routes' wiring, so the ratios in tools/budget.toml stand only until the block's own extraction.
- The wake deck was not cut (section 2), and it is now the largest cost after the leak deck.
- The tran deck's gain scatters by up to a quarter of a dB from run to run at the steps tried
  (section 2); the study's 0.1 dB bound is met at its ten points, and no larger set of points was
  run.
- The 200-sample runs of `make mc` were not made with the new decks.
- The trials of 6.01 and 7.22 ps for the leak deck and the breakpoint grid of section 3 were run
  with scratch decks and an earlier form of cost.py, whose output is not kept.
