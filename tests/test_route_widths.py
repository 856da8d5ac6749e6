"""The width rule on the router's drawn shapes, corner to corner too (li.1, m1.1, poly.1a).

A routing is drawn only if each net's pieces on each layer, joined, keep the layer's width
(route.draw.check_widths, reading geom.narrow_spots); the search then goes on with the next width or
arrangement, so no cell is written with a piece narrower than the rule.  Here:
  - narrow_spots at its limit on each side, beside Magic, sky130A_mr.drc and the FEOL lydrc run on
    the same scenes (one GDS, one region per scene): a step whose inner corners are 0.17 um apart
    across the diagonal passes, one a grid step closer fails (li1; met1 at 0.14);
  - the corner filler of route.draw.fill: the block it drew over a diagonal gap met each shape corner
    to corner, a step narrower than li.1 that Magic, sky130A_mr.drc and lydrc each count as four
    li.1 pieces (the kind of fault reported in the N row of a held-back 12-device clocked-CMOS
    latch; that latch's own drawing was not reproduced); it now reaches the width rule into both;
  - check_widths refuses one narrow net on one layer among clean ones, on each layer;
  - fillers that open new slots beside each other are refused at rules.route_fill_limit.
"""

import json
import math

import pytest

from conftest import REPO, fresh_run, signoff
from obtrace import gds, rules
from obtrace.cell import Cell
from obtrace.geom import Rect, narrow_spots
from obtrace.errors import RouteError
from obtrace.route.draw import check_widths, fill
from obtrace.route.shapes import WIDTH

G = rules.grid
LI, M1 = rules.li_width, rules.met1_width


def step(layer, w, dx, dy, sense=1, x=0.0, y=0.0, net="n"):
    """Two pieces of one net, `w` wide and 1 um tall, the upper one shifted by dx to the right
    (sense 1) or left (-1) and overlapping the lower by dy: their inner corners are hypot(dx, dy)
    apart across the diagonal."""
    lo = Rect(layer, x, y, x + w, y + 1.0, net)
    shift = sense * (w - dx)
    hi = Rect(layer, x + shift, y + 1.0 - dy, x + shift + w, y + 2.0, net)
    return [lo, hi]


def bar(layer, width, across, x=0.0, y=0.0, net="n"):
    """One piece `width` wide: a vertical bar, or `across`, a horizontal one."""
    return [Rect(layer, x, y, x + 1.0, y + width, net) if across else Rect(layer, x, y, x + width, y + 1.0, net)]


def touch(layer, w, x=0.0, y=0.0, net="n"):
    """Two squares of one net that meet at one corner only."""
    return [Rect(layer, x, y, x + 2 * w, y + 2 * w, net), Rect(layer, x + 2 * w, y + 2 * w, x + 4 * w, y + 4 * w, net)]


def _grid_pair(w):
    """(dx, dy) on the grid with hypot(dx, dy) >= w and nearest to it, and the same with dy one grid
    step less (below w)."""
    best = None
    for i in range(1, round(w / G) + 1):
        dx = round(i * G, 3)
        dy = round(math.ceil(round(math.sqrt(max(w * w - dx * dx, 0)) / G, 6)) * G, 3)
        if dy >= G and dy < w and (best is None or math.hypot(dx, dy) < math.hypot(*best)):
            best = (dx, dy)
    return best, (best[0], round(best[1] - G, 3))


# each scene: (layer, shapes at the origin) and whether it keeps the width rule
def scenes():
    out = {}
    for layer, w in (("li1", LI), ("met1", M1)):
        inside, past = _grid_pair(w)
        for sense, name in ((1, "rising"), (-1, "falling")):
            out[f"{layer} step {name} {math.hypot(*inside):.4f}"] = (step(layer, w, *inside, sense), True)
            out[f"{layer} step {name} {math.hypot(*past):.4f}"] = (step(layer, w, *past, sense), False)
        for across in (False, True):
            kind = "horizontal" if across else "vertical"
            out[f"{layer} {kind} bar {w}"] = (bar(layer, w, across), True)
            out[f"{layer} {kind} bar {round(w - G, 3)}"] = (bar(layer, round(w - G, 3), across), False)
        out[f"{layer} corners touching"] = (touch(layer, w), False)
    return out


SCENES = scenes()


