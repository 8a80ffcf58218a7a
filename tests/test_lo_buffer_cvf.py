# ==================================================================================================
# test_lo_buffer_cvf.py
# LO buffer supply current against C V f
# ==================================================================================================
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from deckrun import ROOT, netlists, run

DECK      = Path(__file__).parent / "cases" / "lo_buffer" / "idd_typ.sp"
EXTRACTED = ROOT / "build" / "extracted"
CELLS     = ("lo_buffer_typ", "switch_pair_mixer")
MODELS    = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNER    = dict(process="ff", vdd=1.32, temp=85)
VDD       = CORNER["vdd"]
F_LO      = 433e6

# Net classes from the phase record, as shares of vdd and correlations with v(G1) - v(G2)
STATIC    = 0.10
TOGGLE    = 0.50
PHASE     = 0.50

# Bias points along each edge for the devices' capacitance
STEPS     = 9

# The hand figure holds no short-circuit current, so it should read below idd. Its Miller sense
# (below) reads high where the circuit's edges follow one another. Counting each coupling once and
# holding the opposite-phase terminals still puts it near 0.77 of idd instead. The band holds both
# and rejects twice or half.
BAND      = (0.70, 1.05)


def within(hand: float, measured: float) -> bool:
    return BAND[0] <= hand / measured <= BAND[1]


# Extracted netlists -------------------------------------------------------------------------------
@dataclass
class Cell:
    ports: list[str]
    devices: list[tuple[str, list[str], str, str]] = field(default_factory=list)
    resistors: list[tuple[str, str]] = field(default_factory=list)
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def number(word: str, line: str) -> float:
    try:
        return float(word)
    except ValueError:
        raise AssertionError(f"unparsed value: {line}") from None


def parse(text: str) -> dict[str, Cell]:
    cells: dict[str, Cell] = {}
    cell = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            cell = cells[words[1]] = Cell(ports=words[2:])
        elif key == ".ends":
            cell = None
        elif cell is None:
            raise AssertionError(f"line outside a subcircuit: {line}")
        elif key[0] == "x":
            pins = [word for word in words[1:] if "=" not in word]
            params = " ".join(word for word in words[1:] if "=" in word)
            assert len(pins) == 5 and pins[4] in MODELS, f"unparsed device: {line}"
            cell.devices.append((words[0], pins[:4], pins[4], params))
        elif key[0] == "r" and len(words) == 4:
            number(words[3], line)
            cell.resistors.append((words[1], words[2]))
        elif key[0] == "c" and len(words) == 4:
            cell.capacitors.append((words[1], words[2], number(words[3], line)))
        else:
            raise AssertionError(f"unparsed line: {line}")
    return cells


def pieces_to_nets(cell: Cell) -> dict[str, str]:
    """Every node of the cell against one node of its net, by walking the wire resistors."""
    parent: dict[str, str] = {}

    def root(node: str) -> str:
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in cell.resistors:
        parent[root(a)] = root(b)
    nodes = {*cell.ports, *(n for r in cell.resistors for n in r),
             *(n for a, b, _ in cell.capacitors for n in (a, b)),
             *(n for _, pins, _, _ in cell.devices for n in pins)}
    return {node: root(node) for node in nodes}


def deck_nets(cells: dict[str, Cell], deck: list[str]) -> dict[tuple[str, str], str]:
    """Each (cell, node) against its node in the deck: the instance's node for a port, else the
    ngspice name of the subcircuit node."""
    instances = {}
    for line in deck:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in cells:
            instances[words[-1]] = (words[0].lower(), words[1:-1])
    assert set(instances) == set(cells), f"the deck places {sorted(instances)}"

    found = {}
    for name, cell in cells.items():
        instance, outer = instances[name]
        members = defaultdict(set)
        for node, net in pieces_to_nets(cell).items():
            members[net].add(node)
        for nodes in members.values():
            ports = [port for port in cell.ports if port in nodes]
            assert len(ports) <= 1, f"{name} joins ports {ports}"
            if ports:
                label = outer[cell.ports.index(ports[0])].lower()
            else:
                label = f"{instance}.{min(nodes, key=lambda n: (len(n), n))}".lower()
            found.update({(name, node): label for node in nodes})
    return found


# Deck variants ------------------------------------------------------------------------------------
def with_control(deck: list[str], save: str, control: list[str]) -> str:
    """The deck's circuit and options with a control block of its own."""
    assert ".control" in deck and ".endc" in deck, f"{DECK} holds no control block"
    start, stop = deck.index(".control"), deck.index(".endc")
    kept = [line for line in deck[:start] if not line.lower().startswith(".save")]
    return "\n".join([*kept, save, ".control", *control, ".endc", *deck[stop + 1:]]) + "\n"


