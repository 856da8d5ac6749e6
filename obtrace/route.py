"""In-cell routing: a grid router on li1 and met1 with negotiated congestion (PathFinder).

The grid (networkx) is built from rules.py alone.  Its columns are the li1 tracks (site centres) and
the gate columns between them, half a site apart; its rows are the routing levels (the met1 tracks
inside the rails):
  li1 and met1 nodes  at every crossing, joined along columns and rows; an mcon joins the two;
  contacts            the li1 over each contacted diffusion node, fixed, joined to the levels of
                      its track;
  gate pads           for every gate piece, every licon-on-poly pad on a routing level that keeps
                      its rules to the diffusion and the cell edge: on the gate (li1 tall or wide)
                      or jogged onto the track beside it;
  access spots        for pins, on the tracks: where an mcon and a minimal met1 landing go.
Every node and edge is a resource with its shapes.  Two resources whose shapes on one layer are
closer than the layer's spacing rule may not carry two nets; two cuts (licon, mcon) that close, or a
landing spot and any met1, may not be used together at all; two shapes of one net that close are
joined by a filler when the cell is drawn (_fill).  A net pays for a resource its length or via cost
plus its history, times one plus the present sharing (weighted more every round); every net is
ripped up and rerouted for a fixed number of rounds, in a fixed order (Router._order_key).  li1
costs less than met1, so met1 appears only where li1 is blocked.  The rules the shapes obey are the
router's own bookkeeping; once drawn, each net's joined pieces are held to the width rule of their
layer, corner to corner too (_check_widths), and a routing that fails it is not kept.  Magic and the
KLayout decks check the result.
"""

import heapq
from collections import defaultdict
from dataclasses import dataclass, field

import networkx as nx

from . import rules
from .errors import ObtraceError
from .geom import Rect, centred, merge, narrow_spots, square, x_gap, y_gap
from .rails import rail_contacts, rail_shapes
from .rules import T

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
half_poly = rules.poly_width / 2


class RouteError(ObtraceError):
    def __init__(self, cell, message, net=None, spot=None):
        self.net, self.spot = net, spot
        self.hot = [spot[0]] if spot else []  # x of every spot still shared
        self.heat = {spot[0]: 1} if spot else {}  # x -> history the rounds left there
        where = f" at x={spot[0]:.3f} y={spot[1]:.3f}" if spot else ""
        super().__init__(f"{cell}: cannot route: {message}{where}")


@dataclass
class Res:
    shapes: tuple  # Rect
    cost: float
    where: tuple  # (x, y), for messages
    kind: str
    leaf: bool = False  # pads and access spots end a path
    allowed: object = None  # None: any net; a net name: that net only; False: no net


@dataclass
class Routing:
    shapes: list = field(default_factory=list)  # Rect with nets: poly, licon, li1, mcon, met1, npc
    access: dict = field(default_factory=dict)  # pin net -> (x, y) of its via spot
    pads: dict = field(default_factory=dict)  # (column, half) -> (x, y) of the chosen gate pad

    def on(self, layer, net=None):
        return [r for r in self.shapes if r.layer == layer and (net is None or r.net == net)]


def _gap(a, b):
    """Distance between two rectangles in the square metric (<= 0 when they touch or overlap)."""
    return max(x_gap(a, b), y_gap(a, b))


def li_tracks(width):
    n = int(round(width / T.site_width))
    return [rules.snap(T.li_track_offset + k * T.site_width) for k in range(n)]


# ---------------------------------------------------------------------------------------------
# Fixed shapes: gate poly, diffusion contacts and their li1, rail contacts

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


def _pieces(placement):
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


def _contact_li(node):
    y0 = min(c.y0 for c in node.licons) - rules.li_enclose_licon_one_dir
    y1 = max(c.y1 for c in node.licons) + rules.li_enclose_licon_one_dir
    return Rect("li1", node.x - half_li, y0, node.x + half_li, y1, node.net)


def _pad_npc(x, y, net):
    """npc around a pad off the common row (licon.15); a box closer to the band than npc.2 is drawn
    on to it, so that the two are one shape."""
    half = rules.licon_size / 2 + rules.npc_enclose_poly_licon
    box = centred("npc", x, y, half, half, net)
    if T.npc_top <= box.y0 < T.npc_top + rules.npc_space - TOL:
        box = Rect("npc", box.x0, T.npc_top, box.x1, box.y1, net)
    elif T.npc_bottom - rules.npc_space + TOL < box.y1 <= T.npc_bottom:
        box = Rect("npc", box.x0, box.y0, box.x1, T.npc_bottom, net)
    return box


def _nearest_track(x):
    k = round((x - T.li_track_offset) / T.site_width)
    return rules.snap(T.li_track_offset + k * T.site_width)


