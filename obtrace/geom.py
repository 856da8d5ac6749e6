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
