"""The placement owns every x: place.py alone turns the ordering's integer columns into gate and
contact x, from what each gap holds in each row and the rule table's pitch for that kind
(rules.gap_pitch, rules.edge_pitch); the router and the search read x from the Placement.  Small
scenes of two to four gates, and the command that prints a placement."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO
from obtrace import cdl, fold, order, place, rules
from obtrace.rules import T

CASES = REPO / "tests" / "cases"
SITE = T.site_width


def placed(name):
    sub = cdl.parse(CASES / f"{name}.cdl")
    arr = order.arrange(fold.fold(sub))
    return sub, arr, place.place(sub, arr.stacks, arr.cols)


def test_every_gap_is_one_site_today():
    """Gate k at (k + 1) sites, each gap one site wide, its middle on a li1 track, and the cell one
    site wider than its columns: the layouts of every digest."""
    for name in ("ob_nand2_case", "ob_break_case", "ob_mux2_case"):
        _, _, p = placed(name)
        assert p.gate_x == [rules.snap(SITE * (k + 1)) for k in range(p.columns)]
        assert [g.x1 - g.x0 for g in p.gaps] == pytest.approx([SITE] * (p.columns + 1))
        assert [g.mid for g in p.gaps] == pytest.approx([T.li_track_offset + k * SITE
                                                         for k in range(p.columns + 1)])
        assert p.width == pytest.approx(SITE * (p.columns + 1))


def test_the_nand2_gaps_hold_a_series_node_below_and_a_contact_above():
    """ob_nand2_case: the N stack's inner node n1 is left uncontacted (series), the P row's shared
    output is contacted; both rows end on a contact at each edge."""
    _, _, p = placed("ob_nand2_case")
    assert [g.kinds["N"] for g in p.gaps] == ["contact", "series", "contact"]
    assert [g.kinds["P"] for g in p.gaps] == ["contact", "contact", "contact"]
    shared = [n for n in p.nodes if n.kind == "P" and n.net == "Y"]
    assert [n.x for n in shared] == [p.gaps[1].mid]


def test_a_break_keeps_its_pitch_and_its_empty_column(monkeypatch):
    """ob_break_case: each row breaks its diffusion at an empty column; the gaps either side each
    hold an end contact.  Made wider, the contact kind widens both of them and the empty column
    stays between: the two runs' diffusions keep difftap.3 apart."""
    sub, arr, p = placed("ob_break_case")
    for kind in "NP":
        used = sorted(arr.cols[kind])
        empty = [c for c in range(used[0], used[-1]) if c not in used]
        assert len(empty) == 1, (kind, arr.cols)
        e = empty[0]
        assert p.gaps[e].kinds[kind] == "contact" and p.gaps[e + 1].kinds[kind] == "contact"
    wide = rules.snap(2 * SITE)
    monkeypatch.setattr(rules, "gap_pitch", {**rules.gap_pitch, "contact": wide})
    q = place.place(sub, arr.stacks, arr.cols)
    for kind in "NP":
        runs = sorted((d for d in q.diff if (d.y1 <= T.well_edge) == (kind == "N")), key=lambda d: d.x0)
        assert all(b.x0 - a.x1 >= rules.diff_space - 1e-9 for a, b in zip(runs, runs[1:]))


def test_a_gap_is_as_wide_as_the_wider_row_needs(monkeypatch):
    """With a contacted gap twice a site, the nand2's middle gap (a contact above, a series node
    below) is two sites; the edges keep their own pitch; the shared contact and the diffusions
    follow the new x: the contact in the gap's middle, each gate's diffusion to it."""
    sub, arr, _ = placed("ob_nand2_case")
    wide = rules.snap(2 * SITE)
    monkeypatch.setattr(rules, "gap_pitch", {**rules.gap_pitch, "contact": wide})
    p = place.place(sub, arr.stacks, arr.cols)
    assert [rules.snap(g.x1 - g.x0) for g in p.gaps] == [SITE, wide, SITE]
    assert p.gate_x == [SITE, rules.snap(SITE + wide)]
    assert p.width == rules.snap(2 * SITE + wide)
    mid = p.gaps[1].mid
    assert [n.x for n in p.nodes if n.kind == "P" and n.net == "Y" and n.contacted] == [mid]
    p_diff = sorted((d for d in p.diff if d.y0 >= T.well_edge), key=lambda d: d.x0)
    assert p_diff[0].x1 == pytest.approx(mid) and p_diff[1].x0 == pytest.approx(mid)


@pytest.mark.parametrize("table", ("gap_pitch", "edge_pitch"))
def test_each_pitch_table_moves_its_own_gaps(monkeypatch, table):
    """A wider series pitch moves only the nand2's middle gap (gap_pitch), a wider contact edge
    only the two edges (edge_pitch)."""
    sub, arr, before = placed("ob_nand2_case")
    kind = "series" if table == "gap_pitch" else "contact"
    monkeypatch.setattr(rules, table, {**getattr(rules, table), kind: rules.snap(SITE + rules.grid)})
    p = place.place(sub, arr.stacks, arr.cols)
    moved = [k for k, (a, b) in enumerate(zip(before.gaps, p.gaps))
             if abs((a.x1 - a.x0) - (b.x1 - b.x0)) > 1e-9]
    assert moved == ([1] if table == "gap_pitch" else [0, 2])


def test_gap_at_names_the_gap_of_the_nearest_track():
    _, _, p = placed("ob_break_case")
    for g in p.gaps:
        assert p.gap_at(g.mid) == g.index
        assert p.gap_at(g.mid + 0.1) == g.index and p.gap_at(g.mid - 0.1) == g.index
    assert p.gap_at(p.width + SITE) == p.gaps[-1].index


def test_obtrace_place_prints_the_placement_as_json():
    out = subprocess.run([sys.executable, "-m", "obtrace.cli", "place", str(CASES / "ob_nand2_case.cdl")],
                         capture_output=True, text=True, check=True).stdout
    got = json.loads(out)
    assert got["columns"] == 2 and got["gate_x"] == [SITE, rules.snap(2 * SITE)]
    assert [(g["N"], g["P"], g["pitch"]) for g in got["gaps"]] == [
        ("contact", "contact", SITE), ("series", "contact", SITE), ("contact", "contact", SITE)]
    assert {g["gate"] for g in got["gates"]["N"]} == {"A", "B"}
    assert {c["net"] for c in got["contacts"]["P"]} == {"VPWR", "Y"}


def test_obtrace_place_of_a_tap_cell_is_an_error_naming_the_file():
    cdl_path = REPO / "cells" / "ob_tapvpwrvgnd_1.cdl"
    r = subprocess.run([sys.executable, "-m", "obtrace.cli", "place", str(cdl_path)],
                       capture_output=True, text=True)
    assert r.returncode == 2 and str(cdl_path) in r.stderr and "no gates to place" in r.stderr


# ---------------------------------------------------------------------------------------------
# The pitch is place.py's: no other module of the synthesiser reads it

PITCH = re.compile(r"\b(gate_pitch|gap_pitch|edge_pitch)\b")
OWNERS = {"rules.py", "place.py"}  # the table, and the one function that reads it


def pitch_readers(package: Path):
    """Modules of the package, other than the rule table and place.py, that name a gate pitch."""
    return sorted(str(p.relative_to(package)) for p in package.rglob("*.py")
                  if p.name not in OWNERS and PITCH.search(p.read_text()))


def test_the_gate_pitch_is_read_in_place_py_alone():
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
