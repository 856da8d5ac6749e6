"""Pins on the track grid: every signal pin holds an mcon-sized spot on li1 at a crossing of a li1
track (x = site/2 + k*site) and a met1 track (y = pitch/2 + k*pitch), where the router lands a via."""

from dataclasses import dataclass

from . import rules
from .geom import Rect, x_gap, y_gap
from .rails import rail_shapes
from .errors import RouteError


@dataclass
class Pin:
    name: str
    direction: str  # INPUT, OUTPUT, INOUT
    use: str  # SIGNAL, POWER, GROUND
    shapes: list  # Rect on li1 or met1
    access: tuple = ()  # (x, y) of the on-grid via spot, signal pins only


def _spot(x, y):
    h = rules.mcon_size / 2
    return Rect("li1", x - h, y - h, x + h, y + h)


def _covered(spot, rects):
    return any(r.contains(spot) for r in rects)


def make_pins(sub, routing, width, directions):
    """Return the pin list; every signal pin has the via spot the router kept free for it."""
    pins = []
    for name in sub.pins:
        if name in ("VPWR", "VGND"):
            use = "POWER" if name == "VPWR" else "GROUND"
            pins.append(Pin(name, "INOUT", use, rail_shapes(width)[name]))
            continue
        if name in ("VPB", "VNB"):
            # body pins: the wells, tied to the rails by tap cells; no routable shape
            pins.append(Pin(name, "INOUT", "POWER" if name == "VPB" else "GROUND", []))
            continue
        li = routing.on("li1", name)
        if not li:
            raise RouteError(sub.name, f"pin {name} has no li1 shape")
        access = routing.access.get(name)
        if access is None or not _covered(_spot(*access), li):
            raise RouteError(sub.name, f"pin {name} has no li1/met1 track crossing")
        # the pin is the li1 piece under its via spot; li1 of the net joined only through met1
        # inside the cell is an obstruction, not a second place to connect
        pins.append(Pin(name, directions[name], "SIGNAL", _piece_at(li, _spot(*access)), access))
    return pins


def _piece_at(rects, spot):
    """The rectangles of `rects` connected (touching) to the one that covers `spot`."""
    piece = [next(r for r in rects if r.contains(spot))]
    rest = [r for r in rects if r is not piece[0]]
    grown = True
    while grown:
        grown = False
        for r in list(rest):
            if any(x_gap(r, q) <= 0 and y_gap(r, q) <= 0 for q in piece):
                piece.append(r)
                rest.remove(r)
                grown = True
    return sorted(piece, key=lambda r: (r.x0, r.y0, r.x1, r.y1))
