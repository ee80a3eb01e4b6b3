"""Layout drawing for STSCL cells with klayout.db, from the rule table and the template.

Every shape is our own rectangle on the kit's layers; no kit PCell or kit cell is used. A cell is built from
the template (rails, substrate ties, bias bars, boundary), device strips whose gate columns come from the stick
order in the cell source, PMOS load islands with their own ntap, poly jumpers under the VDD rail and Metal1 and
Metal2 wires. Each metal shape carries its net, so the LEF writer can sort pins from obstructions.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from .rules import Rules, Template

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "prBoundary": (189, 4),
}


class DrawError(ValueError):
    pass


class WidthError(DrawError):
    """The cell is too narrow for its floorplan; a wider one may fit."""


@dataclass
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise DrawError(f"empty {self.layer} box {self.x0},{self.y0};{self.x1},{self.y1}")


@dataclass
class Column:
    """One gate finger of a strip, with the diffusion nets on its two sides."""

    device: str
    finger: int
    left: str
    right: str
    gate: str
    length: int
    x0: int = 0

    @property
    def x1(self) -> int:
        return self.x0 + self.length

    @property
    def centre(self) -> int:
        return (self.x0 + self.x1) // 2


@dataclass
class Strip:
    """A row of Activ pieces; each piece is a run of gate columns that share their diffusions."""

    y0: int
    width: int
    pieces: list = field(default_factory=list)
    contacts: dict = field(default_factory=dict)  # (piece, index) -> (x centre, net)

    @property
    def y1(self) -> int:
        return self.y0 + self.width


class CellDrawing:
    def __init__(self, name: str, sites: int, rules: Rules, template: Template):
        self.name = name
        self.rules = rules
        self.template = template
        self.sites = sites
        self.width = sites * template.nm("cell.site_width")
        self.height = template.nm("cell.height")
        self.boxes: list[Box] = []
        self.labels: list[tuple[str, str, int, int]] = []

    # basic shapes

    def r(self, name: str) -> int:
        return self.rules.nm(name)

    def add(self, layer, x0, y0, x1, y1, net=None) -> Box:
        box = Box(layer, int(x0), int(y0), int(x1), int(y1), net)
        grid = self.r("grid")
        for value in (box.x0, box.y0, box.x1, box.y1):
            if value % grid:
                raise DrawError(f"{layer} edge at {value} nm is off the {grid} nm grid")
        self.boxes.append(box)
        return box

    def contact(self, x, y, net=None, m1=True):
        """A contact centred at (x, y), with a Metal1 cover that has endcaps above and below."""
        half = self.r("Cnt.a") // 2
        self.add("Cont", x - half, y - half, x + half, y + half)
        if m1:
            end = self.r("M1.c1")
            self.add("Metal1", x - half, y - half - end, x + half, y + half + end, net)

    def via1(self, x, y, net, horizontal_m2=True, m2=True):
        """A Via1 with Metal1 endcaps above and below and Metal2 endcaps along the Metal2 wire."""
        half = self.r("V1.a") // 2
        self.add("Via1", x - half, y - half, x + half, y + half)
        side, end = self.r("V1.c"), self.r("V1.c1")
        self.add("Metal1", x - half - side, y - half - end, x + half + side, y + half + end, net)
        side, end = self.r("M2.c"), self.r("M2.c1")
        if not m2:
            return
        if horizontal_m2:
            self.add("Metal2", x - half - end, y - half - side, x + half + end, y + half + side, net)
        else:
            self.add("Metal2", x - half - side, y - half - end, x + half + side, y + half + end, net)

    def wire(self, layer, width, x0, y0, x1, y1, net):
        """A wire of the given width between two points on one axis, with square ends."""
        half = width // 2
        if y0 == y1:
            self.add(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half, net)
        elif x0 == x1:
            self.add(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half, net)
        else:
            raise DrawError(f"{layer} wires run on one axis")

    def m1_wire(self, x0, y0, x1, y1, net):
        self.wire("Metal1", self.r("M1.a"), x0, y0, x1, y1, net)

    def m2_wire(self, x0, y0, x1, y1, net):
        self.wire("Metal2", self.r("M2.a"), x0, y0, x1, y1, net)

    def label(self, layer, net, x, y):
        self.labels.append((layer, net, int(x), int(y)))

    # template

    def draw_template(self):
        t = self.template
        rail_half = t.nm("rails.height") // 2
        width = self.width
        self.add("prBoundary", 0, 0, width, self.height)

        # supply rails and substrate ties
        for y in t.nm("rails.vss_y"):
            self.add("Metal1", 0, y - rail_half, width, y + rail_half, "VSS")
            self.substrate_tie(y)
        for y in t.nm("rails.vdd_y"):
            self.add("Metal1", 0, y - rail_half, width, y + rail_half, "VDD")

        # bias bars
        bar_half = t.nm("bars.width") // 2
        stack = t.nm("grid_stack.metal2_half") + self.r("M2.b")
        rails = t.nm("rails.vss_y") + t.nm("rails.vdd_y")
        for net, key in (("VBN", "bars.vbn_y"), ("VBP", "bars.vbp_y")):
            for y in t.nm(key):
                if any(abs(y - rail) - bar_half < stack for rail in rails):
                    raise DrawError(f"{net} bar at {y} nm enters the grid stack band of a rail")
                self.add("Metal2", 0, y - bar_half, width, y + bar_half, net)

    def substrate_tie(self, y):
        """P+ Activ under a VSS rail across the full width, contacted once a site."""
        height = self.r("Cnt.a") + 2 * self.r("Cnt.c")
        psd = height // 2 + self.r("pSD.c1")
        psd = max(psd, (self.r("pSD.a") + 1) // 2)
        # pSD reaches past the side edges so that the tie keeps pSD.c1 there, as a kit cell's does
        self.add("Activ", 0, y - height // 2, self.width, y + height // 2)
        over = self.r("pSD.c1")
        self.add("pSD", -over, y - psd, self.width + over, y + psd)
        site = self.template.nm("cell.site_width")
        for i in range(self.sites):
            self.contact(site // 2 + i * site, y, "VSS", m1=False)

    # devices

    def draw_strip(self, strip: Strip, gate_extension=None):
        """Draw Activ, gates and diffusion contacts of an NMOS strip; gate ends are left to the caller."""
        end = self.r("Cnt.c") + self.r("Cnt.a") + self.r("Cnt.f")
        middle = 2 * self.r("Cnt.f") + self.r("Cnt.a")
        if end < self.r("Act.c"):
            raise DrawError("end diffusion is shorter than Act.c")
        for p, (x_start, columns) in enumerate(strip.pieces):
            x = x_start + end
            for i, column in enumerate(columns):
                if i:
                    if columns[i - 1].right != column.left:
                        raise DrawError(f"{column.device}.{column.finger} shares a diffusion with another net")
                    x += middle
                column.x0 = x
                x += column.length
            x_end = x + end
            self.add("Activ", x_start, strip.y0, x_end, strip.y1)
            nets = [columns[0].left] + [c.right for c in columns]
            xs = [columns[0].x0 - self.r("Cnt.f") - self.r("Cnt.a") // 2]
            xs += [c.x1 + self.r("Cnt.f") + self.r("Cnt.a") // 2 for c in columns]
            for k, (xc, net) in enumerate(zip(xs, nets)):
                strip.contacts[(p, k)] = (xc, net)
                self.diffusion_contacts(xc, strip.y0, strip.y1, net)
            extension = self.r("Gat.c") if gate_extension is None else gate_extension
            for column in columns:
                self.add("GatPoly", column.x0, strip.y0 - extension, column.x1, strip.y1 + extension)

    def contact_column(self, height):
        """Offset from the diffusion's lower edge and span of the contacts that a diffusion holds."""
        size, space, enclosure = self.r("Cnt.a"), self.r("Cnt.b"), self.r("Cnt.c")
        room = height - 2 * enclosure
        if room < size:
            raise DrawError(f"diffusion of {height} nm cannot hold a contact")
        count = (room + space) // (size + space)
        span = count * size + (count - 1) * space
        offset = (height - span) // 2
        return offset - offset % self.r("grid"), span

    def diffusion_contacts(self, x, y0, y1, net):
        """As many contacts as the diffusion height holds, under one Metal1 stub."""
        size, space = self.r("Cnt.a"), self.r("Cnt.b")
        offset, span = self.contact_column(y1 - y0)
        y = y0 + offset
        for _ in range((span + space) // (size + space)):
            self.add("Cont", x - size // 2, y, x + size // 2, y + size)
            y += size + space
        end = self.r("M1.c1")
        self.add("Metal1", x - size // 2, y0 + offset - end, x + size // 2, y0 + offset + span + end, net)

    def check_island(self, x0, x1):
        """Refuse an island that comes nearer a cell edge than the template's keep-out."""
        keepout = self.template.nm("wells.edge_keepout")
        if x0 < keepout or self.width - x1 < keepout:
            raise WidthError(
                f"NWell island {x0 / 1000:.3f}..{x1 / 1000:.3f} um is nearer than "
                f"{keepout / 1000:.2f} um to an edge of the {self.width / 1000:.2f} um cell"
            )

    def draw_island(self, x0, y_activ, width, length, source, drain, gate_y, net):
        """A PMOS load with bulk and drain on net, in an NWell of its own with an ntap beside the drain.

        gate_y is the centre of the gate contact, above or below the Activ. Returns the x centres of
        source contact, gate and drain contact and ntap contact.
        """
        end = self.r("Cnt.c") + self.r("Cnt.a") + self.r("Cnt.f")
        well_x0 = x0 - self.r("NW.c")
        activ_x1 = x0 + 2 * end + length
        tap_x0 = activ_x1 + max(self.r("Act.b"), self.r("pSD.c") + self.r("pSD.d1"))
        tap_width = self.r("Cnt.a") + 2 * self.r("Cnt.c")
        tap_length = max(tap_width, -(-round(self.rules["Act.d"] * 1e6) // width))
        tap_length += (-tap_length) % (2 * self.r("grid"))
        tap_x1 = tap_x0 + tap_length
        well_x1 = tap_x1 + self.r("NW.e")
        y0, y1 = y_activ, y_activ + width
        well_y0, well_y1 = y0 - self.r("NW.c"), y1 + self.r("NW.c")
        self.check_island(well_x0, well_x1)
        if min(well_x1 - well_x0, well_y1 - well_y0) < self.r("NW.a"):
            raise DrawError("NWell island narrower than NW.a")

        self.add("NWell", well_x0, well_y0, well_x1, well_y1)
        self.add("Activ", x0, y0, activ_x1, y1)
        self.add("Activ", tap_x0, y0, tap_x1, y1)
        self.add("pSD", x0 - self.r("pSD.c"), y0 - self.r("pSD.i"), activ_x1 + self.r("pSD.c"), y1 + self.r("pSD.i"))

        # gate and its contact
        gate_x0 = x0 + end
        gate_x1 = gate_x0 + length
        gate_x = (gate_x0 + gate_x1) // 2
        half = self.r("Cnt.a") // 2
        poly_half = half + self.r("Cnt.d")
        if gate_y > y1:
            if gate_y - half - y1 < self.r("Cnt.e"):
                raise DrawError("gate contact too near the load's Activ")
            poly = (y0 - self.r("Gat.c"), gate_y + poly_half)
        else:
            if y0 - (gate_y + half) < self.r("Cnt.e"):
                raise DrawError("gate contact too near the load's Activ")
            poly = (gate_y - poly_half, y1 + self.r("Gat.c"))
        self.add("GatPoly", gate_x0, poly[0], gate_x1, poly[1])
        if length < 2 * poly_half:
            self.add("GatPoly", gate_x - poly_half, gate_y - poly_half, gate_x + poly_half, gate_y + poly_half)
        self.contact(gate_x, gate_y, None, m1=False)

        source_x = x0 + self.r("Cnt.c") + half
        drain_x = gate_x1 + self.r("Cnt.f") + half
        tap_x = (tap_x0 + tap_x1) // 2
        tap_x -= tap_x % self.r("grid")
        self.diffusion_contacts(source_x, y0, y1, source)
        self.diffusion_contacts(drain_x, y0, y1, drain)
        self.diffusion_contacts(tap_x, y0, y1, net)
        return source_x, gate_x, drain_x, tap_x, (well_x0, well_y0, well_x1, well_y1)

    def jumper(self, x, y_low, y_high, net):
        """A poly strip under the VDD rail with a contact and a Metal1 pad at each end."""
        half = self.r("Cnt.a") // 2 + self.r("Cnt.d")
        self.add("GatPoly", x - half, y_low - half, x + half, y_high + half)
        for y in (y_low, y_high):
            self.contact(x, y, net)

    def check_edges(self):
        """Every shape but the rails, ties and bars keeps half its layer's spacing from both side edges."""
        margins = {
            "Metal1": self.r("M1.b") // 2, "Metal2": self.r("M2.b") // 2, "GatPoly": self.r("Gat.b") // 2,
            "Activ": self.r("Act.b") // 2, "pSD": self.r("pSD.a") // 2, "Cont": 0, "Via1": 0,
            "NWell": self.template.nm("wells.edge_keepout"), "prBoundary": 0,
        }
        for box in self.boxes:
            if box.x0 <= 0 and box.x1 >= self.width:
                continue
            margin = margins[box.layer]
            if box.x0 < margin or box.x1 > self.width - margin:
                raise WidthError(f"{box.layer} at {box.x0}..{box.x1} nm leaves the {self.width} nm cell")

    # output

    def to_layout(self) -> db.Layout:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        regions: dict[str, db.Region] = {}
        for box in self.boxes:
            regions.setdefault(box.layer, db.Region()).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        for name, region in regions.items():
            cell.shapes(index[name]).insert(region.merged())
        for layer, net, x, y in self.labels:
            cell.shapes(index[layer + ".text"]).insert(db.Text(net, db.Trans(x, y)))
        return layout

    def net_regions(self, layer: str) -> dict[str, db.Region]:
        regions: dict[str, db.Region] = {}
        for box in self.boxes:
            if box.layer == layer:
                key = box.net or ""
                regions.setdefault(key, db.Region()).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        return {net: region.merged() for net, region in regions.items()}
