"""Timing arcs of a differential cell from its logic function: which input edges move which outputs, in which
side states, and how the characterised sweeps combine into Liberty's timing groups.

A sweep is one input pair switched with every other pair held in one state. An output belongs to a sweep where
its function differs between the two states of the swept pin. The timing group of an output and a related pin
takes, at every table point, the slowest of the sweeps that it allows: all of them where the output moves the same
way in every side state, and one sweep per `when` condition, plus a non-unate group over all, where it does not.
"""

from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

EDGES = ("rise", "fall")
KINDS = ("delay", "transition", "energy")


class ArcError(ValueError):
    pass


# Liberty functions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|([!'&*|+^()]))")


def parse(text: str) -> tuple:
    """A Liberty function as a tree of ("or" | "and" | "xor", a, b), ("not", a), ("pin", name) and ("const", v).
    Operators bind as in OpenSTA: ! and ' first, then ^, then & * and a space, then | and +."""
    tokens, k = [], 0
    while k < len(text):
        match = TOKEN.match(text, k)
        if match is None:
            if not text[k:].strip():
                break
            raise ArcError(f"cannot read the Liberty function {text!r} at {text[k:k + 10]!r}")
        name, constant, operator = match.groups()
        tokens.append(("pin", name) if name else ("const", int(constant)) if constant else ("op", operator))
        k = match.end()
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def disjunction():
        tree = conjunction()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            tree = ("or", tree, conjunction())
        return tree

    def conjunction():
        tree = exclusive()
        while True:
            following = peek()
            if following in (("op", "&"), ("op", "*")):
                take()
            elif not (following[0] in ("pin", "const") or following in (("op", "!"), ("op", "("))):
                return tree
            tree = ("and", tree, exclusive())

    def exclusive():
        tree = negation()
        while peek() == ("op", "^"):
            take()
            tree = ("xor", tree, negation())
        return tree

    def negation():
        if peek() == ("op", "!"):
            take()
            return ("not", negation())
        tree = primary()
        while peek() == ("op", "'"):
            take()
            tree = ("not", tree)
        return tree

    def primary():
        token = peek()
        if token[0] in ("pin", "const"):
            return take()
        if token == ("op", "("):
            take()
            tree = disjunction()
            if peek() != ("op", ")"):
                raise ArcError(f"the Liberty function {text!r} has an unclosed parenthesis")
            take()
            return tree
        raise ArcError(f"cannot read the Liberty function {text!r}: {token[1] or 'its end'} where an operand "
                       "belongs")

    tree = disjunction()
    if position != len(tokens):
        raise ArcError(f"cannot read the Liberty function {text!r}: {tokens[position][1]} after its end")
    return tree


def tree_pins(tree: tuple) -> set:
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(tree_pins(part) for part in tree[1:]))


def value(tree: tuple, values: dict) -> bool:
    kind = tree[0]
    if kind == "pin":
        return bool(values[tree[1]])
    if kind == "const":
        return bool(tree[1])
    if kind == "not":
        return not value(tree[1], values)
    a, b = value(tree[1], values), value(tree[2], values)
    return {"and": a and b, "or": a or b, "xor": a != b}[kind]


def names(expression: str) -> list:
    return sorted(tree_pins(parse(expression)))


def evaluate(expression: str, values: dict) -> bool:
    """The value of a function for pin values."""
    tree = parse(expression)
    unknown = sorted(tree_pins(tree) - set(values))
    if unknown:
        raise ArcError(f"function {expression!r} names {unknown[0]}, which is no input")
    return value(tree, values)


def condition(state: dict) -> str:
    """A side state as a Liberty `when` condition, in the pins' order."""
    return " & ".join(pin if on else f"!{pin}" for pin, on in state.items())


