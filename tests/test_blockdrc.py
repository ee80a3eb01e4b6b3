import shutil
import sys
from pathlib import Path

import pytest

from isotail import blockdrc
from isotail.blockdrc import DrcError, Layer, Rules

HERE = Path(__file__).parent
CASES = HERE / "cases"
FIXTURES = HERE / "fixtures"
KEY = "nokit_block:density"
FAILED = "❌ --- KLayout DRC Check Failed: Violations were detected in the layout. --- ❌"


def row(text: str) -> str:
    return f"# open items\n{KEY}  after the filler on a framed copy: {text}\nplan:cell:other  not drawn\n"


# the DRC report

def test_report_without_violations_passes():
    rules = blockdrc.read_report(CASES / "blockdrc_clean.lyrdb")
    assert len(rules.counts) == 10
    assert rules.violated() == {}
    assert blockdrc.judge_rules(rules, 0, "") == []


def test_report_with_one_violation_fails():
    rules = blockdrc.read_report(CASES / "blockdrc_one_violation.lyrdb")
    assert rules.violated() == {"Ant.e_TopMetal2": 1}
    faults = blockdrc.judge_rules(rules, 1, FAILED)
    assert len(faults) == 1
    assert faults[0].startswith("Ant.e_TopMetal2: 1 violations (7.1 Ant.e_TopMetal2: Max. ratio")


def test_missing_report_fails():
    with pytest.raises(DrcError, match="no report"):
        blockdrc.read_report(CASES / "blockdrc_absent.lyrdb")


def test_truncated_report_fails():
    with pytest.raises(DrcError, match="unreadable or truncated"):
        blockdrc.read_report(CASES / "blockdrc_truncated.lyrdb")


def test_violation_of_an_undeclared_rule_fails():
    with pytest.raises(DrcError, match="undeclared rule 'M9.z'"):
        blockdrc.read_report(CASES / "blockdrc_undeclared_rule.lyrdb")


def test_report_that_is_no_report_database_fails(tmp_path):
    path = tmp_path / "other.lyrdb"
    path.write_text("<?xml version='1.0'?>\n<netlist><items/></netlist>\n")
    with pytest.raises(DrcError, match="no KLayout report database"):
        blockdrc.read_report(path)


def test_a_deck_that_did_not_run_fails():
    rules = blockdrc.read_report(CASES / "blockdrc_clean.lyrdb")
    for name in ("Ant.a", "Ant.e_TopMetal2", "Ant.i"):
        del rules.counts[name]
    faults = blockdrc.judge_rules(rules, 0, "")
    assert faults == ["the antenna deck did not run: its rules Ant.a, Ant.e_TopMetal2, Ant.i are not in the report"]


@pytest.mark.parametrize("returncode, output", [(1, ""), (2, FAILED), (0, "Traceback (most recent call last):")])
def test_tool_that_stopped_without_violations_fails(returncode, output):
    rules = blockdrc.read_report(CASES / "blockdrc_clean.lyrdb")
    assert blockdrc.judge_rules(rules, returncode, output)


def test_tool_that_passed_a_report_with_violations_fails():
    rules = blockdrc.read_report(CASES / "blockdrc_one_violation.lyrdb")
    assert "run_drc.py exited with status 0 although its report has violations" in blockdrc.judge_rules(rules, 0, "")


