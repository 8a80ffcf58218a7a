# npath_mixer: power-down, wake, bandwidth and LO leakage

## 1. Benches

The block's power-down input holds both switch gates low and stops the LO chains, while the bias
resistors keep both baseband nodes at 0 V, so the banks keep their DC level and waking is not a
recharge. Four benches read what a duty-cycled receiver needs from that: `pd` (the supply current
asleep and the gates), `wake` (the time to hear again), `bw` (the baseband bandwidth) and `leak`
(the LO power that reaches the antenna side). Their definitions, conditions and failure causes
are in benches/README.md, sections 3.3 to 3.6. Every bench drives the block as the `tran` bench
does: a 300 ohm source at RF and two 0.5 V sine LOs about VDD/2.

## 2. Figures on the schematic

Table 1 gives the figures of `signoff run signoff/npath_mixer.toml` on the schematic, run on
2026-12-22 on the working tree that became the commit "npath_mixer: pd, wake, bw and leak
benches". The rows' items ROW/schematic pass, and the rows stay open because the block has no
layout.

| row | limit | worst on the schematic | corner | range over the corners |
|---|---|---|---|---|
| `wake` | at most 5 us | 1.836 us | ff_cold | 1.622 to 1.836 |
| `ipd` | at most 1 uA | 0.068 uA | ff_hot | 0.00082 to 0.068 |
| `pd_gate` (the project's) | at most 0.1 V | 5.6 uV | ff_hot | 0.41 to 5.6 uV |
| `lo_leak` (stretch) | at most -80 dBm | -122.2 dBm | tt | -157.8 to -122.2 |
| `lo_leak_mc` (stretch, the project's) | at most -80 dBm | -80.94 dBm | tt, sample 9 | -102.8 to -80.94 |
| `bw` (stretch, no limit) | none | 2.138 MHz | tt | |

The leak figures of Table 1 are those of the leak deck before the bench cost study (0.20 us of
settling, 433 cycles at 10 ps). With the deck it left (0.35 us, 22 cycles at 5 ps, KLU), the
sign-off of section 5 of that study read lo_leak at -127.96 to -113.96 dBm over the corners, the
symmetric schematic's residue, and lo_leak_mc at -80.79 dBm (tt, sample 9), 0.79 dB of margin.

The wake time is set almost wholly by the estimator, whose window is one IF period (2 us). The
band's own time constant is 66 ns (eq. 4), and the reading moves from 0.81 to 0.92 of a window
with the phase of the IF tone at t0, which differs between corners. Every run decided at its
first checkpoint, 2.0 us after t0, so the wake runs simulate 5.05 us each, of which 0.95 us is the
awake run for the final value. The resumed checkpoints were run once on a copy of the deck at tt
whose first checkpoint lay half a window after t0, with 0.3 us between them (`signoff sim`). It
resumed four times, decided 2.2 us after t0 and read 1.7531 us against 1.7529 us. The final value reads 8.42 to 9.07 dB of gain, within 0.04 dB of
the `tran` bench's gain at the same corner, which also carries the 10 MHz tone.

The power-down current is the leakage of the chains' PMOS on VDD. The held states read above the
running LO at every corner (0.0680 against 0.0667 uA at ff_hot), and the switch gates stay at or
below 5.6 uV in power-down.

At the corners the block is symmetric, and the leakage row reads only the start-up offset of the
baseband or the solver's floor (benches/README.md, section 3.6). Under mismatch the block leaks a
steady tone, and the least margin of the 20 samples at tt is 0.94 dB. The layout's asymmetry will
add to it, so this stretch row is the nearest to its limit.

## 3. Second figures

Each figure that signoff does not re-simulate is compared once with a hand figure or a second
simulation (Table 2).

| figure | compared with | result | where |
|---|---|---|---|
| `ipd_ua` | the sum of the currents into every MOS terminal on VDD at a DC operating point of the same schematic, tt and ff_hot | within 1e-5 (1.02381 against 1.02380 nA at tt, 67.953 against 67.953 nA at ff_hot); a flipped sense and a doubled current fail the 20 % bound | tests/test_npath_pd.py |
| `wake_us` | the estimator on a one-pole response of known time constant, through wake.py on an uneven record | within two steps of the estimator on the exact grid for 30, 60 and 240 ns; 240 ns reads 0.20 us later than 60 ns | tests/test_npath_wake.py |
| `wake_us` at tt | eq. 4's band (2.408 MHz) driven by the awake run's own tone from t0, through the estimator | 1.7529 against 1.7545 us (-1.6 ns), within 10 ns | make model-check |
| `f3db_mhz` | eq. 4 with the split banks, the bias resistors and the overlap shunt | 2.138 against 2.408 MHz (ratio 0.888), within 25 % | make model-check |
| `f3db_mhz` | the ideal two-path circuit through the bench | 2.3612 against 2.3642 MHz, within 3 %; halved and doubled banks read 4.717 and 1.140 MHz | tests/test_bandwidth.py |
| `lo_leak_dbm` | a sine current of known power injected into RF by a stand-in cell | -80.0005 dBm for -80 dBm; twice the current reads 6.02 dB higher; tones at 2 f_LO and f_LO + 10 MHz read below -177 dBm | tests/test_leak.py |

The wake comparison is weak on the band itself: a band twice as slow moves the hand figure by
about 10 ns, because the window dominates the reading. It catches a window timed at its start or
of another length. The bandwidth reads 11 % under
eq. 4. The gap between the gates (113 ps at tt, `skew_ps`) leaves each switch on for about 90 %
of its half period, which would account for it, but no run has isolated that cause.

## 4. Crossings

`doc/studies/crossings.py pd wake` ran both decks once on the committed schematic at the four
crossings of the sizing, outside CI. Every binding row holds (Table 3).

| crossing | ipd (uA) | wake (us) | power-down amplitude (dB under final) | final gain (dB) |
|---|---|---|---|---|
| ss, 1.08 V, -40 C | 6.4e-5 | 1.593 | 239.4 | 9.18 |
| ff, 1.08 V, 85 C | 0.0555 | 1.775 | 155.3 | 8.64 |
| ff, res and cap wcs | 0.0076 | 1.818 | 177.5 | 8.46 |
| ss, res and cap bcs | 1.3e-4 | 1.670 | 212.8 | 8.91 |

## 5. Budget

This section gives the budget before the bench cost study, which cut the leak and tran decks and
replaces it (Bench cost study, section 5). Table 4 gives each bench's runs and cost in the sign-off run of Table 1 (`make budget`), with eight
runs at a time on the 8-core machine.

| bench | runs | simulated us | CPU s | c (CPU s per simulated us) |
|---|---|---|---|---|
| `tran` | 26 | 24.74 | 819 | 33.1 |
| `wake` | 6 | 30.32 | 925 | 30.5 |
| `leak` | 26 | 31.22 | 1987 | 63.6 |
| `bw` | 1 | 1.22 | 44 | 36.1 |
| `pd` | 6 | 0.35 | 23 | 66.3 |
| `half_units` fault, `tran` | 6 | 5.71 | 172 | 30.1 |
| `pd_gating_ignored` fault, `pd` | 6 | 0.35 | 31 | 89.6 |

The simulations of one sign-off take 4001 CPU s on the schematic. The leak bench costs the most,
because its 10 ps step doubles c and its 20 mismatch samples run 1.2 us each. The wake bench is
next: the estimator needs a whole IF period of power-down before t0 and another after it, and the
final value needs its own awake run.

The same configuration was run once on two cores (`taskset -c 6,7 signoff run
signoff/npath_mixer.toml -j 2`, with other runs on the machine's other cores). It took 31.5
minutes: 28.3 for the rows and 3.3 for the faults, with 3509 CPU s of simulation (c of 29.3 for
`tran`, 31.6 for `wake` and 49.8 for `leak`). Taking the extracted block's c as three times the
schematic's, the block's simulations would take 10,500 CPU s, 88 minutes on two cores. The rest of
`.ci/run` took 23.7 minutes on two cores at commit bd648a6, so the projection is about 115 minutes,
about twice the budget of 60, and the row plan:npath_mixer:budget in signoff/pending kept it
open until the Bench cost study. A study of solver options and windows on the extracted block must take c, the leak step and
the wake run's power-down part down by about half before the bench list is frozen. The noise bench
is still to come.
