import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nemprim import KitError, Tech
from nemprim.tech import SG13G2_RULES, read_layers

FIXTURES = Path(__file__).parent / "fixtures"


def test_layers_come_from_the_kit(tech):
    assert tech.layer("activ") == (1, 0)
    assert tech.layer("gatpoly") == (5, 0)
    assert tech.layer("metal2") == (10, 0)
    assert tech.layer("metal3_pin") == (30, 2)


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="nokit"):
        Tech("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        Tech.sg13g2()


def test_kit_not_installed(tmp_path):
    with pytest.raises(KitError, match="not installed"):
        Tech.sg13g2(pdk_root=str(tmp_path))


def test_missing_technology_file(tmp_path):
    with pytest.raises(KitError, match="missing"):
        read_layers(tmp_path / "sg13g2.lyt")


def test_garbled_technology_file(tmp_path):
    lyt = tmp_path / "sg13g2.lyt"
    lyt.write_text("<technology><name>sg13g2</name></technology>")
    with pytest.raises(KitError, match="no layer properties"):
        read_layers(lyt)


def test_rules_agree_with_the_kit_deck(tech):
    deck = tech.klayout_tech / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    # the deck spells the MIM rules Mim_a and so on
    values = {key.lower(): value for key, value in json.loads(deck.read_text())["drc_rules"].items()}
    absent = {name for name in SG13G2_RULES if name.replace(".", "_").lower() not in values}
    assert absent == {"Mn.c1"}
    for name, value in SG13G2_RULES.items():
        if name not in absent:
            assert values[name.replace(".", "_").lower()] == pytest.approx(value), name


def test_rules_agree_with_the_layout_rules_document():
    pdftotext = shutil.which("pdftotext")
    assert pdftotext, "pdftotext (poppler-utils) is needed to read the layout rules"
    text = subprocess.run([pdftotext, "-layout", str(FIXTURES / "sg13g2-layout-rules.pdf"), "-"],
                          check=True, capture_output=True, text=True).stdout
    table = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z0-9]+\.[a-z0-9]+)\s+\S.*?\s(\d+\.\d+)\s*$", line)
        if match:
            table.setdefault(match.group(1), float(match.group(2)))
    for name, value in SG13G2_RULES.items():
        assert table.get(name) == pytest.approx(value), name


def test_snap_to_grid(tech):
    assert tech.snap_up(0.1201) == pytest.approx(0.125)
    assert tech.snap_up(0.12) == pytest.approx(0.12)
    assert tech.snap(0.1226) == pytest.approx(0.125)
