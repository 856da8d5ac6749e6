"""Planted faults on damaged copies of our own cells, each beside the check that must catch it.
(The LEF pin fault is in test_signoff_lef.py, the Liberty delay fault in test_char_*.py.)
A tap or fill cell has no device, so netgen checks nothing in it: its damaged copies (a tap contact
removed, a rail cut or one grid short) must fail the probe checks of cell LVS (signoff/probes.py)."""

import re

import gdstk
import pytest

from conftest import REPO, SPINE, damaged_build, signoff
from obtrace import rules


def test_rule_table_spacing_cut_is_caught_by_both_drc_tools(spine_cells, tmp_path):
    # a damaged copy of the package whose licon spacing is one grid under licon.2 (0.17 um): the
    # stacked diffusion contacts of ob_inv_1's pfet and the tap contacts of the tap cell are drawn
    # 0.165 um apart (the other spacings of the template are halved at the cell edge and rounded
    # up to the grid, so a one-grid cut of them draws the same cells)
    cells = damaged_build(tmp_path, "licon_space", 0.165,
                          [REPO / "cells" / f"{c}.cdl" for c in SPINE], tmp_path / "cells")
    changed = [c for c in SPINE if (cells / f"{c}.gds").read_bytes() != (spine_cells / f"{c}.gds").read_bytes()]
    assert "ob_inv_1" in changed and "ob_tapvpwrvgnd_1" in changed, "the damaged rule table drew the same layout"
    r = signoff("arrays.py", cells, "--tap", "ob_tapvpwrvgnd_1", "--out", tmp_path / "arr",
                "--cells", *SPINE, "--array", "ob_array")
    assert r.returncode == 0, r.stderr
    r = signoff("drc.py", tmp_path / "arr" / "ob_array.gds", "ob_array", "--run", tmp_path / "drc")
    md = (tmp_path / "drc" / "drc.md").read_text()
    assert r.returncode == 1, md
    # each tool, on its own row, names the licon spacing rule
    assert re.search(r"^\| magic \| [^|]*\(licon\.2\) \| [1-9]", md, re.M), md
    assert re.search(r"^\| mr \| licon\.2 \| [1-9]", md, re.M), md
    assert re.search(r"^\| lydrc \| licon\.2 \| [1-9]", md, re.M), md


def _without_only_contact(src, dst, x, y):
    """Copy of a cell GDS with the licon at (x, y) removed."""
    lib = gdstk.read_gds(str(src))
    cell = lib.top_level()[0]
    licon = rules.LAYER["licon"]
    hit = [p for p in cell.polygons if (p.layer, p.datatype) == licon
           and abs(sum(p.bounding_box()[0][0:1] + p.bounding_box()[1][0:1]) / 2 - x) < rules.grid
           and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y) < rules.grid]
    assert len(hit) == 1, f"expected one licon at ({x}, {y}), found {len(hit)}"
    cell.remove(*hit)
    lib.write_gds(str(dst))


def test_only_contact_of_a_node_removed_is_caught_by_lvs(spine_cells, tmp_path):
    from obtrace.cell import build

    cell = build(REPO / "cells" / "ob_inv_1.cdl")
    # the N drain of Y has one licon: without it the nfet drain floats
    y_licons = [r for r in cell.shapes if r.layer == "licon" and r.net == "Y"
                and r.y1 < rules.T.gate_contact_y]
    assert len(y_licons) == 1
    c = y_licons[0]
    bad = tmp_path / "ob_inv_1.gds"
    _without_only_contact(spine_cells / "ob_inv_1.gds", bad, (c.x0 + c.x1) / 2, (c.y0 + c.y1) / 2)
    good = signoff("lvs.py", "ob_inv_1", "--gds", spine_cells / "ob_inv_1.gds", "--cdl",
                   REPO / "cells/ob_inv_1.cdl", "--run", tmp_path / "good")
    assert good.returncode == 0, good.stdout
    r = signoff("lvs.py", "ob_inv_1", "--gds", bad, "--cdl", REPO / "cells/ob_inv_1.cdl",
                "--run", tmp_path / "bad")
    assert r.returncode == 1, r.stdout + r.stderr
    assert "FAIL" in (tmp_path / "bad" / "lvs.md").read_text()


