"""The placement owns every x: place.py alone turns the ordering's integer columns into gate and
contact x, from what each gap holds in each row and the rule table's pitch for that kind
(rules.gap_pitch, rules.edge_pitch); the router and the search read x from the Placement.  The pitch
of each kind from its kit rules, a pitch one step under the table beside the rule it breaks, the
lanes, small scenes of two to four gates, and the command that prints a placement."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO
from obtrace import cdl, fold, order, place, rules
from obtrace.rails import nearest_track
from obtrace.rules import T

CASES = REPO / "tests" / "cases"
SITE = T.site_width


def placed(name):
    sub = cdl.parse(CASES / f"{name}.cdl")
    arr = order.arrange(fold.fold(sub), sub.pins)
    return sub, arr, place.place(sub, arr.stacks, arr.cols)


def test_each_kind_of_gap_has_the_pitch_its_rules_need():
    """The rule table's gate pitch across each kind of gap, from the kit rules it is named after,
    rounded up to the gate sub-grid (whose half lies on the manufacturing grid)."""
    up = rules.snap_gate
    half_gate, pad = rules.poly_width / 2, rules.pad_poly_half_w
    assert rules.gap_pitch == {
        "series": up(half_gate + pad + rules.poly_space),  # a licon.8 pad, poly.2, the next gate
        "contact": up(rules.poly_width + 2 * rules.licon_gate_space + rules.licon_size),  # licon.11
        "step": up(rules.poly_width + rules.diff_extend_gate + rules.poly_diff_space),  # poly.7, poly.4
        "end": up(rules.end_reach + rules.diff_space / 2),  # half of difftap.3 across a break
        "lane": up(2 * rules.li_width + 2 * rules.li_space),  # li.3 from a tall pad each side
        "empty": up(half_gate + pad + rules.poly_space),
        # poly.7 past the wider gate, then licon.9 + psdm.5a (or poly.4) to the split gate's P pad
        "split": up(half_gate + rules.diff_extend_gate + max(rules.licon_size / 2 + rules.poly_licon_pdiff_space,
                                                              pad + rules.poly_diff_space)),
    }
    assert rules.edge_pitch == {"end": up(rules.end_reach + T.diff_edge_margin),
                                "empty": up(pad + T.poly_edge_margin)}
    assert rules.snap(rules.gate_grid / 2) == rules.grid
    assert [rules.gap_pitch[k] for k in ("series", "contact", "step", "end", "lane", "split")] == \
        [0.42, 0.43, 0.48, 0.48, 0.68, 0.65]


def _licon_to_gate(p):
    """The least x distance from a diffusion contact's licon to the poly of a gate of its row."""
    return min(max(c.x0 - (g.x + rules.poly_width / 2), (g.x - rules.poly_width / 2) - c.x1)
               for n in p.nodes for c in n.licons for g in p.gates if g.kind == n.kind)


def _step_to_gate(p):
    """The least x distance from a diffusion's edge to the poly of a narrower gate of its row that
    it passes (the step between two fingers of different widths)."""
    out = []
    for g in p.gates:
        for d in p.diff:
            if (d.y1 <= T.well_edge) != (g.kind == "N") or d.x0 <= g.x <= d.x1:
                continue
            beyond = d.y1 > g.y1 + 1e-9 if g.kind == "N" else d.y0 < g.y0 - 1e-9
            if beyond:
                out.append(max(d.x0 - (g.x + rules.poly_width / 2), (g.x - rules.poly_width / 2) - d.x1))
    return min(out)


