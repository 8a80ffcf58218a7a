# ==================================================================================================
# test_lo_buffer_edges.py
# LO buffer edge figures on trapezoidal gate trains
# ==================================================================================================
from __future__ import annotations

import importlib.util
import io
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "lo_buffer" / "edges.py"

# The script is a bench script, not a package module. It is registered in sys.modules before it
# runs because dataclasses look the module up by name.
_spec = importlib.util.spec_from_file_location("lo_buffer_edges", SCRIPT)
edges = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = edges
_spec.loader.exec_module(edges)

VDD     = 1.2
VTH     = 0.3           # a quarter of VDD, away from VDD/2 so that the two levels are told apart
F_LO    = 433e6
PERIOD  = 1e12 / F_LO   # ps
CYCLES  = 4
SAMPLES = 2310          # a step of 4.0 ps, coarser than every overlap read here
EDGE    = 80.0          # full swing, ps
NAMES   = ("overlap", "duty1", "duty2", "duty", "skew12", "skew21", "rise1", "fall1", "rise2",
           "fall2")


# Records ------------------------------------------------------------------------------------------
def pulse(up, down, level=VTH, rise=EDGE, fall=EDGE):
    """Corners (ps, V) of a trapezoid whose edges cross level at up and down."""
    share = level / VDD
    start, stop = up - share * rise, down - (1 - share) * fall
    return [(start, 0.0), (start + rise, VDD), (stop, VDD), (stop + fall, 0.0)]


def train(up, down, cycles=CYCLES, **shape):
    return [corner for k in range(cycles)
            for corner in pulse(up + k * PERIOD, down + k * PERIOD, **shape)]


def sample(corners, cycles=CYCLES):
    t = np.linspace(0.0, cycles * PERIOD, round(SAMPLES * cycles / CYCLES) + 1)
    x, y = zip(*corners)
    return t, np.interp(t, x, y)


def record_text(t, *gates, tag="typ"):
    """wrdata's layout, with its vector names and its default 9 digits, time in s."""
    names = ["time"] + [f"v(g{k}_{tag})" for k in range(1, len(gates) + 1)]
    rows = "".join(" ".join(f"{x: .8e}" for x in row) + "\n"
                   for row in zip(t * 1e-12, *gates))
    return " " + " ".join(names) + "\n" + rows


def write(folder, g1, g2, tag="typ", vth=VTH, cycles=CYCLES):
    t, v1 = sample(g1, cycles)
    _, v2 = sample(g2, cycles)
    (folder / f"edges_{tag}.txt").write_text(record_text(t, v1, v2, tag=tag))
    # threshold lines of meas and print
    name = f"vth_{tag}_v"
    with open(folder / "run.log", "a") as log:
        log.write(f"Doing analysis at TEMP = 27.000000\n{name:<20}=  {vth:e}\n{name} = {vth:.6e}\n")


def run(folder, *tags, vdd=VDD):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = edges.main(["--vdd", str(vdd), "--f-lo", str(F_LO), str(folder), *tags])
    return code, out.getvalue(), err.getvalue()


def figures(folder, tag="typ"):
    code, out, err = run(folder, tag)
    assert code == 0, err
    values = dict(line.split(" = ") for line in out.splitlines())
    assert list(values) == [f"{name}_{tag}_{'pct' if 'duty' in name else 'ps'}" for name in NAMES]
    return {name: float(values[key]) for name, key in zip(NAMES, values)}


# Overlap and skew ---------------------------------------------------------------------------------
@pytest.mark.parametrize("overlap", [3.0, 7.0])
@pytest.mark.parametrize("lead", ["g1", "g2"])
def test_known_overlap_and_negative_skew(tmp_path, overlap, lead):
    # The leading gate falls through vth at 1150 ps, the other rises through it `overlap` earlier
    # and falls at 2100 ps, well before the leader's next rise at PERIOD + 200 ps.
    leader, follower = train(200, 1150), train(1150 - overlap, 2100)
    write(tmp_path, *((leader, follower) if lead == "g1" else (follower, leader)))
    result = figures(tmp_path)
    assert result["overlap"] == pytest.approx(overlap, abs=1e-3)
    skews = (-overlap, PERIOD + 200 - 2100)
    assert (result["skew12"], result["skew21"]) == pytest.approx(
        skews if lead == "g1" else skews[::-1], abs=1e-3)