def _fixed(placement, pieces, cell):
    """Shapes every routing keeps, and the contacts to route: (net, li1 strip, track x)."""
    shapes, contacts = [], []
    shapes += [r for rails in rail_shapes(placement.width).values() for r in rails]
    shapes += rail_contacts(placement.width)
    for pc in pieces:
        shapes.append(Rect("poly", pc.x - half_poly, pc.y0, pc.x + half_poly, pc.y1, pc.net))
    for node in placement.nodes:
        if not node.contacted:
            continue
        shapes += [c.on("licon", node.net) for c in node.licons]
        li = _contact_li(node)
        if node.net in RAILS.values():
            rail = RAILS[node.kind]
            if node.net != rail:
                raise RouteError(cell, f"{node.net} on the {node.kind} diffusion: the template ties "
                                       f"{node.kind} sources to {rail} only", node.net, (node.x, node.y0))
            # the contact's li1 runs on into the li1 rail
            y_rail = rules.vgnd_rail_y if node.kind == "N" else T.height
            shapes.append(Rect("li1", li.x0, min(li.y0, y_rail), li.x1, max(li.y1, y_rail), rail))
            continue
        shapes.append(li)
        contacts.append((node.net, li, _nearest_track(node.x)))
    return shapes, contacts


# ---------------------------------------------------------------------------------------------
# The grid

