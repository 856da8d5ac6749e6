"""The router on small placements of two to four gates, apart from the search and the cell: it reads
every x from the Placement (gate columns, the gaps' middles) and the site tracks, carries a net
between two gates in li1 where nothing is in the way, and names the gate that has no legal pad."""

import pytest

from conftest import REPO
from obtrace import cdl, fold, order, place, route, rules
from obtrace.errors import RouteError
from obtrace.rails import li_tracks
from obtrace.route.grid import Grid
from obtrace.route.fixed import fixed_shapes, pieces
from obtrace.rules import T

CASES = REPO / "tests" / "cases"
SITE = T.site_width

def placed(path):
    sub = cdl.parse(path)
    arr = order.arrange(fold.fold(sub))
    return sub, place.place(sub, arr.stacks, arr.cols)


def joined(rects):
    """True where the rectangles form one piece (touching or overlapping)."""
    rects = list(rects)
    if not rects:
        return False
    seen, todo = {0}, [0]
    while todo:
        a = rects[todo.pop()]
        for j, b in enumerate(rects):
            if j not in seen and b.x0 <= a.x1 and a.x0 <= b.x1 and b.y0 <= a.y1 and a.y0 <= b.y1:
                seen.add(j)
                todo.append(j)
    return len(seen) == len(rects)


def test_a_net_from_between_two_gates_is_carried_in_li1():
    """ob_nand2_case's output Y joins the P row's contact between the gates A and B to the N row's
    end contact: in li1 alone, one piece, over every licon of both, no met1."""
    sub, p = placed(CASES / "ob_nand2_case.cdl")
    r = route.route(p, sub)
    assert r.on("met1", "Y") == []
    li = r.on("li1", "Y")
    assert li and joined(li)
    contacts = [n for n in p.nodes if n.net == "Y" and n.contacted]
    assert {n.kind for n in contacts} == {"N", "P"}
    between = [n for n in contacts if n.kind == "P"]
    assert [n.x for n in between] == [p.gaps[1].mid]  # between column 0 (A) and column 1 (B)
    assert all(any(s.contains(c) for s in li) for n in contacts for c in n.licons)


@pytest.mark.parametrize("pitch", (SITE, rules.snap(2 * SITE)))
def test_the_grid_and_the_pads_follow_the_placement(monkeypatch, pitch):
    """At one site and at two sites a gap, the grid's li1 columns are the site tracks, the gate
    columns and the gaps' middles, and each gate's pads sit on its gate or in the middle of a gap
    beside it; the routing of the nand2 keeps its pads there."""
    monkeypatch.setattr(rules, "gap_pitch", dict.fromkeys(rules.gap_pitch, pitch))
    sub, p = placed(CASES / "ob_nand2_case.cdl")
    assert p.gate_x == [SITE, rules.snap(SITE + pitch)]
    pcs = pieces(p)
    fixed, contacts = fixed_shapes(p, pcs, p.name)
    grid = Grid(p, pcs, fixed, contacts)
    mids = [g.mid for g in p.gaps]
    assert grid.li_x == sorted(set(li_tracks(p.width)) | set(p.gate_x) | set(mids))
    for pc in pcs:
        beside = {pc.x, mids[pc.column], mids[pc.column + 1]}
        xs = {grid.res[v].where[0] for v in grid.pad_v[pc.column, pc.half]}
        assert xs and xs <= beside, (pc, xs, beside)
    r = route.route(p, sub)
    for (column, _), (x, _) in r.pads.items():
        assert x in {p.gate_x[column], mids[column], mids[column + 1]}


def test_a_gate_with_no_legal_pad_is_an_error_naming_it(monkeypatch):
    """With the routing levels all below the top of the N diffusion, no gate piece has a level
    between its diffusions for a pad: the router stops on the first, naming its gate net and column."""
    sub, p = placed(CASES / "ob_nand2_case.cdl")
    low = tuple(y for y in rules.routing_levels if y < min(g.y1 for g in p.gates if g.kind == "N"))
    assert low
    monkeypatch.setattr(rules, "routing_levels", low)
    with pytest.raises(RouteError, match=r"gate A in column 0 \(NP\) has no legal contact pad") as err:
        route.route(p, sub)
    assert err.value.net == "A"


def test_route_error_is_the_synthesiser_s_error():
    """RouteError lives beside the other errors a maintainer sees: the command line prints it and
    exits 2."""
    from obtrace.errors import ObtraceError

    err = RouteError("c", "no path", "n", (1.0, 2.0))
    assert isinstance(err, ObtraceError) and err.exit_code == 2
    assert str(err) == "c: cannot route: no path at x=1.000 y=2.000" and err.hot == [1.0]
    assert route.RouteError is RouteError
