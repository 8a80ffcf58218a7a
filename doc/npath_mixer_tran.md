# npath_mixer: schematic, ron and tran benches

## 1. Schematic

The block's schematic is rendered by `make views` from `designs/npath_mixer/sizes.toml` through
the template `designs/npath_mixer/npath_mixer.spice.j2` (renderer `designs/npath_mixer/schematic.py`)
into `build/views/npath_mixer.spice`. The committed copy `views/npath_mixer.spice` is held equal to
it by signoff's rebuilt check. Sign-off simulates the built file, so a fault patch on sizes.toml
reaches the schematic. The pins are `RF BBP BBN LOP LON PD VDD VSS`.

Table 1 lists what the schematic holds. Every element is a kit device or a cell of the project,
and no instance of a project cell carries `m=`.

| instance | cell or device | size | nets |
|---|---|---|---|
| `Xswitch` | `switch_pair_mixer` | 4 fingers of 4.20 x 0.13 um a switch | COM = RF, OUT1 = BBP, OUT2 = BBN, B = VSS |
| `Xlo` | `lo_buffer_typ` | 2 tapered inverters, last NMOS 2.4 um | gates g1 and g2 to the switches |
| `XCP0..5`, `XCN0..5` | `cap_cmim` | 60.47 um square | BBP and BBN to VSS, bottom plates on VSS |
| `XCD0..5` | `cap_cmim` | 60.47 um square | between BBP and BBN, top plates alternating |
| `XRP`, `XRN` | `rppd` | 0.5 x 135 um | BBP and BBN to VSS |

The LO inputs are DC-coupled: each chain's NAND takes its LO sine directly. The chain's last
stage is the switch width over 7, and never less than the chain's least last stage (1.5 um), so
that a narrower switch still builds.

## 2. Benches

The `ron` bench reads each switch through its own chain with static LO levels (LOP high and LON
low selects RF to BBP). The `tran` bench drives RF from 300 ohm with two tones of 1.549 mV EMF
each (-60 dBm available) at f_LO + 500 kHz and f_LO + 10 MHz, with the LO as two 0.5 V sines about
VDD/2. `benches/npath_mixer/tones.py` fits DC and both tones by least squares over the window and
reads the overlap and the least skew of the gates with the LO chain's edge code. The definitions
are in benches/README.md, section 3.

Table 2 gives the figures of `signoff run signoff/npath_mixer.toml` on the schematic, run on
2026-12-22 on the working tree that became the commit "npath_mixer: schematic, ron and tran
benches". The rows' items ROW/schematic pass. The rows themselves stay open because the block has
no layout.

| row | limit | worst on the schematic | corner | range over the six corners |
|---|---|---|---|---|
| `ron` | at most 60 ohm | 51.71 ohm | ss_hot | 30.10 to 51.71 |
| `gain` | at least 5 dB | 8.41 dB | ff_hot | 8.41 to 9.06 |
| `atten` | at least 10 dB | 11.98 dB | ff_cold | 11.98 to 15.11 |
| `idd` | at most 200 uA | 107.0 uA | ff_hot | 67.7 to 107.0 |
| `overlap` (stretch) | none | 0 ps | every corner | 0 |
| `skew` (stretch) | none | 65.6 ps | ff_hot | 65.6 to 190.9 |
| `ron_mc` | at most 60 ohm | 37.88 ohm | tt, 20 samples | 37.17 to 37.88 |
| `gain_mc` | at least 5 dB | 8.59 dB | tt, 20 samples | 8.59 to 8.78 |
| `atten_mc` | at least 10 dB | 13.25 dB | tt, 20 samples | 13.25 to 13.45 |

The Ron of the schematic is the bare kit device's, because the schematic holds no wiring.
tests/test_npath_mixer.py holds the bench's Ron within 0.5 % of the sizing's own run of the bare
device at tt and ss_hot. The layout's wiring, which doc/sizing.rst budgets at 4.1 ohm at ss_hot,
comes with the extracted block.

`make mc N=200` runs the sampled benches with 200 samples through `signoff sim`. Its ron half
(`signoff sim signoff/npath_mixer.toml ron --corner tt --samples 200`) read Ron from 36.88 to
38.20 ohm, sigma 0.25 ohm. The 200-sample tran run was not made, because it takes about four
CPU hours.

## 3. Settling, window, step and budget

The settling time, window and max step were chosen by `doc/studies/tran_window.py`. It runs the
deck at tt and ff_cold with a 20 ps and a 40 ps max step (gear, reltol 1e-3), records from 0.1 to
2.5 us, and reads shorter records cut from the same run against a reference of 0.5 us settling
and a 2 us rectangular FFT. Table 3 gives the differences from the reference of the 20 ps run for
some of the candidates.

