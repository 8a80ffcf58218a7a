# The second review of the plan: cases 1 and 2

Two cases of the second review of the plan, each with the run that shows it and the fix now in the
project. Numbers are copied from the output of the commands named; nothing here comes from the
npath_mixer block itself, which is not built yet.

## Case 1: the wake figure of a slow envelope

The case: the `wake` bench (the buswell architecture, section 4) estimates the IF amplitude over
one 2 us IF period without saying which instant of the window the estimate belongs to, and takes
the final value from its own record, which ends at t0 + 7 us. On a gain that recovers as
1 - exp(-t/4 us), truly within 1 dB only at 4 us x ln(1/(1 - 10^(-1/20))) = 8.875 us, the last
window reads 0.77 of the settled value, and the plan's estimator reads about 3.7 us (window start)
or 4.7 us (centre): both pass row 5 (<= 5 us). With start times no reading can exceed 5 us, the
start of the last window, so the row cannot fail.

The fix, in `benches/wake/estimate.py`: each single-bin DFT estimate over one IF period is timed
at the END of its window; the final value is the settled IF amplitude of the `tran` bench at the
same corner, given on the command line; the record is refused (exit 1, no `wake_us` line) when
its last window is not within 0.5 dB (`LAST_WINDOW_TOL_DB`) of that value, when the power-down
amplitude is not at least 20 dB below it (the design review, finding R12), when it holds no full
window before t0 or after t0, and when it is missing, garbled or not on a uniform grid.

Run: `/tmp/venv/bin/python docs/studies/wake_case1.py` (numpy; the script builds the case's
envelope on a 500 kHz tone sampled every 1 ns, PD edge t0 = 3 us, power-down amplitude 0, window
slide 10 samples, and runs both estimators on it). Output:

    truth_1db_us = 8.875
    run = t0 + 7 us
      plan: last window (t0+5 to t0+7 us) = 0.7698 of settled, -2.27 dB
      plan: first in-band window starts at t0 + 3.56 us
      plan: wake_us (window start) = 3.55
      plan: wake_us (window centre) = 4.55
      fixed: FAIL: last window is -2.27 dB from the settled final value, outside +-0.5 dB: the record is too short or the gain has not settled
      over 24 phases: plan last window 0.7656 to 0.7835; wake_us (start) 3.47 to 3.85; (centre) 4.47 to 4.85
      over 24 phases: fixed estimator refuses 24 of 24
    run = t0 + 16 us
      plan: last window = 0.9757; wake_us (start) = 7.29, (centre) = 8.29
      fixed: last_rel_db = -0.213; wake_us = 9.99 (step 10 ns, window 2 us)
      over 24 phases: fixed wake_us 9.75 to 10.07
    fixed estimator, long runs (t0 + 12 tau + 2 windows), 24 phases: reading - truth
      tau = 0.1 us: truth 0.222 us, late by 1.36 to 1.76 us
      tau = 0.5 us: truth 1.109 us, late by 1.11 to 1.42 us
      tau = 1.0 us: truth 2.219 us, late by 0.98 to 1.30 us
      tau = 2.0 us: truth 4.437 us, late by 0.91 to 1.23 us
      tau = 4.0 us: truth 8.875 us, late by 0.88 to 1.20 us

What it shows:
- The plan's estimator on the case's record reads 3.55 us (start) or 4.55 us (centre), and 3.47
  to 3.85 us or 4.47 to 4.85 us over the tone's phase: row 5 passes on a block that takes
  8.9 us to wake. The case's hand figures (0.77, 3.7 us, 4.7 us) take the window's amplitude as
  the mean of the envelope over it; the one-period DFT of a changing envelope also keeps an image
  term at -f_IF, which moves each reading by a few tenths of a microsecond with the phase.
- The fixed estimator refuses the same record at every phase (the last window is 2.27 dB under
  the settled value), so the row fails as undecided rather than passing.
- On a record long enough to settle (t0 + 16 us) the fixed estimator reads 9.75 to 10.07 us, past
  the truth (8.875 us) by 0.9 to 1.2 us: row 5 fails, as it should. The plan's estimator on that
  record still reads 7.29 us at window start, early by 1.6 us.
- The end-timed figure is never early and reads late by 0.9 to 1.8 us (about half to nearly one
  window) over the time constants above; tests/test_wake_estimate.py holds it within one slide
  step early and one step plus one window late of the analytic 1 dB time. The cost: to read
  <= 5 us the block must truly wake by about 3.2 to 4.1 us; the limit of row 5 is unchanged.

Not run: the `wake` bench deck itself and a `tran` run that gives the settled amplitude; both come
with the npath_mixer block. The estimator was run only on synthetic records.

## Case 2: ron of a block with AC-coupled LO inputs

The case: section 2 of the buswell architecture lets the block AC-couple and self-bias its LO
input stages; the `ron` bench of section 4 is a DC measurement that selects each switch by the
levels on the LO pins. At DC the coupling capacitors are open, so each input stage sits at its
own trip point whatever the pins do, the cross-coupled gating settles in an arbitrary state, and
the bench cannot select a switch.

Run: the deck `docs/studies/ac_coupled_input.sp`: one kit inverter (sg13_lv_nmos w 1 um, sg13_lv_pmos
w 2 um, both l 0.13 um, ng 1, tt models, 1.2 V, 27 C) whose input is coupled from the LO pin through
an ideal 1 pF capacitor and self-biased by an ideal 10 Mohm resistor from its output; one DC
operating point with the LO pin at 0 V and at 1.2 V; a DC-coupled inverter at the same pin levels
for contrast; the trip point from a DC sweep of the DC-coupled inverter (the input at which
vout = vin). Command, from a folder holding the deck and a copy of the kit's ngspice `.spiceinit`:

    export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 OMP_NUM_THREADS=1
    cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit .
    taskset -c 0 ngspice -b ac_coupled_input.sp

Output (ngspice 45):

    ac_lo_in_v = 0.617305
    ac_lo_out_v = 0.617292
    ac_hi_in_v = 0.617305
    ac_hi_out_v = 0.617292
    dc_lo_out_v = 1.2
    dc_hi_out_v = 6.76115E-08
    trip_v = 0.617304

| LO pin | AC-coupled input | AC-coupled output | DC-coupled output |
|---|---|---|---|
| 0 V | 0.6173 V | 0.6173 V | 1.2 V |
| 1.2 V | 0.6173 V | 0.6173 V | 68 nV |

The trip point of the inverter is 0.6173 V. The AC-coupled stage sits there at both pin levels,
identical to six digits (the 13 uV between its input and output is gate leakage across 10 Mohm),
so a DC bench that sets LOP high and LON low drives nothing: neither switch gate is selected. The
DC-coupled stage follows its pin rail to rail. Not run: a full buffer chain and the cross-coupled
gating (the `lo_buffer` primitive is not built); past the first stage, where the chain settles
from two inputs at their trip points depends on mismatch and sizing, which is the case's
"arbitrary state".

The fix, written into the description of the `ron` bench (benches/README.md, section "ron"): for an
AC-coupled block, ron is measured with the LO running, from V(RF) while each switch's gate stands at
its settled high level, for a +-10 uA step with RF and baseband at 0 V; for a DC-coupled block the
DC definition of the buswell architecture, section 4, stands.