@dataclass
class Net:
    phase: str        # "static", "g1" or "g2"
    mean: float
    low: float
    high: float

    @property
    def swing(self) -> float:
        return self.high - self.low


def classify(deck: list[str], cells_text: str, labels: set[str], gates: tuple[str, str],
             folder: Path) -> dict[str, Net]:
    probes = sorted(labels - {"0"})
    vectors = " ".join(f"v({label})" for label in probes)
    control = ["let tlo    = 1 / flo",
               "let tstart = 3 * tlo",
               "let tstop  = 4 * tlo",
               "tran 1p $&tstop $&tstart 10p",
               "set wr_singlescale",
               "set wr_vecnames",
               f"linearize {vectors}",
               f"wrdata phase.txt {vectors}",
               "let points = length(time)",
               "print points"]
    folder.mkdir(parents=True)
    (folder / "phase.sp").write_text(with_control(deck, f".save {vectors}", control))
    run(folder / "phase.sp", cells_text, folder, **CORNER)

    record = folder / "phase.txt"
    names = record.read_text().splitlines()[0].split()
    columns = dict(zip(names, np.loadtxt(record, skiprows=1).T))
    reference = columns[f"v({gates[0]})"] - columns[f"v({gates[1]})"]

    # Nodes driven by the deck's own sources (the supply, PD and the LO) draw nothing from VDD for
    # their own charge. The LO moves slowly against the chain's edges, so it counts as static.
    driven = {line.split()[1].lower() for line in deck if line[:1] in ("v", "V")}
    found = {"0": Net("static", 0.0, 0.0, 0.0)}
    for label in probes:
        voltage = columns[f"v({label})"]
        low, high = max(voltage.min(), 0.0), min(voltage.max(), VDD)
        net = Net("static", float(voltage.mean()), float(low), float(high))
        if label not in driven and net.swing >= STATIC * VDD:
            middle = np.sign(voltage - (low + high) / 2)
            crossings = int(np.count_nonzero(middle != np.roll(middle, 1)))
            correlation = np.corrcoef(voltage, reference)[0, 1]
            assert net.swing > TOGGLE * VDD and abs(correlation) > PHASE and crossings == 2, \
                f"{label} is undecided: swing {net.swing:.3f} V, correlation {correlation:+.2f}, " \
                f"{crossings} crossings a cycle"
            net.phase = "g1" if correlation > 0 else "g2"
        found[label] = net
    return found


# Hand figure --------------------------------------------------------------------------------------
# A capacitor between two toggling nets counts nothing when they are in phase and twice the swing
# on each side when they are in antiphase, as if their edges met. Each toggling net counts with its
# own swing clipped to the rails, which is vdd except on pm_1 and pm_2 (about 0.9 V).
def wiring_charge(cells, labels, nets) -> dict[str, float]:
    charge = defaultdict(float)
    for name, cell in cells.items():
        for a, b, value in cell.capacitors:
            sides = labels[(name, a)], labels[(name, b)]
            if sides[0] == sides[1]:
                continue
            for own, other in (sides, sides[::-1]):
                mine, theirs = nets[own].phase, nets[other].phase
                if mine == "static":
                    continue
                weight = 1 if theirs == "static" else 0 if theirs == mine else 2
                charge[own] += weight * value * nets[own].swing
    return charge


