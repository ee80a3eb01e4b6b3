import json
import math
from pathlib import Path

import pytest

from isotail.char import sim, symmetry
from isotail.char.symmetry import Mismatch, SymmetryError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def grid(value):
    """A 5 x 5 delay table whose middle-slew, smallest-load point is value."""
    rows = [[1e-6] * 5 for _ in range(5)]
    rows[2][0] = value
    return rows


def delays(y_rise, yn_rise, y_fall, yn_fall):
    return {"Y rise delay": grid(y_rise), "Y_N rise delay": grid(yn_rise),
            "Y fall delay": grid(y_fall), "Y_N fall delay": grid(yn_fall)}


def test_mismatch_is_taken_in_percent_of_the_smaller_value():
    assert symmetry.mismatch_pct(2.0, 2.5) == pytest.approx(25.0)
    assert symmetry.mismatch_pct(2.5, 2.0) == pytest.approx(25.0)


@pytest.mark.parametrize("bad", [0.0, -1e-15, math.nan, math.inf, None, "2f", True])
def test_mismatch_refuses_a_value_that_is_not_a_positive_number(bad):
    with pytest.raises(SymmetryError, match="two positive numbers"):
        symmetry.mismatch_pct(1e-15, bad)
    with pytest.raises(SymmetryError, match="two positive numbers"):
        symmetry.mismatch_pct(bad, 1e-15)


@pytest.mark.parametrize("heavier", ["A", "A_N"])
def test_pin_mismatch_just_past_and_within_its_limit_on_either_pin(heavier):
    lighter = "A_N" if heavier == "A" else "A"
    within = symmetry.pin_mismatches({heavier: 2.199e-15, lighter: 2.0e-15, "VBN": 9e-15}, ["A", "A_N"], 10)
    past = symmetry.pin_mismatches({heavier: 2.201e-15, lighter: 2.0e-15}, ["A", "A_N"], 10)
    assert [m.pair for m in within] == [("A", "A_N")]
    assert within[0].met and within[0].pct == pytest.approx(9.95)
    assert not past[0].met and past[0].pct == pytest.approx(10.05)


def test_pin_mismatch_without_a_measured_pin_fails():
    with pytest.raises(SymmetryError, match="no capacitance measured"):
        symmetry.pin_mismatches({"A": 2e-15}, ["A", "A_N"], 10)
    with pytest.raises(SymmetryError, match="no complementary pair"):
        symmetry.pin_mismatches({"A": 2e-15}, ["A"], 10)


@pytest.mark.parametrize("later", ["Y", "Y_N"])
def test_delay_mismatch_just_past_and_within_its_limit_on_either_output(later):
    def rise_pair(value):
        return (value, 2e-6) if later == "Y" else (2e-6, value)

    within = symmetry.delay_mismatches(delays(*rise_pair(2.099e-6), 1.5e-6, 1.5e-6), ["Y", "Y_N"], 2, 5)
    past = symmetry.delay_mismatches(delays(*rise_pair(2.101e-6), 1.5e-6, 1.5e-6), ["Y", "Y_N"], 2, 5)
    assert within[0].met and within[0].edge == "rise" and within[0].pct == pytest.approx(4.95)
    assert not past[0].met and past[0].pct == pytest.approx(5.05)


@pytest.mark.parametrize("edges, worse", [((2.0e-6, 2.2e-6, 1.5e-6, 1.53e-6), "rise"),
                                          ((2.0e-6, 2.02e-6, 1.5e-6, 1.65e-6), "fall")])
def test_delay_mismatch_takes_the_worse_edge_in_either_order(edges, worse):
    found = symmetry.delay_mismatches(delays(*edges), ["Y", "Y_N"], 2, 5)
    assert len(found) == 1 and found[0].edge == worse and found[0].pct == pytest.approx(10.0)


def test_delay_mismatch_takes_the_fanout_one_point_only():
    tables = delays(2e-6, 2e-6, 1.5e-6, 1.5e-6)
    tables["Y rise delay"][2][1] = 9e-6
    tables["Y rise delay"][0][0] = 9e-6
    assert symmetry.delay_mismatches(tables, ["Y", "Y_N"], 2, 5)[0].pct == 0


def test_delay_mismatch_with_a_missing_or_garbled_table_fails():
    tables = delays(2e-6, 2e-6, 1.5e-6, 1.5e-6)
    del tables["Y_N fall delay"]
    with pytest.raises(SymmetryError, match="Y_N fall delay"):
        symmetry.delay_mismatches(tables, ["Y", "Y_N"], 2, 5)
    tables = delays(2e-6, 2e-6, 1.5e-6, 1.5e-6)
    tables["Y rise delay"] = [[None]]
    with pytest.raises(SymmetryError):
        symmetry.delay_mismatches(tables, ["Y", "Y_N"], 2, 5)
    tables["Y rise delay"] = grid("2us")
    with pytest.raises(SymmetryError, match="two positive numbers"):
        symmetry.delay_mismatches(tables, ["Y", "Y_N"], 2, 5)