def test_the_steps_sit_at_the_limit():
    inside, past = _grid_pair(LI)
    assert math.hypot(*inside) == pytest.approx(LI) and math.hypot(*past) < LI
    inside, past = _grid_pair(M1)
    assert M1 <= math.hypot(*inside) < M1 + G and math.hypot(*past) < M1


@pytest.mark.parametrize("name", SCENES)
def test_narrow_spots_at_the_limit(name):
    shapes, clean = SCENES[name]
    w = WIDTH[shapes[0].layer]
    assert (narrow_spots(shapes, w) == []) == clean, narrow_spots(shapes, w)
    # the same shapes in the other order
    assert (narrow_spots(list(reversed(shapes)), w) == []) == clean


def test_narrow_spots_of_nothing_is_nothing_and_a_wide_union_is_clean():
    assert narrow_spots([], LI) == []
    # an L, a T and a cross of bars at the width rule, each drawn from overlapping pieces
    l_shape = [Rect("li1", 0, 0, LI, 1), Rect("li1", 0, 0, 1, LI)]
    t_shape = [Rect("li1", 0, 1 - LI, 1, 1), Rect("li1", 0.5, 0, 0.5 + LI, 1)]
    cross = [Rect("li1", 0, 0.4, 1, 0.4 + LI), Rect("li1", 0.4, 0, 0.4 + LI, 1)]
    for shapes in (l_shape, t_shape, cross):
        assert narrow_spots(shapes, LI) == []


