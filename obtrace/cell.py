"""Assemble a cell: the template layers around the placed and routed devices, or a tap or fill cell.

cdl -> fold -> order -> place -> route (search.py: the narrowest that routes) -> pins -> (this)
-> gds / lef
"""

from dataclasses import dataclass, field

from . import cdl, fold, order, place, rules, search
from .geom import Rect
from .pins import Pin, make_pins
from .rails import rail_contacts, rail_shapes
from .rules import T


@dataclass
class Cell:
    name: str
    role: str
    width: float
    shapes: list  # Rect, drawing layers
    pins: list  # Pin
    labels: list = field(default_factory=list)  # (text, layer key, x, y)
    pin_shapes: list = field(default_factory=list)  # Rect on pin-purpose layers
    gate_area: dict = field(default_factory=dict)  # input pin -> um^2 of gate it drives
    diff_area: dict = field(default_factory=dict)  # output pin -> um^2 of diffusion on it


def _directions(sub):
    on_diff = {n for d in sub.devices for n in (d.drain, d.source)}
    return {p: ("OUTPUT" if p in on_diff else "INPUT") for p in sub.pins}


def _frame(width, has_devices, has_contacts, implant_bands=True):
    """Template layers every row cell shares: boundary, well, implant bands (a tap cell draws its own
    implants around its taps), met1 rails; hvtp and npc where there are devices and gate contacts."""
    h = T.height
    s = [
        Rect("stdc", rules.origin, rules.vgnd_rail_y, width, h),
        Rect("nwell", -T.nwell_overhang, T.well_edge, width + T.nwell_overhang, T.nwell_top),
    ]
    if implant_bands:
        s += [Rect("nsdm", rules.origin, T.nsdm_bottom, width, T.well_edge),
              Rect("psdm", rules.origin, T.well_edge, width, T.psdm_top)]
    if has_devices:
        s.append(Rect("hvtp", rules.origin + T.hvtp_inset, T.well_edge, width - T.hvtp_inset,
                      T.hvtp_top))
    if has_contacts:
        s.append(Rect("npc", rules.origin, T.npc_bottom, width, T.npc_top))
    for rails in rail_shapes(width).values():
        s += rails
    return s


def _body_labels(width):
    """VPB on the nwell, VNB on the p substrate (kit-notes A.3: labels that make body ports)."""
    pin_shapes = [
        Rect("nwell_pin", rules.origin, T.well_edge, width, T.height, "VPB"),
        Rect("pwell_pin", rules.origin, rules.origin, width, T.well_edge, "VNB"),
    ]
    labels = [("VPB", "nwell_label", width / 2, T.nwell_label_y),
              ("VNB", "pwell_label", width / 2, T.sub_label_y)]
    return pin_shapes, labels


def _pin_marks(pins):
    """Pin shapes on the /16 purpose, with the text on them (Magic makes ports from these)."""
    shapes, labels = [], []
    for p in pins:
        layer = {"li1": "li1_pin", "met1": "met1_pin"}
        for r in p.shapes:
            shapes.append(r.on(layer[r.layer], p.name))
        if p.shapes:
            x, y = p.access if p.access else ((p.shapes[0].x0 + p.shapes[0].x1) / 2,
                                              (p.shapes[0].y0 + p.shapes[0].y1) / 2)
            labels.append((p.name, layer[p.shapes[0].layer], x, y))
    return shapes, labels


def _tap(x, implant, net):
    """A tap inside the tap cell in its own implant box (p-tap on VGND, n-tap on VPWR), its licons
    (licon.7 above and below) and a li1 strip from them to the rail of its net."""
    y0, y1 = implant
    tap = Rect("tap", x - T.tap_half_x, y0 + rules.implant_enclose_diff, x + T.tap_half_x,
               y1 - rules.implant_enclose_diff, net)
    imp = Rect("psdm" if net == "VGND" else "nsdm", rules.origin, y0, 2 * x, y1)
    licons = [c.on("licon", net) for c in place.licon_column(x, tap.y0, tap.y1,
                                                              rules.tap_enclose_licon_one_dir)]
    rail_y = rules.vgnd_rail_y if net == "VGND" else T.height
    lo = min(rail_y, min(c.y0 for c in licons) - rules.li_enclose_licon_one_dir)
    hi = max(rail_y, max(c.y1 for c in licons) + rules.li_enclose_licon_one_dir)
    li = Rect("li1", x - rules.li_width / 2, lo, x + rules.li_width / 2, hi, net)
    return [tap, imp, li] + licons


