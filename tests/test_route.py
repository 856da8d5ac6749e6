"""The router on small placements of two to four gates, apart from the search and the cell: it reads
every x from the Placement (gate columns, the gaps' middles) and the site tracks, carries a net
between two gates in li1 where nothing is in the way, and names the gate that has no legal pad."""

import pytest

from conftest import REPO
from obtrace import cdl, fold, order, place, route, rules
from obtrace.errors import RouteError
from obtrace.geom import Rect, narrow_spots
from obtrace.rails import li_tracks
from obtrace.route import pads
from obtrace.route.grid import Grid
from obtrace.route.fixed import fixed_shapes, pieces
from obtrace.rules import T

CASES = REPO / "tests" / "cases"
SITE = T.site_width

def placed(path):
    sub = cdl.parse(path)
    arr = order.arrange(fold.fold(sub), sub.pins)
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
    columns, the gaps' middles and the contacts (on the track where one lies within
    rules.route_track_snap), and each gate's pads sit on its gate or in the middle of a gap beside
    it that is not joined; the routing of the nand2 keeps its pads there."""
    monkeypatch.setattr(rules, "gap_pitch", dict.fromkeys(rules.gap_pitch, pitch))
    sub, p = placed(CASES / "ob_nand2_case.cdl")
    assert p.gate_x == [SITE, rules.snap(SITE + pitch)]
    pcs = pieces(p)
    fixed, contacts = fixed_shapes(p, pcs, p.name)
    grid = Grid(p, pcs, fixed, contacts)
    mids = [g.mid for g in p.gaps]
    tracks = li_tracks(p.width)
    at = {n.x: next((t for t in tracks if abs(t - n.x) <= rules.route_track_snap + 1e-9), n.x)
          for n in p.nodes if n.contacted}
    assert grid.li_x == sorted(set(tracks) | set(p.gate_x) | set(mids) | set(at.values()))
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


def test_a_lane_is_one_straight_li1_wire_from_the_n_contact_to_the_p_contact():
    """ob_break_case's lanes (Y and D): among the shapes every routing keeps (route.draw draws them
    all), each net's li1 holds a straight wire li.1 wide in the middle of its lane, from below the
    N contact's lowest licon to above the P contact's highest; the router joins it as one contact."""
    sub, p = placed(CASES / "ob_break_case.cdl")
    fixed, contacts = fixed_shapes(p, pieces(p), p.name)
    lanes = [g for g in p.gaps if g.kinds["N"] == "lane"]
    assert lanes
    for g in lanes:
        n = next(c for c in p.nodes if c.contacted and c.net == g.joined and c.kind == "N")
        q = next(c for c in p.nodes if c.contacted and c.net == g.joined and c.kind == "P")
        wire = Rect("li1", g.mid - rules.li_width / 2, min(c.y0 for c in n.licons),
                    g.mid + rules.li_width / 2, max(c.y1 for c in q.licons))
        assert any(s.contains(wire) for s in fixed if s.layer == "li1" and s.net == g.joined), g
        assert [c for c in contacts if c[0] == g.joined] == [(g.joined, next(
            s for s in fixed if s.layer == "li1" and s.net == g.joined and s.contains(wire)), g.mid)]


def test_a_pad_slides_off_its_level_only_where_li3_needs_it(monkeypatch):
    """ob_and2_4_case's output inverter gate n0 stands between contacts on full-height fingers: on
    the common contact row its tall li1 pad would come closer than li.3 to a contact's li1, so it
    slides rules.pad_slide up; no pad is off its level by anything else, and none slides where its
    level is clear.  Without the slide the gate has no legal pad and the router says so."""
    sub, p = placed(CASES / "ob_and2_4_case.cdl")
    pcs = pieces(p)
    fixed, contacts = fixed_shapes(p, pcs, p.name)
    grid = Grid(p, pcs, fixed, contacts)
    slid = 0
    for pc in pcs:
        for x, level, y, shapes, _ in pads.candidates(grid, pc):
            off = rules.snap(y - level)
            assert off in (0, rules.pad_slide, -rules.pad_slide)
            if off:
                slid += 1
                on_level = pads.pad_shapes(grid, pc, x, level, shapes[-1].width > rules.li_width + 1e-9
                                           if shapes[-1].layer == "li1" else False)
                others = [f for f in grid.fixed if f.layer == "li1" and f.net != pc.net]
                assert on_level is None or not pads._li_clear(on_level, others)
    assert slid
    monkeypatch.setattr(rules, "pad_slide", 0.0)
    with pytest.raises(RouteError, match=r"gate n0 in column \d+ \(NP\) has no legal contact pad"):
        route.route(p, sub)


def test_a_contact_joins_the_track_within_route_track_snap_and_its_own_column_past_it():
    """Grid.column_x: a contact rules.route_track_snap from a li1 track, on either side, joins the
    nodes on the track; one grid step further it keeps a column of its own."""
    sub, p = placed(CASES / "ob_nand2_case.cdl")
    pcs = pieces(p)
    fixed, contacts = fixed_shapes(p, pcs, p.name)
    grid = Grid(p, pcs, fixed, contacts)
    track = grid.tracks[1]
    for side in (1, -1):
        at = rules.snap(track + side * rules.route_track_snap)
        past = rules.snap(track + side * (rules.route_track_snap + rules.grid))
        assert grid.column_x(at) == track
        assert grid.column_x(past) == past


def _met1_links(grid):
    """(x0, x1, y0, y1, cost) of each met1 wire between two neighbouring met1 nodes."""
    m1 = set(grid.m1.values())
    out = []
    for u, v, d in grid.graph.edges(data=True):
        if u in m1 and v in m1 and d["res"] is not None:
            (x0, y0), (x1, y1) = sorted((grid.res[u].where, grid.res[v].where))
            out.append((x0, x1, y0, y1, grid.res[d["res"]].cost))
    return out


@pytest.mark.parametrize("off_lane", (1.0, 8.0))
def test_met1_off_the_lanes_costs_off_lane_times_more(off_lane):
    """The router's bridge: in ob_dlxtp_1's grid at met1 cost 4 and `off_lane`, a met1 wire along a
    level that passes over a lane costs 4 a um, every other met1 wire (along levels beside the lanes,
    and every one between levels) off_lane times that; li1 costs what it did."""
    sub = cdl.parse(REPO / "cells" / "ob_dlxtp_1.cdl")
    arr = order.arrange(fold.fold(sub), sub.pins)
    p = place.place(sub, arr.stacks, arr.cols)
    lanes = [(g.x0, g.x1) for g in p.gaps if g.kinds["N"] == "lane"]
    assert len(lanes) >= 3
    pcs = pieces(p)
    fixed, contacts = fixed_shapes(p, pcs, p.name)
    grid = Grid(p, pcs, fixed, contacts, 4.0, off_lane)
    over = beside = 0
    for x0, x1, y0, y1, cost in _met1_links(grid):
        length = (x1 - x0) + (y1 - y0)
        crosses = y0 == y1 and any(x0 < b - 1e-9 and x1 > a + 1e-9 for a, b in lanes)
        assert cost == pytest.approx(4.0 * length * (1.0 if crosses else off_lane)), (x0, x1, y0, y1)
        over += crosses
        beside += not crosses
    assert over and beside
    li = [grid.res[d["res"]].cost for u, v, d in grid.graph.edges(data=True)
          if d["res"] is not None and grid.res[d["res"]].kind == "li1" and u in set(grid.li.values())
          and v in set(grid.li.values())]
    assert li and all(c > 0 for c in li)


def _met1_beside_lanes(p, r):
    """um2 of the routing's met1 between the rails outside every lane's gap."""
    import gdstk

    lo, hi = T.rail_width / 2, T.height - T.rail_width / 2
    met1 = [gdstk.rectangle((m.x0, max(m.y0, lo)), (m.x1, min(m.y1, hi))) for m in r.on("met1")
            if m.net not in ("VPWR", "VGND") and min(m.y1, hi) > max(m.y0, lo)]
    lanes = [gdstk.rectangle((g.x0, lo), (g.x1, hi)) for g in p.gaps if g.kinds["N"] == "lane"]
    return sum(q.area() for q in gdstk.boolean(met1, lanes, "not"))


@pytest.mark.parametrize("case", ("ob_gen04_case", "ob_gen09_case", "ob_wide_case"))
def test_met1_dear_off_the_lanes_moves_it_onto_them(case):
    """Two generated chains and a wide inverter chain, each placed as ordered and routed at met1 cost
    4 with met1 off the lanes 8 times dearer: less met1 lies beside the lanes (outside every lane's
    gap) than when met1 costs the same everywhere, the nets that cross a lane coming back to li1 past
    it.  It is a cost, not a rule: of the test cases whose first arrangement holds a lane and routes
    at both costs, these three move met1 onto the lanes and five leave more beside them (ob_gen00,
    01 and 02, ob_dfbbp and ob_dlclkp4), which is why the search keeps whichever of
    rules.route_met1_costs_final draws the least met1 in all.  (ob_gen06_case and
    ob_sdlclkp_post_case showed it before the split steps changed their first arrangements: the
    first now holds no lane, the second does not route at these costs.)"""
    sub = cdl.parse(CASES / f"{case}.cdl")
    arr = order.arrange(fold.fold(sub), sub.pins)
    p = place.place(sub, arr.stacks, arr.cols)
    assert any(g.kinds["N"] == "lane" for g in p.gaps)
    flat, bridged = route.route(p, sub, 4.0, 1.0), route.route(p, sub, 4.0, 8.0)
    assert _met1_beside_lanes(p, bridged) < _met1_beside_lanes(p, flat)


def test_met1_is_drawn_m1_1_wide_with_a_landing_on_each_mcon(monkeypatch):
    """The router draws met1 at m1.1 (0.14 um) between its vias, as the kit's cells do, and an mcon
    always brings its landing: in ob_dlclkp_1's routing every mcon lies in one met1 rectangle that
    encloses it by m1.4 on every side and m1.5 on two opposite sides; met1 wires are m1.1 wide; and a
    copy of the grid whose mcon brings no landing leaves an mcon bare."""
    from obtrace.route import grid as gridmod

    sub = cdl.parse(REPO / "cells" / "ob_dlclkp_1.cdl")
    arr = order.arrange(fold.fold(sub), sub.pins)
    p = place.place(sub, arr.stacks, arr.cols)

    def bare(r):
        met1 = [m for m in r.on("met1") if m.net not in ("VPWR", "VGND")]
        out = []
        for c in r.on("mcon"):
            if c.net in ("VPWR", "VGND"):
                continue
            ok = False
            for m in met1:
                x = min(c.x0 - m.x0, m.x1 - c.x1)
                y = min(c.y0 - m.y0, m.y1 - c.y1)
                if min(x, y) >= rules.met1_enclose_mcon - 1e-9 and \
                        max(x, y) >= rules.met1_enclose_mcon_one_dir - 1e-9:
                    ok = True
            if not ok:
                out.append(c)
        return out, met1

    r = route.route(p, sub)
    missing, met1 = bare(r)
    assert r.on("mcon") and not missing
    # wires m1.1 wide; each net's met1, joined (fillers included), nowhere narrower
    assert rules.met1_width in {round(min(m.x1 - m.x0, m.y1 - m.y0), 3) for m in met1}
    for net in {m.net for m in met1}:
        assert not narrow_spots([m for m in met1 if m.net == net], rules.met1_width), net

    real = gridmod.centred

    def no_landing(layer, x, y, hx, hy, *a):
        # deliberate test bug: the mcon's landing drawn as a bare wire node
        if layer == "met1" and (hx, hy) == (gridmod.end_m1, gridmod.half_m1):
            return real(layer, x, y, gridmod.half_w1, gridmod.half_w1, *a)
        return real(layer, x, y, hx, hy, *a)

    monkeypatch.setattr(gridmod, "centred", no_landing)
    assert bare(route.route(p, sub))[0]


NPC_1 = rules.npc_width  # npc.1, as the table has it before a test changes it


def _npc_necks(shapes):
    """Pairs of npc boxes that touch or overlap sharing less than npc.1 across both ways, with no
    npc box drawn over both: the one shape they draw has a neck narrower than npc.1 where they meet."""
    npc = [s for s in shapes if s.layer == "npc"]

    def over(r, a, b):
        return (r.x0 <= min(a.x0, b.x0) + 1e-9 and r.y0 <= min(a.y0, b.y0) + 1e-9
                and r.x1 >= max(a.x1, b.x1) - 1e-9 and r.y1 >= max(a.y1, b.y1) - 1e-9)
    out = []
    for i, a in enumerate(npc):
        for b in npc[i + 1:]:
            xg, yg = max(a.x0, b.x0) - min(a.x1, b.x1), max(a.y0, b.y0) - min(a.y1, b.y1)
            if (max(xg, yg) <= 1e-9 and max(-xg, -yg) < NPC_1 - 1e-9
                    and not any(over(r, a, b) for r in npc)):
                out.append((a, b))
    return out


def test_two_npc_boxes_never_meet_in_a_neck(monkeypatch):
    """ob_gen07_case, whose arrangement puts two pads of B on neighbouring gates one level apart:
    their npc boxes never meet in a junction narrower than npc.1 unless a filler covers both (the
    grid's neck conflict where the filler would break npc.4 or licon.13, draw.tidy's filler where
    it keeps them), and with npc.1 taken as nothing (no junction too narrow) the same build draws
    them touching along 0.155 um, the npc.1 error both kit decks reported."""
    from obtrace.cell import build

    path = REPO / "tests" / "cases" / "ob_gen07_case.cdl"
    assert _npc_necks(build(path).shapes) == []
    monkeypatch.setattr(rules, "npc_width", 0.0)
    assert _npc_necks(build(path).shapes) != []