| settling (us) | window (us) | tt gain (dB) | tt atten (dB) | ff_cold gain (dB) | ff_cold atten (dB) |
|---|---|---|---|---|---|
| 0.20 | 0.45 | -0.619 | -0.599 | -0.409 | -0.392 |
| 0.30 | 0.45 | -0.189 | -0.189 | -0.114 | -0.119 |
| 0.40 | 0.45 | -0.064 | -0.069 | -0.025 | -0.036 |
| 0.50 | 0.45 | -0.018 | -0.024 | -0.008 | -0.019 |
| 0.50 | 1.00 | -0.002 | -0.001 | -0.002 | -0.001 |

The error is the tones' start-up transient, which decays with the band's time constant, and it
reads larger at tt than at ff_cold. 0.50 us of settling and a 0.45 us window (217 and 195 LO
cycles) were chosen, within 0.03 dB at both corners. A window under 0.42 us is refused by the fit
(condition number above 30). With a 40 ps step, the same candidates scatter by up to 0.6 dB at tt
(+0.443 dB gain at 0.50 and 0.60 us), so 40 ps is refused.

The Bench cost study, section 2, later cut the settling to 0.40 us
(174 cycles) and set the max step to T_LO / 96 (24.06 ps), which reads the gain and the
attenuation within 0.1 dB of the choice above at tt, ff_hot, ff_cold and two mismatch samples, on
the schematic and on the study core. The figures of Table 2 are those of the earlier bench.

Table 4 gives c, the CPU seconds per simulated us on one thread, from the same study (four runs
side by side on the 8-core machine, 2.501 us each).

| corner | max step | CPU s | c (s/us) | reference gain (dB) | reference atten (dB) |
|---|---|---|---|---|---|
| tt | 20 ps | 138.9 | 55.5 | 8.699 | 13.375 |
| tt | 40 ps | 96.3 | 38.5 | 8.544 | 13.328 |
| ff_cold | 20 ps | 148.0 | 59.2 | 8.431 | 11.999 |
| ff_cold | 40 ps | 108.7 | 43.5 | 8.413 | 12.005 |

The rest of this section is the budget as it stood before the bench cost study, which replaces
it (Bench cost study, section 5). In the sign-off run of Table 2, `tools/budget.py` (make budget, printed by every CI run) read 26
tran runs of 0.95 us at c = 81.3 and 6 half-units fault runs at c = 66.6, with eight runs at a
time on the 8-core machine, and 26 ron runs. The spec check took 308 s and the faults 140 s there.

The projection for two cores takes the 31 tran runs of 0.9515 us a sign-off (6 corners, 20
samples and the half-units fault at 6 corners). On the schematic at c = 55.5 that is 1637 CPU s,
13.6 minutes on two cores. With the extracted block's c taken as three times the schematic's
(167 s/us), it is 4910 CPU s, 41 minutes. The rest of `.ci/run` took 23.7 minutes on two cores
(taskset, commit bd648a6), and the tests added here take about half a minute more, so the
projection is about 66 minutes, over the budget of 60. With the pd, wake, leak and bw benches
it was about 115 minutes ("npath_mixer: power-down, wake, bandwidth and LO leakage", section
5), and the row plan:npath_mixer:budget in signoff/pending kept it open until the Bench cost
study.

## 4. Faults

Both faults are patches on sizes.toml, judged by the rows' schematic items because the block has
no layout. In the run of Table 2, `half_units` (3 units in place of 6 in each group) read an
attenuation of 6.82 to 9.74 dB, under 10 dB at all six corners, and `switch_width_halved` (2.10 um
fingers) read a Ron of 62.5 to 109.5 ohm, over 60 ohm at all six corners.

## 5. Model comparison

`make model-check` runs `python -m buswell.sizing.compare` on the values of the last sign-off. It
computes eq. 4 of the two-path model with the split banks, the bias resistors and the overlap
shunt of the measured overlap, from the bare switch, the cap_cmim unit and the rppd of the kit's
models at tt and the bench's 300 ohm source, and fails when the transistor-level gain at tt is
more than 1 dB away or a figure is missing. On the run of Table 2 it read 7.85 dB against 8.68 dB
(+0.83 dB). The transistor level reads above 8/pi minus the roll-off, because the RF port sees
the open source during the gaps between the gates, which the model leaves out.

## 6. Crossings

`doc/studies/crossings.py ron tran` ran the ron and tran decks once on the committed schematic at the
four crossings, outside CI. Every binding row holds (Table 5).

| crossing | Ron (ohm) | gain (dB) | atten (dB) | idd (uA) | overlap (ps) | skew (ps) |
|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C | 43.25 | 9.18 | 14.25 | 67.52 | 0 | 203.87 |
| ff, 1.08 V, 85 C | 47.17 | 8.64 | 13.54 | 76.87 | 0 | 104.63 |
| ff, res and cap wcs | 37.31 | 8.46 | 13.87 | 86.73 | 0 | 84.64 |
| ss, res and cap bcs | 38.89 | 8.90 | 12.82 | 76.05 | 0 | 147.41 |
