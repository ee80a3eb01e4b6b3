"""Phase margin of the two loops of stscl_rbias, checked against the overshoot of an IREF step.

Each loop is opened at one input gate of its amplifier in a copy of the committed schematic. A 1e15 H
inductor from the original net to that gate keeps the closed operating point, and 1 F behind the gate
injects the AC signal, so ngspice gives the return ratio from 1 Hz to 100 MHz. Its unity-gain crossing
gives the phase margin and, through the second-order relation, a predicted overshoot. A transient step
of IREF on the closed cell gives the measured overshoot of each bias net, and the two must agree.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from isotail.spice import KIT_MOS, TERMINALS

REPO_ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = REPO_ROOT / "spice" / "stscl_rbias.spice"
RUN_DIR = REPO_ROOT / "build" / "loop" / "slow_1p"
REPORT = REPO_ROOT / "build" / "reports" / "rbias_loop.md"
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
GENERATOR = "make rbias-loop"
COMMAND = "python -m isotail.loop"

CELL = "stscl_rbias"
OPEN_CELL = "stscl_rbias_open"
GATE_NODE = "LOOP_GATE"
PORTS = ("IREF", "VREF", "VBN", "VBP", "VDD", "VSS")

# slow corner
CORNER_LIBS = ("cornerMOSlv.lib mos_ss", "cornerMOShv.lib mos_ss")
VDD = 1.08
TEMP_C = 125
ISS = 1e-9
VSW = 0.3
CL = 1e-12
OPTIONS = "gmin=1e-15 abstol=1e-15 reltol=1e-5"

# With 1 pF at 1 nA the dominant poles lie between 10 and 40 Hz and the crossovers near 1 kHz, so
# 1 Hz to 100 MHz spans the millisecond settling and every internal pole of the cell above it.
F_START = 1.0
F_STOP = 100e6
POINTS_PER_DECADE = 20
INDUCTOR_H = 1e15
INJECTION_F = 1.0

# step as on the bench at 1 nA and 1 pF
STEP_FROM = 0.9
T_STEP = 20e-6
T_RISE = 100e-9
T_WINDOW = 100e-6 + 2e-3 * CL / 1e-12
T_MAX = T_WINDOW / 4000
SETTLED_PCT = 2.0

# agreement of measured with predicted overshoot, in percentage points
ABOVE_LIMIT = 2.0
BELOW_LIMIT = 2.0
BELOW_FRACTION = 0.5

TIME_LIMIT_S = 600
LOG_FAULT = re.compile(r"^\s*(error|fatal)\b.*$|^.*(timestep too small|aborted|singular matrix).*$", re.I | re.M)


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Loop:
    name: str
    device: str
    bias: str


LOOPS = (Loop("loop1", "XM1", "VBP"), Loop("loop2", "XM4", "VBN"))


@dataclass(frozen=True)
class OpenCopy:
    text: str
    ports: tuple
    net: str
    gate: str


@dataclass
class Result:
    loop: Loop
    net: str
    start_gain: float
    unity_hz: float
    pm_deg: float
    predicted_pct: float
    measured_pct: float = float("nan")
    agrees: bool = False
    reason: str = ""


@dataclass
class Runner:
    run_dir: Path
    commands: list = field(default_factory=list)

    def run(self, deck: str, name: str, output: str) -> str:
        """Run one deck in batch mode; the text of the file it writes, or an error naming the log."""
        if shutil.which("ngspice") is None:
            raise LoopError("ngspice is not on PATH")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise LoopError("PDK_ROOT is not set")
        spiceinit = Path(pdk_root) / KIT_SPICEINIT
        if not spiceinit.is_file():
            raise LoopError(f"no kit .spiceinit at {spiceinit}")
        self.run_dir.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spiceinit, self.run_dir / ".spiceinit")
        (self.run_dir / f"{name}.sp").write_text(deck)
        written = self.run_dir / output
        written.unlink(missing_ok=True)

        log_path = self.run_dir / f"{name}.log"
        env = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
        self.commands.append(f"ngspice -b {name}.sp > {name}.log 2>&1")
        with open(log_path, "w") as log:
            try:
                result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.run_dir, stdout=log,
                                        stderr=subprocess.STDOUT, env=env, timeout=TIME_LIMIT_S)
            except subprocess.TimeoutExpired:
                raise LoopError(f"ngspice ran longer than {TIME_LIMIT_S} s on {name}.sp; see {log_path}") from None
        text = log_path.read_text()
        if result.returncode:
            raise LoopError(f"ngspice exited with status {result.returncode} on {name}.sp; see {log_path}")
        fault = LOG_FAULT.search(text)
        if fault:
            raise LoopError(f"ngspice on {name}.sp: {fault.group(0).strip()}; see {log_path}")
        if not written.is_file():
            raise LoopError(f"ngspice wrote no {output} from {name}.sp; see {log_path}")
        return written.read_text()


def logical_lines(text: str) -> list:
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_span(lines: list) -> tuple:
    """Indices of the .subckt and .ends lines of the cell, whose ports are checked."""
    heads = [i for i, line in enumerate(lines) if [w.lower() for w in line.split()[:2]] == [".subckt", CELL]]
    if len(heads) != 1:
        raise LoopError(f"{len(heads)} definitions of .subckt {CELL} in the schematic, not one")
    head = heads[0]
    ports = lines[head].split()[2:]
    if tuple(p.upper() for p in ports) != PORTS:
        raise LoopError(f"{CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    ends = next((i for i in range(head + 1, len(lines)) if lines[i].strip().lower().startswith(".ends")), None)
    if ends is None:
        raise LoopError(f"no .ends after .subckt {CELL}")
    return head, ends


def open_loop(text: str, device: str, terminal: str = "G", gate: str = GATE_NODE) -> OpenCopy:
    """The cell with one terminal of one MOS on a new node, as a subcircuit that brings that node out.

    The original net is brought out too when it is not a port, so that the inductor can reach it.
    """
    if terminal.upper() not in TERMINALS:
        raise LoopError(f"unknown terminal {terminal!r}; a MOS has {', '.join(TERMINALS)}")
    position = 1 + TERMINALS.index(terminal.upper())

    lines = logical_lines(text)
    head, ends = cell_span(lines)
    ports = tuple(lines[head].split()[2:])

    body = lines[head + 1:ends]
    nets = {word.upper() for line in body if line.strip() and not line.lstrip().startswith("*")
            for word in line.split()[1:5]}
    if gate.upper() in nets or gate.upper() in PORTS:
        raise LoopError(f"node {gate} is already in {CELL}")
    found = [i for i, line in enumerate(body) if line.split() and line.split()[0].upper() == device.upper()]
    if not found:
        raise LoopError(f"no device {device} in {CELL}")
    if len(found) > 1:
        raise LoopError(f"{len(found)} devices named {device} in {CELL}")
    words = body[found[0]].split()
    if len(words) < 6 or words[5].lower() not in KIT_MOS:
        raise LoopError(f"{device} is not a MOS of the kit: {body[found[0]]}")

    net = words[position]
    words[position] = gate
    body[found[0]] = " ".join(words)
    outer = ports + (() if net.upper() in PORTS else (net,)) + (gate,)
    subckt = [f".subckt {OPEN_CELL} {' '.join(outer)}", *body, ".ends"]
    return OpenCopy("\n".join(subckt) + "\n", outer, net, gate)


def closed_cell(text: str) -> str:
    """The committed subcircuit alone."""
    lines = logical_lines(text)
    head, ends = cell_span(lines)
    return "\n".join(lines[head:ends + 1]) + "\n"


def bench_lines(options: str) -> list:
    return [
        "* slow corner",
        *[f".lib {lib}" for lib in CORNER_LIBS],
        f".temp {TEMP_C}",
        f".option {options}",
    ]


def ac_deck(loop: Loop, cell: OpenCopy) -> str:
    lines = [
        f"stscl_rbias {loop.name} opened at the gate of {loop.device}, ss, {VDD} V, {TEMP_C} C, 1 pF",
        "",
        *bench_lines(OPTIONS),
        "",
        cell.text,
        "* supplies, VREF below VDD by VSW, ISS sunk from IREF",
        f"vdd VDD 0 {VDD}",
        "vss VSS 0 0",
        f"vref VDD VREF {VSW}",
        f"iref IREF 0 {ISS:g}",
        f"xcell {' '.join(cell.ports)} {OPEN_CELL}",
        f"cbp VBP 0 {CL:g}",
        f"cbn VBN 0 {CL:g}",
        "",
        "* loop broken at the gate, closed for DC by the inductor",
        f"lbreak {cell.net} {cell.gate} {INDUCTOR_H:g}",
        f"cinject {cell.gate} INJECT {INJECTION_F:g}",
        "vinject INJECT 0 dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"ac dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}",
        f"let loop_gain = -v({cell.net})/v({cell.gate})",
        "let gain = mag(loop_gain)",
        "let phase = 180/pi*cph(loop_gain)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {loop.name}.dat gain phase",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_deck(cell_text: str) -> str:
    low = STEP_FROM * ISS
    stop = T_STEP + T_WINDOW
    lines = [
        f"stscl_rbias step of IREF from {STEP_FROM} ISS to ISS, ss, {VDD} V, {TEMP_C} C, 1 pF on VBP and VBN",
        "",
        *bench_lines(OPTIONS + " method=gear"),
        "",
        cell_text,
        "* supplies, VREF below VDD by VSW, IREF stepped up to ISS",
        f"vdd VDD 0 {VDD}",
        "vss VSS 0 0",
        f"vref VDD VREF {VSW}",
        f"iref IREF 0 PWL(0 {low:g} {T_STEP:g} {low:g} {T_STEP + T_RISE:g} {ISS:g})",
        f"xcell {' '.join(PORTS)} {CELL}",
        f"cbp VBP 0 {CL:g}",
        f"cbn VBN 0 {CL:g}",
        "",
        ".control",
        "set num_threads=1",
        f"tran {T_MAX:g} {stop:g} 0 {T_MAX:g}",
        "let vbp = v(vbp)",
        "let vbn = v(vbn)",
        # differences from the start keep the digits that wrdata would lose on the absolute voltage
        "let dvbp = v(vbp) - v(vbp)[0]",
        "let dvbn = v(vbn) - v(vbn)[0]",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata step.dat vbp vbn dvbp dvbn",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(text: str, names: tuple, source: str = "ngspice output") -> dict:
    """Columns of a wrdata file with a single scale and vector names; any other line is an error."""
    lines = text.splitlines()
    if not lines:
        raise LoopError(f"{source} is empty")
    header = lines[0].split()
    if header != list(names):
        missing = [name for name in names if name not in header]
        if missing:
            raise LoopError(f"{source} lacks the vector {', '.join(missing)} (header {lines[0].strip()!r})")
        raise LoopError(f"{source} has the header {lines[0].strip()!r}, not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(v) for v in values):
            raise LoopError(f"{source}, line {number}: {line!r} is not {len(names)} numbers")
        rows.append(values)
    if len(rows) < 2:
        raise LoopError(f"{source} has {len(rows)} rows of data")
    table = np.array(rows)
    if not np.all(np.diff(table[:, 0]) > 0):
        raise LoopError(f"{source}: the {names[0]} column does not rise strictly")
    return {name: table[:, i] for i, name in enumerate(names)}


def crossover(freq, gain, phase_deg) -> tuple:
    """Unity-gain frequency and phase margin of a return ratio, interpolated in log f.

    The gain must start above 1 with a phase near 0 and fall through 1 exactly once.
    """
    freq, gain, phase = (np.asarray(a, dtype=float) for a in (freq, gain, phase_deg))
    if not (len(freq) == len(gain) == len(phase)) or len(freq) < 2:
        raise LoopError("the loop gain needs at least two points of frequency, gain and phase")
    if np.any(freq <= 0) or np.any(gain <= 0):
        raise LoopError("the loop gain has a frequency or magnitude that is not positive")

    phase = np.unwrap(phase, period=360)
    phase -= 360 * math.floor((phase[0] + 180) / 360)
    if abs(phase[0]) > 90:
        raise LoopError(f"the loop gain has a phase of {phase[0]:.1f} deg at {freq[0]:g} Hz, so the feedback "
                        "is not negative there")

    above = gain >= 1
    changes = np.flatnonzero(above[:-1] != above[1:])
    if len(changes) == 0:
        side = "above" if above[0] else "below"
        raise LoopError(f"the loop gain stays {side} 1 from {freq[0]:g} Hz to {freq[-1]:g} Hz")
    if len(changes) > 1:
        places = ", ".join(f"{freq[i]:.3g} Hz" for i in changes)
        raise LoopError(f"the loop gain crosses 1 {len(changes)} times, near {places}")
    i = changes[0]
    if not above[i]:
        raise LoopError(f"the loop gain rises through 1 near {freq[i]:.3g} Hz instead of falling")

    x = np.log10(freq[i:i + 2])
    y = np.log10(gain[i:i + 2])
    t = y[0] / (y[0] - y[1])
    unity = 10 ** (x[0] + t * (x[1] - x[0]))
    at_unity = phase[i] + t * (phase[i + 1] - phase[i])
    return float(unity), float(180 + at_unity)


def predicted_overshoot(pm_deg: float) -> float:
    """Step overshoot in % of a second-order loop with zeta = PM / 100."""
    if not pm_deg > 0:
        raise LoopError(f"a phase margin of {pm_deg:.1f} deg is an unstable loop")
    zeta = min(pm_deg, 100.0) / 100
    if zeta >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def judge(predicted: float, measured: float) -> tuple:
    """Whether a measured overshoot agrees with the predicted one, and why not."""
    above = measured - predicted
    if above > ABOVE_LIMIT:
        return False, f"measured exceeds predicted by {above:.3g} points, more than {ABOVE_LIMIT:g}"
    below = predicted - measured
    allowed = BELOW_FRACTION * predicted + BELOW_LIMIT
    if below > allowed:
        return False, f"measured falls {below:.3g} points below predicted, more than {allowed:.3g}"
    return True, ""


def step_overshoot(time, value, t_step: float = T_STEP) -> tuple:
    """Overshoot in % of the step beyond the final value, in the step's direction, and the step."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    step = value[-1] - value[0]
    if step == 0:
        raise LoopError("the node does not move in the step")
    after = time >= t_step
    if not np.any(after):
        raise LoopError(f"the transient ends before the step at {t_step:g} s")
    tail = time >= time[-1] - 0.1 * (time[-1] - t_step)
    drift = 100 * np.ptp(value[tail]) / abs(step)
    if drift > SETTLED_PCT:
        raise LoopError(f"the node still moves by {drift:.3g} % of its step in the last tenth of the window")
    if step > 0:
        beyond = value[after].max() - value[-1]
    else:
        beyond = value[-1] - value[after].min()
    return float(100 * beyond / abs(step)), float(step)