def test_limits_come_from_the_configuration_rows():
    assert symmetry.limits(CASES / "symmetry_config.toml") == {"pin_cap_symmetry": 10.0, "delay_symmetry": 5.0}
    assert symmetry.limits() == {"pin_cap_symmetry": 10.0, "delay_symmetry": 5.0}


@pytest.mark.parametrize("case, message", [("symmetry_no_delay_row.toml", "no spec row delay_symmetry"),
                                           ("symmetry_garbled.toml", "does not read"),
                                           ("symmetry_absent.toml", "does not read")])
def test_limits_from_a_missing_or_garbled_configuration_fail(case, message):
    with pytest.raises(SymmetryError, match=message):
        symmetry.limits(CASES / case)


def sweep_tables(sweep, y_rise, yn_rise, y_fall, yn_fall):
    """Delay, transition and energy tables of one characterised sweep, as isotail char keeps them."""
    tables = {}
    for name, value in delays(y_rise, yn_rise, y_fall, yn_fall).items():
        output, edge, _ = name.split()
        tables[f"{output} {edge} delay {sweep}"] = value
        tables[f"{output} {edge} transition {sweep}"] = grid(1e-6)
        tables[f"{output} {edge} energy {sweep}"] = grid(1e-15)
    return tables


def test_a_whole_result_gives_inputs_then_outputs():
    result = {"cell": "stscl_buf", "capacitance": {"A": 2.4e-15, "A_N": 2.0e-15, "VBN": 4e-15, "VBP": 6e-15},
              "tables": sweep_tables("A_0", 2.0e-6, 2.06e-6, 1.5e-6, 1.5e-6)}
    found = symmetry.of_result(result, 2, CASES / "symmetry_config.toml")
    assert [(m.pair, m.edge, m.met) for m in found] == [(("A", "A_N"), "", False), (("Y", "Y_N"), "rise", True)]
    assert found[0].pct == pytest.approx(20.0) and found[1].pct == pytest.approx(3.0)


def test_a_mux_result_gives_each_related_pin_at_its_slowest_side_state():
    capacitance = {pin: 2e-15 for pin in ("A0", "A0_N", "A1", "A1_N", "S", "S_N")}
    tables = {}
    # A0 swept with S low and A1 low (A0_0) or high (A0_1); the second is slower and more unequal on Y_N rise
    tables |= sweep_tables("A0_0", 2.0e-6, 2.0e-6, 1.5e-6, 1.5e-6)
    tables |= sweep_tables("A0_1", 2.1e-6, 2.31e-6, 1.5e-6, 1.5e-6)
    tables |= sweep_tables("A1_0", 2.0e-6, 2.0e-6, 1.5e-6, 1.5e-6)
    tables |= sweep_tables("A1_1", 2.0e-6, 2.0e-6, 1.5e-6, 1.5e-6)
    tables |= sweep_tables("S_0", 2.0e-6, 2.0e-6, 1.5e-6, 1.5e-6)
    tables |= sweep_tables("S_1", 2.0e-6, 2.0e-6, 1.5e-6, 1.62e-6)
    result = {"cell": "stscl_mux2", "capacitance": capacitance, "tables": tables}
    found = symmetry.of_result(result, 2, CASES / "symmetry_config.toml")
    outputs = [(m.arc, m.edge, round(m.pct, 3)) for m in found if m.edge]
    assert outputs == [("A0", "rise", 10.0), ("A1", "rise", 0.0), ("S when !A0 & A1", "rise", 0.0),
                       ("S when A0 & !A1", "fall", 8.0)]


def test_a_result_of_a_cell_with_no_function_fails():
    result = {"cell": "nokit_cell", "capacitance": {"A": 2e-15, "A_N": 2e-15}, "tables": {}}
    with pytest.raises(SymmetryError, match="no logic function"):
        symmetry.of_result(result, 2, CASES / "symmetry_config.toml")


# the symmetry bench, run at typ as sign-off assembles it (make extracted and make char come first)

BENCH = ROOT / "benches" / "symmetry.sp"
FIGURES = ("probe_delay_us", "input_slew_ns", "cap_ff", "cap_n_ff", "delay_y_rise_us", "delay_y_n_rise_us",
           "delay_y_fall_us", "delay_y_n_fall_us", "rise_mismatch_pct", "fall_mismatch_pct", "pin_cap_mismatch_pct",
           "delay_mismatch_pct")
