import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from isotail import loop
from isotail.loop import LoopError

HERE = Path(__file__).parent
CASES = HERE / "cases"
SCHEMATIC = (HERE.parent / "spice" / "stscl_rbias.spice").read_text()
# the loop 1 output of a real run at slow with 1 pF, as ngspice wrote it
LOOP1_OUTPUT = (CASES / "loop_gain_ss_1p.dat").read_text()
AC_COLUMNS = ("frequency", "gain", "phase")


def two_pole(freq):
    # T = A0 / ((1 + jf/10 Hz)(1 + jf/1 kHz)) with A0 = sqrt(2 (1 + 100^2)) = 141.43.
    # At 1 kHz, |T|^2 = A0^2 / ((1 + 100^2) 2) = 1, so the gain crosses 1 at exactly 1 kHz.
    # The phase there is -atan(100) - atan(1) = -89.427 - 45 deg, so PM = 45.573 deg.
    s = 1j * np.asarray(freq)
    return math.sqrt(2 * (1 + 100 ** 2)) / ((1 + s / 10) * (1 + s / 1000))


def sweep(start=0.13, stop=1e6, per_decade=20):
    # starts off the decade so that 1 kHz falls between points and has to be interpolated
    count = int(per_decade * math.log10(stop / start)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


# phase margin

def test_two_pole_crossover_and_margin():
    freq = sweep()
    assert not np.any(np.isclose(freq, 1000))
    t = two_pole(freq)
    unity, pm = loop.crossover(freq, np.abs(t), np.degrees(np.unwrap(np.angle(t))))
    assert unity == pytest.approx(1000, rel=0.02)
    assert pm == pytest.approx(45.573, abs=0.2)


def test_wrapped_phase_gives_the_same_margin():
    # a third pole takes the phase past -180 deg, where a wrapped phase jumps to +180
    freq = sweep()
    t = two_pole(freq) / (1 + 1j * freq / 1e4)
    wrapped = np.degrees(np.angle(t))
    assert wrapped.max() > 170
    unwrapped = loop.crossover(freq, np.abs(t), np.degrees(np.unwrap(np.angle(t))))
    assert loop.crossover(freq, np.abs(t), wrapped) == pytest.approx(unwrapped)
    assert loop.crossover(freq, np.abs(t), wrapped - 360) == pytest.approx(unwrapped)


def test_inverted_feedback_is_refused():
    freq = sweep()
    t = -two_pole(freq)
    with pytest.raises(LoopError, match="feedback is not negative"):
        loop.crossover(freq, np.abs(t), np.degrees(np.angle(t)))


def test_gain_that_never_crosses_one():
    freq = sweep()
    t = two_pole(freq)
    with pytest.raises(LoopError, match="stays above 1"):
        loop.crossover(freq, 1e9 * np.abs(t), np.degrees(np.angle(t)))
    with pytest.raises(LoopError, match="stays below 1"):
        loop.crossover(freq, 1e-3 * np.abs(t), np.degrees(np.angle(t)))


def test_gain_that_crosses_twice():
    freq = [1, 10, 100, 1000, 10000]
    gain = [30, 3, 0.5, 2, 0.1]
    with pytest.raises(LoopError, match="crosses 1 3 times"):
        loop.crossover(freq, gain, [0, -45, -90, -100, -170])
    with pytest.raises(LoopError, match="crosses 1 2 times"):
        loop.crossover(freq[:4], gain[:4], [0, -45, -90, -100])


def test_real_loop_gain_output():
    table = loop.read_table(LOOP1_OUTPUT, AC_COLUMNS)
    unity, pm = loop.crossover(table["frequency"], table["gain"], table["phase"])
    assert unity == pytest.approx(1202, rel=0.01)
    assert pm == pytest.approx(91.57, abs=0.05)


# overshoot relation and agreement

def test_overshoot_at_45_degrees():
    # zeta = 0.45, sqrt(1 - 0.2025) = 0.8930, pi 0.45 / 0.8930 = 1.5831, exp(-1.5831) = 0.2053
    assert loop.predicted_overshoot(45) == pytest.approx(20.53, abs=0.01)


def test_overshoot_at_90_degrees_and_beyond_100():
    # zeta = 0.9, sqrt(0.19) = 0.4359, pi 0.9 / 0.4359 = 6.4865, exp(-6.4865) = 0.00152
    assert loop.predicted_overshoot(90) == pytest.approx(0.152, abs=0.001)
    assert loop.predicted_overshoot(100) == 0
    assert loop.predicted_overshoot(135) == 0


def test_unstable_margin_is_refused():
    with pytest.raises(LoopError, match="unstable"):
        loop.predicted_overshoot(-3)


@pytest.mark.parametrize("predicted, measured, agrees", [
    # above the prediction: at most 2 points
    (10, 11.99, True),
    (10, 12.01, False),
    (0.15, 2.14, True),
    (0.15, 2.16, False),
    # below the prediction: at most half of it plus 2 points, 7 points for 10 %
    (10, 3.01, True),
    (10, 2.99, False),
    (40, 18.01, True),
    (40, 17.99, False),
    (40, 5, False),
    (0.15, 0, True),
])
def test_agreement_limits(predicted, measured, agrees):
    verdict, reason = loop.judge(predicted, measured)
    assert verdict is agrees
    assert bool(reason) is not agrees


def test_step_overshoot_in_both_directions():
    time = np.linspace(0, 10e-3, 1001)
    after = time >= 1e-3
    # a falling node that dips 0.5 mV below its 5 mV step, then settles
    falling = np.where(after, -5e-3 - 0.5e-3 * np.exp(-(time - 1e-3) / 1e-3) * np.sin((time - 1e-3) / 0.5e-3), 0)
    shoot, step = loop.step_overshoot(time, falling, 1e-3)
    assert step == pytest.approx(-5e-3, rel=1e-3)
    assert shoot == pytest.approx(100 * (-falling.min() - 5e-3) / 5e-3, rel=1e-3)
    assert 2 < shoot < 10
    rising, _ = loop.step_overshoot(time, -falling, 1e-3)
    assert rising == pytest.approx(shoot)
    monotonic, _ = loop.step_overshoot(time, np.where(after, 1 - np.exp(-(time - 1e-3) / 1e-3), 0), 1e-3)
    assert monotonic == 0


def test_unsettled_step_is_refused():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(LoopError, match="still moves"):
        loop.step_overshoot(time, time, 0.1e-3)


# strict reading of ngspice output

def test_garbled_line_fails():
    lines = LOOP1_OUTPUT.splitlines()
    garbled = lines[40].replace(".", ",", 1)
    assert garbled != lines[40]
    lines[40] = garbled
    with pytest.raises(LoopError, match="line 41"):
        loop.read_table("\n".join(lines), AC_COLUMNS)


def test_short_line_fails():
    lines = LOOP1_OUTPUT.splitlines()
    lines[12] = " ".join(lines[12].split()[:2])
    with pytest.raises(LoopError, match="line 13.*not 3 numbers"):
        loop.read_table("\n".join(lines), AC_COLUMNS)


def test_blank_or_nan_line_fails():
    lines = LOOP1_OUTPUT.splitlines()
    with pytest.raises(LoopError, match="line 6"):
        loop.read_table("\n".join(lines[:5] + [""] + lines[5:]), AC_COLUMNS)
    lines[7] = " 1.0e+01  nan  -1.0e+01"
    with pytest.raises(LoopError, match="line 8"):
        loop.read_table("\n".join(lines), AC_COLUMNS)


def test_missing_vector_fails():
    lines = LOOP1_OUTPUT.splitlines()
    lines[0] = " frequency       gain"
    with pytest.raises(LoopError, match="lacks the vector phase"):
        loop.read_table("\n".join(lines), AC_COLUMNS)


def test_empty_or_headless_output_fails():
    with pytest.raises(LoopError, match="empty"):
        loop.read_table("", AC_COLUMNS)
    with pytest.raises(LoopError, match="lacks the vector"):
        loop.read_table("\n".join(LOOP1_OUTPUT.splitlines()[1:]), AC_COLUMNS)


def fake_ngspice(tmp_path, monkeypatch, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    tool = bin_dir / "ngspice"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    kit = tmp_path / "pdk" / loop.KIT_SPICEINIT
    kit.parent.mkdir(parents=True)
    kit.write_text("* kit\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return loop.Runner(tmp_path / "run")


def test_run_without_its_output_fails(tmp_path, monkeypatch):
    runner = fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(LoopError, match="wrote no loop1.dat"):
        runner.run("* deck\n.end\n", "loop1", "loop1.dat")
    assert (tmp_path / "run" / ".spiceinit").read_text() == "* kit\n"


def test_run_with_an_error_in_its_log_fails(tmp_path, monkeypatch):
    runner = fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt: xcell'\ntouch loop1.dat\n")
    with pytest.raises(LoopError, match="unknown subckt"):
        runner.run("* deck\n.end\n", "loop1", "loop1.dat")


def test_run_with_a_status_fails(tmp_path, monkeypatch):
    runner = fake_ngspice(tmp_path, monkeypatch, "touch loop1.dat\nexit 1\n")
    with pytest.raises(LoopError, match="status 1"):
        runner.run("* deck\n.end\n", "loop1", "loop1.dat")


# the open-loop copy

def test_open_copy_of_loop1_renames_only_the_gate_of_xm1():
    copy = loop.open_loop(SCHEMATIC, "XM1")
    assert copy.net == "IREF"
    assert copy.ports == ("IREF", "VREF", "VBN", "VBP", "VDD", "VSS", "LOOP_GATE")
    lines = copy.text.splitlines()
    assert lines[0] == ".subckt stscl_rbias_open IREF VREF VBN VBP VDD VSS LOOP_GATE"
    assert "XM1 VDD LOOP_GATE S1 VSS sg13_hv_nmos w=300n l=500n ng=1 m=1" in lines
    original = [line for line in SCHEMATIC.splitlines() if line.startswith("X")]
    changed = [line for line in original if line not in lines]
    assert changed == ["XM1 VDD IREF S1 VSS sg13_hv_nmos w=300n l=500n ng=1 m=1"]


def test_open_copy_of_loop2_brings_out_the_internal_net():
    copy = loop.open_loop(SCHEMATIC, "XM4")
    assert copy.net == "OUTR"
    assert copy.ports[-2:] == ("OUTR", "LOOP_GATE")
    assert "XM4 X5 LOOP_GATE S3 VSS sg13_hv_nmos w=300n l=1u ng=1 m=1" in copy.text.splitlines()


def test_open_copy_refuses_an_unknown_device():
    with pytest.raises(LoopError, match="no device XM9 in stscl_rbias"):
        loop.open_loop(SCHEMATIC, "XM9")


def test_open_copy_refuses_an_unknown_terminal():
    with pytest.raises(LoopError, match="unknown terminal 'q'"):
        loop.open_loop(SCHEMATIC, "XM1", terminal="q")


def test_open_copy_refuses_a_node_already_in_the_cell():
    with pytest.raises(LoopError, match="node OUTR is already in stscl_rbias"):
        loop.open_loop(SCHEMATIC, "XM1", gate="OUTR")


def test_open_copy_refuses_a_schematic_without_the_cell():
    with pytest.raises(LoopError, match="0 definitions"):
        loop.open_loop(SCHEMATIC.replace("stscl_rbias IREF", "stscl_other IREF"), "XM1")


# the whole check on the committed schematic

def test_check_at_slow_with_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        if os.environ.get("CI") == "true":
            pytest.fail("ngspice is not on PATH")
        pytest.skip("ngspice is not on PATH")
    report = tmp_path / "rbias_loop.md"
    status = loop.main(["--out", str(tmp_path / "run"), "--report", str(report)])
    text = report.read_text()
    assert text.splitlines()[0] == "<!-- written by make rbias-loop; edits are overwritten -->"
    assert text.count("| agrees |") == 2
    assert status == 0
