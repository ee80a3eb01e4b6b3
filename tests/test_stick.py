from pathlib import Path
from types import SimpleNamespace

import pytest

from isotail import stick as sticks
from isotail.rules import load_rules, load_template
from isotail.stick import StickError

RULES = load_rules()
TEMPLATE = load_template()
CASES = Path(__file__).parent / "cases"
PORTS = ("A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS")


def mos(name, model, d, g, s, b, w=0.8, l=0.13, ng=2, m=1):
    return SimpleNamespace(name=name, model=model, nets={"D": d, "G": g, "S": s, "B": b}, w_um=w, l_um=l, ng=ng, m=m)


def buffer_devices():
    return [
        mos("MA", "sg13_lv_nmos", "Y_N", "A", "T", "VSS"),
        mos("MB", "sg13_lv_nmos", "Y", "A_N", "T", "VSS"),
        mos("MT", "sg13_hv_nmos", "T", "VBN", "VSS", "VSS", 0.3, 1.0, 1),
        mos("MLN", "sg13_lv_pmos", "Y_N", "VBP", "VDD", "Y_N", 0.15, 1.0, 1),
        mos("MLP", "sg13_lv_pmos", "Y", "VBP", "VDD", "Y", 0.15, 1.0, 1),
    ]


def test_buffer_units_islands_and_stage():
    stick = sticks.build("stscl_buf", PORTS, buffer_devices(), RULES, TEMPLATE)
    assert [(u.name, u.oxide, u.span, u.pair) for u in stick.units] == [("MA/MB", "thin", 8, True),
                                                                        ("MT", "thick", 6, False)]
    assert [i.kind for i in stick.islands] == ["load", "load"]
    assert stick.partners == (("MLP", "MLN"),)
    assert stick.pins == ("A", "A_N", "Y", "Y_N")
    # the load's ntap sits beside its drain, which is its bulk
    terminals = stick.island("MLN").variants[0]
    assert [(t.kind, t.net) for t in terminals] == [("diffusion", "VDD"), ("gate", "VBP"), ("diffusion", "Y_N"),
                                                     ("tap", "Y_N")]


def test_pmos_on_vdd_gets_its_ntap_beside_the_source():
    devices = buffer_devices() + [mos("MP", "sg13_lv_pmos", "OUT", "IN", "VDD", "VDD", 0.4, 1.0, 1)]
    stick = sticks.build("probe", PORTS + ("IN", "OUT"), devices, RULES, TEMPLATE)
    island = stick.island("MP")
    assert island.kind == "vdd"
    assert [(t.kind, t.net) for t in island.variants[0]][:2] == [("tap", "VDD"), ("diffusion", "VDD")]
    # the well reaches past the ntap by the tap's Activ beyond its contact and NW.e, past the P+ by NW.c
    pitch = sticks.Pitch(RULES, TEMPLATE)
    tap_side = pitch.tap_length() - pitch.end + RULES.nm("NW.e")
    p_side = pitch.end + RULES.nm("NW.c")
    assert (island.left_extent, island.right_extent) == ((tap_side, p_side), (p_side, tap_side))
    assert tap_side == 500 and p_side == 460


def test_pmos_with_a_stray_bulk_is_refused():
    devices = buffer_devices() + [mos("MP", "sg13_lv_pmos", "OUT", "IN", "VDD", "X", 0.4, 1.0, 1)]
    with pytest.raises(StickError, match="MP: a PMOS needs its bulk on its drain"):
        sticks.build("probe", PORTS + ("IN", "OUT"), devices, RULES, TEMPLATE)


def test_thick_pmos_is_refused():
    devices = buffer_devices() + [mos("MP", "sg13_hv_pmos", "OUT", "IN", "VDD", "VDD", 0.4, 1.0, 1)]
    with pytest.raises(StickError, match="model sg13_hv_pmos has no place in the template"):
        sticks.build("probe", PORTS + ("IN", "OUT"), devices, RULES, TEMPLATE)


