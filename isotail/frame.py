"""Fixed levels of the cell template in nm: strips, islands, bars, bands and edge margins.

Levels are given in row coordinates, measured from the row's VSS rail towards the VDD rail. The lower row uses
them as they are and the upper row is their mirror image about the VDD rail, so a cell flipped about X meets
its neighbours level for level.
"""

from __future__ import annotations

from dataclasses import dataclass

from .rules import Rules, Template


@dataclass(frozen=True)
class Frame:
    height: int
    row_height: int
    site: int
    rail_half: int
    tie_half: int
    tie_psd: int
    strip_bottom: int
    tail_contact: int
    island_top: int  # NWell top of a load island
    pad_top: int  # P+ Activ top of an island
    pad_bottom: int
    neck_centre: int
    load_contact: int  # gate contact of a load, between the island and the VBP bar
    vbn_bar: int
    vbp_bar: int
    bar_half: int
    band: tuple  # Metal2 band between the bars (edges of Metal2 allowed)
    stack_keepout: int  # Metal2 keeps this far from a rail centre
    bar_end: int  # the bias bars stop this far short of each side edge
    vbn_line: int  # x of the poly line that joins the VBN bars
    line_pad: int  # half size of a poly contact pad
    thin_left: int  # least x of thin-oxide NMOS Activ
    thick_left: int
    thin_right: int  # least distance of thin-oxide NMOS Activ from the right edge
    thick_right: int
    kit_thin: tuple  # (Activ top above which, margin from both edges) for the kit's NWell overhang
    kit_thick: tuple
    island_keepout: int
    thin_top_limit: int  # highest Activ top of a thin NMOS under an island
    thick_top_limit: int

    def upper(self, y: int) -> int:
        return self.height - y

    def row_y(self, row: int, y: int) -> int:
        return y if row == 0 else self.height - y


def build(rules: Rules, template: Template) -> Frame:
    r = rules.nm
    t = template.nm
    contact_half = r("Cnt.a") // 2
    tie_half = contact_half + r("Cnt.c")
    tie_psd = max(tie_half + r("pSD.c1"), -(-r("pSD.a") // 2))
    strip_bottom = max(
        tie_half + r("Act.b"),
        tie_psd + r("pSD.j"),
        tie_half + r("TGO.b") + r("TGO.c"),
        tie_psd + r("pSD.j1"),
        # ThickGateOx of cells stacked on a shared VSS rail must keep TGO.e between them
        -(-r("TGO.e") // 2) + r("TGO.c"),
    )
    row_height = t("cell.row_height")
    island_top = row_height - r("NW.b1") // 2
    pad_top = island_top - r("NW.c")
    pad = r("Cnt.a") + 2 * r("Cnt.c")
    pad_bottom = pad_top - pad
    bar_half = t("bars.width") // 2
    vbn_bar = t("bars.vbn_y")[0]
    vbp_bar = t("bars.vbp_y")[0]
    band = (vbn_bar + bar_half + r("M2.b"), vbp_bar - bar_half - r("M2.b"))
    line_pad = contact_half + r("Cnt.d")
    pitch = contact_half + r("Cnt.f") + r("Gat.a") // 2
    bar_end = t("bars.end_gap")
    # the join's Via1 needs M2.c1 from the end of the bar, which stops bar_end short of the edge
    vbn_line = max(r("Gat.b") // 2 + line_pad, bar_end + r("M2.c1") + r("V1.a") // 2)
    vbn_line = -(-vbn_line // pitch) * pitch
    thin_left = vbn_line + line_pad + r("Gat.d")
    thick_left = max(thin_left, r("TGO.e") // 2 + r("TGO.a"))
    thin_right = -(-r("Act.b") // 2)
    thin_right += (-thin_right) % r("grid")
    thick_right = r("TGO.e") // 2 + r("TGO.a")
    overhang = t("wells.kit_overhang")
    kit_low = t("wells.kit_row_pair_span")[0]
    island_bottom = pad_bottom - r("NW.c")
    return Frame(
        height=t("cell.height"),
        row_height=row_height,
        site=t("cell.site_width"),
        rail_half=t("rails.height") // 2,
        tie_half=tie_half,
        tie_psd=tie_psd,
        strip_bottom=strip_bottom,
        tail_contact=strip_bottom - r("Cnt.e") - contact_half,
        island_top=island_top,
        pad_top=pad_top,
        pad_bottom=pad_bottom,
        neck_centre=(pad_top + pad_bottom) // 2,
        load_contact=pad_top + r("Cnt.e") + contact_half,
        vbn_bar=vbn_bar,
        vbp_bar=vbp_bar,
        bar_half=bar_half,
        band=band,
        stack_keepout=t("grid_stack.metal2_half") + r("M2.b"),
        bar_end=bar_end,
        vbn_line=vbn_line,
        line_pad=line_pad,
        thin_left=thin_left,
        thick_left=thick_left,
        thin_right=thin_right,
        thick_right=thick_right,
        kit_thin=(kit_low - r("NW.d"), overhang + r("NW.d")),
        kit_thick=(kit_low - r("NW.d1"), overhang + r("NW.d1")),
        island_keepout=t("wells.edge_keepout"),
        thin_top_limit=island_bottom - r("NW.d"),
        thick_top_limit=island_bottom - r("NW.d1"),
    )
