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


def test_a_drawing_that_never_fits_stops_after_the_widening_steps(tmp_path, monkeypatch):
    from isotail import synth as module
    from isotail.draw import DrawError

    tried = []

    def refuse(stick, placement, *args, **kwargs):
        tried.append(placement.sites)
        raise DrawError("pin A has no Via1 window")

    monkeypatch.setattr(module, "draw", refuse)
    with pytest.raises(SynthError, match="no drawing within 4 sites of the least width"):
        synth(CELL, tmp_path / "build", path="fallback")
    assert tried == [15, 16, 17, 18, 19]


def test_a_widening_past_the_site_limit_fails_as_synthesis(tmp_path, monkeypatch):
    from isotail import place as placer
    from isotail import synth as module
    from isotail.draw import DrawError

    def refuse(*args, **kwargs):
        raise DrawError("pin A has no Via1 window")

    monkeypatch.setattr(module, "draw", refuse)
    monkeypatch.setattr(placer, "MAX_SITES", 15)
    with pytest.raises(SynthError, match="no wider placement after 15 sites: pin A has no Via1 window: .*site limit"):
        synth(CELL, tmp_path / "build", path="fallback")
