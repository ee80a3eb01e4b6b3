"""NWell island capacitance to the substrate, added to Magic's extracted netlists.

Magic's IHP extraction gives an NWell no junction to the substrate, and each load PMOS sits in an island of
its own tied to a logic output. For every island that `isotail synth` lists in build/wells/CELL.json, this
adds one capacitor from the island's net to VSS to a copy of build/extracted/CELL.spice and writes it to
build/wells/CELL.spice. The value comes from the island's drawn rectangle and the kit's NWell-to-substrate
diode ddnwpsub, read from the kit's diodes.lib and taken at the net's operating voltage.
"""

from __future__ import annotations

import argparse
import ast
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .spice import statements

REPO_ROOT = Path(__file__).resolve().parent.parent
BUILD = REPO_ROOT / "build"
KIT_DIODES = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
GENERATOR = "make extracted"
COMMAND = "python -m isotail.wellcap"

# The outer junction of ddnwpsub is the one an NWell island over the p-substrate has. Its diodes douter
# and douteredge0 (douteredgexds beside a PWell block) carry leakage only; doutcaparea carries the bottom
# per um2 and the sidewall per um of edge, and doutcapcorner a fixed term that does not grow with the box.
# An isolated rectangular island has a bottom, four sides and the same four convex corners as the kit's
# box, so it takes all three capacitive terms, with xd = 0 since no PWell block surrounds our islands.
KIT_SUBCKT = "ddnwpsub"
AREA_TERM = "doutcaparea"
CORNER_TERM = "doutcapcorner"
XD = 0.0

# typical corner
VDD = 1.2
VSW = 0.3
TEMP_C = 27
SUPPLY = "VDD"
SUBSTRATE = "VSS"
OUTPUT_V = VDD - VSW / 2

PREFIX = "Cwell_"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
UNSIGNED = r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?"
SPICE_NUMBER = re.compile(r"[+-]?" + UNSIGNED, re.I)
NAME = re.compile(r"[A-Za-z0-9_]+")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


class WellCapError(ValueError):
    pass


# kit model

FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "exp": math.exp}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def spice_value(text: str, scope: dict) -> float:
    """A SPICE parameter expression of numbers, names, + - * / **, sqrt, ln and exp."""
    source = text.strip().strip("'").replace("{", "(").replace("}", ")")

    def number(match):
        scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
        return repr(float(match.group(1)) * scale)

    # numbers with unit suffixes, but not the digits inside a name such as xds2
    python = re.sub(r"(?<![\w.])" + UNSIGNED + r"(?![\w.])", number, source, flags=re.I)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError:
        raise WellCapError(f"cannot read the expression {text!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise WellCapError(f"the expression {text!r} uses {node.id}, which is not set")
            return scope[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS
                and len(node.args) == 1 and not node.keywords):
            return FUNCTIONS[node.func.id.lower()](value(node.args[0]))
        raise WellCapError(f"cannot read the expression {text!r}")

    try:
        result = value(tree)
    except (ArithmeticError, ValueError) as error:
        if isinstance(error, WellCapError):
            raise
        raise WellCapError(f"the expression {text!r} does not evaluate: {error}") from None
    if isinstance(result, complex) or not math.isfinite(result):
        raise WellCapError(f"the expression {text!r} does not give a finite number")
    return result


@dataclass(frozen=True)
class Term:
    """One depletion capacitance, c0 times its size, graded as (1 + V / built_in) ** -grading."""
    name: str
    c0: float
    grading: float
    built_in: float

    def at(self, size: float, volts: float) -> float:
        return self.c0 * size * (1 + volts / self.built_in) ** -self.grading


@dataclass(frozen=True)
class Junction:
    """The NWell-to-substrate junction: per um2 of bottom, per um of edge, and per island."""
    area: Term
    side: Term
    corner: Term
    corner_um: float

    def capacitance(self, area_um2: float, perimeter_um: float, volts: float) -> float:
        if volts < 0:
            raise WellCapError(f"the junction is read in reverse bias only, not at {volts} V")
        return (self.area.at(area_um2, volts) + self.side.at(perimeter_um, volts)
                + self.corner.at(self.corner_um, volts))


def model_term(name: str, kind: str, values: dict, scope: dict) -> Term:
    """The area ('cj') or sidewall ('cjsw') term of one kit diode model, with its grading and potential."""
    keys = {"cj": (("cj", "cjo", "cj0"), ("mj", "m"), ("vj", "pb")),
            "cjsw": (("cjsw",), ("mjsw",), ("php",))}[kind]
    found = []
    for aliases in keys:
        given = [values[alias] for alias in aliases if alias in values]
        found.append(spice_value(given[0], scope) if given else None)
    c0, grading, built_in = found
    if c0 is None:
        raise WellCapError(f"the kit model {name} has no {kind}")
    if grading is None or built_in is None:
        raise WellCapError(f"the kit model {name} gives {kind} without its grading and potential")
    if c0 <= 0 or built_in <= 0 or not 0 < grading < 1:
        raise WellCapError(f"the kit model {name} has {kind} = {c0}, grading {grading}, potential {built_in}")
    return Term(f"{name} {kind}", c0, grading, built_in)


def read_junction(path: Path | None = None) -> Junction:
    """The capacitive terms of the kit's ddnwpsub, at xd = 0 and per um2 and um of the drawn well."""
    if path is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise WellCapError("PDK_ROOT is not set, so the kit's diode models cannot be read")
        path = Path(pdk_root) / KIT_DIODES
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WellCapError(f"cannot read the kit's diode models {path}: {error}") from None

    # the subcircuit's lines
    lines = [statement.text for statement in statements(text)]
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", KIT_SUBCKT]]
    if len(starts) != 1:
        raise WellCapError(f"{path} has {len(starts)} subcircuits {KIT_SUBCKT}, not one")
    ends = [i for i, line in enumerate(lines) if i > starts[0] and line.lower().startswith(".ends")]
    if not ends:
        raise WellCapError(f"{path}: the subcircuit {KIT_SUBCKT} has no .ends")
    body = lines[starts[0] + 1:ends[0]]

    # parameters, with xd = 0 and mf = 1; l and w only place their defaults here
    scope = {}
    instances, models = [], {}
    for line in body:
        words = line.split()
        head = words[0].lower()
        if head in (".params", ".param"):
            for key, raw in ASSIGNMENT.findall(line):
                scope[key.lower()] = XD if key.lower() == "xd" else spice_value(raw, scope)
        elif head == ".model":
            if len(words) < 3 or words[2].lower() != "d":
                raise WellCapError(f"{path}: {KIT_SUBCKT} has a model line that is not a diode: {line!r}")
            models[words[1].lower()] = {key.lower(): raw for key, raw in ASSIGNMENT.findall(line)}
        elif head.startswith("d"):
            if len(words) < 4:
                raise WellCapError(f"{path}: {KIT_SUBCKT} has a diode line without a model: {line!r}")
            instances.append((words[0].lower(), words[3].lower(),
                              {key.lower(): raw for key, raw in ASSIGNMENT.findall(line)}))
        elif head not in (".if", ".else", ".elseif", ".endif"):
            raise WellCapError(f"{path}: {KIT_SUBCKT} has a line this reader does not know: {line!r}")
    if scope.get("mf") != 1 or "xds" not in scope:
        raise WellCapError(f"{path}: {KIT_SUBCKT} does not set mf = 1 and xds by default")

    # every diode besides the two capacitive ones must carry no capacitance
    by_name = {name: (model, given) for name, model, given in instances}
    for name in (AREA_TERM, CORNER_TERM):
        if name not in by_name:
            raise WellCapError(f"{path}: {KIT_SUBCKT} has no diode {name}")
        if by_name[name][0] not in models:
            raise WellCapError(f"{path}: {KIT_SUBCKT} has no model {by_name[name][0]} for {name}")
    for name, model, _ in instances:
        if name in (AREA_TERM, CORNER_TERM):
            continue
        values = models.get(model)
        if values is None:
            raise WellCapError(f"{path}: {KIT_SUBCKT} has no model {model} for {name}")
        for key in ("cj", "cjo", "cj0", "cjsw"):
            if key in values and spice_value(values[key], scope) != 0:
                raise WellCapError(f"{path}: the diode {name} of {KIT_SUBCKT} now carries {key}, which this "
                                   f"module leaves out")

    # the area and sidewall diode takes the drawn area and perimeter in um2 and um
    model, given = by_name[AREA_TERM]
    values = models[model]
    probe = dict(scope, abus=1.0, pbs=1.0)
    if spice_value(given.get("area", "0"), probe) != 1 or spice_value(given.get("pj", "0"), probe) != 1:
        raise WellCapError(f"{path}: {AREA_TERM} no longer takes area=mf*abus and pj=mf*pbs")
    area = model_term(model, "cj", values, scope)
    side = model_term(model, "cjsw", values, scope)

    # the corner diode has a fixed perimeter and no area capacitance
    model, given = by_name[CORNER_TERM]
    values = models[model]
    if any(key in values and spice_value(values[key], scope) != 0 for key in ("cj", "cjo", "cj0")):
        raise WellCapError(f"{path}: {CORNER_TERM} now carries an area capacitance")
    if "pj" not in given:
        raise WellCapError(f"{path}: {CORNER_TERM} has no pj")
    corner_um = spice_value(given["pj"], scope)
    if corner_um <= 0:
        raise WellCapError(f"{path}: {CORNER_TERM} has pj = {corner_um}")
    corner = model_term(model, "cjsw", values, scope)
    return Junction(area, side, corner, corner_um)


# cell inputs

@dataclass(frozen=True)
class Island:
    device: str
    net: str
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width_um(self) -> float:
        return (self.x1 - self.x0) / 1000

    @property
    def height_um(self) -> float:
        return (self.y1 - self.y0) / 1000

    @property
    def area_um2(self) -> float:
        return self.width_um * self.height_um

    @property
    def perimeter_um(self) -> float:
        return 2 * (self.width_um + self.height_um)


@dataclass
class Netlist:
    cell: str
    lines: list
    ends: int
    nodes: dict
    names: set


def read_wells(path: Path, cell: str) -> list:
    """The islands of a wells file, each a rectangle of positive area in nm."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise WellCapError(f"no wells file {path}; run isotail synth first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise WellCapError(f"cannot read the wells file {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("wells"), list):
        raise WellCapError(f"{path} has no list of wells")
    if data.get("cell") != cell:
        raise WellCapError(f"{path} lists the wells of {data.get('cell')!r}, not of {cell}")
    if data.get("unit") != "nm":
        raise WellCapError(f"{path} gives its rectangles in {data.get('unit')!r}, not in nm")

    islands = []
    for number, well in enumerate(data["wells"], 1):
        fields = ("device", "net", "x0", "y0", "x1", "y1")
        if not isinstance(well, dict) or set(well) != set(fields):
            raise WellCapError(f"{path}, well {number}: needs exactly the fields {', '.join(fields)}")
        if not all(isinstance(well[key], str) and NAME.fullmatch(well[key]) for key in fields[:2]):
            raise WellCapError(f"{path}, well {number}: device and net must be plain names")
        if not all(isinstance(well[key], int) and not isinstance(well[key], bool) for key in fields[2:]):
            raise WellCapError(f"{path}, well {number} ({well['device']}): the corners must be whole nm")
        island = Island(**well)
        if island.x1 <= island.x0 or island.y1 <= island.y0:
            raise WellCapError(f"{path}: the well of {island.device} has zero area "
                               f"({island.x0} {island.y0} {island.x1} {island.y1})")
        islands.append(island)
    if not islands:
        raise WellCapError(f"{path} lists no wells")
    devices = [island.device.lower() for island in islands]
    if len(set(devices)) != len(devices):
        raise WellCapError(f"{path} names one device for two wells")
    return islands


def node_capacitance(text: str, where: str) -> dict:
    """Total capacitance on each node of an extracted netlist, by lower-case name, coupling included."""
    totals = {}
    text = re.sub(r"\n\+", " ", text)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) != 4 or not spice_number(words[3]):
            raise WellCapError(f"{where}, line {number}: cannot read the capacitor {line.strip()!r}")
        farads = spice_value(words[3], {})
        if not farads >= 0:
            raise WellCapError(f"{where}, line {number}: the capacitor {words[0]} is negative")
        a, b = words[1].lower(), words[2].lower()
        if a == b:
            continue
        totals[a] = totals.get(a, 0.0) + farads
        totals[b] = totals.get(b, 0.0) + farads
    return totals


def spice_number(text: str) -> bool:
    return SPICE_NUMBER.fullmatch(text) is not None


def read_extracted(path: Path, cell: str) -> Netlist:
    """Magic's flat subcircuit of one cell: its lines, its nodes by lower-case name and its element names."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WellCapError(f"no extracted netlist {path}; run signoff extract first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WellCapError(f"cannot read the extracted netlist {path}: {error}") from None

    lines = text.splitlines()
    subckt = ends = None
    nodes, names = {}, set()
    pending = None
    for number, line in enumerate(lines + [""], 1):
        words = line.split()

        # join continuations before reading a statement
        if words and words[0].startswith("+"):
            if pending is None:
                raise WellCapError(f"{path}, line {number}: a continuation follows no statement")
            pending = (pending[0], pending[1] + [word for word in [words[0][1:]] + words[1:] if word])
            continue
        if pending is not None:
            start, statement = pending
            pending = None
            if subckt is None or ends is not None:
                raise WellCapError(f"{path}, line {start}: an element outside the subcircuit")
            element_nodes = element(statement, path, start)
            if statement[0].lower() in names:
                raise WellCapError(f"{path}, line {start}: {statement[0]} appears twice")
            names.add(statement[0].lower())
            for node in element_nodes:
                nodes.setdefault(node.lower(), node)
        if number > len(lines) or not words or words[0].startswith("*"):
            continue

        head = words[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise WellCapError(f"{path}, line {number}: a second .subckt")
            if len(words) < 3 or not all(NAME.fullmatch(word) for word in words[1:]):
                raise WellCapError(f"{path}, line {number}: a .subckt needs a name and plain port names")
            subckt = words[1]
            for port in words[2:]:
                nodes.setdefault(port.lower(), port)
        elif head == ".ends":
            if subckt is None or ends is not None:
                raise WellCapError(f"{path}, line {number}: .ends without its .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1] != subckt):
                raise WellCapError(f"{path}, line {number}: {line.strip()!r} does not close {subckt}")
            ends = number - 1
        elif head[0] in "xcrmd":
            pending = (number, words)
        else:
            raise WellCapError(f"{path}, line {number}: cannot read {line.strip()!r}")

    if subckt is None:
        raise WellCapError(f"{path} has no .subckt")
    if ends is None:
        raise WellCapError(f"{path}: the subcircuit {subckt} has no .ends")
    if subckt != cell:
        raise WellCapError(f"{path} holds the subcircuit {subckt}, not {cell}")
    return Netlist(subckt, lines, ends, nodes, names)


def element(words: list, path: Path, number: int) -> list:
    """The nodes of one element line; any form other than Magic's is an error."""
    where = f"{path}, line {number}"
    name = words[0]
    if not NAME.fullmatch(name):
        raise WellCapError(f"{where}: {name!r} is not an element name")
    positional = [word for word in words[1:] if "=" not in word]
    assignments = [word for word in words[1:] if "=" in word]
    if positional != words[1:len(positional) + 1]:
        raise WellCapError(f"{where}: {name} has a node after its parameters")
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        if not key or not value:
            raise WellCapError(f"{where}: {name} has the parameter {assignment!r}")
    kind = name[0].lower()
    if kind == "x":
        if len(positional) < 2:
            raise WellCapError(f"{where}: {name} needs nodes and a subcircuit")
        found = positional[:-1]
    elif kind in "cr":
        if len(positional) != 3:
            raise WellCapError(f"{where}: {name} needs two nodes and a value")
        if not spice_number(positional[2]):
            raise WellCapError(f"{where}: the value {positional[2]!r} of {name} is not a number")
        found = positional[:2]
    else:
        count = 4 if kind == "m" else 2
        if len(positional) != count + 1:
            raise WellCapError(f"{where}: {name} needs {count} nodes and a model")
        found = positional[:count]
    if not all(NAME.fullmatch(node) for node in found):
        raise WellCapError(f"{where}: {name} has a node name that is not a plain name")
    return found


# capacitors

def operating_volts(net: str) -> float:
    return VDD if net.upper() == SUPPLY else OUTPUT_V


def well_capacitors(netlist: Netlist, islands: list, junction: Junction) -> list:
    """One (name, node, volts, farads) row per island, with the node as the netlist spells it."""
    substrate = netlist.nodes.get(SUBSTRATE.lower())
    if substrate is None:
        raise WellCapError(f"{netlist.cell} has no node {SUBSTRATE} for the substrate")
    # Magic writes internal nets in lower case (OUTR as outr), so nodes match without case, as in SPICE
    rows = []
    for island in islands:
        node = netlist.nodes.get(island.net.lower())
        if node is None:
            raise WellCapError(f"the well of {island.device} is on {island.net}, which is not a node of "
                               f"{netlist.cell}")
        name = PREFIX + island.device
        if name.lower() in netlist.names:
            raise WellCapError(f"{netlist.cell} already has {name}; give the extracted netlist, not a written one")
        volts = operating_volts(island.net)
        rows.append((name, node, volts, junction.capacitance(island.area_um2, island.perimeter_um, volts)))
    return rows


def written_netlist(netlist: Netlist, rows: list, sources: tuple, generator: str = GENERATOR) -> str:
    extracted, wells = sources
    header = [
        f"* generated by {generator} ({COMMAND} {netlist.cell}) from {extracted} and {wells}; "
        "edits are overwritten",
        f"* each NWell island gets its junction to the substrate {SUBSTRATE}: the kit's ddnwpsub with its area, "
        "sidewall and corner terms, xd = 0,",
        f"* at {TEMP_C} C and the typical corner; a well on VDD at VDD = {VDD:g} V, a well on a load's drain at "
        f"the middle of the logic swing,",
        f"* VDD - VSW/2 = {VDD:g} V - {VSW / 2:g} V = {OUTPUT_V:g} V",
    ]
    body = netlist.lines[:netlist.ends]
    added = ["* NWell islands to the substrate"]
    added += [f"{name} {node} {SUBSTRATE} {farads:.4g}" for name, node, _, farads in rows]
    return "\n".join(header + body + added + netlist.lines[netlist.ends:]) + "\n"


def shown(path: Path) -> str:
    try:
        return str(path.resolve().relative_to(REPO_ROOT))
    except ValueError:
        return str(path)


def write_cell(cell: str, extracted_dir: Path = BUILD / "extracted", wells_dir: Path = BUILD / "wells",
               out_dir: Path = BUILD / "wells", junction: Junction | None = None,
               generator: str = GENERATOR) -> tuple:
    """Write OUT/CELL.spice; the path and the rows of well_capacitors, with the islands."""
    if not NAME.fullmatch(cell):
        raise WellCapError(f"{cell!r} is not a cell name")
    junction = junction or read_junction()
    extracted = extracted_dir / f"{cell}.spice"
    wells = wells_dir / f"{cell}.json"
    netlist = read_extracted(extracted, cell)
    islands = read_wells(wells, cell)
    rows = well_capacitors(netlist, islands, junction)

    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.spice"
    path.write_text(written_netlist(netlist, rows, (shown(extracted), shown(wells)), generator))
    return path, list(zip(islands, rows))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Add the NWell islands' junction capacitance to "
                                     "extracted cell netlists.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--extracted", type=Path, default=BUILD / "extracted", help="folder of CELL.spice from Magic")
    parser.add_argument("--wells", type=Path, default=BUILD / "wells", help="folder of CELL.json from isotail synth")
    parser.add_argument("--out", type=Path, default=BUILD / "wells", help="folder for the written CELL.spice")
    parser.add_argument("--diodes", type=Path, help="the kit's diodes.lib (default under $PDK_ROOT)")
    parser.add_argument("--generator", default=GENERATOR, help="the make target named in the written header")
    args = parser.parse_args(argv)

    try:
        junction = read_junction(args.diodes)
        for cell in args.cells:
            path, rows = write_cell(cell, args.extracted, args.wells, args.out, junction, args.generator)
            for island, (name, node, volts, farads) in rows:
                print(f"{cell} {name} {node}: {island.width_um:g} um x {island.height_um:g} um at {volts:g} V, "
                      f"{farads * 1e15:.3f} fF")
            print(f"wrote {shown(path)}")
    except WellCapError as error:
        print(f"wellcap: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
