# ==================================================================================================
# test_tech.py
# The kit loader
# ==================================================================================================
import json
from dataclasses import replace

import pytest

from buswell.tech import TechError, load


def test_layers_and_rules_come_from_the_kit():
    tech = load()
    assert tech.layer("Activ") == (1, 0)
    assert tech.layer("Metal1", "text") == (8, 25)
    assert tech.rule("Cnt_a") == pytest.approx(0.16)
    assert tech.grid == pytest.approx(0.005)


def test_a_kit_that_is_not_here_fails():
    with pytest.raises(TechError, match="nokit"):
        load("nokit")


def test_no_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT"):
        load.__wrapped__()


def test_an_empty_pdk_root_fails(tmp_path):
    with pytest.raises(TechError, match="not found"):
        load.__wrapped__(pdk_root=str(tmp_path))


def test_a_garbled_rule_table_fails(tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    lyp = kit / "libs.tech/klayout/tech/sg13g2.lyp"
    lyp.parent.mkdir(parents=True)
    lyp.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0@1</source>"
                   "</properties></layer-properties>")
    rules = kit / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    rules.parent.mkdir(parents=True)
    rules.write_text("{ not json")
    with pytest.raises(TechError, match="rule table"):
        load.__wrapped__(pdk_root=str(tmp_path))
    rules.write_text(json.dumps({"techParams": {"grid": 0.005}}))
    tech = load.__wrapped__(pdk_root=str(tmp_path))
    assert tech.layer("Activ") == (1, 0)
    with pytest.raises(TechError, match="Cnt_a"):
        tech.rule("Cnt_a")


def test_an_unknown_layer_fails():
    with pytest.raises(TechError, match="Nolayer"):
        load().layer("Nolayer")


def test_values_with_an_si_suffix():
    tech = load()
    assert tech.value("cmim_caspec") == pytest.approx(1.5e-3)
    assert tech.value("cmim_cpspec") == pytest.approx(40e-12)
    assert tech.size("nmos_maxW") == pytest.approx(10.0)


@pytest.mark.parametrize("text", ["1.5x", "1.5", "", "u"])
def test_a_garbled_or_unsuffixed_value_fails(text):
    tech = load()
    bad = replace(tech, rules=dict(tech.rules, cmim_caspec=text))
    with pytest.raises(TechError, match="cmim_caspec"):
        bad.value("cmim_caspec")


# Magic's extraction values ------------------------------------------------------------------------
def test_resistances_of_the_high_end_and_typical_variants():
    from buswell.tech import read_resistances

    sheets, cuts = ("Metal2", "Metal3", "Metal4", "Metal5"), ("Via2", "Via3", "Via4")
    high = read_resistances(load(), sheets, cuts)
    assert high == pytest.approx({**dict.fromkeys(sheets, 0.103), **dict.fromkeys(cuts, 20.0)})
    typical = read_resistances(load(), sheets, cuts, variant="")
    assert typical == pytest.approx({**dict.fromkeys(sheets, 0.088), **dict.fromkeys(cuts, 9.0)})


@pytest.mark.parametrize("drop, missing", [("contact via4", "Via4"), ("resist (allm3)", "Metal3")])
def test_a_missing_resistance_fails(tmp_path, drop, missing):
    from buswell.tech import CIF, EXTRACT, read_resistances

    tech = load()
    for name in (CIF, EXTRACT):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        lines = (tech.root / name).read_text().splitlines(keepends=True)
        (tmp_path / name).write_text("".join(line for line in lines if not line.strip().startswith(drop)))
    with pytest.raises(TechError, match=missing):
        read_resistances(replace(tech, root=tmp_path), ("Metal3",), ("Via4",))


def test_a_missing_extraction_table_fails(tmp_path):
    from buswell.tech import read_resistances

    with pytest.raises(TechError, match="extraction table"):
        read_resistances(replace(load(), root=tmp_path), ("Metal3",), ())


def test_a_garbled_resistance_fails(tmp_path):
    from buswell.tech import CIF, EXTRACT, read_resistances

    # Lines whose value is not a number, such as the kit's own "resist blocktypes None", are
    # passed over, so a garbled metal3 value leaves Metal3 with none.
    tech = load()
    for name in (CIF, EXTRACT):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        text = (tech.root / name).read_text()
        if name == EXTRACT:
            text = text.replace("resist (allm3)/metal3           103", "resist (allm3)/metal3           1o3")
        (tmp_path / name).write_text(text)
    with pytest.raises(TechError, match="Metal3"):
        read_resistances(replace(tech, root=tmp_path), ("Metal3",), ("Via4",))
