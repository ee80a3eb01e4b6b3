"""The swing bench's own check: nn from the slope of ln ID and from gm/ID at ISS must agree, or no margin.

Each case runs benches/swing.sp at typ with ngspice on the extracted netlists with wells (make extracted),
the way sign-off assembles it: the corner's models and parameters, the cells, then the bench. A copy of the
bench with its agreement limit set just below or just above the measured disagreement shows where the gate
falls.
"""

import re
from pathlib import Path

import pytest

from isotail.char import sim

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "swing.sp"
LIMIT_LINE = "let nn_limit_pct = 5"


def bench_log(tmp_path: Path, name: str, bench: str) -> str:
    corner = sim.corners()["typ"]
    lines = sim.header(corner, ["stscl_rbias", "stscl_buf"], "swing bench")
    body = bench.splitlines()[1:]  # the first line is the title, as sign-off drops it
    return sim.run_deck(tmp_path / name, "swing", "\n".join(lines + body) + "\n")


@pytest.fixture(scope="module")
def as_committed(tmp_path_factory):
    return bench_log(tmp_path_factory.mktemp("swing"), "committed", BENCH.read_text())


def test_bench_has_one_agreement_limit():
    assert BENCH.read_text().count(LIMIT_LINE) == 1


def test_nn_agrees_and_the_margin_is_given(as_committed):
    nn = sim.printed(as_committed, "nn")
    nn_gm = sim.printed(as_committed, "nn_gm")
    agreement = sim.printed(as_committed, "nn_agreement_pct")
    # nn and nn_gm are printed to six digits, so their difference is known to about 1e-3 %
    assert agreement == pytest.approx(100 * abs(nn_gm - nn) / nn, abs=2e-3)
    assert agreement < 5
    # weak inversion in this process: nn between 1 and 2
    assert 1.0 < nn < 2.0
    margin = sim.printed(as_committed, "margin_mv")
    assert margin == pytest.approx(sim.printed(as_committed, "vsw_mv") - sim.printed(as_committed, "bound_mv"),
                                   abs=0.01)


@pytest.mark.parametrize("factor, given", [(0.98, False), (1.02, True)])
def test_limit_just_past_the_disagreement(tmp_path, as_committed, factor, given):
    agreement = sim.printed(as_committed, "nn_agreement_pct")
    bench = BENCH.read_text().replace(LIMIT_LINE, f"let nn_limit_pct = {agreement * factor:.6g}")
    log = bench_log(tmp_path, f"limit_{factor}", bench)
    has_margin = re.search(r"^margin_mv\s*=", log, re.MULTILINE) is not None
    assert has_margin == given
    assert ("nn check failed" in log) == (not given)
