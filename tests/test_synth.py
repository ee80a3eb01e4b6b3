import pytest

from isotail.rules import ROOT
from isotail.synth import SynthError, read_stick, synth

CELL = ROOT / "cells" / "stscl_buf.py"


def test_fallback_synth_matches_committed_schematic(tmp_path):
    report = synth(CELL, tmp_path / "build", path="fallback")
    assert report["netlist_path"] == "fallback"
    assert report["sites"] == 14
    assert (tmp_path / "build" / "gds" / "stscl_buf.gds").is_file()
    text = (tmp_path / "build" / "reports" / "stscl_buf.synth.md").read_text()
    assert "| netlist_path | fallback |" in text


def test_fallback_synth_refuses_a_netlist_unlike_the_schematic(tmp_path):
    source = CELL.read_text().replace("LOAD_L = 0.5", "LOAD_L = 0.6")
    assert source != CELL.read_text()
    copy = tmp_path / "stscl_buf.py"
    copy.write_text(source)
    with pytest.raises(SynthError, match="differs from"):
        synth(copy, tmp_path / "build", path="fallback", schematic_dir=ROOT / "spice")


def test_stick_missing_or_garbled_fails(tmp_path):
    copy = tmp_path / "stscl_buf.py"
    copy.write_text(CELL.read_text().replace("STICK = {", "LAYOUT_ORDER = {"))
    with pytest.raises(SynthError, match="no STICK table"):
        read_stick(copy)
    copy.write_text(CELL.read_text().replace('"upper_nmos": [],', '"upper_nmos": [1],'))
    with pytest.raises(SynthError, match="lists of entries"):
        read_stick(copy)
