"""In-cell routing: gates to their contacts, diffusion contacts to the rails, nets on li1.

li1 carries everything it can.  Gate contacts sit in one row at the template's gate-contact height,
inside the npc band; that row doubles as a horizontal li1 channel.  A net that cannot get a stretch of
the channel of its own goes up to met1 on a free met1 track (mcon on each of its li1 terminals).
"""

from dataclasses import dataclass, field
from itertools import product

from . import rules
from .errors import ObtraceError
from .geom import Rect, centred, merge, spacing, square
from .rules import T

RAILS = {"N": "VGND", "P": "VPWR"}


class RouteError(ObtraceError):
    def __init__(self, cell, message):
        super().__init__(f"{cell}: cannot route: {message}")


@dataclass
class Routing:
    shapes: list = field(default_factory=list)  # Rect with nets: poly, licon, li1, mcon, met1
    pad_x: dict = field(default_factory=dict)  # gate column -> x of its contact

    def on(self, layer, net=None):
        return [r for r in self.shapes if r.layer == layer and (net is None or r.net == net)]


half_li = rules.li_width / 2
pad_poly_half_w = rules.licon_size / 2 + rules.poly_enclose_licon  # licon.8 across the gate
pad_half_h = max(rules.licon_size / 2 + rules.li_enclose_licon_one_dir,
                 rules.li_area_min / rules.li_width / 2)


def _nearest_track(x):
    k = round((x - T.li_track_offset) / T.site_width)
    return rules.snap(T.li_track_offset + k * T.site_width)


def _li_over_licons(node):
    y0 = min(c.y0 for c in node.licons) - rules.li_enclose_licon_one_dir
    y1 = max(c.y1 for c in node.licons) + rules.li_enclose_licon_one_dir
    return Rect("li1", node.x - half_li, y0, node.x + half_li, y1, node.net)


def _poly(placement, cell):
    """One vertical poly strip per gate column; returns shapes and column -> (net, x)."""
    shapes, columns = [], {}
    by_col = {}
    for g in placement.gates:
        by_col.setdefault(g.column, []).append(g)
    for col, gs in sorted(by_col.items()):
        nets = {g.net for g in gs}
        if len(nets) > 1:
            raise RouteError(cell, f"gate column {col} carries {sorted(nets)}: split gates are "
                                   "not drawn by this template yet")
        x = gs[0].x
        y0 = min(g.y0 for g in gs) - rules.poly_endcap
        y1 = max(g.y1 for g in gs) + rules.poly_endcap
        # the strip reaches the contact row whichever half it serves
        y0 = min(y0, T.gate_contact_y - pad_half_h)
        y1 = max(y1, T.gate_contact_y + pad_half_h)
        shapes.append(Rect("poly", x - rules.poly_width / 2, y0, x + rules.poly_width / 2, y1,
                           gs[0].net))
        columns[col] = (gs[0].net, x)
    return shapes, columns


def _pad_shapes(net, x_gate, x_pad):
    y = T.gate_contact_y
    licon = square("licon", x_pad, y, rules.licon_size, net)
    poly_half_h = rules.licon_size / 2 + rules.poly_enclose_licon_one_dir
    x0 = min(x_gate - rules.poly_width / 2, x_pad - pad_poly_half_w)
    x1 = max(x_gate + rules.poly_width / 2, x_pad + pad_poly_half_w)
    poly = Rect("poly", x0, y - poly_half_h, x1, y + poly_half_h, net)
    li = centred("li1", x_pad, y, half_li, pad_half_h, net)
    return [poly, licon, li]


def _pad_candidates(col, x_gate, columns, width):
    """Contact on the gate, else on the track beside it where no other gate is in poly.2 reach."""
    out = [x_gate]
    for side in (-1, 1):
        x = rules.snap(x_gate + side * T.gate_pitch / 2)
        neighbour = columns.get(col + side)
        if neighbour is not None:
            gap = abs(neighbour[1] - x) - rules.poly_width / 2 - pad_poly_half_w
            if gap < rules.poly_space - 1e-9:
                continue
        if x - pad_poly_half_w < T.poly_edge_margin - 1e-9:
            continue
        if x + pad_poly_half_w > width - T.poly_edge_margin + 1e-9:
            continue
        out.append(x)
    return out


def _clear(shapes, others, space):
    return all(spacing(a, b) >= space - 1e-9 for a in shapes for b in others if a.net != b.net)


