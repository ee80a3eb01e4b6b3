"""isotail synth: from a cell source to GDS, schematic and LEF."""

from __future__ import annotations

import ast
import time
from pathlib import Path

from . import netlist as netlists
from .draw import CellDrawing, DrawError, WidthError
from .floorplan import FLOORPLANS
from .rules import ROOT, load_rules, load_template
from .views.lef import cell_lef, site_lef

GENERATOR = "isotail synth"
MAX_SITES = 64


class SynthError(RuntimeError):
    pass


def read_stick(cell_path: Path) -> dict:
    """The STICK table of a cell source, read as a literal so that no netlist library is needed."""
    tree = ast.parse(Path(cell_path).read_text(), str(cell_path))
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", None) == "STICK" for t in node.targets):
            try:
                stick = ast.literal_eval(node.value)
            except ValueError:
                raise SynthError(f"{cell_path}: STICK is not a literal table") from None
            if not isinstance(stick, dict) or not all(
                isinstance(k, str) and isinstance(v, list) and all(isinstance(e, str) for e in v)
                for k, v in stick.items()
            ):
                raise SynthError(f"{cell_path}: STICK must map strip names to lists of entries")
            return stick
    raise SynthError(f"{cell_path}: no STICK table")


def port_directions(ports: list[str], outputs: set[str]) -> dict:
    result = {}
    for port in ports:
        if port == "VDD":
            result[port] = ("INOUT", "POWER")
        elif port == "VSS":
            result[port] = ("INOUT", "GROUND")
        elif port in outputs:
            result[port] = ("OUTPUT", "SIGNAL")
        else:
            result[port] = ("INPUT", "SIGNAL")
    return result


def draw_cell(name: str, devices: dict, stick: dict, rules=None, template=None) -> CellDrawing:
    """Draw the cell in the narrowest whole number of sites that its floorplan fits."""
    rules = rules or load_rules()
    template = template or load_template()
    if name not in FLOORPLANS:
        raise SynthError(f"no floorplan for {name}")
    last = None
    for sites in range(1, MAX_SITES + 1):
        drawing = CellDrawing(name, sites, rules, template)
        try:
            FLOORPLANS[name](drawing, devices, stick)
            drawing.check_edges()
        except WidthError as error:
            last = error
            continue
        return drawing
    raise SynthError(f"{name} does not fit in {MAX_SITES} sites: {last}")


def synth(cell_path: Path, out: Path, path: str = "auto", schematic_dir: Path | None = None) -> dict:
    start = time.monotonic()
    cell_path = Path(cell_path)
    name = cell_path.stem
    out = Path(out)
    elaborated = netlists.elaborate(cell_path, path=path)
    records = {d.name: d for d in netlists.devices(elaborated.netlist, name)}
    stick = read_stick(cell_path)
    try:
        drawing = draw_cell(name, records, stick)
    except DrawError as error:
        raise SynthError(f"{name}: {error}") from None

    for folder in ("gds", "lef", "spice", "reports"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    layout = drawing.to_layout()
    layout.write(str(out / "gds" / f"{name}.gds"))

    source_name = cell_path.resolve().relative_to(ROOT) if cell_path.resolve().is_relative_to(ROOT) else cell_path
    schematic = netlists.write_schematic(elaborated.netlist, name, str(source_name))
    (out / "spice" / f"{name}.spice").write_text(schematic)
    # the committed schematic comes from the Hdl21 path only; the fallback must agree with it
    target = schematic_dir or ROOT / "spice"
    if elaborated.path_name == "hdl21":
        target.mkdir(parents=True, exist_ok=True)
        (target / f"{name}.spice").write_text(schematic)
    else:
        committed = target / f"{name}.spice"
        if not committed.is_file():
            raise SynthError(f"{name}: no committed schematic {committed} to hold the fallback netlist to")
        differences = netlists.compare_with_schematic(elaborated.netlist, name, committed.read_text())
        if differences:
            raise SynthError(f"{name}: the fallback netlist differs from {committed}: " + "; ".join(differences))

    circuit = netlists.top_circuit(elaborated.netlist, name)
    ports = [circuit.pin_by_id(i).name() for i in range(circuit.pin_count())]
    outputs = {p for p in ports if p.startswith("Y") or p.startswith("Q")}
    (out / "lef" / f"{name}.lef").write_text(cell_lef(drawing, port_directions(ports, outputs), GENERATOR))
    (out / "lef" / "isotail_sites.lef").write_text(site_lef(drawing.template, GENERATOR))

    seconds = time.monotonic() - start
    report = {
        "cell": name,
        "netlist_path": elaborated.path_name,
        "netlist_reason": elaborated.reason,
        "sites": drawing.sites,
        "width_um": drawing.width / 1000,
        "height_um": drawing.height / 1000,
        "devices": len(records),
        "seconds": round(seconds, 2),
    }
    lines = [f"# {name} synthesis", "", "| item | value |", "|---|---|"]
    lines += [f"| {key} | {value} |" for key, value in report.items()]
    (out / "reports" / f"{name}.synth.md").write_text("\n".join(lines) + "\n")
    return report