class Grid:
    def __init__(self, placement, pieces, fixed, contacts):
        self.placement = placement
        self.width = placement.width
        self.res = []
        self.graph = nx.Graph()
        self.fixed = fixed
        self.tracks = li_tracks(self.width)
        self.levels = rules.routing_levels
        self.li, self.m1, self.access = {}, {}, {}
        self.contact_v, self.pad_v = [], defaultdict(list)
        # each diffusion rectangle and its row, for the pads' rules to diffusion
        self.diffs = [(d, "N" if d.y1 <= T.well_edge else "P") for d in placement.diff]
        self._build_grid()
        for net, strip, track in contacts:
            self._contact(net, strip, track)
        for pc in pieces:
            self._pads(pc)
        self._constrain()
        self._relate()

    # -- resources ------------------------------------------------------------------------------
    def _new(self, shapes, cost, where, kind, leaf=False):
        self.res.append(Res(tuple(shapes), cost, where, kind, leaf))
        return len(self.res) - 1

    def _vertex(self, shapes, cost, where, kind, leaf=False):
        v = self._new(shapes, cost, where, kind, leaf)
        self.graph.add_node(v)
        return v

    def _link(self, u, v, shapes=(), cost=0.0, kind="link"):
        e = self._new(shapes, cost, self.res[v].where, kind) if shapes else None
        self.graph.add_edge(u, v, res=e)

    def _build_grid(self):
        # li1 and met1 run on the tracks and over the gate columns (half a site apart: a wire on one
        # blocks its neighbours, which the conflicts say); the access spots are on the tracks only
        cols = [rules.snap(T.gate_pitch * (c + 1)) for c in range(self.placement.columns)]
        self.li_x = sorted(set(self.tracks) | set(cols))
        for x in self.li_x:
            for y in self.levels:
                self.li[x, y] = self._vertex([centred("li1", x, y, half_li, half_li)], 0.0, (x, y), "li1")
                # a via site carries m1.5 across and m1.4 along: no wire end needs more
                self.m1[x, y] = self._vertex([centred("met1", x, y, end_m1, half_m1)], 0.0, (x, y), "met1")
                self._link(self.li[x, y], self.m1[x, y], [square("mcon", x, y, rules.mcon_size)],
                           rules.route_mcon_cost, "mcon")
        # wires between neighbouring nodes: (nodes, layer, half width, half width again at the ends
        # of a row wire (m1.5 on met1), cost per um)
        for nodes, layer, across, end, cost in ((self.li, "li1", half_li, half_li, rules.route_li_cost),
                                                (self.m1, "met1", half_m1, end_m1, rules.route_met1_cost)):
            for i, x in enumerate(self.li_x):
                for j, y in enumerate(self.levels):
                    if i + 1 < len(self.li_x):
                        x2 = self.li_x[i + 1]
                        self._link(nodes[x, y], nodes[x2, y],
                                   [Rect(layer, x - end, y - across, x2 + end, y + across)],
                                   cost * (x2 - x), layer)
                    if j + 1 < len(self.levels):
                        y2 = self.levels[j + 1]
                        self._link(nodes[x, y], nodes[x, y2],
                                   [Rect(layer, x - across, y - across, x + across, y2 + across)],
                                   cost * (y2 - y), layer)
        for x in self.tracks:
            for y in self.levels:
                a = self._vertex([centred("met1", x, y, half_landing, half_landing)], 0.0, (x, y),
                                 "access", leaf=True)
                self.access[x, y] = a
                self._link(self.li[x, y], a)

    def _contact(self, net, strip, track):
        v = self._vertex([strip], 0.0, (strip.x0 + half_li, strip.y0), "contact")
        self.res[v].allowed = net
        self.contact_v.append((net, v))
        for y in self.levels:
            if y < strip.y0 - T.met1_pitch or y > strip.y1 + T.met1_pitch:
                continue
            link = Rect("li1", min(strip.x0, track - half_li), min(strip.y0, y - half_li),
                        max(strip.x1, track + half_li), max(strip.y1, y + half_li), net)
            extra = max(strip.y0 - (y - half_li), (y + half_li) - strip.y1, 0)
            self._link(v, self.li[track, y], [link], rules.route_li_cost * extra, "li1")

    def _pads(self, pc):
        """Every pad of a gate piece that keeps the rules to its own diffusion, the diffusion around
        it and the cell edge.  Conflicts with other shapes are found later like any other."""
        pitch = T.site_width
        for y in self.levels:
            if not pc.gap_lo < y < pc.gap_hi:
                continue
            # li1 over the pad licon: tall (li.5 above and below) or wide (li.5 left and right;
            # it reaches the tracks beside a gate, but leaves the levels above and below free)
            for x_pad, wide in ((pc.x, False), (pc.x, True), (rules.snap(pc.x - pitch / 2), False),
                                (rules.snap(pc.x + pitch / 2), False)):
                shapes = self._pad_shapes(pc, x_pad, y, wide)
                if shapes is None:
                    continue
                cost = rules.route_pad_level_cost * abs(y - T.gate_contact_y)
                if x_pad != pc.x:
                    cost += rules.route_pad_jog_cost
                v = self._vertex(shapes, cost, (x_pad, y), "pad", leaf=True)
                self.res[v].allowed = pc.net
                self.pad_v[pc.column, pc.half].append(v)
                self._link(v, self.li[x_pad, y])

    def _pad_shapes(self, pc, x_pad, y, wide):
        net = pc.net
        licon = square("licon", x_pad, y, rules.licon_size, net)
        # a jogged pad reaches back over its gate in one piece, as tall as the pad: no notch
        pad = Rect("poly", min(x_pad - rules.pad_poly_half_w, pc.x - half_poly), y - rules.pad_poly_half_h,
                   max(x_pad + rules.pad_poly_half_w, pc.x + half_poly), y + rules.pad_poly_half_h, net)
        poly = [pad]
        reach_lo = y - rules.pad_poly_half_h
        reach_hi = y + rules.pad_poly_half_h
        if reach_lo > pc.y1:  # the strip climbs to the pad
            poly.append(Rect("poly", pc.x - half_poly, pc.y1 - half_poly, pc.x + half_poly, reach_hi, net))
        if reach_hi < pc.y0:
            poly.append(Rect("poly", pc.x - half_poly, reach_lo, pc.x + half_poly, pc.y0 + half_poly, net))
        if wide:
            li = centred("li1", x_pad, y, rules.pad_li_half_h, half_li, net)
        else:
            li = centred("li1", x_pad, y, half_li, rules.pad_li_half_h, net)
        shapes = poly + [licon, li]
        if abs(y - T.gate_contact_y) > TOL:  # the npc band covers the common row only
            shapes.append(_pad_npc(x_pad, y, net))
        # the cell edge: half the spacing rules
        for s in shapes:
            margin = {"poly": T.poly_edge_margin, "li1": T.li_edge_margin,
                      "npc": T.npc_edge_margin}.get(s.layer, rules.origin)
            if s.x0 < margin - TOL or s.x1 > self.width - margin + TOL:
                return None
        # the diffusion: licon.14 / licon.9+psdm.5a to the licon, poly.4 to the pad poly; a strip
        # extension continues its own gate, so its own diffusion is not field poly's business
        own = (pc.y0 + rules.poly_endcap, pc.y1 - rules.poly_endcap)
        for d, kind in self.diffs:
            space = rules.poly_licon_diff_space if kind == "N" else rules.poly_licon_pdiff_space
            if _gap(licon, d) < space - TOL:
                return None
            for s in poly:
                is_strip = abs(s.x0 - (pc.x - half_poly)) < TOL and abs(s.x1 - (pc.x + half_poly)) < TOL
                if is_strip and x_gap(s, d) < -TOL and d.y0 < own[1] + TOL and d.y1 > own[0] - TOL:
                    continue
                if _gap(s, d) < rules.poly_diff_space - TOL:
                    return None
        if not all(npc_clear(s, self.placement) for s in shapes if s.layer == "npc"):
            return None
        return shapes


    # -- relations ------------------------------------------------------------------------------
    def _constrain(self):
        """Resources that touch a fixed shape, or face it closer than its spacing rule, belong to
        its net (a facing gap of one net is filled when drawn, see _fill); a corner closer than the
        rule is no one's."""
        index = _Index(self.fixed)
        for rid, r in enumerate(self.res):
            if r.kind == "contact":
                continue
            for s in r.shapes:
                for f in index.near(s):
                    if f.layer != s.layer or f.layer in INSULATOR:
                        continue
                    g = _gap(s, f)
                    if g >= SPACE[f.layer] - TOL:
                        continue
                    if (s.layer in CUTS and g > TOL) or r.kind == "access":
                        r.allowed = False
                    elif r.allowed is None:
                        r.allowed = f.net
                    elif r.allowed != f.net:
                        r.allowed = False

    def _relate(self):
        """short[r]: resources that may not carry another net than r's; notch[r]: resources that
        may not be used at all together with r (corners closer than the spacing rule)."""
        self.short = defaultdict(set)
        self.notch = defaultdict(set)
        kind = [r.kind for r in self.res]
        by_layer = defaultdict(list)
        for rid, r in enumerate(self.res):
            if r.allowed is not False:
                for s in r.shapes:
                    by_layer[s.layer].append((rid, s))
        for layer in sorted(by_layer):
            items, space = by_layer[layer], SPACE[layer]
            index = _Index([s for _, s in items], keys=range(len(items)), reach=space)
            for rid, s in items:
                for j, t in index.near_keyed(s):
                    other = items[j][0]
                    if other <= rid:
                        continue
                    if kind[rid] == "access" and kind[other] == "access":
                        continue  # the block router lands on one pin at a time
                    xg = max(s.x0, t.x0) - min(s.x1, t.x1)
                    yg = max(s.y0, t.y0) - min(s.y1, t.y1)
                    if max(xg, yg) >= space + TOL:
                        continue  # clearly apart: rounding below cannot bring it within
                    xg, yg = round(xg, 4), round(yg, 4)
                    g = max(xg, yg)
                    if g >= space - TOL:
                        continue
                    landing = kind[rid] == "access" or kind[other] == "access"
                    corner = g > TOL and not (xg < -TOL or yg < -TOL)
                    # a straight npc slot is filled when drawn (_tidy) where the filler keeps its
                    # rules; else, like a corner, it is no one's
                    slot = (g > TOL and layer in INSULATOR and not corner
                            and not npc_clear(_slot(s, t), self.placement))
                    if layer in CUTS or landing or corner and layer in INSULATOR or slot:
                        # cuts, a pin's landing spot (no met1 of the cell, any net), npc corners
                        self.notch[rid].add(other)
                        self.notch[other].add(rid)
                    elif layer not in INSULATOR:
                        # touching, facing or at a corner: not two nets (one net is filled)
                        self.short[rid].add(other)
                        self.short[other].add(rid)
        # a resource is no conflict with the edges and vertices it is joined to
        for u, v, d in self.graph.edges(data=True):
            group = [u, v] + ([d["res"]] if d["res"] is not None else [])
            for a in group:
                for b in group:
                    if a != b:
                        self.notch[a].discard(b)


