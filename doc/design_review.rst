=============
Design review
=============

1. Findings
===========

The design of the npath_mixer block and its primitives was read in one design review (R1 to R15),
a later review of the LO chain, the LO route and the current budget (U1 to U4), a second
review of the block's benches (S1, S2), a reading of the drawn switch pairs and their
extracted netlists at tt (T1 to T4), a reading of the extracted cap arrays with a random
fault draw against the built cells (T5 to T8), and a reading of the modes that the primitives
offer against the cells that sign-off builds (T9), a reading of the extracted LO routes at
every corner (T10, T11), a reading of the sizing's wiring count against the extracted
pairs (T12, T13), schematic probes of the LO chains into their gate loads (T14) and schematic
runs of the block's power-down, leakage and wake benches (V1 to V3), the bench cost study on
the schematic and the study core (W1 to W4) and a report of the LO chains' release with the LO
stopped (X1). Each finding has one row in the table below.
A fix that is written but not yet built is named with the pending row that keeps it open in
signoff/pending.

.. list-table:: Findings, fixes and coverage
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - Row
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - Two 20 um switches driven directly at ff_hot from 300 ohm: a gate duty of 52 % cuts the
       gain from 7.6 dB to 3.5 dB and the 10 MHz attenuation from 10.9 dB to 7.6 dB. A sine LO
       through a plain chain gives about 52 % duty.
     - Serious
     - LO inputs are sines in every bench. Each buffer chain is gated by the other chain's gate,
       the tran bench prints overlap_ps, and the sizing adds the overlap shunt Rsw T/(2 t_ov)
       for t_ov at each of the two transitions, which is Rsw T / overlap_ps from each node. The
       banks are sized with the LO chain's 5 ps row in that shunt. The fast corners are the
       worst for gain and attenuation.
     - The overlap shunt: tests/test_twopath_ideal.py (an ideal two-path circuit with 0, 20, 40
       and 80 ps of overlap a cycle reads its gain at most 0.18 dB above the model, within
       0.25 dB). The chain: lo_buffer gates each NOR on the other chain's gate, and rows
       lo_overlap_min, _typ and _max (at most 5 ps) read 0 ps at all six corners, with at least
       74 ps between one gate's fall and the other's rise (signoff run signoff/primitives.toml at
       commit ea82fa0).
       The fault lo_buffer_gating_removed, which feeds each NOR with PD in place of the other
       gate, fails lo_overlap_typ at all six corners (22.5 to 203.6 ps in the same run). benches/lo_buffer/edges.py is held to ideal pulse trains with known overlaps in
       both orders (tests/test_lo_buffer_edges.py). The block's schematic: the tran bench's
       overlap row reads 0 ps at all six corners, with at least 65.6 ps of skew (ff_hot), and
       gain and attenuation hold at every corner (8.41 dB and 11.98 dB at worst, signoff run on
       the schematic, doc/npath_mixer_tran.md, section 2). The extracted block: pending rows
       npath_mixer:spec:gain and npath_mixer:spec:atten.
   * - R2
     - Row 1 can pass with no wiring resistance. Signoff extracts capacitance only unless a cell
       sets parasitics = "rc", and the bare switch at ss_hot (46.2 ohm) leaves 13.8 ohm that vias
       and contact rows can use up unseen.
     - Serious
     - parasitics = "rc" on the block and on every MOS primitive. Ron is compared with the bare
       device plus a count of squares and vias. The datasheet states that wiring is extracted at
       the typical style.
     - For the primitives: tests/test_ron_pair.py (extracted Ron of each pair between 1 and 1.25
       times the bare devices; the bare 20 um switch within 8 % of 33 ohm at tt and 46.2 ohm at
       ss_hot). The sizing: buswell/sizing/wiring.py counts the pair's cuts and metal at Magic's
       high-end values, and tests/test_pair_wiring.py holds the count at nominal values within
       25 % of the extracted wiring of switch_pair_typ (2.5 % above it at tt). doc/sizing.rst
       adds 2.08 ohm of pair wiring and 2.06 ohm of route allowance to the device at ss_hot.
       For the block's schematic, which holds no wiring, tests/test_npath_mixer.py holds the ron
       bench within 0.5 % of the bare device at tt and ss_hot. The block's wiring count: pending
       rows npath_mixer:spec:ron and plan:npath_mixer:hand_checks.
   * - R3
     - A symbol that lists its supplies first connects RF to VDD in every schematic that uses it,
       and no check compares the symbol's or the LEF's pin order with the .subckt line.
     - Serious
     - One pin tuple feeds the labels, the .subckt line, the LEF and the symbol. The block's
       configuration sets ports, and [[rebuilt]] holds the committed views to a rebuild.
     - tests/test_pin_order.py (the .subckt line, the LEF and the GDS labels of every built cell
       in one order, each label on its pin's metal), and signoff's rebuilt check on
       signoff/primitives.toml. The block's symbol: pending row plan:npath_mixer:symbol.
   * - R4
     - A plain mean of raw i(VDD) samples reads idd several times too high, because ngspice
       crowds its time points at the LO edges. An SSB and DSB slip in NF is exactly 3 dB.
     - Serious
     - idd is a time integral over whole LO cycles, checked on a kit inverter into a cap_cmim
       against C V f within 5 %. NF is checked on the ideal two-path with noiseless switches,
       which must read 3.92 dB (a DSB slip reads 0.91 dB).
     - The integral: tests/test_idd_hand.py (a kit inverter into a cap_cmim within 5 % of C V f).
       The block's tran bench integrates i(VDD) over whole LO cycles on ngspice's own points and
       reads 107.0 uA at ff_hot on the schematic. The extracted block and NF: pending rows
       npath_mixer:spec:idd and plan:npath_mixer:nf.
   * - R5
     - The first design put 94 pF to ground on each baseband node (about 0.13 mm2 of MIM). A capacitor
       between BBP and BBN was said to do nothing, although 31.3 pF to ground per node plus
       31.3 pF between the nodes gives the same gain (7.99 dB) and attenuation (12.22 dB).
     - Serious
     - C_IF = C_g + 2 C_d with C_g >= C_d / 2. The cap_array bank mode builds nets of
       point-mirrored unit pairs, so any union of them keeps one centroid.
     - The bank array: tests/test_cap_array.py and make centroid-check on cap_array_bank_min and
       cap_array_bank_max. The split-bank formula: tests/test_twopath_ideal.py (an ideal two-path
       circuit with C_g = C_d reads the gain and the -3 dB bandwidth of the grounded bank of the
       same C_IF within 0.001 dB at every tone, and C_g + C_d would miss the bandwidth by 50 %).
       The sizing keeps C_g = C_d (doc/sizing.rst, section 5).
   * - R6
     - The bandwidth was compared but bound by no row, so report.json holds no f3db_mhz and both
       model comparisons could not run.
     - Serious
     - A stretch row with no limit runs the bw bench at tt. The model comparisons fail on a
       missing figure.
     - The row bw (stretch, tt, no limit) in signoff/npath_mixer.toml runs the bw bench in every
       sign-off, and make model-check compares its f3db_mhz with eq. 4 within 25 % after it.
       tests/test_compare.py: a missing, garbled, zero or negative bw figure, one at another
       corner only and one in kHz fail. tests/test_bandwidth.py: the ideal two-path circuit
       through the bench reads within 3 % of eq. 4, and with its banks halved and doubled. The
       Verilog-A comparison: pending row plan:npath_mixer:model_veriloga.
   * - R7
     - A ring check that crashes on a missing ring prints a traceback naming ring.py, and a short
       says text such as "ring" matches it, so the guard-ring fault counts as caught by a crash.
     - Serious
     - The fault's says text is the exact verdict line for an unringed gate. An internal error
       exits 2 and prints no verdict line.
     - tests/test_ring_check.py and tests/test_check_errors.py (the exact verdict line; exit 2
       with no verdict on a missing, garbled or truncated GDS, an unknown layer and a crash), and
       the fault switch_pair_ring_deleted in signoff/primitives.toml. The block's own ring fault:
       pending row plan:fault:guard_ring_deleted.
   * - R8
     - Kind analog refuses the guard ring and the LO route because their schematics hold no
       device, and it demands [[spec]] rows, so two of the six primitives could never pass.
     - Serious
     - signoff/primitives.toml is kind cells with row = false. Each primitive at its smallest
       and largest parameters is a cell with a LEF and a bench with binding rows.
     - signoff run signoff/primitives.toml (every CI run) for switch_pair, guard_ring, mirror,
       cap_array and lo_route. The rings' bench is refused by signoff, so two 'tool:' rows stand
       in signoff/pending and tests/test_guard_ring_reach.py stands in. lo_buffer: pending rows
       plan:primitive:lo_buffer_min and plan:primitive:lo_buffer_max.
   * - R9
     - 51 transient and 32 DC runs, about 165 us of 433 MHz transient, would take 119 to 159
       minutes a CI run on two cores.
     - Serious
     - The budget is stated as runs x simulated us x c. The block keeps about 32 fingers and 12
       bank units a node, and CI prints c, the run counts and each stage's minutes.
     - Each stage's minutes: tools/stage in make test, and c and each bench's run count:
       tools/budget.py (make budget) after the block's sign-off, both on every CI run. The Bench
       cost study, section 5, projects 53.2 minutes on two cores with every row on the
       extracted block, from the study core's measured ratios with KLU, and make budget fails
       over 55; .ci/run itself took 38.1 minutes on two cores (pending row
       plan:npath_mixer:ci_two_cores).
   * - R10
     - The noise row ran last, and a 30 us trnoise record takes 28 to 39 minutes on one core,
       near signoff's 30 minute limit. The half-units fault re-runs tran at six corners.
     - Serious
     - The noise record is fixed by count (0.5 us settling, 12 us record, 100 ps step). The
       locked rows are ordered longest run first, and the half-units fault is listed first.
     - The row order of signoff/npath_mixer.limits.toml (locked). The noise bench and the
       block's faults: pending rows plan:npath_mixer:nf and plan:fault:half_units.
   * - R11
     - A .control run saves every node. The extracted block has 1500 to 2000 vectors, so tran
       would take about 2 GB and a 30 us noise run over 20 GB.
     - Serious
     - Every deck saves only the vectors its figures read and hands its post-processing only a
       linearized capture window.
     - The primitives' decks carry .save lists, run by signoff on every CI run.
       benches/wake/estimate.py refuses a record that is not on a uniform grid
       (tests/test_wake_estimate.py). tests/test_npath_mixer.py requires a .save line in every
       deck under benches/. The tran bench saves eight vectors and hands its post-processing only
       the 0.45 us window on a T_LO / 200 grid.
   * - R12
     - If power-down does not reduce the baseband amplitude, the amplitude never leaves +-1 dB
       and wake reads 0 us. A run shorter than t0 + 5 us plus one window can never report more
       than its length.
     - Lesser
     - The estimator fails unless the power-down amplitude is at least 20 dB below the final
       value, and fails when the record is too short to decide.
     - tests/test_wake_estimate.py (a PD that does nothing fails, -20.05 dB passes and -19.95 dB
       fails, a record short of one window past t0 fails). The wake deck
       (benches/npath_mixer/wake.sp) runs on until the estimator decides, to t0 + 7 us at most,
       and its script wake.py fails with no figure on a refused record.
       tests/test_npath_wake.py runs the script on records of known shape: a PD that does
       nothing fails, -20.1 dB passes and -19.9 dB fails, and a short or unsettled record asks
       the deck to run on. On the schematic the power-down amplitude reads 158 dB or more under
       the final value at all six corners (signoff run on the schematic).
   * - R13
     - A gating NOR followed by an odd number of inverters holds both switch gates high in
       power-down. Leakage stays low, so no row fails, and the block conducts while off.
     - Lesser
     - The pd bench fails if a switch gate is above 0.1 V in power-down.
     - The chain: rows lo_pd_gate_min, _typ and _max (both gates at most 0.1 V with PD high and
       the LO running) and lo_ipd_min, _typ and _max (at most 0.5 uA) at all six corners. The
       fault lo_buffer_pd_ignored, whose NAND takes LO in place of PD's inverse, fails
       lo_pd_gate_typ at all six corners (1.14 to 1.36 V, signoff run at commit ea82fa0).
       tests/test_lo_buffer.py holds both gates low with PD high for every LO level, by a
       switch-level reading of each cell's netlist. The block: the pd bench
       (benches/npath_mixer/pd.sp and pd.py) prints no ipd figure when either switch gate is
       above 0.1 V with the LO running, with LOP held high or with LOP held low, and the highest
       gate is the figure of the project's binding row pd_gate (at most 0.1 V).
       tests/test_npath_pd.py runs it on two copies of the schematic in tests/cases/pd, one with
       the NANDs gated by PD in place of its inverse and one with a single inverter after each
       NOR (this finding's case). Every state reads at least 1.2 V there and no current is
       printed, and 0.1001 V fails where 0.0999 V passes. The fault pd_gating_ignored in
       signoff/npath_mixer.toml fails the schematic item of row pd_gate. On the schematic the gates
       stay at or below 5.6 uV in power-down.
   * - R14
     - 219 units of 0.43 pF a node on plates of their own come to 157,900 um2 against the
       150,000 um2 area row, and cost minutes of RC extraction. A make views that rewrote
       sizes.toml would undo a fault patch on it.
     - Serious
     - Banks of about 12 large units a node (at most 5625 um2 each, rule MIM.g) on shared bottom
       plates, even in count. sizes.toml is written only by make sizes.
     - The bank array's bounds: tests/test_cap_array.py (the largest unit within cmim_maxC and
       MIM.g, the largest bank under half of MIM.gR). make sizes is the only writer of
       sizes.toml: tests/test_sizes.py holds the file equal to its output and shows that make
       views leaves it untouched, and that halving the units drops the model's attenuation
       more than 2 dB under row 3. The fault half_units (both banks' counts halved in sizes.toml)
       fails the schematic item of row atten at all six corners (6.82 to 9.74 dB), and
       switch_width_halved fails row ron's (62.5 to 109.5 ohm), signoff run on the schematic
       (doc/npath_mixer_tran.md, section 4). The area: pending row plan:npath_mixer:area.
   * - R15
     - At 1.32 V the 200 uA row allows 350 fF switched a cycle. A crude chain rose 1.22 times
       from tt to ff_hot, and two 150 um shielded Metal4 routes add 26 to 94 uA.
     - Serious
     - The equal-length routes carry LOP and LON before the buffers, the output stages sit beside
       the switch pair, and sizes.toml holds the 350 fF budget.
     - The routes' own capacitance: the lo_cap bench prints C(LO) and C(LOB) of lo_route_min
       and lo_route_max at every corner (39.5 fF a lane on the 400 um shielded Metal4 hairpin at
       tt, signoff run signoff/primitives.toml). The budget: sizes.toml states 349.9 fF, and
       tests/test_sizes.py holds it to 200 uA at 1.32 V and 433 MHz. The chain's own current:
       row lo_idd_typ (section U4). The block: pending row npath_mixer:spec:idd.
   * - U1
     - A 40 % duty row on the LO chain cannot be met with the supply row. The probe reads 39 %
       at ss_hot before extraction, and widening the chain to 40.9 % costs 230 uA.
     - Serious
     - Overlap stays binding at 5 ps or less. A duty of at least 30 % only catches a stuck or
       starved gate, and the block's gain and attenuation rows judge the rest.
     - Rows lo_duty_min, _typ and _max (at least 30 %) and lo_overlap_min, _typ and _max (at
       most 5 ps), signoff run signoff/primitives.toml at commit ea82fa0. The least duty is
       lo_buffer_max's at ss_hot (32.2 %), and lo_buffer_typ's is 38.9 % there. The crossings (ss at 1.08 V and
       -40 C, ff at 1.08 V and 85 C) read 32.1 % and 38.8 % for lo_buffer_max
       (doc/lo_buffer.md, section 9).
   * - U2
     - The budget assumed c = 30 CPU s per simulated us, but the unextracted probe measures 51
       (reltol 1e-3) to 95 (1e-4), so 150 us would take 64 minutes on two cores.
     - Serious
     - c is measured on the extracted block before the bench list is frozen. Solver options are
       chosen by a gain test, and amplitudes are fitted at the known tones over shorter windows.
     - Not yet covered. Pending rows npath_mixer:spec:gain and plan:npath_mixer:layout.
   * - U3
     - A fault that drops the LO route's crossover cannot fail the 5 % balance row. Two bends of
       one sense on a 300 um route differ by 0.5 % at the smallest pitch and 4 % at 3 um.
     - Serious
     - A drawn-length check of the project's own (make route-check) reads each lane from the GDS
       and carries the fault. The 5 % row stays as the invariant.
     - make route-check (every CI run) reads LO and LOB from the GDS of both routes and
       requires one width and lengths within one grid step. The fault
       lo_route_crossover_dropped in signoff/primitives.toml must make it print 386.500 against
       404.500 um for lo_route_max, while the balance row reads 3.8 % on that fault's
       extraction at tt (a run of signoff's pex on the patched cell outside CI). The check's own
       cases: tests/test_route_check.py. The block's LO nets: pending row
       plan:invariant:lo_balance.
   * - U4
     - A 200 uA row on the LO chain leaves nothing for the block's gate stubs. 10 fF of stub a
       gate costs about 11 uA at 1.32 V.
     - Lesser
     - The typical chain's row is 180 uA. Its current is checked once against C V f summed over
       every extracted net and the devices' own capacitance.
     - Row lo_idd_typ (at most 180 uA), whose worst is 119.2 uA at ff_hot (commit ea82fa0).
       The measurement is held to C V f within 5 % on a kit inverter into a cap_cmim
       (tests/test_idd_hand.py). On the extracted lo_buffer_typ at ff_hot, C V f summed over
       every extracted net and the devices' own capacitance reads 114.8 uA against 119.2 uA
       measured, and the two gate nets carry 49 % of it (tests/test_lo_buffer_cvf.py).
   * - S1
     - An estimator timed at the window's start, with the final value from its own record,
       reads 3.55 us for a block that takes 8.9 us to wake. Its reading can never exceed
       5 us, so row 5 cannot fail.
     - Serious
     - Each estimate is timed at the end of its window. The final value is the settled amplitude
       of a run with PD low throughout, made in the wake deck itself with the tran bench's
       settling and window, because a deck cannot read another bench's run. The record is refused
       unless its last window is within 0.5 dB of it.
     - tests/test_wake_estimate.py (the analytic 1 dB time within one step early and one step
       plus one window late, the case refused as undecided, the last window at +-0.49 dB passes
       and +-0.51 dB fails), and the study doc/studies/wake_slow_envelope.py.
       tests/test_npath_wake.py: a final value 0.46 dB off the record decides and 0.52 dB off
       asks for more record.
   * - S2
     - A DC ron bench cannot select a switch behind AC-coupled, self-biased LO inputs. Each input
       rests at its own trip point (0.617 V at tt) whatever level the LO pin holds.
     - Serious
     - For an AC-coupled block, ron is read with the LO running, from V(RF) while each switch's
       gate stands at its settled high level. For a DC-coupled block the DC definition stands.
     - The study doc/studies/ac_coupled_input.sp (ngspice, tt) and the definition in
       benches/README.md. The block's chains are DC-coupled, so the ron bench selects each
       switch by static levels through its own chain, and tests/test_npath_mixer.py reads
       both switches alike (37.39 ohm each at tt).
   * - T1
     - switch_pair(ring=False), offered for a pair inside the block's own ring, fails the kit's
       DRC (Cnt.g, Cnt.h, M1.c, M1.c1, Cnt.g2) where a corner contact column stands above the
       tie bar's top edge. No catalog cell built that mode, so sign-off never saw it.
     - Serious
     - The mode is removed. The pair always draws its own closed ring, and a block that places
       it inside a ring of its own keeps both.
     - tests/test_params.py (SwitchPair(ring=False) raises). The ring check's case of a pair
       without its ring is now drawn from the built pair with three sides of the ring removed
       (tests/cases/ring_cases.py), and the fault switch_pair_ring_deleted is caught by make
       ring-check.
   * - T2
     - Switch A owned both ends of the finger array and there was no dummy. In switch_pair_typ
       OUT1's drain area and perimeter were 5.3 um2 and 32.1 um against OUT2's 3.8 um2 and
       21.5 um, so OUT1 alone carried the extra junction and the array's edge. The cap_pair bench
       on that drawing (commit ea0070d, tt) read 11.65 % of OUT capacitance mismatch on
       switch_pair_typ and 18.25 % on switch_pair_min.
     - Serious
     - The fingers go in pairs that share a drain, in the order A B B A, so each output has
       fingers / 2 inner drain strips and COM lies at both ends of the array. Dummies stand at
       both ends and between any two pairs of one switch, so every finger has a gate on both
       sides.
     - Rows pair_cout_mismatch_min, _typ and _max of the specification (at most 5 % at every
       corner). signoff run signoff/primitives.toml at commit d2c0cc7 reads at most 0.27, 0.09
       and 0.05 %. The hand figure of both outputs from the kit's junction and overlap values
       (tests/test_cap_pair.py) and the stand-in cells of that test. The fault
       switch_pair_dummies_removed is caught by make centroid-check (its device group is gone)
       but not by the capacitance row, because the dummies stand beside COM strips. That miss
       is listed in signoff/pending.
   * - T3
     - The two paths coupled unequally: B to OUT1 2.23 fF against B to OUT2 0.98 fF, G1 to OUT1
       0.199 fF against G2 to OUT2 0.233 fF of wiring. OUT1's edge risers missed the G2 bar,
       both OUT2 risers crossed the G1 bar, and three OUT1 risers crossed the ring against two
       of OUT2.
     - Serious
     - Each output has the same number of risers, and each riser crosses the other switch's
       gate bar and one side of the ring once on a strap of the same width. The end dummies'
       ties and the inner dummies' heads are placed so that the pair turned by 180 degrees
       keeps them.
     - Rows pair_cgo_mismatch_min, _typ and _max of the specification (at most 5 % at every
       corner), at most 0.06 % in the same run. The cross couplings C(G2,OUT1) and C(G1,OUT2)
       are printed by the cap_pair bench.
   * - T4
     - The 0.27 um Metal2 risers (about 29 squares, 3.1 to 5.3 ohm each) and one column of cuts
       a strip added 7 % to Ron at the typical size (31.07 ohm bare, 33.20 extracted) and 14 %
       for 16 fingers of 10 um.
     - Lesser
     - Every strip holds two columns of contacts, Via1 and Via2, the risers are as wide as the
       strip pitch allows and widen past the COM pads, and every strip is fully cut. The
       inner dummies keep the strip resistance of every finger equal.
     - Stretch row pair_wiring_typ (at most 5 %) and the benches ron_wiring_min, _typ and _max.
       The same run reads 3.69 % at tt and at most 4.57 % (ff_cold) at the typical size, and
       2.94 % at tt for the largest pair. tests/test_ron_wiring.py holds the bench to known
       series resistors. The fault switch_pair_inner_dummies_removed moves the smallest pair's
       mismatch to 0.37 %, under the row's 1 %, and is listed in signoff/pending.
   * - T5
     - cap_array_bank_max joined the two units of each bottom net through about 1550 squares of
       0.29 um Metal3 and Metal4 and single Via3 and Via4 cuts, eight such lines side by side at
       0.5 um pitch. The series count reads 239 ohm for B0 at the kit's high-end values, and
       Magic's extraction at the typical values 81 to 172 ohm a net. The configuration extracted
       the cap arrays with capacitance alone (parasitics "c"), so no netlist held that
       resistance, although a bank sits in series with the source and switch resistance.
     - Serious
     - Every net owns a Metal4 lane across each unit and a Metal3 lane along it, each as wide as
       its share of the unit side allows after the metal space its width calls for. A Via4 array
       fills the lane under each of the net's units over the unit's whole length, and a Via3
       array fills the crossing with the spine, with Vn.c1 of both metals and at least two cuts
       in every via. A unit too small for lanes of two cuts raises ParamError. The cap arrays are
       extracted with "rc", and Magic gives each bottom net a resistor network.
     - make series-check on every cap array cell (at most 10 ohm a net and at least two cuts a
       via) reads at most 5.342 ohm, for B0 of cap_array_bank_max. tests/test_series_check.py
       holds that net to its squares and cuts written out from the drawing rules, and the
       check to written-out counts of drawn cases. Magic's extraction of the same net at tt (signoff extract at commit f0defff, the
       effective resistance from the pin to the far unit) reads 3.92 ohm, against 4.51 ohm for
       the same squares and cuts at the typical values (88 mohm a square, 9 ohm a cut). The
       ratio rows hold at every corner in signoff run
       signoff/primitives.toml at commit df72dd5.
   * - T6
     - The smallest n mirror's ratio error has a sigma of about 7 to 10 % under the kit's
       mismatch models, against a systematic figure of 0.04 %, and nothing printed it. The
       same holds, less strongly, for every cell: the smallest switch pair reads a sigma of
       1.24 % (20 samples) and 1.40 % (200 samples) of Ron mismatch, above the 1 % that its
       systematic row holds.
     - Lesser
     - Signed figures are printed by the pair and cap array benches, and stretch rows with
       samples = 20 and statistic = "sigma" at tt print the spread of every pair, mirror and cap
       array cell. The datasheets state the sigma beside the systematic figure, with a hand
       figure from the kit's mismatch parameters for the mirrors and the cap arrays. No limit
       is set: a block that needs a pair or mirror to hold 1 % with random mismatch must size
       it, and the block's own ron_mc row judges its switch.
     - Rows pair_mismatch_sigma_*, mirror_ratio_sigma_* and cap_ratio_sigma_* (signoff run at
       commit 6b682ac, and 200 samples with signoff sim at the same commit).
       tests/test_sigma_hand.py computes the hand figures from the kit's model files and holds
       them to the numbers in the datasheets.
   * - T7
     - The planted short-unit fault drew each B0 unit 50 nm short on each side and missed
       cap_ratio_vga by 0.19 points (1.19 % against 1 %), so a small change of the wiring could
       have let it pass unseen.
     - Lesser
     - The patch now draws each B0 unit one Vmim pitch (1.26 um) short on each side.
     - Fault cap_array_short_bit0 fails cap_ratio_vga at 37.6 to 37.7 % over the six corners
       (signoff run at commit df72dd5).
   * - T8
     - A random fault draw (seed 20261221, 12 faults over four cells, 10 caught, the 2
       survivors harmless) shrank one B0 unit of cap_array_bank_min by 0.365 um on one side,
       inside its Vmim array's enclosure. Magic extracted it as cap_cmim w=3.995u l=4u, so lvs
       passed within its 1 % and the ratio row passed, while the drawn unit is 9.0 % small. The
       kit's DRC did not flag the Vmim cuts 5 nm outside the MIM. Only the centroid check
       caught it, and only because one unit of the net moved.
     - Serious
     - make mim-check compares every drawn MIM rectangle with the w and l of the schematic's
       cap_cmim, exactly on the grid, and requires every Vmim inside MIM, on every built cell.
       Two 'tool:' rows in signoff/pending record what lvs and the kit's DRC did with the
       shrunk units.
     - The fault cap_array_units_shrunk shrinks both B0 units of cap_array_bank_min on
       point-mirrored sides, so that the centroid check, lvs and DRC pass, and make mim-check
       catches it. tests/test_mim_check.py holds the check to cases one grid step off in each
       direction, turned units, extra and missing units and bad inputs.
   * - T9
     - cap_array(shared=False), which drew each unit on a plate of its own, and
       cap_array(dummies=False), which drew no dummy ring, were offered, and no cell built
       either mode, so sign-off never saw them. The block's baseband banks are drawn on shared
       bottom plates, and the dummy ring adds MIM strips 2.24 um wide round a bank
       (cap_array_bank_max is 308.24 um a side with them).
     - Lesser
     - Both modes are removed. Plates are always shared and the dummies always drawn, and
       either field, if given, raises ParamError naming it. The GDS and views of every built
       cell are unchanged.
     - tests/test_params.py (each field, True or False, raises ParamError naming it). The
       committed views are held to a rebuild by signoff's rebuilt check, and the cap array
       rows by signoff run signoff/primitives.toml (CI).
   * - T10
     - The routes' balance rows read the same figures at all six corners, because Magic
       extracts wiring capacitance at one typical style and gives a cell with no device no
       resistor. A metal capacitance that moves with the process is not seen by any route row.
     - Lesser
     - None in the project, because the extraction is signoff's. The balance is a ratio of two
       lanes drawn on the same layers over nearly all their length, so a shift common to a
       layer moves it little. The datasheet gives the capacitance per um as a typical value,
       and each row's reason in signoff/primitives.toml says why every corner reads alike.
     - signoff run signoff/primitives.toml (CI), whose notes give six equal values for each
       route row. The lo_cap deck at the four crossings, outside CI (doc/lo_route.md,
       section 6).
   * - T11
     - The route check reads a lane's length from its area and perimeter, so a branch as wide
       as the lane counts as more lane length, and a pad of another width stops the check.
     - Lesser
     - Kept. A branch of the lane's width is lane metal of that length, which loads the
       oscillator as lane does. The datasheet of the checks states it.
     - tests/test_route_check.py (a branch of the lane width reads as 1.85 um more of LO, and a
       1 um pad on LO stops the check with an error).
   * - T12
     - The sizing's count of a switch pair's wiring reads 39 % above the extracted wiring of
       switch_pair_max (0.69 against 0.50 ohm at nominal values), where the 16 x 10 um pair's
       long OUT bus is the largest term. At 4 fingers it reads 0.3 to 2.8 % above.
     - Lesser
     - Kept. The count errs on the side of more resistance, which makes row 1's sizing
       safe, and the block's switch has 4 fingers. The cause of the lower extracted bus is
       not found.
     - tests/test_pair_wiring.py at 4 x 5 um (within 25 %). The 16 x 10 um figure is from one
       run outside the tests.
   * - T13
     - The kit writes Cont from Magic's alias allcont, while the extraction table gives
       contact values for alldiffcont and pc (22 and 20 ohm at the high end), so the shared
       resistance reader finds no value for Cont.
     - Lesser
     - buswell/sizing/wiring.py reads the diffusion contact by its Magic name and fails on
       anything but one positive value. The shared reader is unchanged.
     - tests/test_pair_wiring.py (the poly contact's value is never taken).
   * - T14
     - The largest LO chains (four inverters to a 16 um NMOS) into switch_pair_max, the pair at its
       parameter bounds, read 25 % duty at ss_hot in a schematic probe, because that pair's 1 um
       gates hold about 2.4 pF each. A last NMOS of 48 um raised it only to 32 %.
     - Lesser
     - Each chain drives the switches it is sized for, 7 um of switch a um of its last NMOS:
       lo_buffer_min the smallest pair, lo_buffer_typ the block's pair (switch_pair_mixer, built
       from sizes.toml) and lo_buffer_max six switch_pair_typ in parallel (120 um a gate).
       switch_pair_max is no chain's load.
     - tests/test_lo_buffer.py (the deck's loads and their W/L against the catalog), and rows
       lo_duty_max and lo_overlap_max at all six corners.
   * - V1
     - The leakage row runs at the corners only, where the schematic is symmetric. There V(RF)
       holds no steady tone at f_LO, and lo_leak_dbm reads the start-up offset of the baseband
       or the solver's floor (-122 to -158 dBm), while two mismatch samples at tt read -85.7 and
       -91.4 dBm. With a 20 ps step the same samples read 13.8 and 2.0 dB off a 5 ps step.
     - Serious
     - The leak bench runs with a 10 ps step, and the project's stretch row lo_leak_mc reads the
       figure in 20 samples at tt. The least margin is 0.94 dB (sample 9), on the schematic.
     - signoff run signoff/npath_mixer.toml (rows lo_leak and lo_leak_mc), and the study
       doc/studies/leak_settling.py (settling and step).
   * - V2
     - The pd bench fails a run with a switch gate above 0.1 V by printing no figure, and
       signoff counts a run with no value as an error, so a planted fault that holds a gate high
       in power-down is not counted as caught (signoff run, fault pd_gating_ignored judged by
       row ipd: "no item went from pass to fail").
     - Lesser
     - The highest gate in power-down is the figure of the project's binding row pd_gate (at
       most 0.1 V), and the post script prints it alone, with exit 0, when a gate is high.
     - The fault pd_gating_ignored fails spec:pd_gate/schematic at all six corners (1.13 to
       1.34 V, signoff run on the schematic).
       tests/test_npath_pd.py (0.1001 V prints the gate alone, 0.0999 V prints every figure).
   * - V3
     - A pd bench that starts the LO at vdd/2 reads each NAND's inner node charging over hundreds
       of LO cycles as supply current: 3.37 nA after 10 cycles and 0.74 nA still in cycle 299
       against 0.99 nA settled at tt.
     - Lesser
     - Both LO inputs start at their peak, LON held for the first half cycle, so that the
       operating point charges the node. The LO state then reads within 0.1 % after 2, 10 and
       100 cycles of settling.
     - The pd deck's settling and window (benches/README.md, section 3.4), and the device count
       of tests/test_npath_pd.py against the held states.
   * - W1
     - The leak deck read its figure over 433 LO cycles at a 10 ps step. A 22-cycle window after
       0.20 us at 10 ps reads up to 3.5 dB off a 2.5 ps run (study core, tt), because the
       solver's steps fall on the LO edges differently from cycle to cycle; only the long window
       averaged that out, at 1406 of the block's 2970 CPU s on two cores. The leakage of a
       mismatched block also settles over about 0.4 us, by up to 3.5 dB.
     - Serious
     - 5 ps, 152 cycles (0.35 us) of settling and a 22-cycle window: within 0.12 dB of 2.5 ps,
       and within 0.2 dB of the old deck on two mismatch samples on both views and at tt on the
       study core, at about 0.6 of its CPU time. The symmetric schematic's tt figure, the
       start-up residue, moved by 3.8 dB and is a listed miss (plan:miss:leak_residue_tt).
     - doc/studies/leak_window.py and doc/studies/cost.py (Bench cost study, sections 3 and 4);
       tests/test_bench_cost.py and tests/test_leak.py.
   * - W2
     - The tran deck's gain scatters from run to run by up to 0.24 dB at a 20 ps step (schematic,
       sample 1, settling changed alone), and its supply current, the integral of a spiky current
       on the solver's own points, reads 1 to 1.4 % low at tt from a 24 ps step up.
     - Lesser
     - 0.40 us of settling at T_LO / 96, the longest step whose gain and attenuation stayed within
       0.1 dB of the old deck at ten points. The supply current at tt on the schematic reads
       1.37 % low and is a listed miss (plan:miss:tran_idd_step); the row idd keeps 46 % of
       margin. The wake deck keeps 0.50 us and 20 ps, which no trial bettered within 1 %.
     - doc/studies/cost.py trial run (Bench cost study, section 2); tests/test_bench_cost.py.
   * - W3
     - The kit's ngspice set-up keeps KLU off as not correct for every simulation. On the old
       tran deck it moved schematic sample 1 by 0.15 dB, the size of W2's scatter.
     - Lesser
     - The block runs KLU through its configuration's [spice] options: on the committed decks it
       read every figure within the study's bounds on the schematic, and equal on the study core
       at 0.58 to 0.80 of the CPU time, except the leakage residue of W1.
     - doc/studies/cost.py (Bench cost study, section 4); tests/test_bench_cost.py runs the tran
       deck with both solvers.
   * - W4
     - The block's sign-off could not reach the repair issue's 1800 CPU s of simulation on the
       schematic with its figures unchanged: the wake deck's cost is set by its estimator's
       2 us window on each side of the release, and its settling and step were left alone.
     - Lesser
     - None beyond W1 to W3: .ci/run took 38.1 minutes on two cores with 2574 CPU s, and the
       row plan:npath_mixer:ci_two_cores in signoff/pending carries it as out of reach. make
       budget projects .ci/run on two cores with every row on the extracted block from the study
       core's measured ratios at 53.2 minutes, and fails over 55 minutes.
     - tools/budget.py with tools/budget.toml (tests/test_budget.py); Bench cost study,
       section 5.
   * - X1
     - PD falling with both LO inputs above the NAND's threshold (LO stopped high or at VDD/2)
       raises both gates together until the NOR latch resolves.
     - Lesser
     - None; lo_buffer datasheet, section 1.
     - No bench releases PD with the LO stopped.
