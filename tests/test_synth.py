"""The synthesiser stages on the spine cells and on small cases."""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CENTRAL, differing
from met1_share import AIM, met1_verdict, params
from obtrace import cdl, fold, order, rules
from obtrace.cell import build

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OBTRACE = [sys.executable, "-m", "obtrace.cli"]


def run_order(path):
    out = subprocess.run(OBTRACE + ["order", str(path)], capture_output=True, text=True, check=True)
    return json.loads(out.stdout)


def test_order_inverter():
    assert run_order(ROOT / "cells/ob_inv_1.cdl") == {
        "P": {"order": ["MMP0"], "sides": [["VPWR", "Y"]], "breaks": 0},
        "N": {"order": ["MMN0"], "sides": [["VGND", "Y"]], "breaks": 0},
        "columns": 1, "aligned": 1,
        # two end contacts' gaps (0.96 um); Y meets itself at the edge, where no lane is drawn
        "sites": 2, "apart": 1, "crossed": 0}


def test_order_nand2_shares_diffusion():
    got = run_order(CASES / "ob_nand2_case.cdl")
    assert got["N"]["breaks"] == 0 and got["P"]["breaks"] == 0
    assert sorted(got["N"]["order"]) == ["MMN0", "MMN1"]


def test_shared_rail_is_no_break():
    got = run_order(CASES / "ob_two_inv_case.cdl")
    assert got["N"]["breaks"] == 0 and got["P"]["breaks"] == 0


def test_order_counts_breaks():
    got = run_order(CASES / "ob_break_case.cdl")
    assert got["N"]["breaks"] == 1 and got["P"]["breaks"] == 1


def test_break_definition_matches_output():
    """A break is two neighbours of a row that share no diffusion net."""
    sub = cdl.parse(CASES / "ob_break_case.cdl")
    stacks = order.order(fold.fold(sub), sub.pins)
    for stack in stacks.values():
        nets = [{p.finger.drain, p.finger.source} for p in stack.items]
        assert stack.breaks == sum(1 for a, b in zip(nets, nets[1:]) if not a & b)


def test_fold_to_template_height():
    sub = cdl.parse(CASES / "ob_wide_case.cdl")
    fingers = fold.fold(sub)
    n = [f for f in fingers if f.kind == "N"]
    p = [f for f in fingers if f.kind == "P"]
    assert len(n) == 2 and all(f.w <= rules.nfet_fold_width for f in n)
    assert len(p) == 2 and all(f.w <= rules.pfet_fold_width for f in p)
    assert abs(sum(f.w for f in n) - 1.08) < 1e-9 and abs(sum(f.w for f in p) - 2.24) < 1e-9


def test_cells_on_the_site_grid(spine_cells):
    """Each central cell's areaid.standardc box, read from its GDS, is the cell: a whole number of
    sites wide, the row tall, at the origin; its LEF SIZE says the same."""
    import gdstk

    for name in CENTRAL:
        lib = gdstk.read_gds(str(spine_cells / f"{name}.gds"))
        top, = [c for c in lib.top_level() if c.name == name]
        stdc = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == rules.LAYER["stdc"]]
        assert len(stdc) == 1, (name, stdc)
        (x0, y0), (x1, y1) = stdc[0]
        sites = x1 / rules.T.site_width
        assert abs(sites - round(sites)) < 1e-6, (name, x1)
        assert abs(x0) < 1e-6 and abs(y0) < 1e-6 and abs(y1 - rules.T.height) < 1e-6, (name, stdc[0])
        macro = (spine_cells / f"{name}.lef").read_text().split(f"MACRO {name}\n")[1]
        size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", macro, re.M)
        assert abs(float(size[1]) - x1) < 1e-6 and abs(float(size[2]) - y1) < 1e-6, (name, size[0])