def test_pair_of_unequal_devices_is_refused():
    devices = buffer_devices()
    devices[1] = mos("MB", "sg13_lv_nmos", "Y", "A_N", "T", "VSS", 0.6)
    with pytest.raises(StickError, match="pair MA/MB cannot be drawn in ABBA order: its devices differ"):
        sticks.build("stscl_buf", PORTS, devices, RULES, TEMPLATE)


def test_unequal_loads_of_one_stage_are_refused():
    devices = buffer_devices()
    devices[4] = mos("MLP", "sg13_lv_pmos", "Y", "VBP", "VDD", "Y", 0.15, 1.5, 1)
    with pytest.raises(StickError, match="loads MLP and MLN of one stage differ in size"):
        sticks.build("stscl_buf", PORTS, devices, RULES, TEMPLATE)


def test_reach_of_a_minimum_and_a_long_gate():
    pitch = sticks.Pitch(RULES, TEMPLATE)
    assert pitch.pitch == 255
    assert pitch.reach(130) == 1
    # 500 + 110 + 80 = 690 nm needs three columns, 255 + 190 = 445 nm two
    assert pitch.reach(1000) == 3
    assert pitch.reach(510) == 2
    # 320 + 190 = 510 nm is exactly two columns, 325 + 190 = 515 nm is just past them
    assert pitch.reach(640) == 2
    assert pitch.reach(650) == 3
    # the narrow load keeps Gat.d and Cnt.c to its contact pad: 500 + 70 + 70 + 80 = 720 nm, three columns
    assert pitch.reach(1000, neck=True) == 3
    assert pitch.break_gap("thin", "thin") == 2
    assert pitch.break_gap("thin", "thick") == 4


# stacked pairs

def stick_of(case):
    from isotail import synth

    path = CASES / case
    return synth.build_stick(path.stem, synth.netlist_of(path), RULES, TEMPLATE)


def test_mux_select_pair_feeds_a_data_pair_from_each_drain():
    stick = stick_of("stick_mux2.spice")
    pairs = {u.name: u for u in stick.units if u.pair}
    assert sorted(pairs) == ["MA0/MA0N", "MA1/MA1N", "MS/MSN"]
    select = pairs["MS/MSN"]
    # ABBA around the tail node, outer drains on the net of the outer device
    sources = {t.net for t in select.variants[0].terminals if t.kind == "diffusion" and t.offset in (2, 6)}
    assert sources == {"T"}
    assert {select.variants[0].left, select.variants[1].left} == {"T0", "T1"}
    for name, source in (("MA0/MA0N", "T0"), ("MA1/MA1N", "T1")):
        inner = [t.net for t in pairs[name].variants[0].terminals if t.kind == "diffusion"]
        assert inner[1] == inner[3] == source
        assert {inner[0], inner[2]} == {"Y", "Y_N"}
    assert stick.partners == (("MLP", "MLN"),)


def test_three_levels_of_stacked_pairs_each_on_the_drain_below():
    stick = stick_of("stick_and3.spice")
    pairs = {u.name: u for u in stick.units if u.pair}
    assert sorted(pairs) == ["MA/MAN", "MB/MBN", "MC/MCN"]
    source = {name: unit.variants[0].terminals[2].net for name, unit in pairs.items()}
    assert source == {"MA/MAN": "N1", "MB/MBN": "N2", "MC/MCN": "T"}
    drains = {name: {unit.variants[0].left, unit.variants[1].left} for name, unit in pairs.items()}
    assert drains == {"MA/MAN": {"Y", "Y_N"}, "MB/MBN": {"N1", "Y_N"}, "MC/MCN": {"N2", "Y_N"}}


def test_the_mux_places_at_the_width_of_the_buffer():
    from isotail import synth

    path = CASES / "stick_mux2.spice"
    _, _, _, placement = synth.plan(path.stem, synth.netlist_of(path), rules=RULES, template=TEMPLATE)
    assert placement.report["width_status"] == "proven"
    assert placement.report["width_sites"] == 15


def test_a_stacked_pair_of_one_finger_is_refused_by_name():
    from isotail.synth import SynthError

    with pytest.raises(SynthError, match=r"pair MS/MSN cannot be drawn in ABBA order: MS has ng=1"):
        stick_of("stick_mux2_select_one_finger.spice")
