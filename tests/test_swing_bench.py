"""The swing bench: every way that a logic cell's outputs are pulled low is printed as a case, and nn from the
slope of ln ID and from gm/ID at ISS must agree in every way, or no margin is given at all.

Each run is benches/swing.sp at typ with ngspice on the extracted netlists with wells (make extracted), the way
sign-off assembles it: the corner's models and parameters, the cells, then the bench. A copy of the bench with
its agreement limit set just below, between or just above the measured disagreements shows where the gate falls.
"""

import re
from pathlib import Path

import pytest

from isotail.char import sim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "swing.sp"
LIMIT_LINE = "let nn_limit_pct = 5"
FIGURES = ("nn", "nn_gm", "nn_agreement_pct", "vsw_mv", "bound_mv", "margin_mv")
WAYS = {
    "stscl_buf": ["stscl_buf Y_N low through A and Y low through A_N"],
    "stscl_mux2": ["stscl_mux2 Y_N low through A0 with S low", "stscl_mux2 Y low through A0_N with S low",
                   "stscl_mux2 Y_N low through A1 with S high", "stscl_mux2 Y low through A1_N with S high"],
}


def bench_log(tmp_path: Path, name: str, bench: str) -> str:
    corner = sim.corners()["typ"]
    lines = sim.header(corner, ["stscl_rbias", *sim.logic_cells()], "swing bench")
    body = bench.splitlines()[1:]  # the first line is the title, as sign-off drops it
    return sim.run_deck(tmp_path / name, "swing", "\n".join(lines + body) + "\n")


@pytest.fixture(scope="module")
def as_committed(tmp_path_factory):
    return bench_log(tmp_path_factory.mktemp("swing"), "committed", BENCH.read_text())


def margins(log: str) -> list:
    return re.findall(r"^margin_mv\s*=", log, re.MULTILINE)


def test_bench_has_one_agreement_limit():
    assert BENCH.read_text().count(LIMIT_LINE) == 1


def test_deck_instantiates_every_logic_cell_of_the_configuration():
    cells = sim.logic_cells()
    assert list(WAYS) == cells
    deck = BENCH.read_text()
    assert sim.uncovered(deck, cells) == []
    without_mux = "\n".join(line for line in deck.splitlines() if not line.endswith(" stscl_mux2"))
    assert sim.uncovered(without_mux, cells) == ["stscl_mux2"]


@pytest.mark.parametrize("config", ["symmetry_garbled.toml", "symmetry_absent.toml"])
def test_a_garbled_or_missing_configuration_names_no_logic_cell(config):
    with pytest.raises(sim.SimError, match="does not read"):
        sim.logic_cells(CASES / config)


def test_every_way_prints_every_figure_and_nn_agrees(as_committed):
    cases = sim.printed_cases(as_committed, FIGURES)
    assert list(cases) == [label for cell in WAYS for label in WAYS[cell]]
    for label, f in cases.items():
        # nn and nn_gm are printed to six digits, so their difference is known to about 1e-3 %
        assert f["nn_agreement_pct"] == pytest.approx(100 * abs(f["nn_gm"] - f["nn"]) / f["nn"], abs=2e-3), label
        assert f["nn_agreement_pct"] < 5, label
        # weak inversion in this process: nn between 1 and 2
        assert 1.0 < f["nn"] < 2.0, label
        assert f["margin_mv"] == pytest.approx(f["vsw_mv"] - f["bound_mv"], abs=0.01), label


def test_a_missing_garbled_or_repeated_case_line_fails(as_committed):
    lines = as_committed.splitlines()
    case_lines = [n for n, line in enumerate(lines) if line.startswith("case:")]
    third = case_lines[2]
    margin = next(n for n in range(third, len(lines)) if lines[n].startswith("margin_mv"))
    missing = "\n".join(lines[:margin] + lines[margin + 1:])
    with pytest.raises(sim.SimError, match="no margin_mv in the case stscl_mux2 Y low through A0_N"):
        sim.printed_cases(missing, FIGURES)
    garbled = "\n".join(lines[:margin] + ["margin_mv = 148.9x"] + lines[margin + 1:])
    with pytest.raises(sim.SimError, match="gives margin_mv as '148.9x'"):
        sim.printed_cases(garbled, FIGURES)
    repeated = "\n".join(lines[:third] + [lines[case_lines[1]]] + lines[third + 1:])
    with pytest.raises(sim.SimError, match="twice"):
        sim.printed_cases(repeated, FIGURES)
    with pytest.raises(sim.SimError, match="before its first case"):
        sim.printed_cases("\n".join(line for line in lines if not line.startswith("case:")), FIGURES)
    with pytest.raises(sim.SimError, match="no case"):
        sim.printed_cases("\n".join(lines[:case_lines[0]]), FIGURES)


@pytest.mark.parametrize("where, given", [("below", False), ("between", False), ("above", True)])
def test_limit_past_one_way_withholds_every_margin(tmp_path, as_committed, where, given):
    agreements = [f["nn_agreement_pct"] for f in sim.printed_cases(as_committed, FIGURES).values()]
    limit = {"below": 0.98 * min(agreements), "between": (min(agreements) + max(agreements)) / 2,
             "above": 1.02 * max(agreements)}[where]
    bench = BENCH.read_text().replace(LIMIT_LINE, f"let nn_limit_pct = {limit:.6g}")
    log = bench_log(tmp_path, f"limit_{where}", bench)
    failed = log.count("nn check failed:")
    assert len(margins(log)) == (len(agreements) if given else 0)
    assert failed == sum(agreement > limit for agreement in agreements)
    assert log.count("no margin: the nn check failed in another way") == (0 if failed in (0, len(agreements))
                                                                        else len(agreements) - failed)