def _slot(a, b):
    """The rectangle between two facing rectangles, across their common projection."""
    if x_gap(a, b) < -TOL:
        return Rect(a.layer, max(a.x0, b.x0), min(a.y1, b.y1), min(a.x1, b.x1), max(a.y0, b.y0), a.net)
    return Rect(a.layer, min(a.x1, b.x1), max(a.y0, b.y0), max(a.x0, b.x0), min(a.y1, b.y1), a.net)


def npc_clear(f, placement):
    """npc (a pad's box or a filler) keeps npc.4 from every gate and licon.13 from every diffusion
    contact."""
    for g in placement.gates:
        if _gap(f, Rect("poly", g.x - half_poly, g.y0, g.x + half_poly, g.y1)) < rules.npc_gate_space - TOL:
            return False
    return all(_gap(f, c) >= rules.diff_licon_npc_space - TOL
               for node in placement.nodes for c in node.licons)


def _facing(a, b):
    """Two rectangles whose projections overlap on one axis: a gap between them is a straight
    slot that a filler closes."""
    return x_gap(a, b) < -TOL or y_gap(a, b) < -TOL


class _Index:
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


# ---------------------------------------------------------------------------------------------
# Negotiated congestion

class Router:
    def __init__(self, grid, nets, cell):
        self.g, self.nets, self.cell = grid, nets, cell
        n = len(grid.res)
        self.users = defaultdict(set)
        self.hist = [0.0] * n
        self.trees = {}
        self.present = rules.route_present_first
        # sharing seen from each resource, kept up to date as nets come and go:
        # near[net][r]   uses of r and of the resources that short with it by that net (a list per
        #                net: the search reads it for every step);
        # near_n[r] total of those; notch_n[r] uses of the resources that notch with it
        self.near = {net: [0] * n for net in nets}
        self.near_n = [0] * n
        self.notch_n = [0] * n
        self.base = [r.cost + rules.route_step_cost for r in grid.res]
        self.adj = {v: sorted((u, d["res"]) for u, d in grid.graph.adj[v].items())
                    for v in grid.graph.nodes}
        self.leaf = [r.leaf for r in grid.res]
        # what a use of each resource touches: itself and its shorts, its notches (sorted: the
        # sums are made in one order)
        self.shorts = [(r, *sorted(grid.short[r])) if r in grid.short else (r,) for r in range(n)]
        self.notches = [tuple(sorted(grid.notch[r])) if r in grid.notch else () for r in range(n)]
        # which resources each net may use at all (fixed shapes of other nets rule the rest out)
        self.usable = {net: [r.allowed is None or r.allowed == net for r in grid.res] for net in nets}

    def _use(self, rid, net, step):
        users = self.users[rid]
        if step > 0:
            if net in users:
                return
            users.add(net)
        else:
            if net not in users:
                return
            users.discard(net)
        near, near_n, notch_n = self.near[net], self.near_n, self.notch_n
        for s in self.shorts[rid]:
            near[s] += step
            near_n[s] += step
        for s in self.notches[rid]:
            notch_n[s] += step

    def cost(self, rid, net):
        if rid is None:
            return 0.0
        if not self.usable[net][rid]:
            return INF
        share = self.near_n[rid] - self.near[net][rid] + self.notch_n[rid]
        return (self.base[rid] + self.hist[rid]) * (1 + self.present * share)

    def _search(self, sources, targets, net):
        """Cheapest path from any source (vertex -> start cost) to any target vertex."""
        adj, leaf, ok = self.adj, self.leaf, self.usable[net]
        base, hist, near, near_n, notch_n = self.base, self.hist, self.near[net], self.near_n, self.notch_n
        present = self.present
        best = dict(sources)
        prev = {}
        heap = [(c, v) for v, c in sorted(sources.items())]
        heapq.heapify(heap)
        done = set()
        while heap:
            c, v = heapq.heappop(heap)
            if v in done:
                continue
            done.add(v)
            if v in targets:
                path, edges = [v], []
                while v in prev:
                    v, e = prev[v]
                    path.append(v)
                    edges.append(e)
                return c, path, edges
            if leaf[v] and v not in sources:
                continue
            for u, e in adj[v]:
                if u in done or not ok[u]:
                    continue
                # self.cost, written out: this loop is where the router spends its time
                nc = c + (base[u] + hist[u]) * (1 + present * (near_n[u] - near[u] + notch_n[u]))
                if e is not None:
                    if not ok[e]:
                        continue
                    nc += (base[e] + hist[e]) * (1 + present * (near_n[e] - near[e] + notch_n[e]))
                if nc < best.get(u, INF) - TOL:
                    best[u] = nc
                    prev[u] = (v, e)
                    heapq.heappush(heap, (nc, u))
        return None

    def _route_net(self, net):
        terminals = [list(t) for t in self.nets[net]]
        used = set()
        first = terminals.pop(0)
        tree = set()
        if len(first) == 1:
            tree.add(first[0])
            used.add(first[0])
        else:
            terminals.insert(0, first)
        while terminals:
            # the pin's landing spot comes last, when all of the net's met1 is known
            pending = [t for t in terminals if self.g.res[t[0]].kind != "access"] or terminals
            if tree:
                sources = {v: 0.0 for v in sorted(tree)}
                targets = {v for t in pending for v in t}
            else:  # no fixed start: any alternative of the first terminal, at its own cost
                sources = {v: self.cost(v, net) for v in terminals[0]}
                sources = {v: c for v, c in sources.items() if c < INF}
                terminals.pop(0)
                pending = [t for t in terminals if self.g.res[t[0]].kind != "access"] or terminals
                targets = {v for t in pending for v in t}
                if not terminals:  # a lone terminal with alternatives: take the cheapest
                    v = min(sources, key=lambda k: (sources[k], k))
                    tree.add(v)
                    used.add(v)
                    break
            found = self._search(sources, targets, net)
            if found is None:
                return None, terminals
            _, path, edges = found
            for v in path:
                tree.add(v)
                used.add(v)
            used.update(e for e in edges if e is not None)
            for r in list(path) + [e for e in edges if e is not None]:
                self._use(r, net, 1)
            terminals = [t for t in terminals if not (set(t) & set(path))]
        for r in tree:
            self._use(r, net, 1)  # a start that no path has passed through yet
        return used, []

    def _rip(self, net):
        # _use(r, net, -1) for every resource of the net's tree, written out (called once a net a round)
        near, near_n, notch_n, users = self.near[net], self.near_n, self.notch_n, self.users
        for r in self.trees.pop(net, ()):
            if net not in users[r]:
                continue
            users[r].discard(net)
            for s in self.shorts[r]:
                near[s] -= 1
                near_n[s] -= 1
            for s in self.notches[r]:
                notch_n[s] -= 1

    def _congested(self, net):
        return sorted(r for r in self.trees.get(net, ())
                      if self.near_n[r] - self.near[net][r] + self.notch_n[r] > 0)

    def _order_key(self, net):
        """Nets with more pieces first; among equals, the one whose fixed pieces (contacts and gates)
        span the shortest distance, then the leftmost.  A short net has few ways round its
        neighbours and takes its own track before a long one, which can detour, claims it; and
        the order follows the placement, never the nets' names (a renamed node once drew
        ob_dlclkp_1 one site wider; this order drew it in 12 sites, ob_dlxtn_1 in 12 and
        ob_dff_case in 19, where name order drew 13, 13 and 21, and ob_break_case in 6 for 5)."""
        xs = [self.g.res[t[0]].where[0] for t in self.nets[net] if self.g.res[t[0]].kind != "access"]
        lo, hi = (min(xs), max(xs)) if xs else (0.0, 0.0)
        return (-len(self.nets[net]), round(hi - lo, 6), lo, net)

    def run(self):
        order = sorted(self.nets, key=self._order_key)
        todo = order
        rounds = 0
        for rounds in range(1, rules.route_iterations + 1):
            for net in todo:
                self._rip(net)
                used, left = self._route_net(net)
                if used is None:
                    self._rip(net)
                    spot = self.g.res[next(iter(left[0]))].where if left and left[0] else None
                    raise RouteError(self.cell, f"net {net} has no path left to one of its pieces",
                                     net, spot)
                self.trees[net] = used
            bad = {net: self._congested(net) for net in order}
            if not any(bad.values()):
                return self.trees
            todo = order  # every net again: a net in the way moves once its resources cost more
            for net in order:
                for r in bad[net]:
                    self.hist[r] += rules.route_history_step
            self.present *= rules.route_present_growth
        net = next(n for n in order if bad[n])
        r = bad[net][0]
        hot = sorted({self.g.res[q].where[0] for n in order for q in bad[n]})
        rivals = sorted(self.users[r] - {net}) or sorted(
            {n for s in self.g.short[r] | self.g.notch[r] for n in self.users[s]} - {net}) or [net]
        err = RouteError(self.cell, f"net {net} still shares {self.g.res[r].kind} with "
                                    f"{', '.join(rivals)} after {rounds} rounds",
                         net, self.g.res[r].where)
        err.hot = hot
        heat = defaultdict(float)
        for q, h in enumerate(self.hist):
            if h:
                heat[self.g.res[q].where[0]] += h
        err.heat = dict(heat)
        raise err


