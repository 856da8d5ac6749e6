"""The routing's shapes from each net's resources: fillers across the slots of one net, li1 landings
grown to li.6, the pieces merged, and each net held to its layer's width rule before it is kept."""

from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from .. import rules
from ..rules import T
from ..errors import RouteError
from ..geom import Rect, centred, merge, narrow_spots, x_gap, y_gap
from .shapes import SPACE, TOL, WIDTH, WIDTH_RULE, bounding, facing, half_li, npc_neck, slot, sq_gap

@dataclass
class Routing:
    shapes: list = field(default_factory=list)  # Rect with nets: poly, licon, li1, mcon, met1, npc
    access: dict = field(default_factory=dict)  # pin net -> (x, y) of its via spot
    pads: dict = field(default_factory=dict)  # (column, half) -> (x, y) of the chosen gate pad

    def met1_area(self):
        """um2 that the routing's met1 covers between the rails (as widths.met1_share measures it)."""
        lo, hi = T.rail_width / 2, T.height - T.rail_width / 2
        boxes = [gdstk.rectangle((r.x0, max(r.y0, lo)), (r.x1, min(r.y1, hi))) for r in self.on("met1")
                 if min(r.y1, hi) > max(r.y0, lo)]
        return round(sum(p.area() for p in gdstk.boolean(boxes, [], "or")), 6) if boxes else 0.0

    def on(self, layer, net=None):
        return [r for r in self.shapes if r.layer == layer and (net is None or r.net == net)]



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
    r.shapes = tidy(r.shapes, cell)
    check_widths(r.shapes, cell)
    return r


def check_widths(shapes, cell=""):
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


def fill(shapes, cell=""):
    """Close every straight slot narrower than the spacing rule between two shapes of one net
    (the router allowed them, see shapes.facing): a filler across the slot, at least the minimum width.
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
    """One fill of every slot (see fill), with the wide corner block for the pairs in `wide`;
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
                    g = sq_gap(a, b)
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
                             and sq_gap(q, f) < SPACE[layer] - TOL]
                    if clash:
                        raise RouteError(cell, f"net {net}: no room to close a {layer} slot",
                                         net, ((f.x0 + f.x1) / 2, (f.y0 + f.y1) / 2))
                    if len(out) - len(shapes) >= rules.route_fill_limit:
                        raise RouteError(cell, f"net {net}: the {layer} fillers do not settle within "
                                               f"{rules.route_fill_limit}", net,
                                         ((f.x0 + f.x1) / 2, (f.y0 + f.y1) / 2))
                    out.append(f)
                    if not facing(a, b):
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
        if any(q is not r and q.net == r.net and sq_gap(q, r) <= TOL for q in li):
            continue  # part of a larger piece
        x, y = (r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2
        grow = rules.pad_li_half_h
        tries = [Rect("li1", r.x0, r.y0, r.x1, r.y0 + 2 * grow, r.net),
                 Rect("li1", r.x0, r.y1 - 2 * grow, r.x1, r.y1, r.net),
                 centred("li1", x, y, half_li, grow, r.net),
                 centred("li1", x, y, grow, half_li, r.net)]
        for t in tries:
            if all(sq_gap(t, q) >= rules.li_space - TOL for q in li if q.net != r.net):
                out[out.index(r)] = t
                li[li.index(r)] = t
                break
        else:
            raise RouteError(cell, f"net {r.net}: a li1 landing has no room for li.6", r.net, (x, y))
    return out


def tidy(shapes, cell=""):
    """Fill the slots of each net, merge its pieces per layer, grow li1 landings to li.6, and fill
    the slots between npc boxes closer than npc.2 and the necks where two meet sharing less than
    npc.1 (the router kept only slots and necks whose filler is legal)."""
    out = merge(fill(_grow_small(merge([s for s in shapes if s.layer != "npc"]), cell), cell))
    npc = sorted({s.on("npc", "") for s in shapes if s.layer == "npc"}, key=lambda r: (r.y0, r.x0))
    fillers = set()
    for i, a in enumerate(npc):
        for b in npc[i + 1:]:
            g = sq_gap(a, b)
            if TOL < g < rules.npc_space - TOL and facing(a, b):
                fillers.add(slot(a, b))
            elif npc_neck(a, b):
                fillers.add(bounding(a, b))
    return out + sorted(set(npc) | fillers, key=lambda r: (r.x0, r.y0, r.x1, r.y1))
