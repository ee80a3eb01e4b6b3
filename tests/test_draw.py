from types import SimpleNamespace

import pytest

from isotail.draw import CellDrawing, DrawError, WidthError
from isotail.floorplan import parse_stick
from isotail.rules import load_rules, load_template
from isotail.synth import draw_cell, read_stick

RULES = load_rules()
TEMPLATE = load_template()


def island_at(x0_um, sites=14):
    """Draw a minimum load island whose NWell starts x0_um from the left edge."""
    d = CellDrawing("probe", sites, RULES, TEMPLATE)
    activ_x = round(x0_um * 1000) + RULES.nm("NW.c")
    return d.draw_island(activ_x, 2000, 400, 500, "VDD", "Y", 2000 + 400 + 220, "Y")


def test_island_at_keepout_is_drawn():
    well = island_at(2.04)[4]
    assert well[0] == 2040


def test_island_inside_keepout_is_refused():
    with pytest.raises(WidthError, match="nearer than 2.04 um"):
        island_at(2.03)


def test_island_at_right_keepout_is_drawn_and_one_step_nearer_is_refused():
    well = island_at(2.04)[4]
    span = well[2] - well[0]
    width = 14 * 480
    assert island_at((width - 2040 - span) / 1000)[4][2] == width - 2040
    with pytest.raises(WidthError, match="nearer than 2.04 um"):
        island_at((width - 2030 - span) / 1000)


def buffer_devices():
    def mos(name, d, g, s, b, w, l, ng):
        return SimpleNamespace(name=name, nets={"D": d, "G": g, "S": s, "B": b}, w_um=w, l_um=l, ng=ng, m=1)

    devices = [
        mos("MA", "Y_N", "A", "T", "VSS", 0.8, 0.13, 2),
        mos("MB", "Y", "A_N", "T", "VSS", 0.8, 0.13, 2),
        mos("MT", "T", "VBN", "VSS", "VSS", 0.4, 1.0, 1),
        mos("MLN", "Y_N", "VBP", "VDD", "Y_N", 0.4, 0.5, 1),
        mos("MLP", "Y", "VBP", "VDD", "Y", 0.4, 0.5, 1),
    ]
    return {d.name: d for d in devices}


def test_buffer_draws_on_whole_sites_with_islands_clear_of_edges():
    stick = read_stick("cells/stscl_buf.py")
    drawing = draw_cell("stscl_buf", buffer_devices(), stick)
    assert drawing.width == drawing.sites * 480
    wells = [b for b in drawing.boxes if b.layer == "NWell"]
    assert len(wells) == 2
    for well in wells:
        assert well.x0 >= 2040 and drawing.width - well.x1 >= 2040
    upper, lower = sorted(wells, key=lambda b: -b.y0)
    assert upper.y0 - lower.y1 >= RULES.nm("NW.b1")


def test_stick_pair_is_abba_sharing_the_source():
    strips = parse_stick(read_stick("cells/stscl_buf.py"), buffer_devices())
    pair = strips["lower_nmos"][1]
    assert [c.gate for c in pair] == ["A", "A_N", "A_N", "A"]
    assert [c.left for c in pair] + [pair[-1].right] == ["Y_N", "T", "Y", "T", "Y_N"]


def test_stick_with_missing_finger_fails():
    stick = {"lower_nmos": ["MT.0:SD", "|", "MA.0:DS", "MB.0:SD", "MB.1:DS"], "lower_load": ["MLN.0:SD"],
             "upper_load": ["MLP.0:SD"]}
    with pytest.raises(DrawError, match="MA finger 1 is missing"):
        parse_stick(stick, buffer_devices())


def test_stick_with_garbled_entry_fails():
    stick = {"lower_nmos": ["MT0SD"]}
    with pytest.raises(DrawError, match="not DEVICE.FINGER:LR"):
        parse_stick(stick, buffer_devices())


def test_off_grid_shape_is_refused():
    d = CellDrawing("probe", 4, RULES, TEMPLATE)
    with pytest.raises(DrawError, match="off the 5 nm grid"):
        d.add("Metal1", 0, 0, 1003, 160)
