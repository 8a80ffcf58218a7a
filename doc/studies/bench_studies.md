# Wake and ron bench studies

Two benches of the npath_mixer block were first defined in ways that could not judge the block.
The wake bench could pass a block that takes 8.875 us to wake, and the DC ron bench could not select
a switch behind AC-coupled LO inputs. The two studies below show each problem and the definition
that replaces it. They back findings S1 and S2 of the project's review table (`doc/design_review.rst`).
Every number is copied from the output of the command named with it. None comes from the block
itself, which is not built yet.

## 1. Wake time of a slow envelope

### 1.1 Setup

The record is a 500 kHz tone of unit settled amplitude, zero in power-down, whose amplitude
recovers as 1 - exp(-t/4 us) after `PD` falls at t0 = 3 us. It is sampled every 1 ns, and the
window slides by 10 samples. The tone's phase at t = 0 is 0.3 rad in the single runs, and 24
phases spread evenly over one turn are used for the sweeps. The gain is truly within 1 dB of its
final value at tau ln(1 / (1 - 10^(-1/20))) after t0.

Table 1 compares the two estimators that are run on the record.

| | original | fixed (`benches/wake/estimate.py`) |
|---|---|---|
| final value | the record's own last window | the settled amplitude of the `tran` bench, here the envelope's limit of 1 |
| time of an estimate | start or centre of its window | end of its window |
| run length | t0 + 7 us | any, refused unless the last window is within 0.5 dB of the final value |

Both use the same single-bin DFT over one 2 us IF period. The results were printed by
`.venv/bin/python doc/studies/wake_slow_envelope.py`, run from the project's root after `make venv`.

### 1.2 Results

Table 2 gives the results for the original run length, which ends at t0 + 7 us. The analytic
1 dB time is 8.875 us (`truth_1db_us`).

| quantity | phase 0.3 rad | 24 phases |
|---|---|---|
| original, last window (t0 + 5 to t0 + 7 us) against the settled value | 0.7698 (-2.27 dB) | 0.7656 to 0.7835 |
| original, start of the first in-band window | t0 + 3.56 us | |
| original, wake time with windows timed at their start | 3.55 us | 3.47 to 3.85 us |
| original, wake time with windows timed at their centre | 4.55 us | 4.47 to 4.85 us |
| fixed | refused, last window -2.27 dB from the settled value | refused at 24 of 24 |

Table 3 gives the results for a run to t0 + 16 us, long enough for the last window to settle.

| quantity | phase 0.3 rad | 24 phases |
|---|---|---|
| original, last window against the settled value | 0.9757 | |
| original, wake time timed at window start | 7.29 us | |
| original, wake time timed at window centre | 8.29 us | |
| fixed, `last_rel_db` | -0.213 dB | |
| fixed, `wake_us` (10 ns step, 2 us window) | 9.99 us | 9.75 to 10.07 us |

Table 4 shows how late the fixed estimator reads against the analytic 1 dB time, on runs to
t0 + 12 tau + 2 windows over the 24 phases.

| tau (us) | 1 dB time (us) | reading minus 1 dB time (us) |
|---|---|---|
| 0.1 | 0.222 | 1.36 to 1.76 |
| 0.5 | 1.109 | 1.11 to 1.42 |
| 1.0 | 2.219 | 0.98 to 1.30 |
| 2.0 | 4.437 | 0.91 to 1.23 |
| 4.0 | 8.875 | 0.88 to 1.20 |

### 1.3 Conclusions

The original estimator reads 3.55 us at window start and 4.55 us at window centre. Both pass the
wake row (at most 5 us) on a block that takes 8.875 us to wake. Timed at window start, no reading
of a run that ends at t0 + 7 us can exceed 5 us, the start of its last window, and the row can
never fail. The readings move with the tone's phase because the one-period DFT of a changing
envelope keeps an image term at -f_IF.

The fixed estimator refuses the same record at every phase, and the row fails as undecided instead
of passing. On the long record it reads 9.75 to 10.07 us and fails the row, as it should, while the
original estimator still reads 7.29 us at window start.

The end-timed figure is never early. It reads late by 0.88 to 1.76 us over the time constants of
Table 4, less than one 2 us window. A block must therefore be within 1 dB that much sooner than
5 us to pass, and the limit itself is unchanged. `tests/test_wake_estimate.py` holds the figure
between one slide step early and one step plus one window late of the analytic 1 dB time.

The `wake` deck and the `tran` run that gives the settled amplitude come with the block. The
estimator has been run on synthetic records only.

## 2. ron behind AC-coupled LO inputs

### 2.1 Setup

The block may AC-couple and self-bias its LO input stages. A DC ron bench selects each switch by
the levels on `LOP` and `LON`. At DC the coupling capacitors are open, so each input stage would
rest at its own trip point whatever the pins do, and the bench could not select a switch.

The deck `doc/studies/ac_coupled_input.sp` contains one kit inverter (sg13_lv_nmos of 1 um and
sg13_lv_pmos of 2 um, both 0.13 um long with one finger). Its input is coupled from the LO pin
through an ideal 1 pF capacitor and biased through an ideal 10 Mohm resistor from its output. The
operating point is solved with the LO pin at 0 V and at 1.2 V, with tt models at 1.2 V and 27 C.
A DC-coupled inverter at the same pin levels is the contrast, and a DC sweep of that inverter
gives the trip point as the input at which vout = vin. The deck was run from the project's root
with the following commands, which copy it and the kit's `.spiceinit` into a scratch folder:

    export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1
    scratch=$(mktemp -d)
    cp doc/studies/ac_coupled_input.sp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit $scratch
    cd $scratch && taskset -c 0 ngspice -b ac_coupled_input.sp

### 2.2 Results

Table 5 gives the values that ngspice 45 printed.

| figure | value (V) | node |
|---|---|---|
| `ac_lo_in_v` | 0.617305 | AC-coupled input, LO pin at 0 V |
| `ac_lo_out_v` | 0.617292 | AC-coupled output, LO pin at 0 V |
| `ac_hi_in_v` | 0.617305 | AC-coupled input, LO pin at 1.2 V |
| `ac_hi_out_v` | 0.617292 | AC-coupled output, LO pin at 1.2 V |
| `dc_lo_out_v` | 1.2 | DC-coupled output, LO pin at 0 V |
| `dc_hi_out_v` | 6.76115E-08 | DC-coupled output, LO pin at 1.2 V |
| `trip_v` | 0.617304 | trip point of the DC-coupled inverter |

### 2.3 Conclusions

The AC-coupled stage rests at the inverter's trip point at both pin levels, with the same
voltages to six digits. The 13 uV between its input and output is the gate leakage current
flowing through the 10 Mohm resistor. A DC bench that sets `LOP` high and `LON` low therefore
selects neither switch. The DC-coupled stage follows its pin from rail to rail.

The full buffer chain and the cross-coupled gating were not simulated, because the `lo_buffer`
primitive is not built. Past the first stage, the state in which the chain settles from two
inputs at their trip points depends on mismatch and sizing.

The ron bench is now defined for both couplings in `benches/README.md`, section 3.1. For an
AC-coupled block it is measured with the LO running, from V(RF) while the gate of each switch
stands at its settled high level.