BENCH_CASES = {
    "stscl_buf": [("A", "stscl_buf A against A_N")],
    "stscl_mux2": [("A0", "stscl_mux2 A0 against A0_N with S low and A1 low"),
                   ("A0", "stscl_mux2 A0 against A0_N with S low and A1 high"),
                   ("A1", "stscl_mux2 A1 against A1_N with S high and A0 low"),
                   ("A1", "stscl_mux2 A1 against A1_N with S high and A0 high"),
                   ("S", "stscl_mux2 S against S_N with A0 low and A1 high"),
                   ("S", "stscl_mux2 S_N against S with A0 high and A1 low")],
}


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    corner = sim.corners()["typ"]
    lines = sim.header(corner, ["stscl_rbias", *sim.logic_cells()], "symmetry bench")
    body = BENCH.read_text().splitlines()[1:]  # the first line is the title, as sign-off drops it
    return sim.run_deck(tmp_path_factory.mktemp("symmetry"), "symmetry", "\n".join(lines + body) + "\n")


@pytest.fixture(scope="module")
def bench_cases(bench_log):
    return sim.printed_cases(bench_log, FIGURES)


def test_bench_instantiates_every_logic_cell_of_the_configuration():
    cells = sim.logic_cells()
    assert list(BENCH_CASES) == cells
    deck = BENCH.read_text()
    assert sim.uncovered(deck, cells) == []
    without_mux = "\n".join(line for line in deck.splitlines() if not line.endswith(" stscl_mux2"))
    assert sim.uncovered(without_mux, cells) == ["stscl_mux2"]


def test_bench_has_a_case_for_every_input_pair_of_every_logic_cell():
    for cell, cases in BENCH_CASES.items():
        ports = sim.cell_config(cell)["ports"].split()
        inputs = [pin for pin in ports if pin not in ("Y", "Y_N", "VBN", "VBP", "VDD", "VSS")]
        assert [true for true, _ in symmetry.complementary(inputs)] == list(dict.fromkeys(p for p, _ in cases)), cell


def test_bench_prints_every_figure_for_every_pair(bench_cases):
    assert list(bench_cases) == [label for cases in BENCH_CASES.values() for _, label in cases]
    for label, f in bench_cases.items():
        # the printed values carry six digits, so a mismatch rebuilt from them is known to about 5e-4 %
        pin = symmetry.mismatch_pct(f["cap_ff"], f["cap_n_ff"])
        assert f["pin_cap_mismatch_pct"] == pytest.approx(pin, abs=1e-3), label
        rise = symmetry.mismatch_pct(f["delay_y_rise_us"], f["delay_y_n_rise_us"])
        fall = symmetry.mismatch_pct(f["delay_y_fall_us"], f["delay_y_n_fall_us"])
        assert f["rise_mismatch_pct"] == pytest.approx(rise, abs=1e-3), label
        assert f["fall_mismatch_pct"] == pytest.approx(fall, abs=1e-3), label
        assert f["delay_mismatch_pct"] == pytest.approx(max(rise, fall), abs=1e-3), label
        # a rising output charges through its load, so it is the slower edge at fanout one
        assert f["delay_y_rise_us"] > f["delay_y_fall_us"] and f["delay_y_n_rise_us"] > f["delay_y_n_fall_us"], label


def test_bench_log_without_a_figure_or_with_a_garbled_one_fails(bench_log):
    lines = bench_log.splitlines()
    last = max(n for n, line in enumerate(lines) if line.startswith("delay_mismatch_pct"))
    with pytest.raises(sim.SimError, match="no delay_mismatch_pct in the case stscl_mux2 S_N against S"):
        sim.printed_cases("\n".join(lines[:last] + lines[last + 1:]), FIGURES)
    with pytest.raises(sim.SimError, match="gives delay_mismatch_pct as 'nan'"):
        sim.printed_cases("\n".join(lines[:last] + ["delay_mismatch_pct = nan"] + lines[last + 1:]), FIGURES)


def test_bench_repeats_the_characterisers_figures_for_the_buffer(bench_cases):
    path = ROOT / "build" / "char" / "stscl_buf" / "typ.json"
    if not path.is_file():
        pytest.fail(f"no characterisation at {path}; run make char first")
    data = json.loads(path.read_text())
    f = bench_cases[BENCH_CASES["stscl_buf"][0][1]]
    assert f["cap_ff"] == pytest.approx(1e15 * data["capacitance"]["A"], rel=0.01)
    assert f["cap_n_ff"] == pytest.approx(1e15 * data["capacitance"]["A_N"], rel=0.01)
    # the characteriser rounds its middle slew and its fanout load to two digits
    middle = 2
    for output, name in (("Y", "delay_y"), ("Y_N", "delay_y_n")):
        for edge in ("rise", "fall"):
            expected = 1e6 * data["tables"][f"{output} {edge} delay A_0"][middle][0]
            assert f[f"{name}_{edge}_us"] == pytest.approx(expected, rel=0.03), (output, edge)
