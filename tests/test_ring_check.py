# ==================================================================================================
# test_ring_check.py
# Guard-ring check on drawn pass and fail cases
# ==================================================================================================
from __future__ import annotations

import dataclasses
from functools import partial

import pytest

import checkrun
from cases import ring_cases

PREFIX = "ring-check: "
# switch_pair_min: four fingers a switch, two end dummies and one between the B pairs
GATES  = 11

run = partial(checkrun.run, "ring")


def fail_line(cell, kind, ring, xy):
    return f"{PREFIX}{cell}: {kind} gate at ({xy[0]:.3f}, {xy[1]:.3f}) is not inside a closed {ring} ring"


def pass_line(cell, gates):
    return f"{PREFIX}{cell}: {gates} gates, each inside a closed ring"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return ring_cases.write_all(tmp_path_factory.mktemp("ring_cases"))


# Rings that pass and fail -------------------------------------------------------------------------
# Expected gate centres come from gdstk (ring_cases.gate_centres), not from the check's KLayout.
def test_ringed_pair_passes(cases):
    assert run(cases["ringed_pair"]) == (0, [pass_line("switch_pair_min", GATES)], "")


def test_ring_removed_names_every_gate_in_order(cases):
    path = cases["pair_without_ring"]
    gates = ring_cases.gate_centres(path)
    assert len(gates) == GATES
    code, out, err = run(path)
    assert code == 1 and err == ""
    assert out == [fail_line("pair_without_ring", "nmos", "ptap", gate) for gate in gates]


def test_gates_at_one_x_are_ordered_by_y(cases):
    gates = ring_cases.gate_centres(cases["stacked_nmos"])
    assert len(gates) == 2 and gates[0][0] == gates[1][0] and gates[0][1] < gates[1][1]
    expected = [fail_line("stacked_nmos", "nmos", "ptap", gate) for gate in gates]
    assert run(cases["stacked_nmos"]) == (1, expected, "")


def test_only_the_device_outside_the_ring_fails(tmp_path, cases):
    path, gate = ring_cases.pair_and_outside_nmos(tmp_path)
    pair_right = max(x for x, _ in ring_cases.gate_centres(cases["ringed_pair"]))
    assert gate[0] > pair_right
    assert ring_cases.gate_centres(path).count(gate) == 1
    assert run(path) == (1, [fail_line("pair_and_outside_nmos", "nmos", "ptap", gate)], "")


def test_ring_of_the_wrong_kind_fails(cases):
    assert run(cases["pmos_in_ntap"]) == (0, [pass_line("pmos_in_ntap", 1)], "")
    (gate,) = ring_cases.gate_centres(cases["pmos_in_ptap"])
    assert run(cases["pmos_in_ptap"]) == (1, [fail_line("pmos_in_ptap", "pmos", "ntap", gate)], "")


def test_gate_neither_nmos_nor_pmos_fails(cases):
    (gate,) = ring_cases.gate_centres(cases["pmos_without_nwell"])
    assert run(cases["pmos_without_nwell"]) == (1, [
        f"{PREFIX}pmos_without_nwell: mos gate at ({gate[0]:.3f}, {gate[1]:.3f}) "
        "is neither nmos nor pmos, so no ring kind applies"], "")


def test_catalog_cells_pass(cases):
    names = ["switch_pair_min", "switch_pair_max", "guard_ring_ptap_min", "guard_ring_ptap_max",
             "guard_ring_ntap_min", "guard_ring_ntap_max"]
    paths = [cases[name] for name in names]
    expected = [pass_line(name, len(ring_cases.gate_centres(path))) for name, path in zip(names, paths)]
    assert run(*paths) == (0, expected, "")


# Contact gaps -------------------------------------------------------------------------------------
def test_one_missing_contact_opens_the_ring(cases):
    code, out, _ = run(cases["pair_missing_contact"])
    assert code == 1
    assert len(out) == GATES and all(line.endswith("is not inside a closed ptap ring") for line in out)


def test_contact_gap_at_and_just_past_the_limit(cases):
    # largest closing gap is max(Cnt.b, Cnt.b1) + 2 grid
    assert run(cases["pair_gap_at_limit"])[0] == 0
    code, out, _ = run(cases["pair_gap_past_limit"])
    assert code == 1 and len(out) == GATES


def test_widest_contact_gap_cnt_b1_closes(cases):
    # rings wider than Cnt.b1_nr rows space their contacts Cnt.b1
    for name in ("nmos_in_wide_ptap", "pmos_in_wide_ntap"):
        assert run(cases[name]) == (0, [pass_line(name, 1)], "")


def test_largest_gap_is_taken_whichever_rule_is_larger(cases):
    import klayout.db as kdb

    from buswell.checks import ring
    from buswell.tech import load

    tech = load()
    layout = kdb.Layout()
    layout.read(str(cases["nmos_in_wide_ptap"]))
    top = layout.top_cells()[0]
    b, b1 = tech.rule("Cnt_b"), tech.rule("Cnt_b1")
    assert b != b1
    for first, second in ((b, b1), (b1, b)):
        swapped = dataclasses.replace(tech, rules={**tech.rules, "Cnt_b": first, "Cnt_b1": second})
        assert ring.check_cell(kdb, swapped, layout, top)[0] == 0


# Several files ------------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("ringed_pair", "pair_without_ring"),
                                   ("pair_without_ring", "ringed_pair")])
def test_worst_of_pass_and_fail_is_fail(cases, order):
    code, out, _ = run(*(cases[name] for name in order))
    assert code == 1
    verdicts = {"ringed_pair": [pass_line("switch_pair_min", GATES)],
                "pair_without_ring": [fail_line("pair_without_ring", "nmos", "ptap", gate)
                                      for gate in ring_cases.gate_centres(cases["pair_without_ring"])]}
    assert out == verdicts[order[0]] + verdicts[order[1]]


@pytest.mark.parametrize("order", [("garbled", "pair_without_ring"), ("pair_without_ring", "garbled")])
def test_worst_of_error_and_fail_is_error(cases, order):
    code, out, err = run(*(cases[name] for name in order))
    assert code == 2 and err.startswith("ring-check: error:")
    assert len(out) == GATES and all(line.startswith(f"{PREFIX}pair_without_ring: ") for line in out)


# Started as a file --------------------------------------------------------------------------------
def test_runs_as_a_file(cases):
    assert checkrun.run_as_file("ring", cases["ringed_pair"]) == (0, pass_line("switch_pair_min", GATES) + "\n")