def run_check(schematic: Path = SCHEMATIC, run_dir: Path = RUN_DIR) -> tuple:
    """Results of both loops, the step figures and the runner."""
    if not schematic.is_file():
        raise LoopError(f"no schematic at {schematic}")
    text = schematic.read_text()
    runner = Runner(run_dir)

    results = []
    for loop in LOOPS:
        cell = open_loop(text, loop.device)
        output = runner.run(ac_deck(loop, cell), loop.name, f"{loop.name}.dat")
        table = read_table(output, ("frequency", "gain", "phase"), f"{loop.name}.dat")
        unity, pm = crossover(table["frequency"], table["gain"], table["phase"])
        results.append(Result(loop, cell.net, float(table["gain"][0]), unity, pm, predicted_overshoot(pm)))

    output = runner.run(step_deck(closed_cell(text)), "step", "step.dat")
    table = read_table(output, ("time", "vbp", "vbn", "dvbp", "dvbn"), "step.dat")
    steps = {}
    for result in results:
        key = result.loop.bias.lower()
        measured, step = step_overshoot(table["time"], table["d" + key])
        start = float(table[key][0])
        steps[result.loop.bias] = (start, start + step, step)
        result.measured_pct = measured
        result.agrees, result.reason = judge(result.predicted_pct, measured)
    return results, steps, runner


