# ==================================================================================================
# test_npath_pd.py
# The pd bench, its gate check and the device count
# ==================================================================================================
from __future__ import annotations

import importlib.util
import io
import re
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import pytest

from buswell.sizing import kit
from deckrun import run, subckts

ROOT      = Path(__file__).resolve().parents[1]
BENCH     = ROOT / "benches" / "npath_mixer" / "pd.sp"
COMMITTED = ROOT / "views" / "npath_mixer.spice"
CASES     = ROOT / "tests" / "cases" / "pd"
MOS       = {"sg13_lv_nmos", "sg13_lv_pmos"}
TERMINALS = ("d", "g", "s", "b")

_spec = importlib.util.spec_from_file_location("npath_pd", BENCH.with_suffix(".py"))
pd = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pd)


def post(folder) -> tuple[int, dict[str, float], str]:
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = pd.main([str(folder)])
    printed = re.findall(r"^(\w+) = (\S+)$", out.getvalue(), re.M)
    figures = {name: float(value) for name, value in printed}
    return code, figures, err.getvalue()


def record(folder: Path, rows, header="state ipd_ua vg_v") -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / pd.RECORD).write_text("\n".join([header, *rows]) + "\n")
    return folder


def rows(lo=(0.002, 1e-6), high=(0.001, 1e-7), low=(0.001, 1e-7)) -> list[str]:
    return [f"{state} {current!r} {gate!r}" for state, (current, gate) in
            (("lo", lo), ("high", high), ("low", low))]


# Post script --------------------------------------------------------------------------------------
def test_figures_of_a_clean_run(tmp_path):
    code, figures, err = post(record(tmp_path, rows()))
    assert code == 0, err
    assert figures == {"pd_gate_v": 1e-6, "ipd_lo_ua": 0.002, "ipd_high_ua": 0.001,
                       "ipd_low_ua": 0.001, "ipd_ua": 0.002}


@pytest.mark.parametrize("worst", pd.STATES)
def test_worst_is_the_largest_in_any_order(tmp_path, worst):
    currents = {"lo": 0.3, "high": 0.2, "low": 0.1}
    currents[worst], currents["lo"] = currents["lo"], currents[worst]
    code, figures, err = post(record(tmp_path, rows(**{s: (c, 0.0) for s, c in currents.items()})))
    assert code == 0, err
    assert figures["ipd_ua"] == figures[f"ipd_{worst}_ua"] == 0.3


@pytest.mark.parametrize("state", pd.STATES)
def test_gate_just_past_the_limit_fails(tmp_path, state):
    # the gate row fails on its value and no current is printed
    code, figures, err = post(record(tmp_path, rows(**{state: (0.001, 0.1001)})))
    assert code == 0
    assert f"pd: FAIL: gate above 0.1 V in power-down: {state} 0.1001 V" in err
    assert figures == {"pd_gate_v": 0.1001}


@pytest.mark.parametrize("worst", pd.STATES)
def test_gate_figure_is_the_highest_in_any_order(tmp_path, worst):
    gates = {"lo": 0.03, "high": 0.02, "low": 0.01}
    gates[worst], gates["lo"] = gates["lo"], gates[worst]
    code, figures, err = post(record(tmp_path, rows(**{s: (0.001, g) for s, g in gates.items()})))
    assert code == 0, err
    assert figures["pd_gate_v"] == 0.03


@pytest.mark.parametrize("state", pd.STATES)
def test_gate_just_within_the_limit_passes(tmp_path, state):
    code, figures, err = post(record(tmp_path, rows(**{state: (0.001, 0.0999)})))
    assert code == 0, err
    assert figures[f"ipd_{state}_ua"] == 0.001


@pytest.mark.parametrize("current", [0.0, -0.001])
def test_current_not_above_zero_fails(tmp_path, current):
    code, figures, err = post(record(tmp_path, rows(high=(current, 0.0))))
    assert code == 1
    assert "state high reads" in err
    assert not [name for name in figures if name.startswith("ipd")]


