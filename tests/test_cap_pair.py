# ==================================================================================================
# test_cap_pair.py
# The switch pair's capacitance bench against stand-ins and the kit
# ==================================================================================================
from __future__ import annotations

import ast
import operator
import re
from pathlib import Path

import gdstk
import pytest

import deckrun
from deckrun import MODELS, DeckError, run

from buswell import catalog
from buswell.devices import strip_pitch
from buswell.geometry import Drawer
from buswell.primitives.switch_pair import COLUMNS, MODEL
from buswell.tech import load

ROOT      = Path(__file__).resolve().parents[1]
DECK      = ROOT / "benches" / "switch_pair" / "cap_pair.sp"
PAIRS     = ("switch_pair_min", "switch_pair_typ", "switch_pair_max")
TAGS      = ("min", "typ", "max")
EPSILON_0 = 8.8541878128e-12  # F/m


def stand_in(capacitors: dict[tuple[str, str], float], scales=(1.0, 1.0, 1.0)) -> str:
    """The three pairs as plain capacitors, in fF between two pins, each pair scaled by its own
    factor."""
    lines = []
    for name, scale in zip(PAIRS, scales):
        lines.append(f".subckt {name} COM OUT1 OUT2 G1 G2 B")
        for k, ((a, b), value) in enumerate(capacitors.items()):
            lines.append(f"C{k} {a} {b} {value * scale:.6g}f")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def expected(capacitors: dict[tuple[str, str], float], scale: float = 1.0) -> dict[str, float]:
    """The bench's figures of one pair, without the size in their names."""
    def between(a, b):
        return scale * sum(value for pins, value in capacitors.items() if set(pins) == {a, b})

    def total(node):
        return scale * sum(value for pins, value in capacitors.items() if node in pins)

    figures = {"c_out1": total("OUT1"), "c_out2": total("OUT2"),
               "c_g1_out1": between("G1", "OUT1"), "c_g2_out2": between("G2", "OUT2"),
               "c_g2_out1": between("G2", "OUT1"), "c_g1_out2": between("G1", "OUT2")}
    figures["cout_mismatch"] = mismatch(figures["c_out1"], figures["c_out2"])
    figures["cgo_mismatch"] = mismatch(figures["c_g1_out1"], figures["c_g2_out2"])
    return figures


def mismatch(first: float, second: float) -> float:
    return 200 * abs(first - second) / (first + second)


def figure(tag: str, name: str) -> str:
    return f"{name}_{tag}_pct" if name.endswith("mismatch") else f"{name}_{tag}_ff"


# Known stand-ins ----------------------------------------------------------------------------------
# Every figure has a value of its own, and none is twice another, so that a swapped node or a lost
# factor of 2 shows. The sizes are scaled apart for the same reason.
KNOWN = {("OUT1", "B"):   7.3,  ("OUT2", "B"):   5.9,
         ("OUT1", "COM"): 2.1,  ("OUT2", "COM"): 3.4,
         ("G1", "OUT1"):  1.6,  ("G2", "OUT2"):  1.1,
         ("G2", "OUT1"):  0.23, ("G1", "OUT2"):  0.37,
         ("OUT1", "OUT2"): 0.51,
         ("G1", "COM"):   0.8,  ("G2", "COM"):   0.9,
         ("G1", "G2"):    0.13, ("G1", "B"):     0.61}
SCALES = (1.0, 1.3, 1.7)


def test_known_capacitors_read_back(tmp_path):
    figures = run(DECK, stand_in(KNOWN, SCALES), tmp_path)
    for tag, scale in zip(TAGS, SCALES):
        for name, value in expected(KNOWN, scale).items():
            assert figures[figure(tag, name)] == pytest.approx(value, rel=1e-4), (tag, name)


# Sense of the figures -----------------------------------------------------------------------------
DRIVES = re.findall(r"(?m)^(V\S+)\s+\S+\s+0\s+dc 0 ac 1$", DECK.read_text())


def test_every_driven_node_is_found():
    assert len(DRIVES) == 4 * len(PAIRS)


