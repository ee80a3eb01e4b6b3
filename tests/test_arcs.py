import pytest

from isotail.char import arcs
from isotail.char.arcs import ArcError

MUX = {"Y": "(!S & A0) | (S & A1)", "Y_N": "!((!S & A0) | (S & A1))"}


@pytest.mark.parametrize("expression, values, expected", [
    ("A", {"A": True}, True),
    ("!A", {"A": True}, False),
    ("A & B | C", {"A": False, "B": True, "C": True}, True),
    ("A & (B | C)", {"A": False, "B": True, "C": True}, False),
    # ^ binds tighter than &, as in OpenSTA's reader: (A ^ B) & C
    ("A ^ B & C", {"A": True, "B": True, "C": False}, False),
    ("A & B ^ C", {"A": False, "B": True, "C": True}, False),
    ("!(A | B)", {"A": False, "B": False}, True),
    ("(!S & A0) | (S & A1)", {"S": False, "A0": True, "A1": False}, True),
    ("(!S & A0) | (S & A1)", {"S": True, "A0": True, "A1": False}, False),
    ("A B + C", {"A": True, "B": False, "C": False}, False),
    ("A + B C", {"A": True, "B": False, "C": False}, True),
    ("A' ^ B", {"A": True, "B": True}, True),
    ("!A ^ B & C", {"A": False, "B": True, "C": False}, False),
    ("A * (B + !C)", {"A": True, "B": False, "C": False}, True),
    ("1 & A | 0", {"A": False}, False),
])
def test_functions_evaluate_with_liberty_precedence(expression, values, expected):
    assert arcs.evaluate(expression, values) is expected


@pytest.mark.parametrize("expression, message", [
    ("A $ B", "cannot read"), ("(A & B", "unclosed parenthesis"), ("A &", "its end"), (")A", "operand"),
    ("", "its end"), ("A B)", "after its end"), ("A & C", "names C"),
])
def test_a_garbled_function_fails(expression, message):
    with pytest.raises(ArcError, match=message):
        arcs.evaluate(expression, {"A": True, "B": False})


def test_the_mux_has_two_side_states_for_every_pin_and_select_changes_sense():
    found = arcs.sweeps(["A0", "A1", "S"], MUX)
    assert [(s.name, s.when, s.senses) for s in found] == [
        ("A0_0", "!A1 & !S", (("Y", True), ("Y_N", False))),
        ("A0_1", "A1 & !S", (("Y", True), ("Y_N", False))),
        ("A1_0", "!A0 & S", (("Y", True), ("Y_N", False))),
        ("A1_1", "A0 & S", (("Y", True), ("Y_N", False))),
        ("S_0", "!A0 & A1", (("Y", True), ("Y_N", False))),
        ("S_1", "A0 & !A1", (("Y", False), ("Y_N", True))),
    ]


def test_an_input_that_moves_no_output_fails():
    with pytest.raises(ArcError, match="B moves no output"):
        arcs.sweeps(["A", "B"], {"Y": "A"})
    with pytest.raises(ArcError, match="names C"):
        arcs.sweeps(["A"], {"Y": "A & C"})


def tables_of(sweep, rise, fall, outputs=("Y", "Y_N")):
    found = {}
    for output in outputs:
        for edge, value in (("rise", rise), ("fall", fall)):
            found[arcs.key(output, edge, "delay", sweep)] = [[value, 2 * value], [3 * value, 4 * value]]
            found[arcs.key(output, edge, "transition", sweep)] = [[value / 2] * 2] * 2
            found[arcs.key(output, edge, "energy", sweep)] = [[value * 1e-9] * 2] * 2
    return found


@pytest.mark.parametrize("first, second", [(1.0e-6, 1.2e-6), (1.2e-6, 1.0e-6)])
def test_a_unate_group_takes_the_slower_side_state_in_either_order(first, second):
    tables = tables_of("A0_0", first, 1e-6) | tables_of("A0_1", second, 1e-6)
    for pin in ("A1", "S"):
        tables |= tables_of(f"{pin}_0", 1e-6, 1e-6) | tables_of(f"{pin}_1", 1e-6, 1e-6)
    groups = arcs.groups(tables, ["A0", "A1", "S"], MUX)
    a0 = next(g for g in groups if g.output == "Y" and g.related == "A0")
    assert a0.sense == "positive_unate" and a0.when == "" and a0.sweeps == ["A0_0", "A0_1"]
    slower = max(first, second)
    assert a0.tables[("rise", "delay")] == [[slower, 2 * slower], [3 * slower, 4 * slower]]
    # the transition and energy come from the sweep that was slower there
    assert a0.tables[("rise", "transition")][0][0] == slower / 2
    assert a0.tables[("rise", "energy")][1][1] == slower * 1e-9


def test_the_select_gets_a_group_per_side_state_and_a_non_unate_maximum():
    tables = {}
    for pin in ("A0", "A1"):
        tables |= tables_of(f"{pin}_0", 1e-6, 1e-6) | tables_of(f"{pin}_1", 1e-6, 1e-6)
    tables |= tables_of("S_0", 1.0e-6, 0.7e-6) | tables_of("S_1", 0.9e-6, 0.8e-6)
    groups = [g for g in arcs.groups(tables, ["A0", "A1", "S"], MUX) if g.related == "S" and g.output == "Y"]
    assert [(g.sense, g.when) for g in groups] == [("positive_unate", "!A0 & A1"), ("negative_unate", "A0 & !A1"),
                                                   ("non_unate", "")]
    assert groups[2].tables[("rise", "delay")][0][0] == 1.0e-6
    assert groups[2].tables[("fall", "delay")][0][0] == 0.8e-6


def test_a_missing_or_empty_sweep_table_fails():
    tables = tables_of("A_0", 1e-6, 1e-6)
    del tables[arcs.key("Y_N", "fall", "transition", "A_0")]
    with pytest.raises(ArcError, match="no transition table of Y_N fall for sweep A_0"):
        arcs.groups(tables, ["A"], {"Y": "A", "Y_N": "!A"})
    tables = tables_of("A_0", 1e-6, 1e-6)
    tables[arcs.key("Y", "rise", "delay", "A_0")][0] = [None, 1e-6]
    with pytest.raises(ArcError, match="empty point"):
        arcs.groups(tables, ["A"], {"Y": "A", "Y_N": "!A"})