def test_smallest_current_above_zero_passes(tmp_path):
    code, figures, err = post(record(tmp_path, rows(low=(1e-9, 0.0))))
    assert code == 0, err
    assert figures["ipd_low_ua"] == 1e-9


@pytest.mark.parametrize("lines, header", [
    ([], "state ipd_ua vg_v"),
    (rows(), "state ipd vg"),
    (rows()[:2], "state ipd_ua vg_v"),
    (rows() + ["low 0.001 0.0"], "state ipd_ua vg_v"),
    (rows() + [""], "state ipd_ua vg_v"),
    (["lo 0.002", *rows()[1:]], "state ipd_ua vg_v"),
    (["lo 0.002 1e-6 1", *rows()[1:]], "state ipd_ua vg_v"),
    (["lo 2.0e-3x 1e-6", *rows()[1:]], "state ipd_ua vg_v"),
    (["lo nan 1e-6", *rows()[1:]], "state ipd_ua vg_v"),
    (["lo 0.002 inf", *rows()[1:]], "state ipd_ua vg_v"),
    (["run 0.002 1e-6", *rows()[1:]], "state ipd_ua vg_v"),
], ids=["empty", "header", "missing_state", "repeated_state", "blank_line", "short_line",
        "long_line", "garbled", "nan", "inf", "unknown_state"])
def test_garbled_record_fails(tmp_path, lines, header):
    code, figures, err = post(record(tmp_path, lines, header))
    assert code == 1
    assert err.startswith("pd: FAIL: ")
    assert not figures


def test_missing_record_fails(tmp_path):
    code, figures, err = post(tmp_path)
    assert code == 1 and "cannot read" in err and not figures


def test_missing_folder_is_a_usage_error():
    with pytest.raises(SystemExit) as exit_info, redirect_stderr(io.StringIO()):
        pd.main([])
    assert exit_info.value.code == 2


# Device count -------------------------------------------------------------------------------------
def supply_terminals(text: str, top: str = "npath_mixer", supply: str = "VDD"):
    """(flattened device, terminal) of every kit MOS terminal on the top cell's supply. Any other
    element on the supply fails, because its current would go uncounted."""
    cells = subckts(text, parameters=False)
    found = []

    def walk(cell: str, path: str, nets: dict[str, str]):
        for name, *nodes, model in cells[cell][1]:
            local = [nets.get(node, f"{path}.{node}") for node in nodes]
            instance = f"{path}.{name}".lower()
            if model in cells:
                walk(model, instance, dict(zip(cells[model][0], local)))
            elif model in MOS:
                found.extend((f"n.{instance}.n{model}", terminal)
                             for terminal, net in zip(TERMINALS, local) if net == supply)
            else:
                assert supply not in local, f"{name} ({model}) on {supply} is not counted"

    pins = cells[top][0]
    walk(top, "xdut", {pin: (supply if pin == supply else pin.lower()) for pin in pins})
    return found


def count_deck(text: str, folder: Path, lop: str, lon: str) -> Path:
    """An operating point of the block held in power-down, with the current into every MOS
    terminal on VDD summed. PSP reports a PMOS's terminal currents with the sign of its type, so
    each is multiplied by ctype."""
    terms = supply_terminals(text)
    assert terms
    lines = [
        "pd count: supply current of npath_mixer in power-down from its devices",
        "Vlop  lop  0  " + lop,
        "Vlon  lon  0  " + lon,
        "Vpd   pd   0  {vdd}",
        "Vdd   vdd  0  {vdd}",
        "Rs    rf   0  300",
        "Xdut  rf  bbp  bbn  lop  lon  pd  vdd  0  npath_mixer",
        ".control",
        "op",
        "let total = 0",
        "let typed = 0",
    ]
    for device, terminal in terms:
        lines.append(f"let total = total + @{device}[ctype] * @{device}[i{terminal}e]")
        lines.append(f"let typed = typed + abs(@{device}[ctype])")
    lines += ["let ipd_count_ua = 1e6 * total", "let ipd_supply_ua = -1e6 * i(vdd)",
              "print ipd_count_ua ipd_supply_ua typed", ".endc", ".end"]
    deck = folder / "count.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    return deck