# ---------------------------------------------------------------------------------------------

def problem(placement, sub):
    """The grid of a placement, its fixed shapes and each net's terminals (lists of alternatives)."""
    cell = placement.name
    pieces = _pieces(placement)
    for pc in pieces:
        if pc.net in RAILS.values():
            raise RouteError(cell, f"gate on {pc.net}: the template ties no gate to a rail", pc.net,
                             (pc.x, pc.gap_lo))
    fixed, contacts = _fixed(placement, pieces, cell)
    pins = [p for p in sub.pins if p not in ("VPWR", "VGND", "VPB", "VNB")]
    grid = Grid(placement, pieces, fixed, contacts)

    nets = defaultdict(list)
    for net, v in grid.contact_v:
        nets[net].append([v])
    for pc in pieces:
        alts = [v for v in grid.pad_v[pc.column, pc.half] if grid.res[v].allowed is not False]
        if not alts:
            raise RouteError(cell, f"gate {pc.net} in column {pc.column} ({pc.half}) has no legal "
                                   "contact pad", pc.net, (pc.x, (pc.gap_lo + pc.gap_hi) / 2))
        nets[pc.net].append(alts)
    for pin in pins:
        spots = [v for v in grid.access.values() if grid.res[v].allowed is not False]
        nets[pin].append(spots)
    nets = {n: t for n, t in nets.items() if len(t) > 1}
    return grid, fixed, nets