def test_gap_reads_no_overlap(tmp_path):
    write(tmp_path, train(200, 1100), train(1150, 2100))
    result = figures(tmp_path)
    assert result["overlap"] == 0.0
    assert result["skew12"] == pytest.approx(50.0, abs=1e-3)
    assert result["skew21"] == pytest.approx(409.4688, abs=1e-3)


@pytest.mark.parametrize("overlap", [4.9, 5.1])
def test_overlap_limit_5ps(tmp_path, overlap):
    write(tmp_path, train(200, 1150), train(1150 - overlap, 2100))
    assert figures(tmp_path)["overlap"] == pytest.approx(overlap, abs=0.05)


# Duty ---------------------------------------------------------------------------------------------
def duty_trains(duty1, duty2):
    """Pulses placed by their VDD/2 crossings, G2 half a period after G1."""
    g1 = train(100, 100 + duty1 / 100 * PERIOD, level=VDD / 2)
    g2 = train(PERIOD / 2 + 100, PERIOD / 2 + 100 + duty2 / 100 * PERIOD, level=VDD / 2)
    return g1, g2


@pytest.mark.parametrize("duty1, duty2", [(40.0, 35.0), (35.0, 40.0)])
def test_duty_of_each_gate(tmp_path, duty1, duty2):
    write(tmp_path, *duty_trains(duty1, duty2))
    result = figures(tmp_path)
    assert result["duty1"] == pytest.approx(duty1, abs=1e-3)
    assert result["duty2"] == pytest.approx(duty2, abs=1e-3)
    assert result["duty"] == pytest.approx(35.0, abs=1e-3)


@pytest.mark.parametrize("duty1, duty2, lower", [(29.9, 40.0, 29.9), (40.0, 30.1, 30.1)])
def test_duty_limit_30pct(tmp_path, duty1, duty2, lower):
    write(tmp_path, *duty_trains(duty1, duty2))
    assert figures(tmp_path)["duty"] == pytest.approx(lower, abs=0.05)


# Rise and fall ------------------------------------------------------------------------------------
@pytest.mark.parametrize("slow", [0, CYCLES - 1])
def test_worst_edge_is_read(tmp_path, slow):
    # One cycle has a slower G1 rise (120 ps full swing) and a slower G2 fall (110 ps).
    g1, g2 = [], []
    for k in range(CYCLES):
        shift = k * PERIOD
        g1 += pulse(200 + shift, 1100 + shift, rise=120.0 if k == slow else 80.0, fall=100.0)
        g2 += pulse(1300 + shift, 2100 + shift, rise=60.0, fall=110.0 if k == slow else 90.0)
    write(tmp_path, g1, g2)
    result = figures(tmp_path)
    assert result["rise1"] == pytest.approx(96.0, abs=1e-3)
    assert result["fall1"] == pytest.approx(80.0, abs=1e-3)
    assert result["rise2"] == pytest.approx(48.0, abs=1e-3)
    assert result["fall2"] == pytest.approx(88.0, abs=1e-3)


