"""The routing grid of a placement: li1 and met1 nodes on the li1 tracks, the gate columns and the
gaps between them, on every routing level; mcons between them; the contacts, gate pads and pin
access spots; and which resources may not carry two nets, or be used together at all."""

from collections import defaultdict
from dataclasses import dataclass

import networkx as nx

from .. import rules
from ..geom import Rect, centred, square
from ..rails import li_tracks
from ..rules import T
from . import pads
from .pads import npc_clear
from .shapes import (CUTS, INSULATOR, SPACE, TOL, Index, bounding, end_m1, half_landing, half_li, half_m1,
                     half_w1, npc_neck, slot, sq_gap)

@dataclass
class Res:
    shapes: tuple  # Rect
    cost: float
    where: tuple  # (x, y), for messages
    kind: str
    leaf: bool = False  # pads and access spots end a path
    allowed: object = None  # None: any net; a net name: that net only; False: no net




# ---------------------------------------------------------------------------------------------


class Grid:
    def __init__(self, placement, pieces, fixed, contacts, met1_cost=None, off_lane=None):
        self.met1_cost = rules.route_met1_cost if met1_cost is None else met1_cost
        self.off_lane = 1 if off_lane is None else off_lane  # unless given, as dear as over a lane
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
        for net, strip, x in contacts:
            self._contact(net, strip, self.column_x(x))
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
        # li1 and met1 run on the tracks, over the gate columns and the gaps' middles (half a site
        # apart today: a wire on one blocks its neighbours, which the conflicts say); the access
        # spots are on the tracks only
        cols = set(self.placement.gate_x) | {g.mid for g in self.placement.gaps}
        cols |= {self.column_x(n.x) for n in self.placement.nodes if n.contacted}
        self.li_x = sorted(set(self.tracks) | cols)
        for x in self.li_x:
            for y in self.levels:
                self.li[x, y] = self._vertex([centred("li1", x, y, half_li, half_li)], 0.0, (x, y), "li1")
                # a via site carries m1.5 across and m1.4 along: no wire end needs more
                # met1 is drawn m1.1 wide; where an mcon joins it, a landing that encloses the mcon
                # (m1.4 across the track, m1.5 along it) comes with the mcon
                self.m1[x, y] = self._vertex([centred("met1", x, y, half_w1, half_w1)], 0.0, (x, y), "met1")
                self._link(self.li[x, y], self.m1[x, y], [square("mcon", x, y, rules.mcon_size),
                                                          centred("met1", x, y, end_m1, half_m1)],
                           rules.route_mcon_cost, "mcon")
        # wires between neighbouring nodes: (nodes, layer, half width, half width again at the ends
        # of a row wire (m1.5 on met1), cost per um)
        # met1 over a lane is the bridge a net crossing it needs; anywhere else it costs
        # `off_lane` times more, so that a crossing net comes back to li1 past the lane
        lanes = [(g.x0, g.x1) for g in self.placement.gaps if g.kinds["N"] == "lane"]

        def over_lane(x, x2):
            return any(x < b - TOL and x2 > a + TOL for a, b in lanes)

        for nodes, layer, across, end, cost in ((self.li, "li1", half_li, half_li, rules.route_li_cost),
                                                (self.m1, "met1", half_w1, half_w1, self.met1_cost)):
            for i, x in enumerate(self.li_x):
                for j, y in enumerate(self.levels):
                    if i + 1 < len(self.li_x):
                        x2 = self.li_x[i + 1]
                        k = self.off_lane if layer == "met1" and not over_lane(x, x2) else 1
                        self._link(nodes[x, y], nodes[x2, y],
                                   [Rect(layer, x - end, y - across, x2 + end, y + across)],
                                   k * cost * (x2 - x), layer)
                    if j + 1 < len(self.levels):
                        y2 = self.levels[j + 1]
                        k = self.off_lane if layer == "met1" else 1
                        self._link(nodes[x, y], nodes[x, y2],
                                   [Rect(layer, x - across, y - across, x + across, y2 + across)],
                                   k * cost * (y2 - y), layer)
        for x in self.tracks:
            for y in self.levels:
                a = self._vertex([centred("met1", x, y, half_landing, half_landing)], 0.0, (x, y),
                                 "access", leaf=True)
                self.access[x, y] = a
                self._link(self.li[x, y], a)

    def column_x(self, x):
        """The x of the li1 and met1 nodes that a contact at x joins: the nearest li1 track where it
        lies within rules.route_track_snap (a row's end contact beside a gate on the site grid), else
        x itself."""
        near = [t for t in self.tracks if abs(t - x) <= rules.route_track_snap + 1e-9]
        return near[0] if near else x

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
        for x_pad, y, y_pad, shapes, cost in pads.candidates(self, pc):
            v = self._vertex(shapes, cost, (x_pad, y_pad), "pad", leaf=True)
            self.res[v].allowed = pc.net
            self.pad_v[pc.column, pc.half].append(v)
            self._link(v, self.li[x_pad, y])

    # -- relations ------------------------------------------------------------------------------
    def _constrain(self):
        """Resources that touch a fixed shape, or face it closer than its spacing rule, belong to
        its net (a facing gap of one net is filled when drawn, see draw.fill); a corner closer than the
        rule is no one's."""
        index = Index(self.fixed)
        for rid, r in enumerate(self.res):
            if r.kind == "contact":
                continue
            for s in r.shapes:
                for f in index.near(s):
                    if f.layer != s.layer or f.layer in INSULATOR:
                        continue
                    g = sq_gap(s, f)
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
            index = Index([s for _, s in items], keys=range(len(items)), reach=space)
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
                    # npc boxes that meet in a neck narrower than npc.1 are filled to their
                    # bounding box when drawn (draw.tidy) where that box keeps its rules; else,
                    # like a corner, they are no one's
                    neck = (layer in INSULATOR and npc_neck(s, t)
                            and not npc_clear(bounding(s, t), self.placement))
                    # a straight npc slot is filled when drawn (draw.tidy) where the filler keeps
                    # its rules; else, like a corner, it is no one's
                    unfilled = (g > TOL and layer in INSULATOR and not corner
                                and not npc_clear(slot(s, t), self.placement))
                    if layer in CUTS or landing or corner and layer in INSULATOR or unfilled or neck:
                        # cuts, a pin's landing spot (no met1 of the cell, any net), npc corners and necks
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