def draw(grid, fixed, trees, cell=""):
    """The routing's shapes from each net's resources."""
    r = Routing()
    r.shapes += [s for s in fixed if s.layer != "met1"]  # the rails are the frame's
    for net in sorted(trees):
        for rid in sorted(trees[net]):
            res = grid.res[rid]
            if res.kind == "access":
                r.access[net] = res.where
                continue
            if res.kind == "contact":
                continue
            r.shapes += [s.on(s.layer, net) for s in res.shapes]
            if res.kind == "pad":
                col_half = next(k for k, vs in grid.pad_v.items() if rid in vs)
                r.pads[col_half] = res.where
    r.shapes = _tidy(r.shapes, cell)
    _check_widths(r.shapes, cell)
    return r


def _check_widths(shapes, cell=""):
    """Each net's drawn pieces on each routing layer, joined, keep the layer's width rule, corner
    to corner too: a cell is drawn clean or not at all (the search goes on with the next width or
    arrangement)."""
    by = defaultdict(list)
    for s in shapes:
        if s.layer in WIDTH:
            by[s.layer, s.net].append(s)
    for (layer, net), rects in sorted(by.items()):
        spots = narrow_spots(rects, WIDTH[layer])
        if spots:
            raise RouteError(cell, f"net {net}: {layer} narrower than {WIDTH_RULE[layer]} "
                                   f"({WIDTH[layer]} um)", net, min(spots))