def synthesise(sub):
    """The folded fingers, and the placement and routing a logic cell's build keeps."""
    fingers = fold.fold(sub)
    fold.check_drawable(sub, fingers)
    # ordered for lanes, then (made only where those do not route) for track density
    groups = (order.arrangements(fingers, sub.pins, rules.route_arrangements, judge=judge)
              for judge in (order.lanes_key, order.tracks_key))
    placement, routing = search.narrowest(sub, groups)
    return fingers, placement, routing


def build(path) -> Cell:
    sub = cdl.parse(path)
    if sub.role != "logic":
        return _physical(sub)
    fingers, placement, routing = synthesise(sub)
    pins = make_pins(sub, routing, placement.width, _directions(sub))
    shapes = _frame(placement.width, True, bool(routing.pads))
    shapes += placement.diff
    shapes += routing.shapes
    pin_shapes, labels = _pin_marks(pins)
    body_shapes, body_labels = _body_labels(placement.width)
    gate_area, diff_area = _antenna(sub, fingers, placement)
    return Cell(sub.name, "logic", placement.width, shapes, pins, labels + body_labels,
                pin_shapes + body_shapes, gate_area, diff_area)


def _antenna(sub, fingers, placement):
    """LEF antenna areas: gate area on each input, drain diffusion area on each output."""
    gate_area, diff_area = {}, {}
    for f in fingers:
        if f.gate in sub.pins:
            gate_area[f.gate] = round(gate_area.get(f.gate, 0) + f.w * rules.gate_length, 6)
    for node in placement.nodes:
        if node.net not in sub.pins or node.net in ("VPWR", "VGND"):
            continue
        row = [g for g in placement.gates if g.kind == node.kind]
        strip = [d for d in placement.diff if d.x0 <= node.x <= d.x1 and d.y0 <= node.y0 <= d.y1]
        left = max([g.x + rules.poly_width / 2 for g in row if g.x < node.x]
                   + [min(d.x0 for d in strip)])
        right = min([g.x - rules.poly_width / 2 for g in row if g.x > node.x]
                    + [max(d.x1 for d in strip)])
        area = (right - left) * (node.y1 - node.y0)
        diff_area[node.net] = round(diff_area.get(node.net, 0) + area, 6)
    return gate_area, diff_area


def _physical(sub) -> Cell:
    width = T.site_width
    if sub.role == "tap":
        shapes = _frame(width, False, False, implant_bands=False) + rail_contacts(width)
        x = width / 2
        shapes += _tap(x, T.ptap_implant, "VGND")
        shapes += _tap(x, T.ntap_implant, "VPWR")
        # the implant bands every row cell carries across its rails (nsdm below VGND, psdm above
        # VPWR, as hs cells do), so that a neighbour's bands are never left alone under n/psdm.10
        shapes += [Rect("nsdm", rules.origin, T.nsdm_bottom, width, T.ptap_implant[0]),
                   Rect("psdm", rules.origin, T.ntap_implant[1], width, T.psdm_top)]
    else:  # a fill: rails on met1 only (no li1 rail: a neighbour's li1 rail simply ends at our edge)
        shapes = _frame(width, False, False)
    pins = [Pin(n, "INOUT", "POWER" if n in ("VPWR", "VPB") else "GROUND",
                rail_shapes(width)[n] if n in ("VPWR", "VGND") else []) for n in sub.pins]
    pin_shapes, labels = _pin_marks(pins)
    if "VPB" in sub.pins:
        body_shapes, body_labels = _body_labels(width)
        pin_shapes += body_shapes
        labels += body_labels
    return Cell(sub.name, sub.role, width, shapes, pins, labels, pin_shapes)
