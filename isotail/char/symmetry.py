"""Mismatch of complementary pins: input capacitance of X against X_N, and output delay of X against X_N at
fanout one, each in % of the smaller value and held to the limits of the sign-off configuration's own rows."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import arcs
from .sim import CONFIG

PIN_ROW = "pin_cap_symmetry"
DELAY_ROW = "delay_symmetry"
EDGES = ("rise", "fall")


class SymmetryError(ValueError):
    pass


@dataclass(frozen=True)
class Mismatch:
    pair: tuple  # (X, X_N)
    edge: str  # "" for a capacitance
    values: tuple  # (value of X, value of X_N)
    pct: float
    limit: float
    arc: str = ""  # the related pin and side state of a delay

    @property
    def met(self) -> bool:
        return self.pct <= self.limit


def mismatch_pct(a, b) -> float:
    """|a - b| in % of the smaller of two positive values."""
    for value in (a, b):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SymmetryError(f"a mismatch needs two positive numbers, not {a!r} and {b!r}")
    return 100 * abs(a - b) / min(a, b)


def complementary(names) -> list:
    """(X, X_N) for every X whose complement X_N is among the names, in the names' order."""
    names = list(names)
    return [(name, name + "_N") for name in names if name + "_N" in names]


def limits(config: Path = CONFIG) -> dict:
    """The max of the two symmetry rows in the sign-off configuration, by row name."""
    try:
        rows = tomllib.loads(config.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SymmetryError(f"the sign-off configuration {config} does not read: {error}") from None
    found = {}
    for row in rows:
        if row.get("name") in (PIN_ROW, DELAY_ROW):
            if not isinstance(row.get("max"), (int, float)):
                raise SymmetryError(f"spec row {row['name']} has no numeric max")
            found[row["name"]] = float(row["max"])
    missing = [name for name in (PIN_ROW, DELAY_ROW) if name not in found]
    if missing:
        raise SymmetryError(f"the sign-off configuration has no spec row {missing[0]}")
    return found


def pin_mismatches(capacitance: dict, inputs, limit: float) -> list:
    """One Mismatch for each complementary pair among the inputs."""
    pairs = complementary(inputs)
    if not pairs:
        raise SymmetryError(f"no complementary pair among the inputs {' '.join(inputs)}")
    found = []
    for true, complement in pairs:
        if true not in capacitance or complement not in capacitance:
            raise SymmetryError(f"no capacitance measured for {true} or {complement}")
        values = (capacitance[true], capacitance[complement])
        found.append(Mismatch((true, complement), "", values, mismatch_pct(*values), limit))
    return found


def delay_mismatches(tables: dict, outputs, slew_index: int, limit: float) -> list:
    """The worse edge of each complementary output pair, from the delay tables ("Y rise delay" -> rows of slews,
    columns of loads) at one slew and the smallest load, which is fanout one."""
    pairs = complementary(outputs)
    if not pairs:
        raise SymmetryError(f"no complementary pair among the outputs {' '.join(outputs)}")
    found = []
    for pair in pairs:
        worst = None
        for edge in EDGES:
            values = []
            for output in pair:
                key = f"{output} {edge} delay"
                try:
                    values.append(tables[key][slew_index][0])
                except (KeyError, IndexError, TypeError):
                    raise SymmetryError(f"no delay {key} at slew index {slew_index} and the smallest load") from None
            entry = Mismatch(pair, edge, tuple(values), mismatch_pct(*values), limit)
            if worst is None or entry.pct > worst.pct:
                worst = entry
        found.append(worst)
    return found


def of_result(result: dict, slew_index: int, config: Path = CONFIG) -> list:
    """Every mismatch of one characterised cell and corner: inputs first, then the outputs of each related pin in
    each of its timing groups, the non-unate maxima left out as they repeat their `when` groups."""
    from .cell import FUNCTIONS

    bounds = limits(config)
    inputs = [pin for pin in result["capacitance"] if pin not in ("VBN", "VBP")]
    found = pin_mismatches(result["capacitance"], inputs, bounds[PIN_ROW])
    cell = result.get("cell")
    if cell not in FUNCTIONS:
        raise SymmetryError(f"no logic function is given for {cell}")
    try:
        groups = arcs.groups(result["tables"], [true for true, _ in complementary(inputs)], FUNCTIONS[cell])
    except arcs.ArcError as error:
        raise SymmetryError(f"{cell}: {error}") from None
    by_arc = {}
    for group in groups:
        if group.sense == "non_unate":
            continue
        tables = by_arc.setdefault((group.related, group.when), {})
        for edge in EDGES:
            tables[f"{group.output} {edge} delay"] = group.tables[(edge, "delay")]
    for (related, when), tables in by_arc.items():
        outputs = sorted({name.split()[0] for name in tables})
        label = f"{related} when {when}" if when else related
        for entry in delay_mismatches(tables, outputs, slew_index, bounds[DELAY_ROW]):
            found.append(Mismatch(entry.pair, entry.edge, entry.values, entry.pct, entry.limit, label))
    return found