def test_supply_terminals_of_the_block():
    terms = supply_terminals(COMMITTED.read_text())
    devices = {device for device, _ in terms}
    # every PMOS of the two chains, on its bulk and, but for the NOR's series device, its source
    assert len(devices) == 14 and all(device.endswith("nsg13_lv_pmos") for device in devices)
    assert sorted(t for _, t in terms).count("b") == 14
    assert sorted(t for _, t in terms).count("s") == 12


def test_element_on_the_supply_that_is_not_counted_fails():
    text = COMMITTED.read_text().replace("XRP BBP VSS VSS rppd", "XRP BBP VDD VSS rppd")
    with pytest.raises(AssertionError, match="XRP"):
        supply_terminals(text)


# Bench against the device count -------------------------------------------------------------------
@pytest.fixture(scope="module", params=["tt", "ff_hot"])
def corner_run(request, tmp_path_factory):
    """The bench and its post script on the committed schematic at the corner."""
    spec = kit.read_spec().corner(request.param)
    corner = dict(process=spec.process, vdd=spec.vdd, temp=spec.temp)
    folder = tmp_path_factory.mktemp(f"pd_{request.param}")
    printed = run(BENCH, COMMITTED.read_text(), folder / "bench", **corner)
    code, figures, err = post(folder / "bench")
    assert code == 0, err
    return corner, folder, {**printed, **figures}


def test_bench_figures(corner_run):
    _, _, figures = corner_run
    states = [figures[f"ipd_{state}_ua"] for state in pd.STATES]
    assert figures["ipd_ua"] == max(states) and min(states) > 0
    assert max(figures[f"vg_{state}_v"] for state in pd.STATES) < pd.GATE_LIMIT_V


@pytest.mark.parametrize("state, lop, lon", [("high", "{vdd}", "0"), ("low", "0", "{vdd}")])
def test_held_state_is_the_device_count(corner_run, state, lop, lon):
    """The supply current of a held state (a transient, integrated) against the sum of the currents
    into each device terminal on VDD at the operating point. Within 20 %, so that a factor of 2 or a
    reversed sense fails. No resistor or capacitor touches VDD (supply_terminals holds it), so the
    header's typical res and cap corners do not bear on it."""
    corner, folder, figures = corner_run
    text = COMMITTED.read_text()
    where = folder / f"count_{state}"
    count = run(count_deck(text, where, lop, lon), text, where, **corner)
    assert count["typed"] == len(supply_terminals(text))
    assert count["ipd_count_ua"] > 0

    # the count holds every device, then the bench agrees with it
    assert abs(count["ipd_count_ua"] / count["ipd_supply_ua"] - 1) <= 0.01
    assert abs(figures[f"ipd_{state}_ua"] / count["ipd_count_ua"] - 1) <= 0.2


# Chains that hold a gate high ---------------------------------------------------------------------
@pytest.mark.parametrize("case", ["gating_inverted", "odd_inverters"])
def test_gate_held_high_fails_with_no_current(tmp_path, case):
    printed = run(BENCH, (CASES / f"{case}.spice").read_text(), tmp_path)
    assert max(printed[f"vg_{state}_v"] for state in pd.STATES) > 1
    assert not [name for name in printed if name.startswith("ipd")]
    code, figures, err = post(tmp_path)
    assert code == 0
    assert "pd: FAIL: gate above 0.1 V in power-down" in err
    assert list(figures) == ["pd_gate_v"] and figures["pd_gate_v"] > 1


@pytest.mark.parametrize("case", ["gating_inverted", "odd_inverters"])
def test_case_is_the_schematic_but_for_its_chains(case):
    committed = subckts(COMMITTED.read_text(), parameters=False)
    broken = subckts((CASES / f"{case}.spice").read_text(), parameters=False)
    assert broken.keys() == committed.keys()
    assert [name for name in committed if broken[name] != committed[name]] == ["lo_buffer_typ"]
