"""In-cell routing: a grid router on li1 and met1 with negotiated congestion (PathFinder).

The placement (place.py) gives every x; the grid is built from it and rules.py.  By concern:
  fixed.py      what every routing keeps: gate poly, diffusion contacts and their li1, rail contacts,
                and in each lane (place.py) one straight li1 wire from the N contact to the P
                contact, which the router joins as one contact;
  grid.py       li1 and met1 nodes on the li1 tracks (site centres), the gate columns, the gaps'
                middles and the contacts (a contact within rules.route_track_snap of a track on the
                track), on every routing level (the met1 tracks inside the rails), joined along
                columns and rows, an mcon between the two that brings its met1 landing (met1 is
                drawn m1.1 wide elsewhere); the contacts, joined to the levels of their column; the
                pin access spots on the tracks (an mcon and a minimal met1 landing); and the
                relations below;
  pads.py       for every gate piece, every licon-on-poly pad on a routing level that keeps its
                rules to the diffusion, the cell edge and (li.3) the fixed li1: on the gate (li1
                tall or wide) or jogged to the middle of a gap beside it that is not joined (never
                onto a lane); a pad slides rules.pad_slide off its level only where li.3 needs it;
  negotiate.py  every net routed, ripped up and rerouted for a fixed number of rounds, in a fixed
                order (Router._order_key);
  draw.py       the shapes of the routing, its fillers, and the width check;
  shapes.py     the wire kinds and each layer's spacing and width, which the others share.
Every node and edge is a resource with its shapes.  Two resources whose shapes on one layer are
closer than the layer's spacing rule may not carry two nets; two cuts (licon, mcon) that close, or a
landing spot and any met1, may not be used together at all; two shapes of one net that close are
joined by a filler when the cell is drawn (draw.fill).  A net pays for a resource its length or via
cost plus its history, times one plus the present sharing (weighted more every round).  li1 costs
less than met1, so met1 appears only where li1 is blocked; a routing may make met1 dearer off the
lanes than over them (`off_lane`), so that a net that must cross a lane bridges it and comes back
to li1 past it.  The rules the shapes obey are the
router's own bookkeeping; once drawn, each net's joined pieces are held to the width rule of their
layer, corner to corner too (draw.check_widths), and a routing that fails it is not kept.  Magic
and the KLayout decks check the result.
"""

from collections import defaultdict

from ..errors import RouteError
from .draw import Routing, draw
from .fixed import RAILS, fixed_shapes, pieces
from .grid import Grid
from .negotiate import Router

__all__ = ["Routing", "RouteError", "Router", "draw", "problem", "route"]


def problem(placement, sub, met1_cost=None, off_lane=None):
    """The grid of a placement, its fixed shapes and each net's terminals (lists of alternatives)."""
    cell = placement.name
    gate_pieces = pieces(placement)
    for pc in gate_pieces:
        if pc.net in RAILS.values():
            raise RouteError(cell, f"gate on {pc.net}: the template ties no gate to a rail", pc.net,
                             (pc.x, pc.gap_lo))
    fixed, contacts = fixed_shapes(placement, gate_pieces, cell)
    pins = [p for p in sub.pins if p not in ("VPWR", "VGND", "VPB", "VNB")]
    grid = Grid(placement, gate_pieces, fixed, contacts, met1_cost, off_lane)

    nets = defaultdict(list)
    for net, v in grid.contact_v:
        nets[net].append([v])
    for pc in gate_pieces:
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


def route(placement, sub, met1_cost=None, off_lane=None) -> Routing:
    """The placement routed and drawn, or a RouteError naming the net and the spot; met1_cost, the
    cost of a um of met1 over a lane (rules.route_met1_cost unless given), `off_lane` times that
    elsewhere (1 unless given)."""
    grid, fixed, nets = problem(placement, sub, met1_cost, off_lane)
    trees = Router(grid, nets, placement.name).run()
    return draw(grid, fixed, trees, placement.name)
