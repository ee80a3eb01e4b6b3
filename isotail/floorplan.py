"""Floorplans of the drawn cells: where each strip, island, jumper and wire of a cell goes.

The column order of every strip comes from the STICK table of the cell source. Positions in y follow from the
rule table and the template, so that each level sits exactly one rule away from the level it must clear.
"""

from __future__ import annotations

from .draw import CellDrawing, Column, DrawError, Strip


def parse_stick(stick: dict, devices: dict) -> dict:
    """Turn STICK entries such as "MA.0:DS" into columns; "|" breaks the diffusion."""
    strips = {}
    for strip, entries in stick.items():
        pieces, current = [], []
        for entry in entries:
            if entry == "|":
                if current:
                    pieces.append(current)
                current = []
                continue
            try:
                name_finger, sides = entry.split(":")
                name, finger = name_finger.split(".")
                finger = int(finger)
            except ValueError:
                raise DrawError(f"stick entry {entry!r} is not DEVICE.FINGER:LR") from None
            if name not in devices:
                raise DrawError(f"stick entry {entry!r} names no device of the netlist")
            device = devices[name]
            if sides not in ("SD", "DS") or not 0 <= finger < device.ng:
                raise DrawError(f"stick entry {entry!r} has a bad finger or side order")
            nets = device.nets
            left, right = (nets["S"], nets["D"]) if sides == "SD" else (nets["D"], nets["S"])
            current.append(Column(name, finger, left, right, nets["G"], round(device.l_um * 1000)))
        if current:
            pieces.append(current)
        strips[strip] = pieces
    placed = {(c.device, c.finger) for pieces in strips.values() for piece in pieces for c in piece}
    for name, device in devices.items():
        for finger in range(device.ng):
            if (name, finger) not in placed:
                raise DrawError(f"{name} finger {finger} is missing from the stick order")
    return strips


