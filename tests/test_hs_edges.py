"""The hs edges the template is built to meet (obtrace/rules.py, hs_*) hold at both edges of every
sky130_fd_sc_hs cell of the kit's flow ($FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds, read
where it lies), and each hs_* value is the measured extreme, not a guess: together with the mixed
abutment array (test_mixed_abutment.py), which puts our cells beside a set of hs cells under the three
DRC tools, this is what lets any hs cell stand beside any of ours.

Each edge is seen with the cell's interior at x > 0 (the right edge mirrored)."""

import gdstk
import pytest

from obtrace import kit, rules
from obtrace.errors import NoKit
from obtrace.rules import T

PREFIX = "sky130_fd_sc_hs__"
L = rules.LAYER
LVTN = (125, 44)  # hs nfets are lvt; we draw none (layer from sky130A.lyp)
EPS = 1e-4  # um: a sliver thinner than the 5 nm grid
FAR = 10.0  # um: beyond any cell


@pytest.fixture(scope="module")
def edges():
    """[(cell, side, {layer key: [polygons of the cell, edge at x = 0, interior x > 0]})]"""
    try:
        path = kit.hs_file(kit.HS_GDS)
    except NoKit as err:
        pytest.fail(f"nokit: {err}")
    out = []
    keys = ["nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "nsdm", "psdm", "npc",
            "hvtp", "stdc"]
    for cell in gdstk.read_gds(str(path)).cells:
        if not cell.name.startswith(PREFIX):
            continue
        layers = {k: cell.get_polygons(layer=L[k][0], datatype=L[k][1]) for k in keys}
        layers["lvtn"] = cell.get_polygons(layer=LVTN[0], datatype=LVTN[1])
        if not layers["stdc"]:
            continue
        (x0, _), (x1, _) = gdstk.Polygon([p for q in layers["stdc"] for p in q.points]).bounding_box()
        for side, to_edge in (("left", lambda x: x - x0), ("right", lambda x: x1 - x)):
            moved = {k: [gdstk.Polygon([(to_edge(x), y) for x, y in p.points]) for p in polys]
                     for k, polys in layers.items()}
            out.append((cell.name[len(PREFIX):], side, moved))
    assert len(out) > 700, "the hs library should hold some 390 cells with an 81/4 box"
    return out


def clip(polys, x0, y0, x1, y1):
    return gdstk.boolean(polys, gdstk.rectangle((x0, y0), (x1, y1)), "and") if polys else []


def area(polys):
    return sum(p.area() for p in polys)


def spans_at_edge(polys):
    """The y intervals a layer covers just inside the edge."""
    out = []
    for p in clip(polys, 0, -FAR, EPS * 10, FAR):
        (_, y0), (_, y1) = p.bounding_box()
        out.append((round(y0, 3), round(y1, 3)))
    return sorted(out)


def rail_spans(key):
    """The y intervals of our rails on a layer (met1 or li1)."""
    half = T.rail_width / 2 if key == "met1" else T.li_rail_half
    return [(round(y - half, 3), round(y + half, 3)) for y in (rules.vgnd_rail_y, T.height)]


def rails(key):
    """The rail bands of a layer (met1 or li1) across the whole edge region."""
    return [gdstk.rectangle((-FAR, y0), (FAR, y1)) for y0, y1 in rail_spans(key)]


def closest(polys):
    """Distance from the edge to the nearest polygon inside the cell (FAR if none)."""
    xs = [p.bounding_box()[0][0] for p in polys if p.bounding_box()[1][0] > EPS]
    return round(min(xs), 4) if xs else FAR


def test_nwell_at_every_edge_is_the_templates(edges):
    want = area([gdstk.rectangle((-rules.hs_well_overhang, rules.hs_nwell_bottom),
                                 (0, T.height + rules.hs_well_overhang))])
    for name, side, lay in edges:
        outside = clip(lay["nwell"], -FAR, -FAR, 0, FAR)
        box = gdstk.Polygon([p for q in outside for p in q.points]).bounding_box() if outside else None
        box = tuple(tuple(round(v, 3) for v in corner) for corner in box) if box else None
        assert abs(area(outside) - want) < EPS and box == (
            (-rules.hs_well_overhang, rules.hs_nwell_bottom), (0, T.nwell_top)), (name, side, box)


def test_rails_at_every_edge_are_the_templates(edges):
    """met1 rails 0.49 wide and li1 rails 0.17 wide on both edges: ours merge with them."""
    for name, side, lay in edges:
        for key in ("met1", "li1"):
            at, rail = spans_at_edge(lay[key]), rail_spans(key)
            assert [s for s in at if s in rail] == rail, (name, side, key, at)