def _damaged(src, dst, remove, add=()):
    """Copy of a one-cell GDS without the shapes remove(layer pair, bbox) picks, plus rectangles add."""
    lib = gdstk.read_gds(str(src))
    cell = lib.top_level()[0]
    hit = [p for p in cell.polygons if remove((p.layer, p.datatype), p.bounding_box())]
    assert hit, "the planted fault removed nothing"
    cell.remove(*hit)
    for layer, (x0, y0), (x1, y1) in add:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=rules.LAYER[layer][0], datatype=rules.LAYER[layer][1]))
    lib.write_gds(str(dst))


def _at(layer, x, y):
    """A picker for the shape of layer (a rules.LAYER key) centred on (x, y)."""
    def pick(ld, box):
        (x0, y0), (x1, y1) = box
        return (ld == rules.LAYER[layer] and abs((x0 + x1) / 2 - x) < rules.grid
                and abs((y0 + y1) / 2 - y) < rules.grid)
    return pick


def _rail(rail):
    """A picker for the rail's met1 drawing and pin shapes."""
    y = rules.T.height if rail == "VPWR" else rules.vgnd_rail_y
    return lambda ld, box: (ld in (rules.LAYER["met1"], rules.LAYER["met1_pin"])
                            and box[0][1] < y < box[1][1])


