import math
from pathlib import Path

import pytest

from isotail.char import symmetry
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