def route(placement, sub) -> Routing:
    grid, fixed, nets = problem(placement, sub)
    trees = Router(grid, nets, placement.name).run()
    return draw(grid, fixed, trees, placement.name)


WIDTH = {"li1": rules.li_width, "met1": rules.met1_width, "poly": rules.poly_width}
WIDTH_RULE = {"li1": "li.1", "met1": "m1.1", "poly": "poly.1a"}


def _covered_by(f, a, b, rects):
    """The gap between a and b is already closed by other shapes of the net (a filler would add
    nothing): every point of f outside a and b lies in one of rects."""
    others = [r for r in rects if r is not a and r is not b]
    xs = sorted({f.x0, f.x1} | {v for r in others + [a, b] for v in (r.x0, r.x1) if f.x0 < v < f.x1})
    ys = sorted({f.y0, f.y1} | {v for r in others + [a, b] for v in (r.y0, r.y1) if f.y0 < v < f.y1})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            if not any(r.x0 <= cx <= r.x1 and r.y0 <= cy <= r.y1 for r in others + [a, b]):
                return False
    return True


def _fill(shapes, cell=""):
    """Close every straight slot narrower than the spacing rule between two shapes of one net
    (the router allowed them, see _facing): a filler across the slot, at least the minimum width.
    Two shapes that face each other across a corner only get a block over the gap, the minimum width
    each way; where such a block leaves its net narrower than the width rule beside it once every
    slot is closed (it meets a shape corner to corner: a step narrower than li.1 across its
    diagonal), the fill is redone with a block that reaches the width rule into both shapes each
    way.  Fillers and rounds are bounded by count (rules.route_fill_limit): past it the drawing is
    refused."""
    wide = set()
    for _ in range(rules.route_fill_limit):  # each round widens one block or more, or ends
        out, corners = _fill_once(shapes, cell, wide)
        by = defaultdict(list)
        for r in out:
            by[r.layer, r.net].append(r)
        narrow = {}
        bad = set()
        for f, pair in corners:
            key = (f.layer, f.net)
            if key not in narrow:
                narrow[key] = narrow_spots(by[key], WIDTH[f.layer])
            if pair not in wide and any(f.x0 - TOL <= x <= f.x1 + TOL and f.y0 - TOL <= y <= f.y1 + TOL
                                        for x, y in narrow[key]):
                bad.add(pair)
        if not bad:
            return out
        wide |= bad
    raise RouteError(cell, f"the corner blocks do not settle within {rules.route_fill_limit} rounds")


def _fill_once(shapes, cell, wide):
    """One fill of every slot (see _fill), with the wide corner block for the pairs in `wide`;
    returns the shapes and each corner block drawn, with the pair of shapes it joins."""
    out = list(shapes)
    corners = []
    changed = True
    while changed:
        changed = False
        by = defaultdict(list)
        for r in out:
            if r.layer in WIDTH:
                by[r.layer, r.net].append(r)
        for (layer, net), rects in sorted(by.items()):
            for i, a in enumerate(rects):
                for b in rects[i + 1:]:
                    g = _gap(a, b)
                    if not (TOL < g < SPACE[layer] - TOL):
                        continue
                    w = WIDTH[layer]
                    if x_gap(a, b) < -TOL:  # a vertical slot
                        lo, hi = _span(max(a.x0, b.x0), min(a.x1, b.x1), w,
                                       min(a.x0, b.x0), max(a.x1, b.x1))
                        low, high = (a, b) if a.y1 <= b.y0 else (b, a)
                        y0, y1 = low.y1, high.y0
                        if hi - lo > min(a.x1, b.x1) - max(a.x0, b.x0) + TOL:
                            # wider than the shapes face each other: a bridge as tall as the slot
                            # would leave a tab thinner than the width rule beside the one it
                            # overhangs; it reaches the width rule into each shape instead
                            y0, y1 = max(low.y0, low.y1 - w), min(high.y1, high.y0 + w)
                        f = Rect(layer, lo, y0, hi, y1, net)
                    elif y_gap(a, b) < -TOL:
                        lo, hi = _span(max(a.y0, b.y0), min(a.y1, b.y1), w,
                                       min(a.y0, b.y0), max(a.y1, b.y1))
                        left, right = (a, b) if a.x1 <= b.x0 else (b, a)
                        x0, x1 = left.x1, right.x0
                        if hi - lo > min(a.y1, b.y1) - max(a.y0, b.y0) + TOL:
                            x0, x1 = max(left.x0, left.x1 - w), min(right.x1, right.x0 + w)
                        f = Rect(layer, x0, lo, x1, hi, net)
                    else:  # two corners: a block over the gap
                        f = _corner_block(a, b, w, (a, b) in wide)
                    if any(r.contains(f) for r in rects):
                        continue
                    if _covered_by(f, a, b, rects):
                        continue
                    clash = [q for q in out if q.layer == layer and q.net != net
                             and _gap(q, f) < SPACE[layer] - TOL]
                    if clash:
                        raise RouteError(cell, f"net {net}: no room to close a {layer} slot",
                                         net, ((f.x0 + f.x1) / 2, (f.y0 + f.y1) / 2))
                    if len(out) - len(shapes) >= rules.route_fill_limit:
                        raise RouteError(cell, f"net {net}: the {layer} fillers do not settle within "
                                               f"{rules.route_fill_limit}", net,
                                         ((f.x0 + f.x1) / 2, (f.y0 + f.y1) / 2))
                    out.append(f)
                    if not _facing(a, b):
                        corners.append((f, (a, b)))
                    changed = True
                    break
                if changed:
                    break
            if changed:
                break
    return out, corners


