import pytest

from isotail.rules import ROOT
from isotail.synth import SynthError, synth

CELL = ROOT / "cells" / "stscl_buf.py"


def test_fallback_synth_matches_committed_schematic(tmp_path):
    report = synth(CELL, tmp_path / "build", path="fallback")
    assert report["netlist_path"] == "fallback"
    assert report["width_sites"] == 15
    assert report["width_status"] == "proven"
    for view in ("gds/stscl_buf.gds", "lef/stscl_buf.lef", "spice/stscl_buf.spice", "lef/isotail_sites.lef"):
        assert (tmp_path / "build" / view).is_file()
    text = (tmp_path / "build" / "reports" / "stscl_buf.synth.md").read_text()
    assert "| netlist_path | fallback |" in text
    assert "| width_bound_sites | 15 |" in text
    # the build's schematic is the committed one
    assert (tmp_path / "build" / "spice" / "stscl_buf.spice").read_text() == (ROOT / "spice" / "stscl_buf.spice").read_text()


def test_fallback_synth_refuses_a_netlist_unlike_the_schematic(tmp_path):
    source = CELL.read_text().replace("LOAD_L = 1.0", "LOAD_L = 1.1")
    assert source != CELL.read_text()
    copy = tmp_path / "stscl_buf.py"
    copy.write_text(source)
    with pytest.raises(SynthError, match="differs from"):
        synth(copy, tmp_path / "build", path="fallback", schematic_dir=ROOT / "spice")


def test_synth_never_writes_the_committed_schematic(tmp_path):
    before = (ROOT / "spice" / "stscl_buf.spice").stat().st_mtime_ns
    synth(CELL, tmp_path / "build", path="fallback")
    assert (ROOT / "spice" / "stscl_buf.spice").stat().st_mtime_ns == before