# Refused runs -------------------------------------------------------------------------------------
def broken_run(folder, case):
    g1, g2 = train(200, 1100), train(1300, 2100)
    write(folder, g1, g2)
    record = folder / "edges_typ.txt"
    log = folder / "run.log"
    t, v1 = sample(g1)
    _, v2 = sample(g2)
    lines = record.read_text().splitlines(keepends=True)

    if case == "missing record":
        record.unlink()
    elif case == "empty record":
        record.write_text("")
    elif case == "garbled line":
        lines[500] = " 4.0e-10  3.0e-01  oops\n"
        record.write_text("".join(lines))
    elif case == "nan":
        v2[700] = np.nan
        record.write_text(record_text(t, v1, v2))
    elif case == "non-uniform grid":
        t[100] += 0.3 * (t[1] - t[0])
        record.write_text(record_text(t, v1, v2))
    elif case == "two columns":
        record.write_text(record_text(t, v1))
    elif case == "no vth line":
        log.write_text("vth_min_v = 3.000000e-01\n")
    elif case == "garbled vth line":
        log.write_text("vth_typ_v = 3.000000e-01 V\n")
    elif case == "vth twice, two values":
        log.write_text("vth_typ_v = 3.000000e-01\nvth_typ_v = 3.100000e-01\n")
    elif case == "vth above vdd":
        log.write_text("vth_typ_v = 1.300000e+00\n")
    elif case == "negative vth":
        log.write_text("vth_typ_v = -3.000000e-01\n")
    elif case == "7.5 cycles":
        t, v1 = sample(train(200, 1100, cycles=8), 7.5)
        _, v2 = sample(train(1300, 2100, cycles=8), 7.5)
        record.write_text(record_text(t, v1, v2))
    elif case == "stuck low":
        record.write_text(record_text(t, v1, np.zeros_like(t)))
    elif case == "stuck high":
        record.write_text(record_text(t, np.full_like(t, VDD), v2))
    elif case == "80 % swing":
        record.write_text(record_text(t, v1, 0.8 * v2))
    else:
        raise AssertionError(case)


@pytest.mark.parametrize("case, reason", [
    ("missing record",        "cannot read record"),
    ("empty record",          "is empty"),
    ("garbled line",          "garbled at line 501"),
    ("nan",                   "non-finite"),
    ("non-uniform grid",      "uniform time grid"),
    ("two columns",           "names 2 vectors"),
    ("no vth line",           "no vth_typ_v line"),
    ("garbled vth line",      "garbled vth_typ_v line"),
    ("vth twice, two values", "2 different values"),
    ("vth above vdd",         "between 0 and VDD"),
    ("negative vth",          "not positive"),
    ("7.5 cycles",            "spans 7.5000 LO cycles"),
    ("stuck low",             "G2 lacks a rising or a falling crossing of vth"),
    ("stuck high",            "G1 lacks a rising or a falling crossing of vth"),
    ("80 % swing",            "G2 lacks a rising or a falling crossing of 90 % of VDD"),
])
def test_undecided_run_fails(tmp_path, case, reason):
    broken_run(tmp_path, case)
    code, out, err = run(tmp_path, "typ")
    assert code == 1 and out == "" and err.startswith("edges: FAIL: ") and reason in err


def test_failing_tag_prints_no_figures_of_the_others(tmp_path):
    write(tmp_path, train(200, 1100), train(1300, 2100), tag="min")
    with open(tmp_path / "run.log", "a") as log:
        log.write("vth_max_v = 3.000000e-01\n")
    assert run(tmp_path, "min")[0] == 0
    code, out, err = run(tmp_path, "min", "max")
    assert code == 1 and out == "" and "edges_max.txt" in err


# Command line -------------------------------------------------------------------------------------
def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def test_cli_prints_every_tag(tmp_path):
    for tag in ("min", "max"):
        write(tmp_path, train(200, 1100), train(1300, 2100), tag=tag)
    done = run_cli("--vdd", VDD, "--f-lo", F_LO, tmp_path, "min", "max")
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert len(names) == 20 and names[0] == "overlap_min_ps" and names[-1] == "fall2_max_ps"


def test_missing_vdd_is_a_usage_error(tmp_path):
    write(tmp_path, train(200, 1100), train(1300, 2100))
    done = run_cli("--f-lo", F_LO, tmp_path, "typ")
    assert done.returncode == 2 and done.stdout == "" and "usage" in done.stderr