@pytest.mark.parametrize("coupling", [-0.9e-3, -1.1e-3])
def test_a_coupling_just_about_the_sense_floor(tmp_path, coupling):
    """A coupling with no capacitor behind it reads a trace of either sign and passes. A reading
    below -1 aF fails."""
    capacitors = KNOWN | {("G2", "OUT1"): coupling}
    if coupling > -1e-3:
        figures = run(DECK, stand_in(capacitors), tmp_path)
        assert figures["c_g2_out1_typ_ff"] == pytest.approx(coupling, rel=1e-3)
    else:
        with pytest.raises(DeckError, match="c_g2_out1_min_ff is negative"):
            run(DECK, stand_in(capacitors), tmp_path)


@pytest.mark.parametrize("source", DRIVES)
def test_a_reversed_drive_fails(tmp_path, source):
    """One drive at -1 V reads its own total and its couplings negative, as a current taken in
    the wrong sense would."""
    text = re.sub(rf"(?m)^({source}\s.*ac) 1$", r"\1 -1", DECK.read_text())
    deck = tmp_path / "reversed.sp"
    deck.write_text(text)
    with pytest.raises(DeckError, match="is negative"):
        run(deck, stand_in(KNOWN, SCALES), tmp_path / "run")


# Limits -------------------------------------------------------------------------------------------
def split(mean: float, percent: float, larger: int) -> tuple[float, float]:
    """Two values about mean whose mismatch is percent, the larger first (1) or second (2)."""
    high, low = mean * (1 + percent / 200), mean * (1 - percent / 200)
    return (high, low) if larger == 1 else (low, high)


@pytest.mark.parametrize("larger", [1, 2])
@pytest.mark.parametrize("percent", [4.9, 5.1])
def test_both_rows_just_about_the_limit_in_either_order(tmp_path, percent, larger):
    gate1, gate2 = split(2.0, percent, larger)
    out1, out2 = split(20.0, percent, larger)
    capacitors = {("G1", "OUT1"): gate1, ("G2", "OUT2"): gate2,
                  ("OUT1", "B"): out1 - gate1, ("OUT2", "B"): out2 - gate2}
    figures = run(DECK, stand_in(capacitors), tmp_path)
    for tag in TAGS:
        for name in ("cout_mismatch", "cgo_mismatch"):
            value = figures[figure(tag, name)]
            assert value == pytest.approx(percent, abs=1e-3), (tag, name)
            assert (value > 5) == (percent > 5)
        assert (figures[f"c_out1_{tag}_ff"] > figures[f"c_out2_{tag}_ff"]) == (larger == 1)


# Kit model card -----------------------------------------------------------------------------------
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression: str, names: dict[str, float]) -> float:
    """A model card's value: a number or a quoted expression of + - * / and names."""
    def walk(node):
        if isinstance(node, ast.Constant):
            return float(node.value)
        if isinstance(node, ast.Name):
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp):
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.BinOp):
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise ValueError(f"cannot evaluate {expression!r}")

    return walk(ast.parse(expression.strip().strip("'"), mode="eval").body)


def corner_params(process: str) -> dict[str, float]:
    text = (MODELS / "cornerMOSlv.lib").read_text()
    section = re.search(rf"(?ims)^\.lib\s+mos_{process}\s*$(.*?)^\.endl\s+mos_{process}\b", text)[1]
    return {name.lower(): float(value)
            for name, value in re.findall(r"(?m)^\s*\.param\s+(\w+)\s*=\s*(\S+)", section)}


def device_subckt() -> str:
    text = (MODELS / "sg13g2_moslv_mod.lib").read_text()
    return re.search(rf"(?ms)^\.subckt {MODEL} .*?^\.ends", text)[0]


def model_card(name: str) -> dict[str, str]:
    lines = (MODELS / "sg13g2_moslv_parm.lib").read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if re.match(rf"\.model\s+{name}\s", line, re.I))
    card = [lines[start].split(None, 3)[3]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        card.append(line[1:])
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(card))}


def subckt(netlist: str, name: str) -> str:
    return re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", netlist)[0]


def on_net(node: str, net: str) -> bool:
    """Magic names the pieces of a net cut up by resistance extraction NET__*."""
    return node == net or node.startswith(f"{net}__")


