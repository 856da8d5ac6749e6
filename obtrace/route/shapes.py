"""What the router's shapes are made of: the wire kinds, each layer's spacing and width rules, and the
distances and neighbour queries the grid, the pads and the drawing share."""

from collections import defaultdict

from .. import rules
from ..geom import Rect, x_gap, y_gap
from ..rules import T

RAILS = {"N": "VGND", "P": "VPWR"}
TOL = 1e-9
INF = float("inf")
SPACE = {"li1": rules.li_space, "met1": rules.met1_space, "poly": rules.poly_space,
         "licon": rules.licon_space, "mcon": rules.mcon_space, "npc": rules.npc_space}
INSULATOR = {"npc"}  # marker layers: overlap is no short
CUTS = {"licon", "mcon"}  # two cuts closer than their spacing conflict whatever their nets

half_li = rules.li_width / 2
half_m1 = rules.mcon_size / 2 + rules.met1_enclose_mcon  # m1.4 across a met1 track
end_m1 = rules.mcon_size / 2 + rules.met1_enclose_mcon_one_dir  # m1.5 at the ends
half_landing = rules.mcon_size / 2 + rules.met1_enclose_mcon_one_dir  # m1.5 all round: m1.6 too
half_w1 = rules.met1_width / 2  # a met1 wire, m1.1 wide
half_poly = rules.poly_width / 2
WIDTH = {"li1": rules.li_width, "met1": rules.met1_width, "poly": rules.poly_width}
WIDTH_RULE = {"li1": "li.1", "met1": "m1.1", "poly": "poly.1a"}


def sq_gap(a, b):
    """Distance between two rectangles in the square metric (<= 0 when they touch or overlap)."""
    return max(x_gap(a, b), y_gap(a, b))


def slot(a, b):
    """The rectangle between two facing rectangles, across their common projection."""
    if x_gap(a, b) < -TOL:
        return Rect(a.layer, max(a.x0, b.x0), min(a.y1, b.y1), min(a.x1, b.x1), max(a.y0, b.y0), a.net)
    return Rect(a.layer, min(a.x1, b.x1), max(a.y0, b.y0), max(a.x0, b.x0), min(a.y1, b.y1), a.net)


def npc_neck(a, b):
    """Two npc boxes that touch or overlap sharing less than npc.1 across both ways: the one shape
    they draw has a neck narrower than npc.1 where they meet."""
    return sq_gap(a, b) <= TOL and max(-x_gap(a, b), -y_gap(a, b)) < rules.npc_width - TOL


def bounding(a, b):
    """The smallest rectangle holding both: the filler of an npc neck."""
    return Rect(a.layer, min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1), a.net)


def facing(a, b):
    """Two rectangles whose projections overlap on one axis: a gap between them is a straight
    slot that a filler closes."""
    return x_gap(a, b) < -TOL or y_gap(a, b) < -TOL


class Index:
    """Rectangles bucketed on a coarse grid, for neighbour queries within the widest spacing rule."""

    def __init__(self, rects, keys=None, reach=None):
        self.cell = T.site_width / 2
        self.reach = max(SPACE.values()) if reach is None else reach
        self.rects = list(rects)
        self.keys = list(keys) if keys is not None else [None] * len(self.rects)
        self.buckets = defaultdict(list)
        for i, r in enumerate(self.rects):
            for b in self._cells(r, self.reach):
                self.buckets[b].append(i)

    def _cells(self, r, grow):
        i0, i1 = int((r.x0 - grow) // self.cell), int((r.x1 + grow) // self.cell)
        j0, j1 = int((r.y0 - grow) // self.cell), int((r.y1 + grow) // self.cell)
        return [(i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)]

    def near(self, r):
        return [t for _, t in self.near_keyed(r)]

    def near_keyed(self, r):
        found = set()
        for b in self._cells(r, rules.origin):
            found.update(self.buckets.get(b, ()))
        return [(self.keys[i], self.rects[i]) for i in sorted(found)]