def min_length(d: CellDrawing, width: int) -> int:
    """The length that a Metal1 piece of this width needs for M1.d, on the grid."""
    length = -(-round(d.rules["M1.d"] * 1e6) // width)
    return length + (-length) % 10


def finger_width(device) -> int:
    return round(device.w_um * 1000 / device.ng)


def draw_stscl_buf(d: CellDrawing, devices: dict, stick: dict) -> None:
    r = d.r
    t = d.template
    strips = parse_stick(stick, devices)
    lower = strips["lower_nmos"]
    if len(lower) != 2 or strips.get("upper_nmos"):
        raise DrawError("the buffer floorplan takes the tail and the pair as two pieces of the lower strip")
    tail_piece, pair_piece = lower
    if [c.gate for c in pair_piece] != ["A", "A_N", "A_N", "A"]:
        raise DrawError("the pair must be in ABBA order with A outside")
    load_low = devices[strips["lower_load"][0][0].device]
    load_high = devices[strips["upper_load"][0][0].device]
    strip_width = {finger_width(devices[c.device]) for c in tail_piece + pair_piece}
    if len(strip_width) != 1:
        raise DrawError("tail and pair fingers must have one width to share the strip")
    strip_width = strip_width.pop()

    d.draw_template()
    contact_half = r("Cnt.a") // 2
    poly_pad_half = contact_half + r("Cnt.d")
    via_m1_end = r("V1.a") // 2 + r("V1.c1")
    via_m1_side = r("V1.a") // 2 + r("V1.c")
    via_m2_side = r("V1.a") // 2 + r("M2.c")
    rail_half = t.nm("rails.height") // 2
    bar_half = t.nm("bars.width") // 2
    vbn_low, vbn_high = t.nm("bars.vbn_y")
    vbp_low, vbp_high = t.nm("bars.vbp_y")
    vdd = t.nm("rails.vdd_y")[0]
    m1_end = r("M1.c1")

    # levels of the lower row
    t_track = vbn_low + bar_half + r("M2.b") + r("M2.a") // 2
    offset, span = d.contact_column(strip_width)
    # the A_N pad sits one Metal1 space above the rail and one below the diffusion stubs
    an_contact = rail_half + r("M1.b") + m1_end + contact_half
    strip_y0 = an_contact + contact_half + m1_end + r("M1.b") + m1_end - offset
    strip_y0 += (-strip_y0) % 10
    strip = Strip(strip_y0, strip_width)
    stub_bottom = strip_y0 + offset - m1_end
    an_contact = stub_bottom - r("M1.b") - m1_end - contact_half
    tail_gate_y = strip_y0 - r("Cnt.e") - contact_half
    yn_track = t_track + r("M2.a") // 2 + r("M2.b") + r("M2.a") // 2
    y_track = yn_track + r("M2.a") // 2 + r("M2.b") + r("M2.a") // 2

    # strip pieces in x
    edge_nmos = t.nm("wells.kit_overhang") + r("NW.d")
    end = r("Cnt.c") + r("Cnt.a") + r("Cnt.f")
    middle = 2 * r("Cnt.f") + r("Cnt.a")
    tail_x0 = edge_nmos
    tail_length = 2 * end + sum(c.length for c in tail_piece) + middle * (len(tail_piece) - 1)
    pair_x0 = tail_x0 + tail_length + r("Act.b")
    strip.pieces = [(tail_x0, tail_piece), (pair_x0, pair_piece)]
    d.draw_strip(strip)
    tail_contacts = [strip.contacts[(0, k)] for k in range(len(tail_piece) + 1)]
    pair_contacts = [strip.contacts[(1, k)] for k in range(len(pair_piece) + 1)]
    x0, x1, x2, x3, x4 = (x for x, _ in pair_contacts)
    g1, g2, g3, g4 = pair_piece
    nets = [net for _, net in pair_contacts]
    if nets[0] != nets[4] or nets[1] != nets[3] or nets[1] == nets[0]:
        raise DrawError("the pair must share its source in the middle of ABBA")
    yn_net, tail_net, y_net = nets[0], nets[1], nets[2]
    stub_top = strip_y0 + offset + span + m1_end

    # tail: source to VSS, drain to the tail track, gate to the VBN bar
    (source_x, source_net), (drain_x, drain_net) = tail_contacts[0], tail_contacts[-1]
    if source_net != "VSS" or drain_net != tail_net:
        raise DrawError("the tail must have VSS on the left and the pair source on the right")
    d.m1_wire(source_x, rail_half, source_x, stub_top - m1_end, "VSS")
    tail_gate = tail_piece[0]
    d.add("GatPoly", tail_gate.x0, tail_gate_y - poly_pad_half, tail_gate.x1, strip_y0)
    d.contact(tail_gate.centre, tail_gate_y, "VBN")
    d.via1(tail_gate.centre, vbn_low, "VBN", m2=False)
    pad_top = max(tail_gate_y + contact_half + m1_end,
                  vbn_low - via_m1_end + min_length(d, 2 * via_m1_side))
    d.add("Metal1", tail_gate.centre - via_m1_side, vbn_low - via_m1_end, tail_gate.centre + via_m1_side,
          pad_top, "VBN")

    # tail track under the pair
    for x in (drain_x, x1, x3):
        d.via1(x, t_track, tail_net)
        d.m1_wire(x, t_track, x, stub_bottom + m1_end, tail_net)
        d.add("Metal1", x - via_m1_side, stub_bottom + m1_end - min_length(d, 2 * via_m1_side),
              x + via_m1_side, t_track, tail_net)
    d.m2_wire(drain_x - r("M2.c1"), t_track, x3 + r("M2.c1"), t_track, tail_net)

    # A_N fingers join under the strip
    d.add("GatPoly", g2.x0, an_contact - poly_pad_half, g3.x1, an_contact + poly_pad_half)
    if strip_y0 - (an_contact + poly_pad_half) < r("Gat.d"):
        raise DrawError("the A_N poly bar comes too near the strip")
    d.contact(x2, an_contact, "A_N")
    an_pad = (x1 + via_m1_side + r("M1.b"), an_contact - contact_half - m1_end,
              x3 - via_m1_side - r("M1.b"), an_contact + contact_half + m1_end)
    d.add("Metal1", *an_pad, "A_N")

    # A fingers join over the strip, contact left of the pair
    inner_top = strip_y0 + strip_width + r("Gat.c")
    a_bar = inner_top + r("Gat.b")
    a_contact = a_bar + r("Gat.a") // 2
    a_x = max(tail_gate.x1 + r("Gat.b") + poly_pad_half, tail_contacts[-1][0] + contact_half)
    a_x += (-a_x) % 10
    for g in (g1, g4):
        d.add("GatPoly", g.x0, strip_y0 + strip_width, g.x1, a_bar + r("Gat.a"))
    d.add("GatPoly", a_x - poly_pad_half, a_bar, g4.x1, a_bar + r("Gat.a"))
    d.add("GatPoly", a_x - poly_pad_half, a_contact - poly_pad_half, a_x + poly_pad_half, a_contact + poly_pad_half)
    d.add("Cont", a_x - contact_half, a_contact - contact_half, a_x + contact_half, a_contact + contact_half)
    a_right = x0 - via_m1_side - r("M1.b")
    a_right = min(a_right, a_x + contact_half + m1_end)
    # endcaps above and below, so the right side may stop at the contact
    height = 2 * (contact_half + m1_end)
    length = min_length(d, height)
    a_pad = (a_x + contact_half - length, a_contact - contact_half - m1_end,
             a_x + contact_half, a_contact + contact_half + m1_end)
    if x0 - via_m1_side - a_pad[2] < r("M1.b"):
        raise DrawError("the A pad comes too near the Y_N riser")
    d.add("Metal1", *a_pad, "A")

    # output Y_N joins both ends of the pair
    for x in (x0, x4):
        d.via1(x, yn_track, yn_net)
        d.m1_wire(x, stub_top - m1_end, x, yn_track, yn_net)
    d.m2_wire(x0 - r("M2.c1"), yn_track, x4 + r("M2.c1"), yn_track, yn_net)

    # output Y leaves the pair on Metal2 to its jumper
    d.m1_wire(x2, stub_top - m1_end, x2, y_track, y_net)
    d.via1(x2, y_track, y_net)
    y_x = max(x4 + via_m1_side + r("M1.b") + via_m1_side,
              x4 + r("V1.a") // 2 + r("M2.c1") + r("M2.b") + via_m2_side)
    y_x += (-y_x) % 10
    y_down = vbp_low - bar_half - r("M2.b") - via_m1_end
    d.m2_wire(x2 - r("M2.c1"), y_track, y_x, y_track, y_net)
    d.m2_wire(y_x, y_track, y_x, y_down, y_net)
    d.via1(y_x, y_down, y_net, horizontal_m2=False)

    # jumpers under the VDD rail
    jumper_low = vdd - rail_half - r("M1.b") - m1_end - contact_half
    jumper_high = vdd + rail_half + r("M1.b") + m1_end + contact_half
    vbn_x = max(poly_pad_half + r("Gat.b") // 2, via_m1_side + r("M1.b") // 2)
    vbn_x += (-vbn_x) % 10
    vbp_x = vbn_x + 2 * poly_pad_half + r("Gat.b")
    d.jumper(vbn_x, jumper_low, jumper_high, "VBN")
    d.via1(vbn_x, vbn_low, "VBN", m2=False)
    d.via1(vbn_x, vbn_high, "VBN", m2=False)
    d.m1_wire(vbn_x, vbn_low, vbn_x, jumper_low, "VBN")
    d.m1_wire(vbn_x, jumper_high, vbn_x, vbn_high, "VBN")
    if source_x - r("Cnt.a") // 2 - (vbn_x + via_m1_side) < r("M1.b"):
        raise DrawError("the VBN riser is too near the tail source")
    d.jumper(vbp_x, jumper_low, jumper_high, "VBP")
    d.via1(vbp_x, vbp_low, "VBP", m2=False)
    d.via1(vbp_x, vbp_high, "VBP", m2=False)
    height = jumper_low + contact_half + m1_end - (vbp_low - via_m1_end)
    half = max(via_m1_side, (min_length(d, height) + 1) // 2)
    half += (-half) % 5
    d.add("Metal1", vbp_x - half, vbp_low - via_m1_end, vbp_x + half, jumper_low + contact_half + m1_end, "VBP")
    d.add("Metal1", vbp_x - half, jumper_high - contact_half - m1_end, vbp_x + half, vbp_high + via_m1_end, "VBP")
    d.jumper(y_x, jumper_low, jumper_high, y_net)
    d.m1_wire(y_x, y_down, y_x, jumper_low, y_net)

    # lower load island
    island_activ_low = max(
        strip_y0 + strip_width + r("NW.d") + r("NW.c"),
        y_track + via_m1_end + r("M1.b") + m1_end - d.contact_column(finger_width(load_low))[0],
    )
    island_activ_low += (-island_activ_low) % 10
    load_width = finger_width(load_low)
    load_length = round(load_low.l_um * 1000)
    island_span = (r("NW.c") + 2 * end + load_length
                   + max(r("Act.b"), r("pSD.c") + r("pSD.d1")) + max(r("Cnt.a") + 2 * r("Cnt.c"), 310) + r("NW.e"))
    island_x = (d.width - island_span) // 2 + r("NW.c")
    island_x -= island_x % 10
    gate_low = island_activ_low + load_width + r("Cnt.e") + contact_half
    source, gate, drain, tap, well_low = d.draw_island(
        island_x, island_activ_low, load_width, load_length,
        load_low.nets["S"], load_low.nets["D"], gate_low, load_low.nets["B"])
    if load_low.nets["D"] != yn_net or load_low.nets["G"] != "VBP" or load_low.nets["S"] != "VDD":
        raise DrawError("the lower load must drive the pair's Y_N side from VDD with its gate on VBP")
    load_y = island_activ_low + load_width // 2
    d.m1_wire(source, load_y, source, vdd, "VDD")
    d.contact(gate, gate_low, "VBP")
    d.via1(gate, vbp_low, "VBP", m2=False)
    d.add("Metal1", gate - via_m1_side, gate_low - contact_half - m1_end, gate + via_m1_side,
          vbp_low + via_m1_end, "VBP")
    d.m1_wire(drain, load_y, x4, load_y, yn_net)
    d.m1_wire(x4, yn_track, x4, load_y, yn_net)

    # upper load island, one NWell spacing above the lower one
    load_width = finger_width(load_high)
    load_length = round(load_high.l_um * 1000)
    island_activ_high = well_low[3] + r("NW.b1") + r("NW.c")
    gate_high = island_activ_high - r("Cnt.e") - contact_half
    if load_high.nets["D"] != y_net or load_high.nets["G"] != "VBP" or load_high.nets["S"] != "VDD":
        raise DrawError("the upper load must drive the pair's Y side from VDD with its gate on VBP")
    source, gate, drain, tap, well_high = d.draw_island(
        island_x, island_activ_high, load_width, load_length,
        load_high.nets["S"], load_high.nets["D"], gate_high, load_high.nets["B"])
    load_y = island_activ_high + load_width // 2
    d.m1_wire(source, vdd, source, load_y, "VDD")
    d.contact(gate, gate_high, "VBP")
    d.via1(gate, vbp_high, "VBP", m2=False)
    d.add("Metal1", gate - via_m1_side, vbp_high - via_m1_end, gate + via_m1_side,
          gate_high + contact_half + m1_end, "VBP")
    d.m1_wire(drain, load_y, y_x, load_y, y_net)
    d.m1_wire(y_x, jumper_high, y_x, load_y, y_net)

    # labels in the top cell
    d.label("Metal1", "A", (a_pad[0] + a_pad[2]) // 2, a_contact)
    d.label("Metal1", "A_N", x2, an_contact)
    d.label("Metal1", y_net, x2, (stub_top + y_track) // 2)
    d.label("Metal1", yn_net, x4, (yn_track + island_activ_low) // 2)
    d.label("Metal1", "VDD", d.width // 2, vdd)
    d.label("Metal1", "VSS", d.width // 2, t.nm("rails.vss_y")[0])
    d.label("Metal1", "VSS", d.width // 2, t.nm("rails.vss_y")[1])
    d.label("Metal2", "VBN", d.width // 2, vbn_low)
    d.label("Metal2", "VBP", d.width // 2, vbp_low)


FLOORPLANS = {"stscl_buf": draw_stscl_buf}