def test_signal_pins_on_track_crossings():
    cell = build(ROOT / "cells/ob_inv_1.cdl")
    checked = []
    for pin in cell.pins:
        if pin.use != "SIGNAL":
            continue
        x, y = pin.access
        kx = (x - rules.T.li_track_offset) / rules.T.site_width
        ky = (y - rules.T.met1_track_offset) / rules.T.met1_pitch
        assert abs(kx - round(kx)) < 1e-9 and abs(ky - round(ky)) < 1e-9, pin.name
        checked.append(pin.name)
    assert sorted(checked) == ["A", "Y"]  # the check saw every signal pin of the inverter


def test_cases_build(tmp_path):
    for case in ("ob_wide_case",):
        cell = build(CASES / f"{case}.cdl")
        assert cell.width > 0


def test_two_builds_are_byte_identical(spine_cells, tmp_path):
    """The central cells built again here are byte for byte the ones `make cells` built (build/cells,
    which every other test reads); a copy of build/cells with one byte of one GDS changed, or one LEF
    gone, is caught."""
    cdls = [str(ROOT / "cells" / f"{c}.cdl") for c in CENTRAL]
    fresh = tmp_path / "fresh"
    subprocess.run(OBTRACE + ["build", *cdls, "--out", str(fresh)], check=True, capture_output=True)
    built = sorted(f.name for f in fresh.iterdir())
    assert built == sorted(f"{c}.{ext}" for c in CENTRAL for ext in ("gds", "lef")), built
    assert differing(fresh, spine_cells) == []
    stale = tmp_path / "stale"
    stale.mkdir()
    for name in built:
        (stale / name).write_bytes((spine_cells / name).read_bytes())
    gds = bytearray((stale / "ob_dlxtp_1.gds").read_bytes())
    gds[len(gds) // 2] ^= 1
    (stale / "ob_dlxtp_1.gds").write_bytes(bytes(gds))
    (stale / "ob_inv_1.lef").unlink()
    assert differing(fresh, stale) == ["ob_dlxtp_1.gds", "ob_inv_1.lef"]


def test_committed_library_lef_is_regenerated(spine_cells, tmp_path):
    """The library LEF made of the built cells' own LEF (as `make lef` makes it) is the committed one;
    a LEF that is not a cell's, or lacks its END, is refused naming the file."""
    out = tmp_path / "obtrace_sc.lef"
    lefs = [str(spine_cells / f"{c}.lef") for c in CENTRAL]
    subprocess.run(OBTRACE + ["lef", *lefs, "--out", str(out)], check=True, capture_output=True)
    committed = ROOT / "lib/obtrace_sc/obtrace_sc.lef"
    assert out.read_text() == committed.read_text(), "run `make lef` and commit lib/obtrace_sc/"
    text = (spine_cells / "ob_inv_1.lef").read_text()
    for name, bad, said in (("library.lef", committed.read_text(), ":84: 6 MACRO lines, not one"),
                            ("no_end.lef", text.replace("END ob_inv_1\n", ""), "has no 'END ob_inv_1'"),
                            ("missing.lef", None, "no such LEF")):
        if bad is not None:
            (tmp_path / name).write_text(bad)
        r = subprocess.run(OBTRACE + ["lef", lefs[0], str(tmp_path / name), "--out", str(tmp_path / "x.lef")],
                           capture_output=True, text=True)
        assert r.returncode == 2 and f"{tmp_path / name}" in r.stderr and said in r.stderr, (name, r.stderr)
        assert not (tmp_path / "x.lef").exists()  # nothing half-written


def test_split_columns_are_two_poly_pieces_with_their_own_contacts():
    """ob_mux2_case needs columns whose nfet and pfet gates differ (S / S_B): each is drawn as two
    poly pieces of their own nets, each with a licon, poly.2 apart, the P pad above the N pad."""
    from obtrace import search

    sub = cdl.parse(CASES / "ob_mux2_case.cdl")
    arr = order.arrange(fold.fold(sub), sub.pins)
    assert arr.split > 0
    placement, routing, *_ = search._place_and_route(sub, arr)  # the columns as drawn (maybe widened)
    gates = {}
    for g in placement.gates:
        gates.setdefault(g.x, {})[g.kind] = g.net
    split = [x for x, g in gates.items() if len(g) == 2 and g["N"] != g["P"]]
    assert split
    poly = routing.on("poly")
    licon = routing.on("licon")
    for x in split:
        n_net, p_net = gates[x]["N"], gates[x]["P"]
        here = [r for r in poly if r.x0 <= x <= r.x1]
        assert {r.net for r in here} >= {n_net, p_net}, (x, here)
        lo = max(r.y1 for r in here if r.net == n_net)
        hi = min(r.y0 for r in here if r.net == p_net)
        assert hi - lo >= rules.poly_space - 1e-9, (x, lo, hi)
        for net in (n_net, p_net):
            assert any(c.net == net and any(p.net == net and p.contains(c) for p in poly) for c in licon), net


def test_folded_fingers_share_their_contacts():
    """The AND2 x4 output devices are folded into the fewest fingers that fit the template (2.18 um of
    nfet and 4.96 um of pfet: 3 and 5 today); every neighbour in a row shares its diffusion node (no
    break), so n fingers of a device have n + 1 diffusion nodes, not 2n."""
    sub = cdl.parse(CASES / "ob_and2_4_case.cdl")
    fingers = fold.fold(sub)
    for dev, w, limit in (("MMN2", 2.18, rules.nfet_fold_width), ("MMP2", 4.96, rules.pfet_fold_width)):
        mine = [f.w for f in fingers if f.device == dev]
        assert len(mine) == math.ceil(w / limit - 1e-9) > 1, (dev, mine)
        assert abs(sum(mine) - w) < 1e-9 and max(mine) - min(mine) <= rules.grid + 1e-9, (dev, mine)
    arr = order.arrange(fingers, sub.pins)
    for kind in "NP":
        items = arr.stacks[kind].items
        assert arr.stacks[kind].breaks == 0
        assert all(a.right == b.left for a, b in zip(items, items[1:]))


def test_router_failure_names_the_net_and_the_spot(monkeypatch):
    from obtrace.errors import RouteError

    # no widening and one round: the flip-flop cannot route, and the message says where
    monkeypatch.setattr(rules, "route_widen_tries", 0)
    monkeypatch.setattr(rules, "route_iterations", 1)
    with pytest.raises(RouteError) as err:
        build(CASES / "ob_dff_case.cdl")
    text = str(err.value)
    assert re.search(r"ob_dff_case: cannot route: net \S+ .* at x=\d+\.\d{3} y=\d+\.\d{3}$", text), text


@pytest.mark.parametrize("w, columns", [(rules.pfet_split_width, 1),
                                        (round(rules.pfet_split_width + rules.grid, 3), 2)])
def test_split_column_width_limit(w, columns):
    """An nfet and a pfet of different gates share a column (a split column) only if the pfet is at
    most pfet_split_width wide: at the limit they do, one grid wider they go side by side."""
    fingers = [fold.Finger("MN", "MN", "N", "Y", "A", "VGND", 0.42, rules.nfet_model),
               fold.Finger("MP", "MP", "P", "Z", "B", "VPWR", w, rules.pfet_model)]
    arr = order.arrange(fingers, ("Y", "A", "Z", "B"))
    assert (arr.columns, arr.split) == (columns, 2 - columns)


def test_area_report_is_current(spine_cells):
    """lib/obtrace_sc/area.md from the central cells as built now; each cell within its target width,
    or a row of the unmet list says it is over."""
    from obtrace import widths

    now = widths.area_text([spine_cells / f"{c}.lef" for c in CENTRAL])
    assert now == (ROOT / "lib/obtrace_sc/area.md").read_text(), "run `make area` and commit lib/obtrace_sc/area.md"
    # a cell over its target is a row of the unmet list, and a row there means it is over
    unmet = (ROOT / "tests/unmet.toml").read_text()
    for cell, target in TARGET_SITES.items():
        sites = int(re.search(rf"^\| {cell} \| (\d+) \|", now, re.M).group(1))
        listed = re.search(rf'^figure = "{cell} layout', unmet, re.M) is not None
        assert listed == (sites > target), f"{cell}: {sites} sites, target {target}, unmet row: {listed}"


class _Drawn:
    """A routing as the search sees it: its met1 area only."""

    def __init__(self, area):
        self.area = area

    def met1_area(self):
        return self.area


@pytest.mark.parametrize("areas, kept", [((3.0, 2.0, 1.0, 4.0, 5.0), 2), ((1.0, 2.0, 3.0, 4.0, 5.0), 0),
                                         ((5.0, 4.0, 3.0, 2.0, 1.0), 4), ((2.0, 2.0, 3.0, 2.0, 9.0), 0)])
def test_the_least_met1_routing_of_the_narrowest_placement_is_kept(monkeypatch, areas, kept):
    """The narrowest placement routed again at each of rules.route_met1_costs_final: the routing with
    the least met1 is kept, wherever it comes (first, middle, last), the first of equal areas; a
    search that kept the most would keep another."""
    from obtrace import route, search

    costs = ((3.0, 1.0), (5.0, 1.0), (4.0, 4.0), (4.0, 8.0))
    monkeypatch.setattr(rules, "route_met1_costs_final", costs)
    made = iter(_Drawn(a) for a in areas[1:])
    seen = []

    def again(placement, sub, met1_cost=None, off_lane=1.0):
        seen.append((met1_cost, off_lane))
        return next(made)

    monkeypatch.setattr(route, "route", again)
    first = _Drawn(areas[0])
    placement, routing = search._least_met1(None, "placement", first, search.Budget(10))
    assert seen == list(costs) and placement == "placement"
    assert routing.met1_area() == min(areas)
    assert routing is first if kept == 0 else routing.met1_area() == areas[kept]
    assert routing.met1_area() != max(areas)


def test_the_met1_the_search_weighs_is_the_met1_the_gds_holds():
    """Routing.met1_area, which the search minimises, is the met1 between the rails that
    widths.met1_share reads from the cell's GDS (the in-cell met1 of the digests)."""
    from obtrace import cell as cellmod, widths

    sub = cdl.parse(CASES / "ob_mux2_case.cdl")
    _, placement, routing = cellmod.synthesise(sub)
    inner = placement.width * (rules.T.height - rules.T.rail_width)
    share = widths.built_met1_share(build(CASES / "ob_mux2_case.cdl"))
    assert routing.met1_area() > 0
    assert routing.met1_area() / inner == pytest.approx(share, abs=1e-6)


def test_the_least_met1_routings_spend_the_build_s_budget(monkeypatch):
    """Each routing again spends one of the build's budget; none is made past it, and a cost that
    does not route is passed over."""
    from obtrace import route, search

    monkeypatch.setattr(rules, "route_met1_costs_final", ((3.0, 1.0), (5.0, 1.0), (6.0, 1.0)))
    calls = []

    def again(placement, sub, met1_cost=None, off_lane=1.0):
        calls.append(met1_cost)
        if met1_cost == 3.0:
            raise route.RouteError("x", "no routing (test)")
        return _Drawn(0.5)

    monkeypatch.setattr(route, "route", again)
    budget = search.Budget(2)
    _, routing = search._least_met1(None, "p", _Drawn(1.0), budget)
    assert calls == [3.0, 5.0] and budget.left == 0 and routing.met1_area() == 0.5


# each latch in 13 sites or fewer (hs dlxtp_1 16, dlxtn_1 14); the clock gate in 12
# (hs dlclkp_1 14, hd 14 at 0.46 um)
TARGET_SITES = {"ob_dlxtp_1": 13, "ob_dlxtn_1": 13, "ob_dlclkp_1": 12}


def _renamed(path, out):
    """A copy of a CDL whose inner nets are renamed in the reverse of their alphabetical order."""
    sub = cdl.parse(path)
    inner = sorted({n for d in sub.devices for n in (d.drain, d.gate, d.source)} - set(sub.pins))
    new = {n: f"N{len(inner) - k:02d}" for k, n in enumerate(inner)}
    lines = []
    for line in Path(path).read_text().splitlines():
        if line[:1].upper() == "M":
            words = line.split()
            words[1:5] = [new.get(n, n) for n in words[1:5]]
            line = " ".join(words)
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out


def _geometry(cell):
    return sorted((s.layer, s.x0, s.y0, s.x1, s.y1) for s in cell.shapes)


def test_layout_does_not_depend_on_net_names(tmp_path, monkeypatch):
    """The router takes the nets in an order that follows the placement (route.Router._order_key):
    the mux case with its inner nets renamed draws the same shapes.  Taken in the order of their names,
    as the router once did, the renamed mux draws other shapes: the comparison sees it."""
    from obtrace import route

    path = CASES / "ob_mux2_case.cdl"
    renamed = _renamed(path, tmp_path / "ob_mux2_case.cdl")
    assert _geometry(build(path)) == _geometry(build(renamed))
    monkeypatch.setattr(route.Router, "_order_key", lambda self, net: (-len(self.nets[net]), net))
    assert _geometry(build(path)) != _geometry(build(renamed))


# ---------------------------------------------------------------------------------------------
# In-cell met1 (spec T2: met1 only where li1 is blocked), read from the GDS

@pytest.mark.parametrize("cell", params(CENTRAL))
def test_in_cell_met1_within_the_aim(spine_cells, cell):
    import gdstk

    from obtrace import widths

    top = next(c for c in gdstk.read_gds(str(spine_cells / f"{cell}.gds")).cells if c.name == cell)
    share = widths.met1_share(top, rules.T.rail_width / 2)
    assert met1_verdict(share), f"{cell}: in-cell met1 {100 * share:.1f} %"


def _met1_cell(share, box=True):
    """A 4-site cell whose met1 covers `share` of the area between its rails (one strip)."""
    import gdstk

    w, h, half = 4 * rules.T.site_width, rules.T.height, rules.T.rail_width / 2
    c = gdstk.Cell("met1_case")
    if box:
        c.add(gdstk.rectangle((0, 0), (w, h), *rules.LAYER["stdc"]))
    c.add(gdstk.rectangle((0, half), (w * share, h - half), *rules.LAYER["met1"]))
    return c


@pytest.mark.parametrize("share, ok", [(AIM + 0.001, False), (AIM - 0.001, True), (AIM, True)])
def test_met1_aim_at_its_limit(share, ok):
    from obtrace import widths

    got = widths.met1_share(_met1_cell(share), rules.T.rail_width / 2)
    assert abs(got - share) < 2e-4  # the strip's edge on the GDS's 1 nm grid
    assert met1_verdict(got) == ok


def test_met1_share_without_the_cell_box_fails():
    from obtrace import widths

    with pytest.raises(ValueError, match="81/4"):
        widths.met1_share(_met1_cell(0.1, box=False), rules.T.rail_width / 2)


# ---------------------------------------------------------------------------------------------
# The routing budget: a count the synthesiser keeps exactly

@pytest.mark.parametrize("attempts", [1, 5])
def test_a_build_routes_at_most_its_budget(monkeypatch, attempts):
    """Every routing spends one of rules.route_attempts, the shrinking of a routed cell included, and
    none is made past it: a router that always fails is called exactly that many times."""
    from obtrace import route

    calls = []

    def failing(placement, sub, met1_cost=None, off_lane=1.0):
        calls.append(placement.columns)
        raise route.RouteError(sub.name, "no routing (test)")

    monkeypatch.setattr(rules, "route_attempts", attempts)
    monkeypatch.setattr(route, "route", failing)
    with pytest.raises(route.RouteError):
        build(CASES / "ob_dlclkn_case.cdl")
    assert len(calls) == attempts


def test_a_routed_build_stays_within_its_budget(monkeypatch):
    """With the real router, the routings of a cell that needs added columns and several arrangements
    (the clock gate) stop at the budget."""
    from obtrace import route

    calls = []
    real = route.route

    def counted(placement, sub, met1_cost=None, off_lane=1.0):
        calls.append(placement.columns)
        return real(placement, sub, met1_cost, off_lane)

    monkeypatch.setattr(rules, "route_attempts", 6)
    monkeypatch.setattr(route, "route", counted)
    try:
        build(ROOT / "cells" / "ob_dlclkp_1.cdl")
    except route.RouteError:
        pass
    assert 1 <= len(calls) <= 6


# ---------------------------------------------------------------------------------------------
# The rows ordered together

def _rows_alone(sub, fingers):
    """The arrangement as the pairing search alone gives it (each row at its own fewest breaks,
    paired at the fewest columns by order.lanes_key), before the rows are improved together."""
    return order.arrangements(fingers, sub.pins, 1, improve=False)[0]


def _lane_terms(sub, arr):
    """(columns, nets joined N to P in no lane, lanes crossed) of an arrangement: order.lanes_key's
    first three."""
    n, p = order._Row(arr.stacks["N"].items), order._Row(arr.stacks["P"].items)
    shift = arr.cols["P"][0] - arr.cols["N"][0] + n.cols[0] - p.cols[0]
    ctx = order.Nets(frozenset(sub.pins), frozenset(f.gate for f in fold.fold(sub)))
    return order.lanes_key(n.items, p.items, shift, ctx)[:3]


# tests/unmet.toml, the row "the rows improved together lower the lanes crossed": the pairing search,
# which scores every legal pair at the fewest columns by order.lanes_key, hands the climb arrangements
# it does not improve on the key's first three terms in any of the three
CLIMB_ADDS_NOTHING = pytest.mark.xfail(strict=True, reason="tests/unmet.toml: the rows improved together "
                                       "lower the lanes crossed")


@pytest.mark.parametrize("case", [pytest.param(c, marks=CLIMB_ADDS_NOTHING)
                                  for c in ("ob_sdlclkp_case", "ob_dlrbp_case", "ob_dff_case")])
def test_rows_ordered_together_cross_fewer_lanes(case):
    """A NOR before a latch, a latch with reset, a flip-flop: the rows paired at their fewest columns
    leave nets joined N to P without a lane or crossing other nets' lanes, which the rows improved
    together lower, at no more columns."""
    sub = cdl.parse(CASES / f"{case}.cdl")
    fingers = fold.fold(sub)
    alone, together = _rows_alone(sub, fingers), order.arrange(fingers, sub.pins)
    assert _lane_terms(sub, together) < _lane_terms(sub, alone), (_lane_terms(sub, together),
                                                                  _lane_terms(sub, alone))


@pytest.mark.parametrize("case", ["ob_sdlclkp_case", "ob_dlrbp_case", "ob_dlclkp_1"])
def test_the_ordering_for_lanes_joins_more_nets_in_one_gap(case):
    """A NOR before a latch, a latch with reset, the clock gate: ordered for lanes (order.lanes_key),
    fewer nets contacted in both rows lie apart (no gap where both rows contact them, so no lane)
    than ordered as before lanes (order.tracks_key), at the same columns; and each arrangement's
    count is what lanes() finds on it."""
    sub = cdl.parse((CASES if case.endswith("_case") else ROOT / "cells") / f"{case}.cdl")
    fingers = fold.fold(sub)
    lanes = order.arrangements(fingers, sub.pins, 1, judge=order.lanes_key)[0]
    tracks = order.arrangements(fingers, sub.pins, 1, judge=order.tracks_key)[0]
    assert lanes.columns == tracks.columns
    assert lanes.apart < tracks.apart, (lanes.apart, tracks.apart)
    for arr in (lanes, tracks):
        assert _lane_terms(sub, arr) == (arr.columns, arr.apart, arr.crossed)


def test_an_empty_column_is_taken_out_only_where_legal():
    """place.narrow takes out an empty column of both rows, never a column holding a finger, and never
    one whose removal would put two fingers of a row side by side that share no diffusion (a break)."""
    from obtrace import place

    sub = cdl.parse(CASES / "ob_break_case.cdl")
    arr = order.arrange(fold.fold(sub), sub.pins)
    cols = arr.cols
    assert place.narrow(arr.stacks, place.widen(cols, 2), 2) == cols
    for at in range(arr.columns):
        assert place.narrow(arr.stacks, cols, at) is None, at  # every column holds a finger
    # one row of two fingers that share no net, a break column between them: it cannot go
    fa = fold.Finger("MA", "MA", "N", "Y", "A", "VGND", 0.42, rules.nfet_model)
    fb = fold.Finger("MB", "MB", "N", "Q", "G", "D", 0.42, rules.nfet_model)
    stacks = {"N": order.Stack("N", [order.Placed(fa, "Y", "VGND"), order.Placed(fb, "D", "Q")], 1),
              "P": order.Stack("P", [], 0)}
    assert place.narrow(stacks, {"N": [0, 2], "P": []}, 1) is None
    assert place.narrow(stacks, {"N": [0, 3], "P": []}, 1) == {"N": [0, 2], "P": []}


@pytest.mark.parametrize("gap", [1, 2, 3, 4])
def test_a_node_widened_by_several_columns_keeps_its_diffusion(gap):
    """Two pfets sharing a node, with 0 to 3 empty columns put between them by the router's widening:
    their diffusion stays one piece across the gap (a generated corpus netlist, 16 devices, failed LVS
    with the node split in two where three columns had been inserted: each side reached one pitch,
    which closes a gap of one column only), and the node keeps one net."""
    from obtrace import place

    fa = fold.Finger("MA", "MA", "P", "Y", "A", "n1", 0.65, rules.pfet_model)
    fb = fold.Finger("MB", "MB", "P", "n1", "B", "VPWR", 0.995, rules.pfet_model)
    stacks = {"P": order.Stack("P", [order.Placed(fa, "Y", "n1"), order.Placed(fb, "n1", "VPWR")], 0),
              "N": order.Stack("N", [], 0)}
    sub = cdl.Subckt("scene", ["A", "B", "Y", "VGND", "VNB", "VPB", "VPWR"])
    placed = place.place(sub, stacks, {"P": [0, gap], "N": []})
    left, right = sorted((r for r in placed.diff if r.layer == "diff"), key=lambda r: r.x0)
    assert left.x1 >= right.x0 - 1e-9, (gap, left, right)
    ga, gb = sorted((g.x for g in placed.gates))
    between = {n.net for n in placed.nodes if ga < n.x < gb}
    assert between == {"n1"}, (gap, between)


@pytest.mark.parametrize("turn", [False, True])
def test_a_slot_between_shapes_that_barely_face_is_filled_at_full_width(turn):
    """Two poly shapes of one net 0.04 um apart that face each other over 0.03 um only (a gate pad and
    a jogged pad of the same input, as ob_sdlclkp_case first drew them): a bridge as tall as the slot
    and as wide as poly.1a hung a 0.04 um tab beside one of them (poly.1a in all three tools).  Every
    filler must be at least the width rule both ways, so that each point of the net lies in a
    0.15 um square of poly; turned by 90 degrees the same holds."""
    from obtrace.geom import Rect
    from obtrace.route.draw import fill

    def r(x0, y0, x1, y1):
        return Rect("poly", y0, x0, y1, x1, "M") if turn else Rect("poly", x0, y0, x1, y1, "M")

    a, b = r(0.825, 1.5, 1.095, 1.83), r(1.065, 1.87, 1.515, 2.2)
    out = fill([a, b])
    added = [f for f in out if f not in (a, b)]
    assert added, "the slot was left open"
    for f in added:
        assert f.width >= rules.poly_width - 1e-9 and f.height >= rules.poly_width - 1e-9, f


# ---------------------------------------------------------------------------------------------
# The two groups of arrangements: the ordering for lanes within rules.route_attempts_first

class _Arr:
    def __init__(self, tag, needs):
        self.tag, self.needs, self.sites = tag, needs, 1  # routings it takes to route


class _Placed:
    width = rules.T.site_width


def _groups_search(monkeypatch, needs_first, needs_second=1):
    """search.narrowest over one arrangement ordered for lanes that routes at its `needs_first`-th
    routing and one ordered for track density that routes at its `needs_second`-th; (the routing
    kept, the routings each spent, the budget's routings left)."""
    from obtrace import search

    spent = {"lanes": 0, "tracks": 0}

    def place_and_route(sub, arrangement, limit, budget):
        while budget.spend():
            spent[arrangement.tag] += 1
            if spent[arrangement.tag] == arrangement.needs:
                return _Placed(), _Drawn(1.0), arrangement, {}
        raise search.RouteError("x", "no routing left (test)")

    kept = {}
    monkeypatch.setattr(search, "_place_and_route", place_and_route)
    monkeypatch.setattr(search, "_shrink", lambda sub, p, r, a, c, budget: (p, r, a, c))

    def least(sub, placement, routing, budget):
        kept["left"] = budget.left
        return placement, routing

    monkeypatch.setattr(search, "_least_met1", least)
    groups = iter([[_Arr("lanes", needs_first)], [_Arr("tracks", needs_second)]])
    try:
        placement, routing = search.narrowest(None, groups)
    except search.RouteError:
        return None, spent, None
    return routing, spent, kept["left"]


@pytest.mark.parametrize("needs, group, spent_tracks", [
    (rules.route_attempts_first, "lanes", 0),       # at the first group's last routing: kept
    (rules.route_attempts_first + 1, "tracks", 1),  # one past it: the second group routes
])
def test_the_lanes_group_routes_within_its_share(monkeypatch, needs, group, spent_tracks):
    """The arrangements ordered for lanes have rules.route_attempts_first routings; the one that routes
    at the last of them is kept, the one that would need one more leaves the build to the arrangements
    ordered for track density, with the rest of rules.route_attempts."""
    _, spent, left = _groups_search(monkeypatch, needs)
    assert spent["lanes"] == min(needs, rules.route_attempts_first)
    assert spent["tracks"] == spent_tracks
    assert left == rules.route_attempts - spent["lanes"] - spent["tracks"]
    assert (spent_tracks == 0) == (group == "lanes")


def test_a_share_of_the_budget_spends_from_both():
    """Budget.share: at most its count and never past what its parent has left."""
    from obtrace.search import Budget

    whole = Budget(5)
    part = whole.share(3)
    assert [part.spend() for _ in range(4)] == [True, True, True, False]
    assert whole.left == 2
    small = Budget(2).share(3)
    assert [small.spend() for _ in range(3)] == [True, True, False]


def test_where_neither_group_routes_the_build_spends_its_whole_budget(monkeypatch):
    """Neither ordering routes: the lanes' group spends its share, the other the rest, and the build
    fails with no routing past rules.route_attempts."""
    never = rules.route_attempts + 1
    routing, spent, _ = _groups_search(monkeypatch, never, never)
    assert routing is None
    assert spent == {"lanes": rules.route_attempts_first,
                     "tracks": rules.route_attempts - rules.route_attempts_first}
