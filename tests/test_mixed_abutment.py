"""Our cells in rows shared with the kit's sky130_fd_sc_hs cells (issue 15): the mixed abutment array of
signoff/mixed.py (each library cell between hs cells on both sides, unflipped and flipped, in rows
sharing VPWR and VGND with hs rows, and in a row alone) in Magic drc(full), sky130A_mr.drc and the FEOL
lydrc, all at zero; and the hs-only baseline of the same array at zero, so that a kit cell is never
to blame.  Two planted faults, each drawn from a rule table with one value one grid off
(conftest.damaged_build), must make the mixed array fail, each tool naming its rule:
  hs_nwell_bottom 1.66 -> 1.655  the n-well one grid below what hs cells need next to their edges
                                 (and3_1, o211a_1, a21bo_1, maj3_1): diff/tap.9 in Magic, difftap.9
                                 in lydrc (sky130A_mr.drc has no difftap.9)
  li_rail_inset 0.0 -> 0.005     the li1 rail one grid short of the cell edges: li.3 in all three
                                 (the row alone shows it; across a shared rail the hs row's li1 rail
                                 covers the gap)
The self-check of the generator is tested on its own below: it must fail on a missing adjacency, a
missing facing across a rail, a cell missing from the row alone, and a cell too far from a tap.
Needs $PDK_ROOT and $FLOW_HOME (the hs GDS is read where the flow keeps it): without either, 'nokit'."""

import os
import re

import pytest

from conftest import CENTRAL, REPO, SPINE, assert_drc_zero, damaged_build, signoff
from obtrace import kit, rules
from signoff import mixed

# rule table name, damaged value, and the rule each tool must name (Magic in its message's brackets)
FAULTS = {
    "nwell": ("hs_nwell_bottom", 1.655, {"magic": "(diff/tap.9)", "lydrc": "difftap.9"}),
    "li_rail": ("li_rail_inset", 0.005, {"magic": "(li.3)", "mr": "li.3", "lydrc": "li.3"}),
}


def _kit():
    kit.pdk_root()  # 'nokit: ...' without the kit
    kit.flow_home()  # ... or without the flow (the hs cells)


def _mixed(cells, out, names):
    r = signoff("mixed.py", cells, "--out", out, "--cells", *names)
    assert r.returncode == 0 and "mixed: PASS" in r.stdout, r.stdout + r.stderr
    return r.stdout


@pytest.fixture(scope="module")
def arranged(spine_cells, tmp_path_factory):
    """The mixed array of every library cell and its baseline, and the generator's output."""
    _kit()
    out = tmp_path_factory.mktemp("mixed")
    return out, _mixed(spine_cells, out, CENTRAL)


def test_central_is_every_library_cell():
    makefile = (REPO / "Makefile").read_text()
    cells = re.search(r"^CELLS := (.*)$", makefile, re.M).group(1).split()
    assert tuple(cells) == CENTRAL


def test_every_adjacency_every_rail_and_the_tap_distance(arranged):
    _, stdout = arranged
    n = len(CENTRAL)
    k = len(mixed.NEIGHBOURS)
    assert f"adjacencies (our cell, side, flip, hs cell) {n * 2 * 2 * k}/{n * 2 * 2 * k}" in stdout
    assert f"across a rail (our cell, rail, hs cell) {n * 2 * k}/{n * 2 * k}" in stdout
    assert f"in a row alone (our cell, flip) {n * 2}/{n * 2}" in stdout
    worst = [float(w) for w in re.findall(r"farthest cell point from a tap ([0-9.]+) um", stdout)]
    assert len(worst) == 2 and max(worst) <= rules.tapcell_distance, stdout


@pytest.mark.parametrize("top", ["mixed_array_hs", "mixed_array"])
def test_drc_zero_in_magic_and_both_klayout_decks(arranged, tmp_path, top):
    # the baseline first: if it fails, a kit cell (or the arrangement) is to blame, not ours
    out, _ = arranged
    assert_drc_zero(out / f"{top}.gds", top, tmp_path / "drc")


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_fails_the_mixed_array(spine_cells, tmp_path, fault):
    # the spine damaged (inverter, tap, fill): quicker than the latches, and the tap and fill hold no
    # device, so only DRC sees their rails
    _kit()
    rule, value, names = FAULTS[fault]
    cells = damaged_build(tmp_path, rule, value, [REPO / "cells" / f"{c}.cdl" for c in SPINE],
                          tmp_path / "cells")
    bad, good = (cells / "ob_inv_1.gds").read_bytes(), (spine_cells / "ob_inv_1.gds").read_bytes()
    assert bad != good, "the damaged rule table drew the same layout"
    _mixed(cells, tmp_path / "arr", SPINE)  # the arrangement is complete: only the cells are wrong
    r = signoff("drc.py", tmp_path / "arr" / "mixed_array.gds", "mixed_array", "--run", tmp_path / "drc")
    md = (tmp_path / "drc" / "drc.md").read_text()
    assert r.returncode == 1, md
    for tool, name in names.items():
        assert re.search(rf"^\| {tool} \| [^|]*{re.escape(name)}[^|]* \| [1-9]", md, re.M), (tool, name, md)