def test_time_out_fails(tmp_path):
    with pytest.raises(DrcError, match="ran longer than 0.5 s"):
        blockdrc.run_tool("sleeper", [sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "sleep.log", 0.5)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(DrcError, match="cannot start nothing"):
        blockdrc.run_tool("nothing", [str(tmp_path / "nothing")], tmp_path / "nothing.log", 5)


# the density table

def test_density_table_of_the_framed_block():
    area, table = blockdrc.read_density_log((FIXTURES / "density_framed_stscl_ring.log").read_text())
    assert area == 67600.0
    assert list(table) == list(blockdrc.LAYERS)
    assert table["Activ"] == Layer(22.12, 35.0, 55.0)
    assert table["GatPoly"] == Layer(11.91, 15.0, None)
    assert table["LBE"] == Layer(0.0, None, 20.0)
    assert blockdrc.missed_minima(table) == list(blockdrc.LAYERS[:-1])


def test_layer_just_under_its_minimum_is_missed_and_one_just_over_is_not():
    _, table = blockdrc.read_density_log((CASES / "blockdrc_density.log").read_text())
    assert table["Activ"].density == 34.99 and table["GatPoly"].density == 15.01
    assert blockdrc.missed_minima(table) == ["Activ"]


@pytest.mark.parametrize("density, above", [(55.01, True), (54.99, False)])
def test_layer_just_over_its_maximum_fails(density, above):
    assert Layer(density, 35.0, 55.0).above is above
    _, table = blockdrc.read_density_log((CASES / "blockdrc_density.log").read_text())
    table["Activ"] = Layer(density, 35.0, 55.0)
    faults, _ = blockdrc.judge_density(table, Rules(), None, KEY)
    assert any("Activ: density" in fault for fault in faults) is above


def test_garbled_density_line_fails():
    with pytest.raises(DrcError, match="unparsed density line: Metal2"):
        blockdrc.read_density_log((CASES / "blockdrc_density_garbled.log").read_text())


def test_density_log_without_its_end_or_a_layer_fails():
    text = (CASES / "blockdrc_density.log").read_text()
    with pytest.raises(DrcError, match="does not reach the end"):
        blockdrc.read_density_log(text.replace("density table completed", "density table stopped"))
    lines = [line for line in text.splitlines() if "TopMetal1  Density" not in line]
    with pytest.raises(DrcError, match="no density of TopMetal1"):
        blockdrc.read_density_log("\n".join(lines))


# the pending row

def density_case():
    _, table = blockdrc.read_density_log((CASES / "blockdrc_density.log").read_text())
    rules = Rules(counts={"AFil.g": 1, "Slt.i_M1": 0},
                  descriptions={"AFil.g": "Min. global Activ density", "Slt.i_M1": ""})
    return table, rules


def test_missed_layer_named_in_the_pending_row_passes():
    table, rules = density_case()
    named = blockdrc.pending_row(row("Activ 35.0 % (min 35 %)"), KEY)
    assert named == {"Activ": (35.0, 35.0)}
    assert blockdrc.judge_density(table, rules, named, KEY) == ([], [])


def test_missed_layer_absent_from_the_pending_row_fails():
    table, rules = density_case()
    named = blockdrc.pending_row(row("Metal1 20.0 % (min 35 %)"), KEY)
    faults, _ = blockdrc.judge_density(table, rules, named, KEY)
    assert f"the pending row {KEY} does not name Activ, which miss their minima" in faults
    assert any("names Metal1, which now meets its minimum" in fault for fault in faults)


def test_missed_layer_without_a_pending_row_fails():
    table, rules = density_case()
    assert blockdrc.pending_row("plan:cell:other  not drawn\n", KEY) is None
    faults, _ = blockdrc.judge_density(table, rules, None, KEY)
    assert faults == [f"no pending row {KEY}, yet the minima of Activ are missed"]


def test_layer_named_in_the_row_that_now_meets_its_minimum_fails():
    table, rules = density_case()
    named = blockdrc.pending_row(row("Activ 35.0 % (min 35 %), GatPoly 14.9 % (min 15 %)"), KEY)
    faults, _ = blockdrc.judge_density(table, rules, named, KEY)
    assert faults == [f"the pending row {KEY} names GatPoly, which now meets its minimum (15.01 % against 15.00 %)"]


def test_stale_figure_in_the_row_is_noted():
    table, rules = density_case()
    named = blockdrc.pending_row(row("Activ 30.0 % (min 35 %)"), KEY)
    faults, notes = blockdrc.judge_density(table, rules, named, KEY)
    assert faults == []
    assert notes == ["the pending row gives Activ 30.0 % (min 35 %), measured 34.99 % (min 35 %)"]


@pytest.mark.parametrize("text", ["Activ 35.O % (min 35 %)", "Activ 35.0 %", "Poly 35.0 % (min 35 %)",
                                  "Activ 35.0 % (min 35 %); GatPoly 1 % (min 15 %)", "LBE 0.0 % (min 0 %)"])
def test_garbled_pending_row_fails(text):
    with pytest.raises(DrcError, match="unparsed entry"):
        blockdrc.pending_row(row(text), KEY)


def test_pending_row_without_a_list_or_twice_fails():
    with pytest.raises(DrcError, match="lists no layers"):
        blockdrc.pending_row(f"{KEY}  Activ is low\n", KEY)
    with pytest.raises(DrcError, match="two rows"):
        blockdrc.pending_row(row("Activ 35.0 % (min 35 %)") * 2, KEY)


def test_other_density_violations_fail_and_the_report_must_agree_with_the_table():
    table, rules = density_case()
    named = {"Activ": (35.0, 35.0)}
    rules.counts["M1Fil.h"], rules.descriptions["M1Fil.h"] = 2, "5.18. M1Fil.h: Min. Metal1 coverage ratio"
    faults, _ = blockdrc.judge_density(table, rules, named, KEY)
    assert faults == ["M1Fil.h: 2 violations (5.18. M1Fil.h: Min. Metal1 coverage ratio)"]
    rules.counts["M1Fil.h"], rules.counts["AFil.g"] = 0, 0
    faults, _ = blockdrc.judge_density(table, rules, named, KEY)
    assert faults == ["the density table misses the minima of Activ but the report has none"]


def test_block_pending_row_parses():
    named = blockdrc.pending_row((HERE.parent / "signoff" / "pending").read_text(), "stscl_ring:density")
    assert set(named) <= set(blockdrc.GLOBAL_MINIMA.values())


# the command

def fake_kit(tmp_path, monkeypatch, run):
    script = tmp_path / "pdk" / blockdrc.RUN_DRC
    script.parent.mkdir(parents=True)
    shutil.copy(CASES / "blockdrc_fake_run_drc.py", script)
    shutil.copy(CASES / "blockdrc_clean.lyrdb", script.parent)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("NOKIT_RUN", run)
    gds = tmp_path / "nokit_block.gds"
    gds.write_bytes(b"")
    return gds


def test_finished_clean_run_passes_and_writes_its_part(tmp_path, monkeypatch):
    gds = fake_kit(tmp_path, monkeypatch, "clean")
    rules, faults, _ = blockdrc.check_rules(gds, "nokit_block", tmp_path / "run")
    assert faults == []
    assert len(rules.counts) == 10
    part = tmp_path / "rules.md"
    assert blockdrc.main(["rules", "--gds", str(gds), "--top", "nokit_block", "--out", str(tmp_path / "run"),
                          "--part", str(part)]) == 0
    assert "| rules run | 10 |\n| violations | 0 |\n" in part.read_text()


def test_main_deck_that_did_not_finish_fails(tmp_path, monkeypatch):
    gds = fake_kit(tmp_path, monkeypatch, "clean")
    monkeypatch.setenv("NOKIT_RUN", "unfinished")
    _, faults, _ = blockdrc.check_rules(gds, "nokit_block", tmp_path / "run")
    assert len(faults) == 1 and faults[0].startswith("the main deck did not finish")


def test_crashed_run_fails_with_each_reason(tmp_path, monkeypatch, capsys):
    gds = fake_kit(tmp_path, monkeypatch, "crash")
    part = tmp_path / "rules.md"
    part.write_text("left from an earlier run\n")
    assert blockdrc.main(["rules", "--gds", str(gds), "--top", "nokit_block", "--out", str(tmp_path / "run"),
                          "--part", str(part)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("blockdrc: no report ") and lines[0].endswith("nokit_block_nokit_block_full.lyrdb")
    assert lines[1:] == ["blockdrc: run_drc.py raised an exception; see its log",
                         "blockdrc: run_drc.py exited with status 1 without reporting violations"]
    assert not part.exists()


def test_missing_gds_fails(tmp_path, monkeypatch, capsys):
    fake_kit(tmp_path, monkeypatch, "clean")
    assert blockdrc.main(["rules", "--gds", str(tmp_path / "absent.gds"), "--top", "nokit_block",
                          "--out", str(tmp_path / "run")]) == 1
    assert "blockdrc: no GDS" in capsys.readouterr().err