def route(placement, sub) -> Routing:
    cell = placement.name
    r = Routing()
    poly, columns = _poly(placement, cell)
    r.shapes += poly

    # diffusion contacts: licons, their li1, and the rails
    li_fixed = []
    for node in placement.nodes:
        if not node.contacted:
            continue
        for c in node.licons:
            r.shapes.append(c.on("licon", node.net))
        li = _li_over_licons(node)
        rail = RAILS[node.kind]
        if node.net in RAILS.values():
            if node.net != rail:
                raise RouteError(cell, f"{node.net} on the {node.kind} diffusion at x={node.x}: "
                                       f"the template ties {node.kind} sources to {rail} only")
            y_rail = rules.vgnd_rail_y if node.kind == "N" else T.height
            # every cell puts its rail contacts on the li1 track grid, so that contacts of the
            # rows above and below either coincide or keep ct.2 across the shared rail
            x_mcon = _nearest_track(node.x)
            h = rules.mcon_size / 2
            li = Rect("li1", li.x0, min(li.y0, y_rail - h), li.x1, max(li.y1, y_rail + h), rail)
            li_fixed.append(Rect("li1", min(li.x0, x_mcon - h), y_rail - h,
                                 max(li.x1, x_mcon + h), y_rail + h, rail))
            r.shapes.append(square("mcon", x_mcon, y_rail, rules.mcon_size, rail))
        li_fixed.append(li)

    # signal nets: terminals on the diffusion, and gate columns
    signal_nets = sorted({n.net for n in placement.nodes if n.contacted and n.net not in RAILS.values()}
                         | {net for net, _ in columns.values()})
    pads = {col: _pad_candidates(col, x, columns, placement.width)
            for col, (net, x) in columns.items()}
    cols = sorted(pads)
    best, last_error = None, None
    for choice in product(*(pads[c] for c in cols)):
        trial = list(li_fixed)
        pad_x = dict(zip(cols, choice))
        for c in cols:
            net, x = columns[c]
            trial += [s for s in _pad_shapes(net, x, pad_x[c]) if s.layer == "li1"]
        if not _clear(trial, trial, rules.li_space):
            continue
        li, met1_nets = _channel(placement, trial, signal_nets)
        li = merge(li)
        met1 = []
        try:
            for net in met1_nets:
                met1 += _met1(cell, net, li, met1)
        except RouteError as err:
            last_error = err
            continue
        cost = (len(met1_nets), sum(abs(pad_x[c] - columns[c][1]) for c in cols))
        if best is None or cost < best[0]:
            best = (cost, pad_x, li, met1)
    if best is None:
        raise last_error or RouteError(cell, "no placement of the gate contacts keeps li.3")
    _, pad_x, li, met1 = best
    r.pad_x = pad_x
    for c in cols:
        net, x = columns[c]
        r.shapes += [s for s in _pad_shapes(net, x, pad_x[c]) if s.layer != "li1"]
    r.shapes += li + met1
    return r


def _channel(placement, li, nets):
    """Join each net's li1 pieces through the contact row; return (li shapes, nets left for met1)."""
    y_lo = T.gate_contact_y - half_li
    y_hi = T.gate_contact_y + half_li
    shapes = list(li)
    met1 = []

    def span(net):  # short connections first: a straight drain strip before a long gate link
        xs = [v for s in shapes if s.net == net for v in (s.x0, s.x1)]
        return (max(xs) - min(xs), net)

    for net in sorted(nets, key=span):
        mine = [s for s in shapes if s.net == net]
        if len(_groups(mine)) <= 1:
            continue
        added = []
        for s in mine:
            if s.y1 < y_lo:  # N contact: up into the row
                added.append(Rect("li1", s.x0, s.y0, s.x1, y_hi, net))
            elif s.y0 > y_hi:  # P contact: down into the row
                added.append(Rect("li1", s.x0, y_lo, s.x1, s.y1, net))
        xs = [s.x0 for s in mine] + [s.x1 for s in mine]
        added.append(Rect("li1", min(xs), y_lo, max(xs), y_hi, net))
        others = [s for s in shapes if s.net != net]
        if _clear(added, others, rules.li_space):
            shapes += added
        else:
            met1.append(net)
    return shapes, met1


def _groups(shapes):
    """Connected groups of touching rectangles of one net."""
    groups = []
    for s in shapes:
        joined = [g for g in groups if any(spacing(s, t) == 0 for t in g)]
        merged = [s] + [t for g in joined for t in g]
        groups = [g for g in groups if g not in joined] + [merged]
    return groups


def _met1(cell, net, li, used):
    """Join the li1 groups of a net on the lowest free met1 track inside the rails."""
    groups = _groups([s for s in li if s.net == net])
    used = [s for s in used if s.layer == "met1"]
    half_m1 = rules.mcon_size / 2 + rules.met1_enclose_mcon
    end = rules.mcon_size / 2 + rules.met1_enclose_mcon_one_dir
    for k in range(1, T.met1_tracks - 1):
        y = rules.snap(T.met1_track_offset + k * T.met1_pitch)
        mcons = []
        for g in groups:
            hit = [s for s in g if s.y0 <= y - rules.mcon_size / 2 and s.y1 >= y + rules.mcon_size / 2
                   and s.width >= rules.mcon_size - 1e-9]
            if not hit:
                break
            s = hit[0]
            mcons.append(square("mcon", (s.x0 + s.x1) / 2, y, rules.mcon_size, net))
        else:
            xs = [m.x0 for m in mcons] + [m.x1 for m in mcons]
            wire = Rect("met1", min(xs) - (end - rules.mcon_size / 2), y - half_m1,
                        max(xs) + (end - rules.mcon_size / 2), y + half_m1, net)
            if _clear([wire], used, rules.met1_space):
                return mcons + [wire]
    raise RouteError(cell, f"net {net}: no li1 path and no free met1 track reaching all its pieces")