@dataclass(frozen=True)
class Sweep:
    """One input pair switched in one side state, and the outputs that follow it with their sense."""

    pin: str
    index: int
    side: tuple  # ((pin, value), ...) of every other input
    senses: tuple  # ((output, positive), ...)

    @property
    def name(self) -> str:
        return f"{self.pin}_{self.index}"

    @property
    def state(self) -> dict:
        return dict(self.side)

    @property
    def when(self) -> str:
        return condition(self.state)


def sweeps(inputs: list, functions: dict) -> list:
    """Every sweep that moves an output, pin by pin in the inputs' order, side states in counting order."""
    trees = {}
    for output, function in functions.items():
        trees[output] = parse(function)
        unknown = sorted(tree_pins(trees[output]) - set(inputs))
        if unknown:
            raise ArcError(f"the function of {output} names {unknown[0]}, which is no input")
    found = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        index = 0
        for values in itertools.product((False, True), repeat=len(others)):
            side = dict(zip(others, values))
            senses = []
            for output, tree in trees.items():
                high = value(tree, {**side, pin: True})
                low = value(tree, {**side, pin: False})
                if high != low:
                    senses.append((output, high))
            if senses:
                found.append(Sweep(pin, index, tuple(side.items()), tuple(senses)))
                index += 1
    for pin in inputs:
        if not any(s.pin == pin for s in found):
            raise ArcError(f"input {pin} moves no output")
    return found


@dataclass
class Group:
    """A Liberty timing group: tables by (edge, kind), each point from the slowest sweep it allows."""

    output: str
    related: str
    sense: str  # positive_unate, negative_unate or non_unate
    when: str
    sweeps: list
    tables: dict = field(default_factory=dict)


def key(output: str, edge: str, kind: str, sweep: str) -> str:
    return f"{output} {edge} {kind} {sweep}"


def slowest(result_tables: dict, output: str, edge: str, names_: list) -> dict:
    """Delay, transition and energy tables at the slowest of the named sweeps, point by point; the transition
    and energy are those of the sweep whose delay is largest there."""
    grids = {}
    for name in names_:
        for kind in KINDS:
            k = key(output, edge, kind, name)
            if k not in result_tables:
                raise ArcError(f"no {kind} table of {output} {edge} for sweep {name}")
            grids[(name, kind)] = result_tables[k]
    first = grids[(names_[0], "delay")]
    rows, columns = len(first), len(first[0])
    found = {kind: [[None] * columns for _ in range(rows)] for kind in KINDS}
    for i in range(rows):
        for j in range(columns):
            worst = None
            for name in names_:
                grid = grids[(name, "delay")]
                if len(grid) != rows or len(grid[i]) != columns:
                    raise ArcError(f"the tables of {output} {edge} differ in size between sweeps")
                value = grid[i][j]
                if value is None:
                    raise ArcError(f"the delay of {output} {edge} in sweep {name} has an empty point")
                if worst is None or value > grids[(worst, "delay")][i][j]:
                    worst = name
            for kind in KINDS:
                found[kind][i][j] = grids[(worst, kind)][i][j]
    return found


def groups(result_tables: dict, inputs: list, functions: dict) -> list:
    """The timing groups of every output, related pins in the inputs' order."""
    every = sweeps(inputs, functions)
    found = []
    for output in functions:
        for pin in inputs:
            mine = [s for s in every if s.pin == pin and output in dict(s.senses)]
            if not mine:
                continue
            senses = {dict(s.senses)[output] for s in mine}
            if len(senses) == 1:
                sense = "positive_unate" if senses.pop() else "negative_unate"
                parts = [("", sense, mine)]
            else:
                parts = [(s.when, "positive_unate" if dict(s.senses)[output] else "negative_unate", [s])
                         for s in mine]
                parts.append(("", "non_unate", mine))
            for when, sense, chosen in parts:
                group = Group(output, pin, sense, when, [s.name for s in chosen])
                for edge in EDGES:
                    for kind, grid in slowest(result_tables, output, edge, group.sweeps).items():
                        group.tables[(edge, kind)] = grid
                found.append(group)
    return found