# Output capacitance against the kit ---------------------------------------------------------------
def kit_figures(cell: str, netlist: str) -> dict[str, float]:
    """Junction and gate-edge capacitance in F of one inner drain strip of the cell's outputs,
    from the kit's sg13_lv_nmos at tt and zero bias, and the count of such strips."""
    devices = [line for line in netlist.splitlines() if line.startswith("X") and MODEL in line.split()]
    extracted = dict(re.findall(r"(\w+)=(\S+)", devices[0]))

    # The kit's subcircuit passes an extracted device's ad and pd to the model unchanged, and
    # with swjuncap = 3 the model takes the gate edge W out of pd and counts it at cjorgat.
    subcircuit = device_subckt()
    passed = re.search(r"(?m)^\s*N\S+\s+d g s b\s+(\S+)\s*\n(?:\s*\+.*\n)*?\s*\+\s*as='as' ad='ad' pd='pd' ps='ps'",
                       subcircuit)
    defaults = dict(re.findall(r"(\w+)=(\S+)", subcircuit.split("\n.include")[0]))
    card = model_card(passed[1])
    names = corner_params("tt") | {"pre_layout": float(extracted["pre_layout"]),
                                   "ng": float(extracted.get("ng", defaults["ng"]))}
    value = {key: evaluate(card[key], names) for key in
             ("swjuncap", "cjorbot", "cjorsti", "cjorgat", "epsroxo", "lov", "toxovo", "cfrw")}
    assert value["swjuncap"] == 3

    # drawn inner drain strip, shared by two fingers of one switch
    params = catalog.cells()[cell][1]
    pitch = strip_pitch(Drawer(load(), gdstk.Cell("pitch")), params.length, COLUMNS)
    width = (pitch - params.length) * 1e-6
    finger = params.finger_w * 1e-6
    area, sti_edge, gate_edge = finger * width, 2 * width, 2 * finger

    # Overlap from the oxide alone, and outer fringe from cfrw, given for a 1 um wide channel.
    per_width = EPSILON_0 * value["epsroxo"] * value["lov"] / value["toxovo"] + value["cfrw"] / 1e-6
    return {"junction":  value["cjorbot"] * area + value["cjorsti"] * sti_edge + value["cjorgat"] * gate_edge,
            "gate_edge": per_width * gate_edge,
            "strips":    params.fingers // 2}


def wiring(netlist: str, net: str, other: str | None = None) -> float:
    """Extracted capacitance in F from net to every other net, or to other alone."""
    total = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        a, b, value = words[1], words[2], float(words[3])
        if on_net(b, net):
            a, b = b, a
        if on_net(a, net) and not on_net(b, net) and (other is None or on_net(b, other)):
            total += value
    return total


def output_by_hand(kit: dict, netlist: str, output: str) -> float:
    return kit["strips"] * (kit["junction"] + kit["gate_edge"]) + wiring(netlist, output)


def gate_to_output_by_hand(kit: dict, netlist: str, gate: str, output: str) -> float:
    return kit["strips"] * kit["gate_edge"] + wiring(netlist, output, gate)


@pytest.fixture(scope="module")
def typ(tmp_path_factory):
    _, extracted = deckrun.netlists(PAIRS)
    netlist = subckt(extracted, "switch_pair_typ")
    figures = run(DECK, extracted, tmp_path_factory.mktemp("cap_pair"))
    return kit_figures("switch_pair_typ", netlist), netlist, figures


@pytest.mark.parametrize("output", ["OUT1", "OUT2"])
def test_output_capacitance_against_the_kit(typ, output):
    """C(OUT) against its drain strips' junction and gate edges plus the extracted wiring."""
    kit, netlist, figures = typ
    hand = 1e15 * output_by_hand(kit, netlist, output)
    measured = figures[f"c_{output.lower()}_typ_ff"]
    # The model's overlap depletes at zero bias and reads a little below the oxide's, so the
    # ratio stands near 0.98. Half or twice the junction, the smallest of the three parts, reads
    # 1.14 or 0.77.
    assert 0.9 < measured / hand < 1.1, (measured, hand)


@pytest.mark.parametrize("gate,output", [("G1", "OUT1"), ("G2", "OUT2")])
def test_gate_to_output_capacitance_against_the_kit(typ, gate, output):
    kit, netlist, figures = typ
    hand = 1e15 * gate_to_output_by_hand(kit, netlist, gate, output)
    measured = figures[f"c_{gate.lower()}_{output.lower()}_typ_ff"]
    # The overlap's depletion at zero bias reads some 7 % low. Half the fringe reads about 0.75.
    assert 0.85 < measured / hand < 1.05, (measured, hand)
