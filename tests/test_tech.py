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