@pytest.mark.parametrize("kind, measure, rule, name", (
    ("contact", _licon_to_gate, rules.licon_gate_space, "ob_nand2_case"),
    ("step", _step_to_gate, rules.poly_diff_space, "ob_dlxtn_1"),
))
def test_a_pitch_one_step_under_the_table_breaks_its_rule(monkeypatch, kind, measure, rule, name):
    """At the table's pitch the shared contact keeps licon.11 from both gates and the wider finger's
    diffusion ends poly.4 from the narrower gate; one gate sub-grid less (the other kinds unchanged,
    none of them wider than it) breaks the rule."""
    path = CASES / f"{name}.cdl" if name.endswith("_case") else REPO / "cells" / f"{name}.cdl"
    sub = cdl.parse(path)
    arr = order.arrange(fold.fold(sub), sub.pins)
    p = place.place(sub, arr.stacks, arr.cols)
    assert measure(p) >= rule - 1e-9
    narrower = rules.snap(rules.gap_pitch[kind] - rules.gate_grid)
    table = {k: min(v, narrower) if k in ("series", "empty", "contact", "step") else v
             for k, v in rules.gap_pitch.items()}
    table[kind] = narrower
    monkeypatch.setattr(rules, "gap_pitch", table)
    q = place.place(sub, arr.stacks, arr.cols)
    assert measure(q) < rule - 1e-9


class _Finger:
    def __init__(self, gate, w):
        self.gate, self.w = gate, w


class _Sub:
    name, pins = "split_scene", ()


def _split_scene(p_left_w):
    """Two columns: the P row a buffer's pfet (gate A, `p_left_w` wide) sharing its uncontacted node AB
    with a transmission gate's pfet (gate S, 0.50); the N row A's nfet and an nfet of SN, so column 1
    is split (S above, SN below) and its P gate takes its pad below its diffusion (route/pads.py)."""
    stacks = {
        "P": order.Stack("P", [order.Placed(_Finger("A", p_left_w), "VPWR", "AB"),
                               order.Placed(_Finger("S", 0.5), "AB", "YB")], 0),
        "N": order.Stack("N", [order.Placed(_Finger("A", 0.42), "VGND", "X1"),
                               order.Placed(_Finger("SN", 0.42), "X1", "YB")], 0),
    }
    return place.place(_Sub(), stacks, {"P": [0, 1], "N": [0, 1]})


def _wide_to_split_pad(p):
    """x from the split column's P pad licon (on its gate column) to the diffusion of the wider P
    finger beside it, which reaches below the pad's licon.9 + psdm.5a reach."""
    split = next(g for g in p.gates if g.kind == "P" and g.net == "S")
    wide = next(d for d in p.diff if d.y1 > T.well_edge and d.x1 < split.x)
    assert wide.y0 < rules.split_pad_y + rules.licon_size / 2 + rules.poly_licon_pdiff_space
    return split.x - rules.licon_size / 2 - wide.x1


def test_a_wider_p_finger_beside_a_split_column_is_a_split_step(monkeypatch):
    """A P finger wider than rules.pfet_split_width sharing diffusion with a split column's P finger:
    the gap is a split step (gaps.py), its diffusion ends licon.9 + psdm.5a from the split gate's P
    pad licon; one gate sub-grid less breaks that.  At the split width itself it is a plain step."""
    assert [g.kinds["P"] for g in _split_scene(rules.pfet_split_width).gaps][1] == "step"
    p = _split_scene(0.80)
    assert p.gaps[1].kinds == {"N": "series", "P": "split"}
    assert rules.snap(p.gaps[1].x1 - p.gaps[1].x0) == rules.gap_pitch["split"]
    assert _wide_to_split_pad(p) >= rules.poly_licon_pdiff_space - 1e-9
    monkeypatch.setattr(rules, "gap_pitch", {**rules.gap_pitch,
                                             "split": rules.snap(rules.gap_pitch["split"] - rules.gate_grid)})
    assert _wide_to_split_pad(_split_scene(0.80)) < rules.poly_licon_pdiff_space - 1e-9