def test_nothing_else_comes_nearer_the_edge_than_half_its_spacing(edges):
    """Away from the rails every drawn layer of hs keeps half its spacing rule from the edge, as ours
    does (rules.T.*_edge_margin): two cells side by side then keep the whole rule."""
    half = {"diff": rules.diff_space / 2, "tap": rules.diff_space / 2, "poly": rules.poly_space / 2,
            "licon": rules.licon_space / 2, "li1": rules.li_space / 2, "mcon": rules.mcon_space / 2,
            "met1": rules.met1_space / 2}
    worst = {}
    for name, side, lay in edges:
        for key, h in half.items():
            polys = lay[key]
            if key in ("li1", "met1"):
                polys = gdstk.boolean(polys, rails(key), "not") if polys else []
            if key == "mcon":  # the rail contacts sit on the rails
                polys = [p for p in polys if not any(abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y) < EPS
                                                     for y in (rules.vgnd_rail_y, T.height))]
            d = closest(polys)
            worst[key] = min(worst.get(key, FAR), d)
            assert d >= h - EPS, (name, side, key, d)
    # the template's own margins are the same halves (rounded up to the grid)
    assert worst["diff"] >= T.diff_edge_margin - EPS and worst["poly"] >= T.poly_edge_margin - EPS
    assert worst["li1"] >= T.li_edge_margin - EPS


def test_implant_bands_at_every_edge(edges):
    """P implant at an hs edge starts at hs_psdm_edge_bottom_min or higher, or is a tap's box like our
    p-tap's; N implant ends at the well edge, or is a tap's box like our n-tap's.  Our tap's implant
    boxes keep nsd.2/psd.2 from the first kind and merge with the second."""
    lowest = FAR
    for name, side, lay in edges:
        for y0, y1 in spans_at_edge(lay["psdm"]):
            assert y0 >= rules.hs_psdm_edge_bottom_min - EPS or (y0, y1) == T.ptap_implant, (name, side, y0, y1)
            if y0 >= rules.hs_psdm_edge_bottom_min - EPS:
                lowest = min(lowest, y0)
        for y0, y1 in spans_at_edge(lay["nsdm"]):
            assert (y0 >= T.nsdm_bottom - EPS and y1 <= rules.hs_nwell_bottom + EPS) or (y0, y1) == T.ntap_implant \
                or (y0, y1) == (T.nsdm_bottom, -T.nsdm_bottom), (name, side, y0, y1)
    assert lowest == rules.hs_psdm_edge_bottom_min, "hs_psdm_edge_bottom_min is not the measured lowest"
    assert T.ptap_implant[1] + rules.implant_space <= rules.hs_psdm_edge_bottom_min + EPS
    assert T.ntap_implant[0] - rules.implant_space >= rules.hs_nwell_bottom - EPS


def test_npc_bands_at_every_edge_meet_ours(edges):
    hi_bottom, lo_top, low_top = 0.0, FAR, 0.0
    for name, side, lay in edges:
        for y0, y1 in spans_at_edge(lay["npc"]):
            if y1 <= rules.hs_npc_edge_low_top + EPS:
                low_top = max(low_top, y1)
                continue
            assert y0 <= rules.hs_npc_edge_bottom_max + EPS and y1 >= rules.hs_npc_edge_top_min - EPS, (name, side, y0, y1)
            hi_bottom, lo_top = max(hi_bottom, y0), min(lo_top, y1)
    assert (hi_bottom, lo_top, low_top) == (rules.hs_npc_edge_bottom_max, rules.hs_npc_edge_top_min,
                                            rules.hs_npc_edge_low_top), "the hs_npc_edge_* values are not the measured extremes"
    # our band: one shape with each kind of hs band, npc.1 tall where they meet, npc.2 from the low ones
    assert min(T.npc_top, lo_top) - max(T.npc_bottom, hi_bottom) >= rules.npc_width - EPS
    assert T.npc_bottom - low_top >= rules.npc_space - EPS


def test_lvtn_inset_and_no_hvtp(edges):
    insets = []
    for name, side, lay in edges:
        assert not lay["hvtp"], (name, "hs pfets are not hvt")
        if lay["lvtn"]:
            insets.append(closest(lay["lvtn"]))
    assert min(insets) == rules.hs_lvtn_inset
    assert rules.hs_lvtn_inset + T.hvtp_inset >= rules.lvtn_hvtp_space - EPS  # lvtn.9 across the edge


def _ndiff_near_our_well(lay, bottom):
    """hs n-diffusion closer than difftap.9 to our n-well's overhang into the hs cell, were our well's
    bottom at `bottom`."""
    ndiff = gdstk.boolean(lay["diff"], lay["nwell"], "not") if lay["diff"] else []
    if not ndiff:
        return []
    probe = gdstk.rectangle((0, bottom), (rules.hs_well_overhang, T.height + FAR))
    reach = gdstk.offset(probe, rules.ndiff_nwell_space - EPS, join="round", tolerance=EPS)
    return gdstk.boolean(reach, ndiff, "and")


def test_nwell_bottom_is_as_low_as_hs_allows(edges):
    """At hs_nwell_bottom our well's overhang keeps difftap.9 from every hs n-diffusion; one grid
    lower it does not, beside the cells rules.py names."""
    at = [(n, s) for n, s, lay in edges if _ndiff_near_our_well(lay, rules.hs_nwell_bottom)]
    assert at == []
    lower = {n for n, s, lay in edges if _ndiff_near_our_well(lay, round(rules.hs_nwell_bottom - rules.grid, 3))}
    assert {"and3_1", "o211a_1", "a21bo_1", "maj3_1"} <= lower, sorted(lower)