def test_nokit_without_the_flow(spine_cells, tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    r = signoff("mixed.py", spine_cells, "--out", tmp_path, "--cells", *CENTRAL, env=env)
    assert r.returncode == 3, r.stdout + r.stderr
    assert "nokit" in r.stderr and "FLOW_HOME" in r.stderr, r.stderr


def test_nokit_without_the_kit(arranged, tmp_path):
    out, _ = arranged
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = signoff("drc.py", out / "mixed_array.gds", "mixed_array", "--run", tmp_path / "drc", env=env)
    assert r.returncode == 3, r.stdout + r.stderr
    assert "nokit" in r.stderr and "PDK_ROOT" in r.stderr, r.stderr


# ---------------------------------------------------------------------------------------------
# The self-check on made-up rows: hs cells t (the tap), h and k, our cell c; widths in um

W = {"t": 0.48, "h": 1.0, "k": 2.0, "c": 1.5, "big": 30.0}


def _check(blocks, ours=("c",)):
    return mixed.check(blocks, list(ours), ["t", "h", "k"], "t", W.get, rules.tapcell_distance)


def _full():
    # c meets t, h and k on each side, unflipped and flipped; faces each across both rails; and
    # stands alone in both orientations
    u, f = ("c", False), ("c", True)
    t, h, k = ("t", False), ("h", False), ("k", False)
    row = [t, u, h, u, k, u, t, f, h, f, k, f, t]
    x = sum(W[n] for n, _ in row)
    across = [t, t, h, h, k, k, t]  # c at 0.48-1.98, 2.98-4.48, 6.48-7.98, ...
    assert sum(W[n] for n, _ in across) < x
    across += [t] * int((x - sum(W[n] for n, _ in across)) / W["t"] + 1)
    return [[("hs", across), ("mixed", row), ("hs", across)], [("alone", [t, u, t, f, t])]]


def test_self_check_passes_a_complete_arrangement():
    res = _check(_full())
    assert (res["sides"], res["across"], res["alone"], res["problems"]) == ([], [], [], []), res
    assert res["total"] == {"sides": 12, "across": 6, "alone": 2}
    assert res["worst"] <= rules.tapcell_distance


def test_self_check_fails_a_missing_adjacency():
    blocks = _full()
    row = blocks[0][1][1]
    row[row.index(("k", False))] = ("h", False)  # unflipped, c meets k on neither side any more
    res = _check(blocks)
    assert res["sides"] == [("c", "left", False, "k"), ("c", "right", False, "k")], res
    assert mixed.failures(res)


def test_self_check_fails_a_flipped_hs_neighbour():
    blocks = _full()
    row = blocks[0][1][1]
    row[row.index(("h", False))] = ("h", True)  # a flipped h shows c its other edge
    assert ("c", "right", False, "h") in _check(blocks)["sides"]


def test_self_check_fails_a_rail_never_shared_with_a_cell():
    blocks = _full()
    blocks[0][2] = ("hs", [n if n != ("k", False) else ("h", False) for n in blocks[0][2][1]])
    res = _check(blocks)
    # row 2 is above the mirrored mixed row: its VGND rail
    assert res["across"] == [("c", "VGND", "k")], res


def test_self_check_fails_without_hs_rows_around_or_a_cell_alone():
    blocks = _full()
    blocks[0] = blocks[0][1:]  # no row below the mixed row
    blocks[1] = [("alone", [("t", False), ("c", False), ("t", False)])]
    res = _check(blocks)
    assert any("without hs rows above and below" in p for p in res["problems"]), res
    assert res["alone"] == [("c", True)]
    blocks = _full()
    blocks[0][0][1].insert(1, ("c", False))  # one of ours in an hs row
    assert any("one of our cells in an hs row" in p for p in _check(blocks)["problems"])


def test_self_check_fails_too_far_from_a_tap():
    blocks = _full()
    blocks[1] = [("alone", [("t", False), ("c", False), ("big", False), ("t", True), ("c", True),
                            ("t", False)])]
    res = _check(blocks)
    assert res["worst"] > rules.tapcell_distance and mixed.failures(res)
    blocks[1][0][1].pop()  # and no tap at the end
    assert any("no tap at both ends" in p for p in _check(blocks)["problems"])