def test_the_nand2_gaps_hold_a_series_node_below_and_a_contact_above():
    """ob_nand2_case: the N stack's inner node n1 is left uncontacted (series), the P row's shared
    output is contacted; both rows end on a contact at each edge.  The middle gap is the contact's
    pitch (the wider row's), and the shared contact lies in its middle."""
    _, _, p = placed("ob_nand2_case")
    assert [g.kinds["N"] for g in p.gaps] == ["end", "series", "end"]
    assert [g.kinds["P"] for g in p.gaps] == ["end", "contact", "end"]
    assert rules.snap(p.gaps[1].x1 - p.gaps[1].x0) == rules.gap_pitch["contact"]
    shared = [n for n in p.nodes if n.kind == "P" and n.net == "Y"]
    assert [n.x for n in shared] == [p.gaps[1].mid]


def test_a_gap_where_both_rows_contact_one_net_is_a_lane():
    """ob_break_case: the inverter's output Y is contacted in both rows in the gap right of its N
    gate, and the pass gate's D in both rows beside its N gate: each is a lane, as wide as
    rules.gap_pitch['lane'], with both contacts in its middle.  An edge gap whose contacts are of
    one net (ob_inv_1's Y) is joined but not a lane: it keeps the edge's pitch."""
    _, _, p = placed("ob_break_case")
    lanes = [g for g in p.gaps if g.kinds["N"] == "lane"]
    assert [g.joined for g in lanes] == ["Y", "D"]
    for g in lanes:
        assert g.kinds["P"] == "lane"
        assert rules.snap(g.x1 - g.x0) == rules.gap_pitch["lane"]
        xs = {n.kind: n.x for n in p.nodes if n.contacted and n.net == g.joined}
        assert xs == {"N": g.mid, "P": g.mid}
    sub = cdl.parse(REPO / "cells" / "ob_inv_1.cdl")
    arr = order.arrange(fold.fold(sub), sub.pins)
    inv = place.place(sub, arr.stacks, arr.cols)
    assert inv.gaps[-1].joined == "Y" and inv.gaps[-1].kinds == {"N": "end", "P": "end"}


def test_a_break_keeps_difftap3_across_its_empty_column():
    """ob_break_case: each row breaks its diffusion at an empty column; the gaps either side each
    hold the row's end contact (or a lane), and the two runs' diffusions stay difftap.3 apart."""
    sub, arr, p = placed("ob_break_case")
    for kind in "NP":
        used = sorted(arr.cols[kind])
        empty = [c for c in range(used[0], used[-1]) if c not in used]
        assert len(empty) == 1, (kind, arr.cols)
        e = empty[0]
        assert {p.gaps[e].kinds[kind], p.gaps[e + 1].kinds[kind]} <= {"end", "lane"}
        runs = sorted((d for d in p.diff if (d.y1 <= T.well_edge) == (kind == "N")), key=lambda d: d.x0)
        assert all(b.x0 - a.x1 >= rules.diff_space - 1e-9 for a, b in zip(runs, runs[1:]))


@pytest.mark.parametrize("name", ("ob_nand2_case", "ob_break_case", "ob_mux2_case", "ob_dff_case"))
def test_the_cell_is_whole_sites_with_the_slack_in_its_last_gap(name):
    """Gates on the gate sub-grid; the cell a whole number of sites, the last gap its edge pitch
    plus less than a site; every other gap exactly the pitch of the wider row's kind."""
    _, _, p = placed(name)
    assert all(abs(x / rules.gate_grid - round(x / rules.gate_grid)) < 1e-6 for x in p.gate_x)
    sites = p.width / SITE
    assert abs(sites - round(sites)) < 1e-9
    n = len(p.gaps)
    for g in p.gaps:
        table = rules.edge_pitch if g.index in (0, n - 1) else rules.gap_pitch
        need = max(table[g.kinds[row]] for row in "NP")
        if g.index < n - 1:
            assert rules.snap(g.x1 - g.x0) == need, g
        else:
            assert need - 1e-9 <= g.x1 - g.x0 < need + SITE - 1e-9


