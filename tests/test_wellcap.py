import os
import shutil
from pathlib import Path

import pytest

from isotail import loop, wellcap
from isotail.wellcap import Island, WellCapError

HERE = Path(__file__).parent
CASES = HERE / "cases"
RUN_DIR = HERE.parent / "build" / "wellcap"
CELL = "stscl_buf"
WITHIN = 0.10

# the buffer's load island, 3.0 um by 0.92 um, at VDD - VSW/2
BUFFER_ISLAND = Island("MLN", "Y_N", 2050, 4680, 5050, 5600)
OUTPUT_V = 1.05


def within(value, reference):
    return abs(value / reference - 1) <= WITHIN


def hand_capacitance():
    # doutcaparea_mod at xd = 0: cj, mj and vj on the bottom in um2, cjsw, mjsw and php on the edge in um
    area = 70.13e-18 * (3.0 * 0.92) * (1 + 1.05 / 0.3357) ** -0.3874
    side = 471.3008e-18 * (2 * (3.0 + 0.92)) * (1 + 1.05 / 0.6372219) ** -0.2842892
    # doutcapcorner_mod at xd = 0, pj = 14.4 whatever the size: php = 0.05502945 + (0.51 - 0.05502945) / 1
    corner = 389.8354e-18 * 14.4 * (1 + 1.05 / 0.51) ** -0.3029153
    return area + side + corner


def island_capacitance(island, volts):
    return wellcap.read_junction().capacitance(island.area_um2, island.perimeter_um, volts)


def prepared(tmp_path, netlist_case, wells_case, cell=CELL):
    """The extracted and wells folders of one cell, from two case files."""
    extracted, wells = tmp_path / "extracted", tmp_path / "wells"
    extracted.mkdir()
    wells.mkdir()
    if netlist_case:
        shutil.copyfile(CASES / netlist_case, extracted / f"{cell}.spice")
    if wells_case:
        shutil.copyfile(CASES / wells_case, wells / f"{cell}.json")
    return ["--extracted", str(extracted), "--wells", str(wells), "--out", str(tmp_path / "out")]


def refused(tmp_path, capsys, netlist_case, wells_case, cell=CELL):
    status = wellcap.main([cell] + prepared(tmp_path, netlist_case, wells_case, cell))
    assert status != 0
    assert not (tmp_path / "out" / f"{cell}.spice").exists()
    return capsys.readouterr().err


# one island against the hand calculation

def test_buffer_island_against_hand_calculation():
    hand = hand_capacitance()
    assert 6.5e-15 < hand < 7.5e-15
    assert within(island_capacitance(BUFFER_ISLAND, OUTPUT_V), hand)


def test_eleven_percent_off_fails():
    value, hand = island_capacitance(BUFFER_ISLAND, OUTPUT_V), hand_capacitance()
    assert not within(1.11 * value, hand)
    assert not within(0.89 * value, hand)
    assert within(1.09 * value, hand)


def test_reverse_bias_lowers_the_capacitance():
    assert island_capacitance(BUFFER_ISLAND, 1.2) < island_capacitance(BUFFER_ISLAND, 0.9)


def test_wells_on_vdd_sit_at_vdd_and_others_at_mid_swing():
    assert wellcap.operating_volts("VDD") == 1.2
    assert wellcap.operating_volts("Y_N") == pytest.approx(OUTPUT_V)
    assert wellcap.operating_volts("OUTR") == pytest.approx(OUTPUT_V)


# islands against the kit's diode in ngspice