def test_the_decks_agree_with_narrow_spots(tmp_path):
    """Every scene in one GDS, one region each, 3 um apart: each tool counts a violation in a scene's
    region exactly where narrow_spots finds one, and none outside every region."""
    from signoff import drc

    run = fresh_run(REPO / "build" / "tests" / "route_widths")
    shapes, regions = [], {}
    for k, (name, (scene, _)) in enumerate(SCENES.items()):
        x, y = 3.0 * (k % 6), 3.0 * (k // 6)
        shapes += [Rect(r.layer, r.x0 + x, r.y0 + y, r.x1 + x, r.y1 + y, r.net) for r in scene]
        regions[name] = [x - 0.5, y - 0.5, x + 2.5, y + 2.5]
    cell = Cell("route_widths", "scene", 20.0, shapes, [])
    gds.to_library(cell).write_gds(tmp_path / "route_widths.gds")
    (tmp_path / "regions.json").write_text(json.dumps(regions))
    signoff("drc.py", tmp_path / "route_widths.gds", "route_widths", "--run", run,
            "--regions", tmp_path / "regions.json")
    rows = drc.region_totals((run / "drc.md").read_text())
    assert set(rows) == set(SCENES) | {drc.OUTSIDE}, rows
    for name, (_, clean) in SCENES.items():
        for tool in ("magic", "mr", "lydrc"):
            count = rows[name][tool]
            assert isinstance(count, int), (name, tool, count)
            assert (count == 0) == clean, (name, tool, count)
    assert rows[drc.OUTSIDE] == {"magic": 0, "mr": 0, "lydrc": 0}


@pytest.mark.parametrize("sense", (1, -1))
@pytest.mark.parametrize("upper", (False, True))
def test_the_corner_filler_keeps_li1_wide(sense, upper):
    """Two li1 pieces of one net 0.08 apart across and 0.05 up, diagonal to each other (both senses,
    either one first): the filler joins them, and no part of the union is narrower than li.1.  The
    block of the minimum width each way over the gap met both pieces corner to corner."""
    a = Rect("li1", 0, 0, LI, 1.0, "n")
    b = Rect("li1", LI + 0.08, 1.05, 2 * LI + 0.08, 2.0, "n")
    if sense < 0:
        a, b = (Rect("li1", -r.x1, r.y0, -r.x0, r.y1, "n") for r in (a, b))
    out = fill([b, a] if upper else [a, b])
    assert len(out) == 3
    f = out[2]
    assert f.x0 <= min(a.x1, b.x1) and f.x1 >= max(a.x0, b.x0)  # across the gap
    assert narrow_spots(out, LI) == []
    # the old block: the minimum width each way about the gap's middle
    mid_x = (min(a.x1, b.x1) + max(a.x0, b.x0)) / 2
    old = Rect("li1", mid_x - LI / 2, 1.025 - LI / 2, mid_x + LI / 2, 1.025 + LI / 2, "n")
    assert narrow_spots([a, b, old], LI)


def test_the_corner_filler_keeps_the_block_a_slot_filler_covers():
    """Where a straight slot's filler covers the step the minimum block leaves, the minimum block
    is the one drawn, as before (a staircase of one net from ob_muxlat_case's drawing, moved to the
    origin): the layouts that did not step are unchanged."""
    stairs = [Rect("li1", 0.0, 0.0, 0.41, 0.17, "n"), Rect("li1", 0.24, 0.0, 0.41, 0.54, "n"),
              Rect("li1", 0.24, 0.37, 0.65, 0.54, "n"), Rect("li1", 0.48, 0.37, 0.65, 0.91, "n"),
              Rect("li1", 0.72, 0.66, 0.89, 0.99, "n")]
    out = fill(stairs)
    assert out[len(stairs):] == [Rect("li1", 0.6, 0.515, 0.77, 0.685, "n"),  # the minimum block
                                 Rect("li1", 0.65, 0.66, 0.72, 0.91, "n")]  # the slot's filler
    assert narrow_spots(out, LI) == []


@pytest.mark.parametrize("layer", ("li1", "met1", "poly"))
def test_check_widths_refuses_the_one_narrow_net(layer):
    """Three nets on each layer, all at the width rule; one net on `layer` steps a grid below it
    across a corner: the routing is refused naming that net and the rule, and passes without it."""
    w = WIDTH[layer]
    inside, past = _grid_pair(w)
    clean = []
    for k, lay in enumerate(("li1", "met1", "poly")):
        for j, net in enumerate(("a", "b", "c")):
            clean += step(lay, WIDTH[lay], *_grid_pair(WIDTH[lay])[0], x=3.0 * j, y=3.0 * k, net=net)
    check_widths(clean, "scene")
    row = ("li1", "met1", "poly").index(layer)
    bad = [r for r in clean if not (r.layer == layer and r.net == "b")]
    bad += step(layer, w, *past, x=3.0, y=3.0 * row, net="b")
    with pytest.raises(RouteError) as err:
        check_widths(bad, "scene")
    rule = {"li1": "li.1", "met1": "m1.1", "poly": "poly.1a"}[layer]
    assert f"net b: {layer} narrower than {rule}" in str(err.value) and err.value.net == "b"


# net Q's li1 pieces as the router drew them in one routing of ob_c2mos_fill_case (before its fillers)
UNSETTLED = [Rect("li1", 3.515, 2.32, 4.885, 2.49, "Q"), Rect("li1", 4.715, 1.95, 4.885, 2.49, "Q"),
             Rect("li1", 4.715, 1.95, 5.365, 2.12, "Q"), Rect("li1", 4.955, 1.87, 5.125, 2.2, "Q"),
             Rect("li1", 5.195, 1.58, 5.365, 2.12, "Q"), Rect("li1", 5.195, 1.58, 5.605, 1.75, "Q")]


def test_fillers_that_do_not_settle_are_refused_at_the_limit():
    """A gate pad standing 0.08 um out of the wire it sits on, between two other wires of its net:
    each filler opens a slot beside the last, a grid step on (the build of ob_c2mos_fill_case did
    not end in 5 minutes).  The drawing is refused once rules.route_fill_limit fillers are drawn,
    naming the net; the build goes on at another width (tests/cases/ob_c2mos_fill_case.cdl)."""
    with pytest.raises(RouteError) as err:
        fill(UNSETTLED, "scene")
    assert f"net Q: the li1 fillers do not settle within {rules.route_fill_limit}" in str(err.value)


def test_the_fill_limit_at_its_limit(monkeypatch):
    """The staircase above takes two fillers: drawn at a limit of two, refused at one."""
    stairs = [Rect("li1", 0.0, 0.0, 0.41, 0.17, "n"), Rect("li1", 0.24, 0.0, 0.41, 0.54, "n"),
              Rect("li1", 0.24, 0.37, 0.65, 0.54, "n"), Rect("li1", 0.48, 0.37, 0.65, 0.91, "n"),
              Rect("li1", 0.72, 0.66, 0.89, 0.99, "n")]
    monkeypatch.setattr(rules, "route_fill_limit", 2)
    assert len(fill(stairs)) == len(stairs) + 2
    monkeypatch.setattr(rules, "route_fill_limit", 1)
    with pytest.raises(RouteError, match="do not settle within 1"):
        fill(stairs)