# Every transistor with a toggling terminal is placed once for each bias point along the edge of
# each phase that it holds. The rising terminals stand at the point and carry the AC, the opposite
# phase stands mirrored with the AC at 180 degrees, and static terminals stand at their mean. The
# capacitance is -Im(I) / (2 pi f) of each rising terminal, averaged over the swing by trapezoids.
def device_charge(cells, labels, nets, folder: Path) -> dict[str, float]:
    steps = np.linspace(0.0, 1.0, STEPS)
    weights = np.full(STEPS, 1.0 / (STEPS - 1))
    weights[[0, -1]] /= 2

    lines, rising = [], []
    count = 0
    for name, cell in cells.items():
        for _, pins, model, params in cell.devices:
            terminals = [labels[(name, pin)] for pin in pins]
            phases = sorted({nets[t].phase for t in terminals} - {"static"})
            for phase in phases:
                for k, x in enumerate(steps):
                    count += 1
                    nodes = [f"n{count}_{j}" for j in range(4)]
                    for j, (node, terminal) in enumerate(zip(nodes, terminals)):
                        net = nets[terminal]
                        if net.phase == "static":
                            lines.append(f"V{count}_{j} {node} 0 dc {net.mean:.6g}")
                        elif net.phase == phase:
                            lines.append(f"V{count}_{j} {node} 0 dc {net.low + x * net.swing:.6g} ac 1")
                            rising.append((f"c{count}_{j}", terminal, weights[k]))
                        else:
                            lines.append(f"V{count}_{j} {node} 0 dc {net.high - x * net.swing:.6g} ac 1 180")
                    lines.append(f"X{count} {' '.join(nodes)} {model} {params}")

    control = ["ac lin 1 $&flo $&flo"]
    control += [f"let {vector} = -imag(i(v{vector[1:]})) / (2 * pi * flo)" for vector, _, _ in rising]
    control += [f"print {vector}" for vector, _, _ in rising]
    folder.mkdir(parents=True)
    deck = folder / "devices.sp"
    deck.write_text("\n".join(["devices: the chain's and the pair's own capacitance along their edges",
                               f".param flo = {F_LO:g}",
                               ".csparam flo = {flo}",
                               *lines, ".control", *control, ".endc", ".end"]) + "\n")
    # the kit's device models only, so no cells
    figures = run(deck, "* no cells\n", folder, **CORNER)

    charge = defaultdict(float)
    for vector, terminal, weight in rising:
        charge[terminal] += weight * figures[vector] * nets[terminal].swing
    return charge


@dataclass
class Figures:
    measured: float
    wiring: float
    devices: float
    gates: float

    @property
    def hand(self) -> float:
        return self.wiring + self.devices

    def __str__(self) -> str:
        return (f"hand {self.hand:.1f} uA (wiring {self.wiring:.1f}, devices {self.devices:.1f}, "
                f"G1+G2 {self.gates:.1f} = {self.gates / self.hand:.0%} of hand), measured idd "
                f"{self.measured:.1f} uA, hand / measured {self.hand / self.measured:.3f}, "
                f"band {BAND[0]} to {BAND[1]}")


def measure(folder: Path) -> Figures:
    netlists(CELLS)
    paths = [EXTRACTED / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"extracted netlists missing: {missing}"
    cells_text = "".join(path.read_text() for path in paths)
    cells = parse(cells_text)
    assert set(cells) == set(CELLS), f"extracted cells {sorted(cells)}"

    deck = DECK.read_text().splitlines()
    labels = deck_nets(cells, deck)
    gates = tuple(labels[("switch_pair_mixer", port)] for port in ("G1", "G2"))
    assert len(set(gates)) == 2, f"G1 and G2 meet on {gates[0]}"

    # supply current
    measured = run(DECK, cells_text, folder / "idd", **CORNER)["idd_typ_ua"]

    # phases and charges
    nets = classify(deck, cells_text, set(labels.values()), gates, folder / "phase")
    wiring = wiring_charge(cells, labels, nets)
    devices = device_charge(cells, labels, nets, folder / "devices")

    scale = 1e6 * F_LO
    return Figures(measured=measured,
                   wiring=scale * sum(wiring.values()),
                   devices=scale * sum(devices.values()),
                   gates=scale * sum(wiring[g] + devices[g] for g in gates))


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """The three ngspice runs at ff_hot on first use."""
    found = {}

    def get() -> Figures:
        if "ff_hot" not in found:
            found["ff_hot"] = measure(tmp_path_factory.mktemp("ff_hot"))
        return found["ff_hot"]

    return get


# Hand figure against idd --------------------------------------------------------------------------
def test_idd_is_c_v_f(figures):
    found = figures()
    print(f"\n{found}")
    assert within(found.hand, found.measured), str(found)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_doubled_or_halved_hand_figure_fails(figures, factor):
    found = figures()
    assert not within(factor * found.hand, found.measured), str(found)


def test_the_gate_nets_alone_fall_outside(figures):
    found = figures()
    assert not within(found.gates, found.measured), str(found)


# The copy of the bench ---------------------------------------------------------------------------
def test_the_deck_keeps_the_bench_lo_window_and_lines():
    bench = (ROOT / "benches" / "lo_buffer" / "lo_tran.sp").read_text().replace("{$size}", "typ").replace("$size", "typ")
    bench_lines = {" ".join(line.split()) for line in bench.splitlines()}
    for line in DECK.read_text().splitlines():
        words = line.split()
        if words and (words[0] in ("Vlop", "Vlon", ".option", "tran", "meas") or
                      line.startswith(("let tlo", "let tstart", "let tstop", "let idd_typ_ua", ".param flo", ".param vlo"))):
            assert " ".join(words) in bench_lines, line