def shown(path: Path) -> str:
    try:
        return str(path.resolve().relative_to(REPO_ROOT))
    except ValueError:
        return str(path)


def report(results: list, steps: dict, runner: Runner) -> str:
    rows = []
    for r in results:
        verdict = "agrees" if r.agrees else f"disagrees: {r.reason}"
        rows.append(f"| {r.loop.name[-1]} | {r.loop.device} gate | {r.net} | {r.loop.bias} "
                    f"| {20 * math.log10(r.start_gain):.1f} dB | {r.unity_hz / 1e3:.3g} kHz | {r.pm_deg:.1f} deg "
                    f"| {r.predicted_pct:.3g} % | {r.measured_pct:.2g} % | {verdict} |")
    inductor = f"{INDUCTOR_H:.0e}".replace("e+", "e")
    moves = [f"{net} settles from {a:.4f} V to {b:.4f} V, a step of {1e3 * d:+.3f} mV."
             for net, (a, b, d) in steps.items()]
    lines = [
        f"<!-- written by {GENERATOR}; edits are overwritten -->",
        "",
        "# Loop phase margin of stscl_rbias against its step overshoot",
        "",
        f"Both loops of the schematic `{CELL}` are simulated at the slow corner (ss, {VDD} V, {TEMP_C} C) "
        f"with ISS = 1 nA sunk from IREF, VREF {VSW} V below VDD and 1 pF on VBP and on VBN. "
        "Each loop is opened at one input gate of its amplifier. "
        f"A {inductor} H inductor from the original net to that gate holds the closed operating point, "
        f"and the AC signal enters the gate through {INJECTION_F:g} F. "
        f"The return ratio is T = -V(net)/V(gate) from {F_START:g} Hz to {F_STOP / 1e6:g} MHz, "
        f"at {POINTS_PER_DECADE} points a decade.",
        "",
        "The predicted overshoot is that of a second-order loop, 100 exp(-pi zeta / sqrt(1 - zeta^2)) % "
        "with zeta = PM/100, and 0 once PM reaches 100 deg. "
        f"The measured overshoot comes from a step of IREF from {STEP_FROM} ISS to ISS on the closed cell "
        f"at the same corner and load, rising in {T_RISE * 1e9:g} ns at {T_STEP * 1e6:g} us. "
        "It is taken beyond the final value in the direction of the step, in % of the node's own step, "
        "as the replica bias bench defines it.",
        "",
        "| loop | opened at | net | bias net | gain at 1 Hz | unity gain | phase margin "
        "| predicted overshoot | measured overshoot | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"A measured overshoot agrees when it exceeds the prediction by at most {ABOVE_LIMIT:g} points "
        f"and falls below it by at most half the prediction plus {BELOW_LIMIT:g} points.",
        "",
        " ".join(moves),
        "",
        "## Runs",
        "",
        f"{len(runner.commands)} ngspice runs, one thread each, in {shown(runner.run_dir)} with the kit's "
        ".spiceinit, PDK=ihp-sg13g2 and OMP_NUM_THREADS=1. The check itself is started as below.",
        "",
        "```",
        COMMAND,
        *runner.commands,
        "```",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m isotail.loop", description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--out", type=Path, default=RUN_DIR, help="run folder")
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args(argv)

    # a stale report must not outlive a failed run
    args.report.unlink(missing_ok=True)
    try:
        results, steps, runner = run_check(args.schematic, args.out)
    except LoopError as error:
        print(f"rbias-loop: {error}", file=sys.stderr)
        return 1

    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(results, steps, runner))
    for r in results:
        verdict = "agrees" if r.agrees else f"DISAGREES ({r.reason})"
        print(f"{r.loop.name}: unity gain {r.unity_hz:.4g} Hz, PM {r.pm_deg:.2f} deg, predicted "
              f"{r.predicted_pct:.3g} %, measured {r.measured_pct:.3g} % on {r.loop.bias}, {verdict}")
    print(f"{len(runner.commands)} ngspice runs; report {shown(args.report)}")
    return 0 if all(r.agrees for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