def ngspice_deck(islands):
    lines = ["* NWell islands as the kit's ddnwpsub, each on a DC source with a 1 V AC signal",
             ".lib cornerDIO.lib dio_tt"]
    for i, (island, volts) in enumerate(islands):
        lines += [f"V{i} n{i} 0 DC {volts} AC 1",
                  f"X{i} n{i} 0 ddnwpsub l={island.width_um}u w={island.height_um}u"]
    lines += [".control", "set num_threads=1", "ac dec 1 100k 1meg"]
    lines += [f"let c{i} = -imag(i(V{i})) / (2 * pi * real(frequency))" for i in range(len(islands))]
    lines += ["set wr_vecnames", "set wr_singlescale",
              "wrdata islands.dat " + " ".join(f"c{i}" for i in range(len(islands))), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_islands_against_the_kit_diode_in_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    # every island shape of both cells at its operating voltage
    islands = {}
    for case, cell in (("wellcap_buf.json", "stscl_buf"), ("wellcap_rbias.json", "stscl_rbias")):
        for island in wellcap.read_wells(CASES / case, cell):
            shape = (island.width_um, island.height_um, wellcap.operating_volts(island.net))
            islands.setdefault(shape, island)
    assert len(islands) == 3
    rows = [(island, volts) for (_, _, volts), island in islands.items()]

    runner = loop.Runner(RUN_DIR)
    names = ("frequency",) + tuple(f"c{i}" for i in range(len(rows)))
    table = loop.read_table(runner.run(ngspice_deck(rows), "islands", "islands.dat"), names)
    assert len(runner.commands) == 1
    for i, (island, volts) in enumerate(rows):
        simulated = table[f"c{i}"]
        assert simulated[0] == pytest.approx(simulated[-1], rel=1e-6, abs=0)
        assert within(island_capacitance(island, volts), simulated[-1]), (island, volts, simulated[-1])
        if island == BUFFER_ISLAND and volts == OUTPUT_V:
            assert within(hand_capacitance(), simulated[-1])


# written netlists

def test_buffer_netlist_gets_one_capacitor_per_island(tmp_path, capsys):
    assert wellcap.main([CELL] + prepared(tmp_path, "wellcap_buf.spice", "wellcap_buf.json")) == 0
    lines = (tmp_path / "out" / f"{CELL}.spice").read_text().splitlines()
    source = (CASES / "wellcap_buf.spice").read_text().splitlines()

    assert lines[0].startswith("* generated by make extracted")
    assert "VDD - VSW/2 = 1.2 V - 0.15 V = 1.05 V" in "\n".join(lines[:4])
    added = [line.split() for line in lines if line.startswith("Cwell_")]
    assert [words[:3] for words in added] == [["Cwell_MLN", "Y_N", "VSS"], ["Cwell_MLP", "Y", "VSS"]]
    expected = island_capacitance(BUFFER_ISLAND, OUTPUT_V)
    assert all(float(words[3]) == pytest.approx(expected, rel=1e-3, abs=0) for words in added)
    assert lines[-1] == ".ends stscl_buf"
    assert [line for line in lines if not line.startswith(("*", "Cwell_"))] == \
        [line for line in source if not line.startswith("*")]
    assert "wrote" in capsys.readouterr().out


def test_replica_wells_take_the_netlist_spelling_and_vdd(tmp_path):
    arguments = prepared(tmp_path, "wellcap_rbias.spice", "wellcap_rbias.json", "stscl_rbias")
    assert wellcap.main(["stscl_rbias"] + arguments) == 0
    text = (tmp_path / "out" / "stscl_rbias.spice").read_text()
    added = {words[0]: words[1:] for words in map(str.split, text.splitlines()) if words[0].startswith("Cwell_")}
    assert sorted(added) == ["Cwell_LC", "Cwell_LR", "Cwell_P2", "Cwell_P5", "Cwell_P6", "Cwell_PB"]
    assert added["Cwell_LR"][:2] == ["outr", "VSS"]
    assert added["Cwell_P2"][:2] == ["VDD", "VSS"]
    long_vdd_island = Island("P2", "VDD", 2090, 4680, 18350, 5600)
    assert float(added["Cwell_P2"][2]) == pytest.approx(island_capacitance(long_vdd_island, 1.2), rel=1e-3, abs=0)


# refused inputs

@pytest.mark.parametrize(
    "netlist, wells, message",
    [
        (None, "wellcap_buf.json", "no extracted netlist"),
        ("wellcap_truncated.spice", "wellcap_buf.json", "has no .ends"),
        ("wellcap_garbled.spice", "wellcap_buf.json", "line 27"),
        ("wellcap_other_cell.spice", "wellcap_buf.json", "stscl_inv, not stscl_buf"),
        ("wellcap_buf.spice", None, "no wells file"),
        ("wellcap_buf.spice", "wellcap_garbled.json", "cannot read the wells file"),
        ("wellcap_buf.spice", "wellcap_foreign_net.json", "YN_, which is not a node of stscl_buf"),
        ("wellcap_buf.spice", "wellcap_zero_area.json", "MLN has zero area"),
    ],
    ids=["missing_netlist", "truncated_netlist", "garbled_netlist_line", "netlist_of_another_cell",
         "missing_wells_file", "garbled_wells_file", "well_on_a_foreign_net", "well_of_zero_area"],
)
def test_bad_input_is_refused(tmp_path, capsys, netlist, wells, message):
    assert message in refused(tmp_path, capsys, netlist, wells)


def test_netlist_already_written_is_refused(tmp_path):
    arguments = prepared(tmp_path, "wellcap_buf.spice", "wellcap_buf.json")
    assert wellcap.main([CELL] + arguments) == 0
    with pytest.raises(WellCapError, match="already has Cwell_MLN"):
        wellcap.write_cell(CELL, tmp_path / "out", tmp_path / "wells", tmp_path / "again")


# the kit's model

def test_kit_diode_with_a_new_capacitance_is_refused(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / wellcap.KIT_DIODES
    text = kit.read_text()
    changed = text.replace("+is=4.052e-18\n+n=1.01\n+ik=1.023e-9\n+xti=2.112\n+bv=94.7",
                           "+is=4.052e-18\n+cj=50e-18\n+n=1.01\n+ik=1.023e-9\n+xti=2.112\n+bv=94.7")
    assert changed != text
    (tmp_path / "diodes.lib").write_text(changed)
    with pytest.raises(WellCapError, match="douter of ddnwpsub now carries cj"):
        wellcap.read_junction(tmp_path / "diodes.lib")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(WellCapError, match="PDK_ROOT is not set"):
        wellcap.read_junction()