@pytest.mark.parametrize("table", ("gap_pitch", "edge_pitch"))
def test_each_pitch_table_moves_its_own_gaps(monkeypatch, table):
    """A wider contact pitch moves only the nand2's middle gap (gap_pitch), a wider end pitch
    only its edges (edge_pitch; the last one keeps the cell whole sites)."""
    sub, arr, before = placed("ob_nand2_case")
    kind = "contact" if table == "gap_pitch" else "end"
    monkeypatch.setattr(rules, table, {**getattr(rules, table), kind: rules.snap(SITE + rules.gate_grid)})
    p = place.place(sub, arr.stacks, arr.cols)
    moved = [k for k, (a, b) in enumerate(zip(before.gaps, p.gaps))
             if abs((a.x1 - a.x0) - (b.x1 - b.x0)) > 1e-9]
    assert moved == ([1, 2] if table == "gap_pitch" else [0, 2])


def test_gap_at_names_the_gap_of_the_nearest_track():
    _, _, p = placed("ob_break_case")
    for g in p.gaps:
        k = p.gap_at(g.mid)
        track = nearest_track(g.mid)
        assert p.gaps[k].x0 <= track < p.gaps[k].x1 or k == p.gaps[-1].index
    assert p.gap_at(p.width + SITE) == p.gaps[-1].index


def test_obtrace_place_prints_the_placement_as_json():
    out = subprocess.run([sys.executable, "-m", "obtrace.cli", "place", str(CASES / "ob_nand2_case.cdl")],
                         capture_output=True, text=True, check=True).stdout
    got = json.loads(out)
    contact = rules.gap_pitch["contact"]
    assert got["columns"] == 2 and got["gate_x"] == [SITE, rules.snap(SITE + contact)]
    assert got["width"] == rules.snap(3 * SITE)
    assert [(g["N"], g["P"], g["pitch"]) for g in got["gaps"]] == [
        ("end", "end", SITE), ("series", "contact", contact),
        ("end", "end", rules.snap(3 * SITE - SITE - contact))]
    assert {g["gate"] for g in got["gates"]["N"]} == {"A", "B"}
    assert {c["net"] for c in got["contacts"]["P"]} == {"VPWR", "Y"}


def test_obtrace_place_of_a_tap_cell_is_an_error_naming_the_file():
    cdl_path = REPO / "cells" / "ob_tapvpwrvgnd_1.cdl"
    r = subprocess.run([sys.executable, "-m", "obtrace.cli", "place", str(cdl_path)],
                       capture_output=True, text=True)
    assert r.returncode == 2 and str(cdl_path) in r.stderr and "no gates to place" in r.stderr


# ---------------------------------------------------------------------------------------------
# The pitch is read in gaps.py alone: the placement turns it into x, the ordering judges widths by it;
# no other module of the synthesiser reads it

PITCH = re.compile(r"\b(gate_pitch|gap_pitch|edge_pitch)\b")
OWNERS = {"rules.py", "gaps.py"}  # the table, and the one module that reads it


def pitch_readers(package: Path):
    """Modules of the package, other than the rule table and gaps.py, that name a gate pitch."""
    return sorted(str(p.relative_to(package)) for p in package.rglob("*.py")
                  if p.name not in OWNERS and PITCH.search(p.read_text()))


def test_the_gate_pitch_is_read_in_gaps_py_alone():
    assert pitch_readers(REPO / "obtrace") == []


@pytest.mark.parametrize("module", ("route/grid.py", "route/pads.py", "search.py", "cell.py"))
def test_a_copy_that_reads_the_pitch_elsewhere_fails(tmp_path, module):
    """A copy of the synthesiser whose router, search or cell assembly reads T.gate_pitch (as the
    router's grid and the search once did) is caught, naming the module."""
    copy = tmp_path / "obtrace"
    shutil.copytree(REPO / "obtrace", copy, ignore=shutil.ignore_patterns("__pycache__"))
    target = copy / module
    target.write_text(target.read_text() + "\n\nPITCH_COPY = T.gate_pitch  # deliberate test bug\n")
    assert pitch_readers(copy) == [module]