def _corner_block(a, b, w, wide):
    """The block over the gap between two shapes that face each other across a corner only: the
    minimum width each way, or, `wide`, reaching the minimum width into both shapes each way."""
    reach = w if wide else 0.0
    (xlo, xhi), (ylo, yhi) = (min(a.x0, b.x0), max(a.x1, b.x1)), (min(a.y0, b.y0), max(a.y1, b.y1))
    x0, x1 = _span(min(a.x1, b.x1) - reach, max(a.x0, b.x0) + reach, w, xlo, xhi)
    y0, y1 = _span(min(a.y1, b.y1) - reach, max(a.y0, b.y0) + reach, w, ylo, yhi)
    return Rect(a.layer, max(x0, xlo), max(y0, ylo), min(x1, xhi), min(y1, yhi), a.net)


def _span(lo, hi, width, outer_lo, outer_hi):
    """[lo, hi] grown about its middle to `width`, kept inside [outer_lo, outer_hi]."""
    if hi - lo >= width - TOL:
        return lo, hi
    mid = (lo + hi) / 2
    lo, hi = max(outer_lo, mid - width / 2), min(outer_hi, mid + width / 2)
    if hi - lo < width - TOL:
        lo, hi = (outer_lo, outer_lo + width) if lo <= outer_lo + TOL else (outer_hi - width, outer_hi)
    return lo, hi


def _grow_small(shapes, cell):
    """A li1 piece alone smaller than li.6 (a via landing that nothing else joins) grows along its
    track, up or down, or across it, to the li1 pad size where no other net is within li.3."""
    out = list(shapes)
    li = [r for r in out if r.layer == "li1"]
    for r in li:
        if r.width * r.height >= rules.li_area_min - TOL:
            continue
        if any(q is not r and q.net == r.net and _gap(q, r) <= TOL for q in li):
            continue  # part of a larger piece
        x, y = (r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2
        grow = rules.pad_li_half_h
        tries = [Rect("li1", r.x0, r.y0, r.x1, r.y0 + 2 * grow, r.net),
                 Rect("li1", r.x0, r.y1 - 2 * grow, r.x1, r.y1, r.net),
                 centred("li1", x, y, half_li, grow, r.net),
                 centred("li1", x, y, grow, half_li, r.net)]
        for t in tries:
            if all(_gap(t, q) >= rules.li_space - TOL for q in li if q.net != r.net):
                out[out.index(r)] = t
                li[li.index(r)] = t
                break
        else:
            raise RouteError(cell, f"net {r.net}: a li1 landing has no room for li.6", r.net, (x, y))
    return out


def _tidy(shapes, cell=""):
    """Fill the slots of each net, merge its pieces per layer, grow li1 landings to li.6, and fill
    the slots between npc boxes closer than npc.2 (the router kept only slots whose filler is legal)."""
    out = merge(_fill(_grow_small(merge([s for s in shapes if s.layer != "npc"]), cell), cell))
    npc = sorted({s.on("npc", "") for s in shapes if s.layer == "npc"}, key=lambda r: (r.y0, r.x0))
    fillers = set()
    for i, a in enumerate(npc):
        for b in npc[i + 1:]:
            g = _gap(a, b)
            if TOL < g < rules.npc_space - TOL and _facing(a, b):
                fillers.add(_slot(a, b))
    return out + sorted(set(npc) | fillers, key=lambda r: (r.x0, r.y0, r.x1, r.y1))