def _tap_contact(layer, net):
    """A picker for every contact of one layer on the tap of net (the tap has a column of licons
    and one mcon onto each rail): all of them go, so that nothing else joins the tap to its rail."""
    from obtrace.cell import build

    tap = build(REPO / "cells" / "ob_tapvpwrvgnd_1.cdl")
    c = [r for r in tap.shapes if r.layer == layer and r.net == net]
    assert c, (layer, net)
    picks = [_at(layer, (r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2) for r in c]
    return lambda ld, box: any(pick(ld, box) for pick in picks)


def _rail_pieces(rail, pieces):
    h = rules.T.rail_width / 2
    y = rules.T.height if rail == "VPWR" else rules.vgnd_rail_y
    return [(layer, (x0, y - h), (x1, y + h)) for x0, x1 in pieces for layer in ("met1", "met1_pin")]


W = rules.T.site_width
G = rules.grid
# (cell, damage, what cell LVS must report)
DEVICELESS_FAULTS = {
    "tap_ntap_mcon": ("ob_tapvpwrvgnd_1", lambda: (_tap_contact("mcon", "VPWR"), ()), "probe_nwell on VPWR"),
    "tap_ntap_licon": ("ob_tapvpwrvgnd_1", lambda: (_tap_contact("licon", "VPWR"), ()), "probe_nwell on VPWR"),
    "tap_ptap_mcon": ("ob_tapvpwrvgnd_1", lambda: (_tap_contact("mcon", "VGND"), ()), "probe_sub on VGND"),
    "tap_ptap_licon": ("ob_tapvpwrvgnd_1", lambda: (_tap_contact("licon", "VGND"), ()), "probe_sub on VGND"),
    # VPWR in two pieces with a gap right of its label: every shape is there, the rail is not whole
    "fill_vpwr_cut": ("ob_fill_1", lambda: (_rail("VPWR"), _rail_pieces("VPWR", [(0, 0.6 * W), (0.7 * W, W)])),
                      "rail VPWR edge to edge"),
    # VGND one grid short of the right edge: a gap of 5 nm to the neighbour in a row
    "fill_vgnd_short": ("ob_fill_1", lambda: (_rail("VGND"), _rail_pieces("VGND", [(0, W - G)])),
                        "rail VGND edge to edge"),
}


@pytest.mark.parametrize("fault", DEVICELESS_FAULTS)
def test_deviceless_cell_fault_fails_cell_lvs(spine_cells, tmp_path, fault):
    cell, damage, says = DEVICELESS_FAULTS[fault]
    remove, add = damage()
    bad = tmp_path / f"{cell}.gds"
    _damaged(spine_cells / f"{cell}.gds", bad, remove, add)
    r = signoff("lvs.py", cell, "--gds", bad, "--cdl", REPO / "cells" / f"{cell}.cdl", "--run", tmp_path / "lvs")
    md = (tmp_path / "lvs" / "lvs.md").read_text()
    assert r.returncode == 1, md
    assert f"| {says} | FAIL |" in md, md
    # the port and device comparison alone would have passed: this is what only the probes see
    assert "\n- ports:" not in md and "extracted devices, expected 0" not in md, md


# ---------------------------------------------------------------------------------------------
# The latches: faults of the layout only (the CDL unchanged) that cell LVS must catch

def _lvs_fails(cell, gds, tmp_path):
    r = signoff("lvs.py", cell, "--gds", gds, "--cdl", REPO / "cells" / f"{cell}.cdl", "--run", tmp_path / "lvs")
    md = (tmp_path / "lvs" / "lvs.md").read_text()
    return r.returncode == 1 and "Verdict: **FAIL**" in md, md


@pytest.mark.parametrize("cell, enable", [("ob_dlxtp_1", "GATE"), ("ob_dlxtn_1", "GATE_N")])
def test_latch_with_d_and_its_enable_swapped_in_the_labels_fails_lvs(spine_cells, tmp_path, cell, enable):
    bad = tmp_path / f"{cell}.gds"
    r = signoff("relabel.py", spine_cells / f"{cell}.gds", bad, "D", enable)
    assert r.returncode == 0, r.stdout + r.stderr
    failed, md = _lvs_fails(cell, bad, tmp_path)
    assert failed, md


@pytest.mark.parametrize("cell", ["ob_dlxtp_1", "ob_dlxtn_1"])
def test_latch_feedback_node_cut_in_the_layout_fails_lvs(spine_cells, tmp_path, cell):
    """Every li1, mcon and met1 of the feedback node FB removed but the li1 over its own contacts:
    the feedback inverter's drains and the feedback gate are then apart."""
    from obtrace.cell import build

    drawn = build(REPO / "cells" / f"{cell}.cdl")
    fb = [r for r in drawn.shapes if r.net == "FB" and r.layer in ("li1", "mcon", "met1")]
    licons = [r for r in drawn.shapes if r.net == "FB" and r.layer == "licon"]
    # a column of contacts: its track and its half (N below the well edge, P above)
    def column(c):
        return c.x0, c.y0 < rules.T.well_edge

    assert fb and len({column(c) for c in licons}) >= 2, "FB must have contacts in more than one place"
    boxes = {(r.layer, r.x0, r.y0, r.x1, r.y1) for r in fb}

    def is_fb(ld, box):
        (x0, y0), (x1, y1) = box
        key = next((k for k, v in rules.LAYER.items() if v == ld), None)
        return any(b[0] == key and all(abs(a - c) < rules.grid / 2 for a, c in zip(b[1:], (x0, y0, x1, y1)))
                   for b in boxes)

    # li1 back over each column of FB contacts only (li.5 above and below the licons)
    strips = {}
    for c in licons:
        lo, hi = strips.get(column(c), (c.y0, c.y1))
        strips[column(c)] = (min(lo, c.y0), max(hi, c.y1))
    e = rules.li_enclose_licon_one_dir
    add = [("li1", (x0, lo - e), (x0 + rules.licon_size, hi + e)) for (x0, _), (lo, hi) in strips.items()]
    bad = tmp_path / f"{cell}.gds"
    _damaged(spine_cells / f"{cell}.gds", bad, is_fb, add)
    failed, md = _lvs_fails(cell, bad, tmp_path)
    assert failed, md
