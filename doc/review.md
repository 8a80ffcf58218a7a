# Review table

One row for each finding of the design review (R1..R15) and each case of the second review of the
plan (S1, S2): what in the project covers it, and its state. "Built" means the named check or
test exists in the repository; "open: later issue" names the part of the plan (the buswell
architecture) that will build what is missing. So far the project holds the library skeleton,
the switch_pair, guard_ring, mirror and cap_array primitives, the ring and centroid checks, the two signoff configurations, the
pin-order test and the wake estimator; the npath_mixer block is not built, and every row of
signoff/npath_mixer.toml is listed in signoff/pending.

| finding | what covers it | state |
|---|---|---|
| R1. LO overlap collapses gain and attenuation at the fast corners | nothing yet; planned: `lo_buffer` with gating against the other chain, `overlap_ps` from the `tran` bench at every corner, the overlap shunt in buswell.sizing against an ideal-drive duty sweep | open: later issue (`lo_buffer` primitive, `tran` bench, sizing) |
| R2. Row 1 can pass with no wiring resistance | signoff/npath_mixer.toml sets `parasitics = "rc"` on the block; signoff/primitives.toml sets it on every primitive, so the switch pair's Ron and mismatch rows are taken with wire resistance; tests/test_ron_pair.py: on the extracted pairs each switch's Ron lies between 1 and 1.25 times the bare kit devices, and the bare 20 um switch lies within 8 % of the plan's 33 ohm (tt) and 46.2 ohm (ss, 1.08 V, 85 C) | partly built for the primitives; the block's `ron` bench, its hand count of squares and vias, a test holding the block's rc setting and the datasheet's note: open: later issue (npath_mixer) |
| R3. Views do not share one pin order | tests/test_pin_order.py: the `.subckt` line, the LEF pins and the GDS labels of each built cell in one order | partly built; the xschem symbol, its comparison and `[[rebuilt]]` for the block's views: open: later issue (npath_mixer views) |
| R4. Supply current and noise figure have no hand check | nothing yet; planned: idd as a time integral, checked on a kit inverter into a cap_cmim against C V f; NF of the ideal two-path, 3.92 dB | open: later issue (`tran` and `noise` benches, tests/cases) |
| R5. A cap between BBP and BBN counts twice, not zero | buswell/primitives/cap_array.py bank mode: nets of point-mirrored unit pairs, so any union of them (all to VSS for C_g, all to the other node for C_d, half to BBP and half to BBN) keeps one centroid; planned: C_IF = C_g + 2 C_d in buswell.sizing, against the ideal-switch deck in both configurations | partly built (the bank array); the sizing and the split banks of the block: open: later issue (sizing, baseband banks) |
| R6. The bandwidth comparison has no transistor figure | signoff/pending lists the missing `bw` row; planned: `bw` bench, a stretch row with no limit at tt, both model comparisons failing on a missing figure | open: later issue (`bw` bench, the models of section 5) |
| R7. The guard-ring fault can be "caught" by a crash | buswell/checks/ring.py; tests/test_ring_check.py: the exact verdict line for an unringed device, exit 2 with no verdict line on an internal error (missing, garbled, truncated GDS, unknown layer, a crash); signoff/primitives.toml fault `switch_pair_ring_deleted` (tests/cases/faults/switch_pair_ring_deleted.patch) with `says` the exact verdict line, caught in signoff's faults check | built for the primitives; the block's own ring fault (architecture section 6): open: later issue (npath_mixer faults) |
| R8. Primitives cannot be signed off as kind analog | signoff/primitives.toml: kind cells, `row = false`; switch_pair (smallest, defaults, largest), guard_ring (ptap and ntap, smallest and largest), mirror (n and p, abba and cross, smallest and largest) and cap_array (binary and bank, smallest and largest, and the VGA's 0.43 pF set), each with a LEF and a bench; the rings' bench is refused by signoff for a device-less cell, so two 'tool:' rows stand in signoff/pending with tests/test_guard_ring_reach.py as the own check | built for switch_pair, guard_ring, mirror and cap_array; lo_route and lo_buffer: open: later issue (those primitives) |
| R9. One CI run exceeds the time budget | nothing yet; planned: CI prints c, each bench's run count and each stage's minutes; the block keeps about 32 fingers and 12 bank units a node | open: later issue (CI timing output with the block's benches; the block's layout) |
| R10. The noise run and the half-units fault run last | the locked limits order rows longest run first (wake, then nf); planned: the noise record fixed by count with its spread printed, the half-units fault listed first | open: later issue (`noise` bench, the block's fault list) |
| R11. Saved vectors reach gigabytes a run | benches/wake/estimate.py reads only a linearized two-column record and refuses an uneven grid; planned: a `.save` list in every deck and a test over benches/ | open: later issue (the block's decks and the test over benches/) |
| R12. The wake figure can pass without a wake | benches/wake/estimate.py fails when power-down is not 20 dB below the final value or the record cannot decide; tests/test_wake_estimate.py: a PD that does nothing fails, -20.05 dB passes and -19.95 dB fails, a record short of one window past t0 fails | partly built; the `wake` deck and the row `spec:wake` (pending): open: later issue (the block's benches) |
| R13. Power-down with the gates held high goes unseen | nothing yet; planned: the `pd` run fails on a switch gate above 0.1 V; an inverted-chain case | open: later issue (`pd` bench, `lo_buffer`) |
| R14. Small-unit banks miss the area row; the fault must stand | buswell/primitives/cap_array.py: bank units of up to the kit's largest cmim (cmim_maxC, under MIM.g's 5625 um2), an even count, neighbours of one net on one Metal5 plate; tests/test_cap_array.py holds the bounds to the kit; planned: sizes.toml written only by `make sizes`, with a test that `make views` leaves it untouched | partly built (the bank array); sizing, the block's banks, the half-units fault and the area row: open: later issue (sizing, npath_mixer) |
| R15. Supply current passes only with short LO routes | nothing yet; planned: the 350 fF budget in sizes.toml against the extracted gate-net capacitance; `lo_route` before the buffers | open: later issue (sizing, `lo_route`, `lo_buffer`, the block's layout) |
| S1. The wake bench can pass a block that takes 9 us to wake | benches/wake/estimate.py: estimates timed at the end of their window, final value from `tran` at the same corner, refused unless the last window is within 0.5 dB of it; tests/test_wake_estimate.py: the analytic 1 dB time of 1 - exp(-t/tau) within one step early and one step plus one window late, case 1 refused as undecided, last window at +-0.49 dB passes and +-0.51 dB fails; docs/studies/wake_case1.py and docs/studies/second_review_cases.md | estimator built; the `wake` deck and the hand-off of the settled amplitude from `tran`: open: later issue (the block's benches) |
| S2. The DC `ron` bench cannot select a switch behind AC-coupled LO inputs | docs/studies/ac_coupled_input.sp (ngspice, tt: an AC-coupled, self-biased inverter rests at its 0.617 V trip point with the LO pin at 0 V and at 1.2 V); the definition for both couplings in benches/README.md, section "ron" | definition written; the block's `ron` bench: open: later issue (the block's benches, with `lo_buffer`) |
