"""The shapes every routing of a placement keeps: gate poly by column, diffusion contacts with their
li1, rail contacts; and the contacts the router joins (net, li1 strip, li1 track)."""

from collections import defaultdict
from dataclasses import dataclass

from .. import rules
from ..errors import RouteError
from ..geom import Rect
from ..rails import rail_contacts, rail_shapes
from ..rules import T
from .shapes import RAILS, half_li, half_poly

@dataclass
class Piece:
    """The poly of a gate column serving one net: both halves (aligned) or one (split, or alone)."""
    column: int
    half: str  # 'NP', 'N' or 'P'
    net: str
    x: float
    y0: float  # poly ends
    y1: float
    gap_lo: float  # where a pad may sit: between these heights
    gap_hi: float


def pieces(placement):
    by_col = defaultdict(dict)
    for g in placement.gates:
        by_col[g.column][g.kind] = g
    out = []
    for col in sorted(by_col):
        gs = by_col[col]
        n, p = gs.get("N"), gs.get("P")
        if n and p and n.net == p.net:
            out.append(Piece(col, "NP", n.net, n.x, n.y0 - rules.poly_endcap,
                             p.y1 + rules.poly_endcap, n.y1, p.y0))
            continue
        if n:
            out.append(Piece(col, "N", n.net, n.x, n.y0 - rules.poly_endcap,
                             n.y1 + rules.poly_endcap, n.y1, p.y0 if p else T.height))
        if p:
            out.append(Piece(col, "P", p.net, p.x, p.y0 - rules.poly_endcap,
                             p.y1 + rules.poly_endcap, n.y1 if n else rules.origin, p.y0))
    return out


def contact_li(node):
    y0 = min(c.y0 for c in node.licons) - rules.li_enclose_licon_one_dir
    y1 = max(c.y1 for c in node.licons) + rules.li_enclose_licon_one_dir
    return Rect("li1", node.x - half_li, y0, node.x + half_li, y1, node.net)


def fixed_shapes(placement, pieces, cell):
    """Shapes every routing keeps, and the contacts to route: (net, li1 strip, track x)."""
    shapes, contacts = [], []
    shapes += [r for rails in rail_shapes(placement.width).values() for r in rails]
    shapes += rail_contacts(placement.width)
    for pc in pieces:
        shapes.append(Rect("poly", pc.x - half_poly, pc.y0, pc.x + half_poly, pc.y1, pc.net))
    lanes = {(g.mid, g.joined) for g in placement.gaps if g.kinds["N"] == "lane"}
    lane_li = defaultdict(list)
    for node in placement.nodes:
        if not node.contacted:
            continue
        shapes += [c.on("licon", node.net) for c in node.licons]
        li = contact_li(node)
        if node.net in RAILS.values():
            rail = RAILS[node.kind]
            if node.net != rail:
                raise RouteError(cell, f"{node.net} on the {node.kind} diffusion: the template ties "
                                       f"{node.kind} sources to {rail} only", node.net, (node.x, node.y0))
            # the contact's li1 runs on into the li1 rail
            y_rail = rules.vgnd_rail_y if node.kind == "N" else T.height
            shapes.append(Rect("li1", li.x0, min(li.y0, y_rail), li.x1, max(li.y1, y_rail), rail))
            continue
        if (node.x, node.net) in lanes:  # the lane: one straight li1 wire from N contact to P contact
            lane_li[node.x, node.net].append(li)
            continue
        shapes.append(li)
        contacts.append((node.net, li, node.x))
    for (x, net), lis in sorted(lane_li.items()):
        li = Rect("li1", lis[0].x0, min(r.y0 for r in lis), lis[0].x1, max(r.y1 for r in lis), net)
        shapes.append(li)
        contacts.append((net, li, x))
    return shapes, contacts
