"""Rectangles on named layers, the only shape the generator draws."""

import math
from dataclasses import dataclass

from . import rules


@dataclass(frozen=True)
class Rect:
    layer: str  # a key of rules.LAYER
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""

    def __post_init__(self):
        for name in ("x0", "y0", "x1", "y1"):
            object.__setattr__(self, name, rules.snap(getattr(self, name)))
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return round(self.x1 - self.x0, 4)

    @property
    def height(self):
        return round(self.y1 - self.y0, 4)

    def contains(self, other) -> bool:
        return (self.x0 <= other.x0 and self.y0 <= other.y0
                and self.x1 >= other.x1 and self.y1 >= other.y1)

    def on(self, layer, net=None):
        return Rect(layer, self.x0, self.y0, self.x1, self.y1, self.net if net is None else net)


def centred(layer, x, y, half_w, half_h, net=""):
    return Rect(layer, x - half_w, y - half_h, x + half_w, y + half_h, net)


def square(layer, x, y, size, net=""):
    return centred(layer, x, y, size / 2, size / 2, net)


def x_gap(a: Rect, b: Rect) -> float:
    return round(max(a.x0, b.x0) - min(a.x1, b.x1), 4)


def y_gap(a: Rect, b: Rect) -> float:
    return round(max(a.y0, b.y0) - min(a.y1, b.y1), 4)


def spacing(a: Rect, b: Rect) -> float:
    """Euclidean distance between two rectangles (0 when they touch or overlap)."""
    dx, dy = max(0.0, x_gap(a, b)), max(0.0, y_gap(a, b))
    return round(math.hypot(dx, dy), 4)


def merge(rects):
    """Merge rectangles of one layer and net that line up edge to edge or overlap along one axis,
    and drop those inside another; the result draws the same area with fewer pieces."""
    groups = {}
    for r in dict.fromkeys(rects):
        groups.setdefault((r.layer, r.net), []).append(r)
    out = []
    for group in groups.values():
        out += _merge_group(group)
    return sorted(out, key=lambda r: (r.layer, r.net, r.x0, r.y0, r.x1, r.y1))


def _merge_group(out):
    changed = True
    while changed:
        changed = False
        for i, a in enumerate(out):
            for b in out[i + 1:]:
                m = None
                if a.contains(b):
                    m = a
                elif b.contains(a):
                    m = b
                elif (a.x0, a.x1) == (b.x0, b.x1) and y_gap(a, b) <= 0:
                    m = Rect(a.layer, a.x0, min(a.y0, b.y0), a.x1, max(a.y1, b.y1), a.net)
                elif (a.y0, a.y1) == (b.y0, b.y1) and x_gap(a, b) <= 0:
                    m = Rect(a.layer, min(a.x0, b.x0), a.y0, max(a.x1, b.x1), a.y1, a.net)
                if m is not None:
                    out = [r for r in out if r is not a and r is not b] + [m]
                    changed = True
                    break
            if changed:
                break
    return out


def narrow_spots(rects, width):
    """Where the union of `rects` (one layer, one net) is narrower than `width`, as the kit's decks
    measure it: between two facing edges across the material (projection), between two inner
    corners across it (euclidean: a step whose pieces overlap corner to corner), and where two
    pieces touch at a corner only.  Returns (x, y) spots, empty when the union is wide enough.

    The union is cut on every rectangle edge into a grid of cells, each wholly in or out."""
    rects = list(rects)
    if not rects:
        return []
    xs = sorted({v for r in rects for v in (r.x0, r.x1)})
    ys = sorted({v for r in rects for v in (r.y0, r.y1)})
    ix = {v: i for i, v in enumerate(xs)}
    iy = {v: i for i, v in enumerate(ys)}
    full = [[False] * (len(ys) - 1) for _ in range(len(xs) - 1)]
    for r in rects:
        for i in range(ix[r.x0], ix[r.x1]):
            for j in range(iy[r.y0], iy[r.y1]):
                full[i][j] = True

    def inside(i, j):
        return 0 <= i < len(xs) - 1 and 0 <= j < len(ys) - 1 and full[i][j]

    tol = 1e-6
    spots = []
    # facing edges: each run of material across a column of cells, then across a row
    for i, (lo, hi) in _thin_runs(full, ys, width, tol):
        spots.append(((xs[i] + xs[i + 1]) / 2, (lo + hi) / 2))
    across = [list(row) for row in zip(*full)]  # the grid turned: rows of cells become columns
    for j, (lo, hi) in _thin_runs(across, xs, width, tol):
        spots.append(((lo + hi) / 2, (ys[j] + ys[j + 1]) / 2))
    # corners: at each grid point, which of the four cells around it hold material
    inner = []  # (x, y, sx, sy): an inner corner whose empty cell lies towards (sx, sy)
    for i in range(len(xs)):
        for j in range(len(ys)):
            quads = {(sx, sy): inside(i + (sx - 1) // 2, j + (sy - 1) // 2)
                     for sx in (-1, 1) for sy in (-1, 1)}
            filled = [q for q, v in quads.items() if v]
            if len(filled) == 2 and filled[0][0] != filled[1][0] and filled[0][1] != filled[1][1]:
                spots.append((xs[i], ys[j]))  # two pieces that touch at a corner only
            elif len(filled) == 3:
                inner.append((xs[i], ys[j]) + next(q for q, v in quads.items() if not v))
    for a, (x0, y0, sx0, sy0) in enumerate(inner):
        for x1, y1, sx1, sy1 in inner[a + 1:]:
            dx, dy = x1 - x0, y1 - y0
            if abs(dx) < tol or abs(dy) < tol or math.hypot(dx, dy) >= width - tol:
                continue
            # the material lies between them: each one's empty cell points away from the other
            if (sx0, sy0) == (-sx1, -sy1) and (sx1 * dx > 0) and (sy1 * dy > 0):
                spots.append(((x0 + x1) / 2, (y0 + y1) / 2))
    return spots


def _thin_runs(full, edges, width, tol):
    """(column, (lo, hi)) of every run of material along a column of cells thinner than `width`;
    `edges` are the cells' bounds along the column."""
    for i, column in enumerate(full):
        j = 0
        while j < len(column):
            if not column[j]:
                j += 1
                continue
            k = j
            while k < len(column) and column[k]:
                k += 1
            if edges[k] - edges[j] < width - tol:
                yield i, (edges[j], edges[k])
            j = k
