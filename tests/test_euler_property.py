"""Spec T4 on many netlists: every row of `obtrace order` at its brute-force minimum of diffusion breaks.

The set: tests/cases/euler/, at least MIN_SET netlists of 2-8 devices written by
`python3 tests/gen_netlists.py euler --out tests/cases/euler` (a fixed seed; committed).  For each, in
this process (no subprocess per netlist):

* the minimum breaks of each row are found here, sharing no code with obtrace/order.py: over every
  permutation and orientation of the row's fingers (`row_min_breaks`, a dynamic program over the set of
  fingers placed, the last of them and its orientation, which takes every sequence into account; on
  every row of up to NAIVE_MAX fingers it is checked against plain enumeration of the sequences);
* what `obtrace order` prints (obtrace.cli.main, its JSON read back) has each row's fingers once each,
  each finger's left and right diffusion nets its drain and source in some order, the breaks it
  claims equal to the breaks counted along those nets, and those equal to the minimum.

A netlist whose order is off its minimum stays in the set as a row of tests/unmet.toml naming it (a
strict expected failure here, tests/unmet_cases.py); it is never replaced by another draw.
tests/cases/order_above_minimum.patch, a deliberate test bug that lets the ordering keep a row above
its minimum, makes this check fail (test_patch_keeping_a_row_above_its_minimum_is_caught).
"""

import contextlib
import io
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from obtrace import cdl, cli, fold

REPO = Path(__file__).resolve().parents[1]
EULER = REPO / "tests" / "cases" / "euler"
PATCH = REPO / "tests" / "cases" / "order_above_minimum.patch"
MIN_SET = 500
NAIVE_MAX = 5
from unmet_cases import off_minimum  # noqa: E402  (tests/ is on the path, as for conftest)


def netlists(folder=EULER):
    """The set's files, refusing a set of fewer than MIN_SET."""
    paths = sorted(Path(folder).glob("*.cdl"))
    if len(paths) < MIN_SET:
        raise AssertionError(f"{folder}: {len(paths)} netlists, the property test needs {MIN_SET} at least")
    return paths


# ---------------------------------------------------------------- the brute force

def _ends(f, o):
    """A finger's (left, right) diffusion nets in orientation o."""
    return (f.drain, f.source) if o == 0 else (f.source, f.drain)


def row_min_breaks(fingers, after=None):
    """Fewest breaks over every sequence of the row (each permutation of its fingers, each finger in
    either orientation); with `after`, of the sequences placed after a finger whose right net that
    is, the junction with it counted.  best[mask][last][o]: fewest breaks of a sequence of the
    fingers in `mask` ending with finger `last` in orientation o; a sequence's breaks depend only on
    its neighbours, so extending every such prefix by every unplaced finger either way round reaches
    every sequence."""
    n = len(fingers)
    if n < 2 and after is None or n == 0:
        return 0
    ends = [[_ends(f, o) for o in (0, 1)] for f in fingers]
    inf = n + 1
    best = [[[inf, inf] for _ in range(n)] for _ in range(1 << n)]
    for i in range(n):
        best[1 << i][i] = [int(after is not None and ends[i][o][0] != after) for o in (0, 1)]
    for mask in range(1, 1 << n):
        for last in range(n):
            if not mask >> last & 1:
                continue
            for o in (0, 1):
                b = best[mask][last][o]
                if b >= inf:
                    continue
                right = ends[last][o][1]
                for nxt in range(n):
                    if mask >> nxt & 1:
                        continue
                    cell = best[mask | 1 << nxt][nxt]
                    for o2 in (0, 1):
                        c = b + (ends[nxt][o2][0] != right)
                        if c < cell[o2]:
                            cell[o2] = c
    full = (1 << n) - 1
    return min(min(best[full][i]) for i in range(n))


def naive_min_breaks(fingers):
    """The same minimum by listing every permutation and every orientation (small rows only)."""
    best = None
    for perm in itertools.permutations(fingers):
        for ori in itertools.product((0, 1), repeat=len(perm)):
            ends = [_ends(f, o) for f, o in zip(perm, ori)]
            b = sum(1 for a, c in zip(ends, ends[1:]) if a[1] != c[0])
            best = b if best is None else min(best, b)
    return best or 0


# ---------------------------------------------------------------- what `obtrace order` prints

def reported(path):
    """`obtrace order PATH` run in this process: its exit code and its JSON (or its stderr)."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = cli.main(["order", str(path)])
    return code, (json.loads(out.getvalue()) if code == 0 else err.getvalue())


def problems(path):
    """What is wrong with the order of one netlist, as sentences (none: at the minimum)."""
    fingers = fold.fold(cdl.parse(path))
    code, got = reported(path)
    if code != 0:
        return [f"obtrace order exited {code}: {got}"]
    out = []
    for kind in ("N", "P"):
        row = [f for f in fingers if f.kind == kind]
        by_name = {f.name: f for f in row}
        order, sides = got[kind]["order"], got[kind]["sides"]
        if sorted(order) != sorted(by_name) or len(sides) != len(order):
            out.append(f"{kind}: the order {order} is not the row's fingers once each")
            continue
        for name, (left, right) in zip(order, sides):
            f = by_name[name]
            if {left, right} != {f.drain, f.source} or left == right != f.drain:
                out.append(f"{kind}: {name} placed {left}|{right}, its nets are {f.drain}, {f.source}")
        counted = sum(1 for a, b in zip(sides, sides[1:]) if a[1] != b[0])
        if counted != got[kind]["breaks"]:
            out.append(f"{kind}: {got[kind]['breaks']} breaks claimed, {counted} along the order")
        least = row_min_breaks(row)
        if counted != least:
            out.append(f"{kind}: {counted} breaks, the minimum is {least}")
    return out


# ---------------------------------------------------------------- the tests

NETLISTS = netlists()
OFF = off_minimum()


def _param(path):
    if path.stem in OFF:
        return pytest.param(path, id=path.stem, marks=pytest.mark.xfail(
            strict=True, reason=f"tests/unmet.toml: {OFF[path.stem]}"))
    return pytest.param(path, id=path.stem)


@pytest.mark.parametrize("path", [_param(p) for p in NETLISTS])
def test_rows_at_their_minimum(path):
    found = problems(path)
    assert not found, f"{path.name}: " + "; ".join(found)


def test_the_set_is_the_generators(tmp_path):
    """The committed set is what the generator writes (a netlist edited, dropped or added is caught),
    and every netlist names its row of the unmet list, if any, by a file that exists."""
    regen = tmp_path / "euler"
    fresh = subprocess.run([sys.executable, str(REPO / "tests" / "gen_netlists.py"), "euler", "--out",
                            str(regen)], capture_output=True, text=True)
    assert fresh.returncode == 0, fresh.stderr
    assert sorted(p.name for p in regen.glob("*.cdl")) == [p.name for p in NETLISTS]
    for p in NETLISTS:
        assert (regen / p.name).read_bytes() == p.read_bytes(), p.name
    assert set(OFF) <= {p.stem for p in NETLISTS}, sorted(set(OFF) - {p.stem for p in NETLISTS})


def test_a_set_short_of_its_count_is_refused(tmp_path):
    for p in NETLISTS[:MIN_SET - 1]:
        shutil.copy(p, tmp_path / p.name)
    with pytest.raises(AssertionError, match=f"{MIN_SET - 1} netlists"):
        netlists(tmp_path)
    shutil.copy(NETLISTS[MIN_SET - 1], tmp_path)
    assert len(netlists(tmp_path)) == MIN_SET


def test_a_garbled_netlist_fails(tmp_path):
    """A netlist cut short, or with a device line garbled, is an error naming file and line, never a
    pass."""
    from obtrace.errors import ObtraceError

    text = NETLISTS[0].read_text().splitlines()
    cut = tmp_path / "cut.cdl"
    cut.write_text("\n".join(text[:-1]) + "\n")  # no .ENDS
    with pytest.raises(ObtraceError, match="has no .ENDS"):
        problems(cut)
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text("\n".join(text[:2] + [text[2].replace("W=", "WW=")] + text[3:]) + "\n")
    with pytest.raises(ObtraceError, match=r"garbled\.cdl:3: MMN0 has no W="):
        problems(garbled)


class _F:
    def __init__(self, d, s, name=""):
        self.drain, self.source, self.name = d, s, name


def test_brute_force_on_hand_worked_rows():
    """Minima read from each row's graph (stated beside it), each in both orders of its fingers, so
    that a search that returned the most breaks, or the breaks of the netlist's own order, would not
    agree."""
    chain = [_F("a", "b"), _F("c", "b"), _F("c", "d"), _F("e", "d")]  # a-b-c-d-e turned both ways: 0
    star = [_F("c", "x"), _F("c", "y"), _F("c", "z")]  # three ends meet at c: one break
    apart = [_F("a", "b"), _F("c", "d"), _F("e", "f")]  # nothing shared: two breaks
    loop_and_tail = [_F("a", "b"), _F("b", "c"), _F("c", "a"), _F("a", "d"), _F("e", "f")]  # 1
    for row, least in ((chain, 0), (star, 1), (apart, 2), (loop_and_tail, 1)):
        for seq in (row, row[::-1]):
            assert row_min_breaks(seq) == least == naive_min_breaks(seq)
    # after a finger ending on c, the star costs no break at the junction; after one ending on x, one
    assert row_min_breaks(star, after="c") == 1 and row_min_breaks(star, after="q") == 2
    assert row_min_breaks([], after="c") == 0 and row_min_breaks(star[:1], after="x") == 0
    # the netlist order of chain, as written, has three breaks; the minimum is below it
    written = [_ends(f, 0) for f in chain]
    assert sum(a[1] != b[0] for a, b in zip(written, written[1:])) == 3


def test_brute_force_agrees_with_plain_enumeration():
    """row_min_breaks equals the listing of every sequence on every row of the set of up to NAIVE_MAX
    fingers."""
    rows = 0
    for path in NETLISTS:
        fingers = fold.fold(cdl.parse(path))
        for kind in ("N", "P"):
            row = [f for f in fingers if f.kind == kind]
            if 2 <= len(row) <= NAIVE_MAX:
                assert row_min_breaks(row) == naive_min_breaks(row), f"{path.name} {kind}"
                rows += 1
    assert rows >= MIN_SET


def test_patch_keeping_a_row_above_its_minimum_is_caught(tmp_path):
    """The deliberate test bug, applied to a copy of the package, makes the property check fail on the
    set; the same check on the product passes wherever the unmet list holds no row."""
    pkg = tmp_path / "pkg"
    shutil.copytree(REPO / "obtrace", pkg / "obtrace", ignore=shutil.ignore_patterns("__pycache__"))
    assert PATCH.read_text().startswith("DELIBERATE TEST BUG")
    r = subprocess.run(["patch", "-p1", "-d", str(pkg), "-i", str(PATCH)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "DELIBERATE TEST BUG" in (pkg / "obtrace" / "order.py").read_text()
    # the check of test_rows_at_their_minimum over the set, stopping at the first netlist it fails
    code = ("import sys; import obtrace.order as o; assert o.__file__.startswith(sys.argv[1]), o.__file__; "
            "sys.path.insert(0, sys.argv[2]); import test_euler_property as t; "
            "off = next(((p.name, found) for p in t.NETLISTS if p.stem not in t.OFF "
            "for found in [t.problems(p)] if found), None); "
            "print('off:', *off) if off else print('every netlist at its minimum'); sys.exit(1 if off else 0)")
    r = subprocess.run([sys.executable, "-c", code, str(pkg), str(REPO / "tests")], capture_output=True,
                       text=True, cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(pkg)))
    assert r.returncode == 1 and re.search(r"^off: euler_\d+\.cdl .*breaks, the minimum is", r.stdout), \
        r.stdout + r.stderr


def test_pruning_of_the_sequence_search_is_exact():
    """What order.py's sequence search takes as the fewest breaks still to come after a finger
    (_breaks_after) is the brute-force minimum, for every finger of every row of up to 6 fingers
    of the set, either way round: a search that kept a branch without a minimum sequence in it
    would waste its count there, one that cut a branch with one would miss sequences."""
    from obtrace import order

    checked = 0
    for path in NETLISTS:
        fingers = fold.fold(cdl.parse(path))
        for kind in ("N", "P"):
            row = [f for f in fingers if f.kind == kind]
            if len(row) > 6:
                continue
            for i, f in enumerate(row):
                rest = row[:i] + row[i + 1:]
                for o in (0, 1):
                    right = _ends(f, o)[1]
                    assert order._breaks_after(right, rest) == row_min_breaks(rest, after=right), \
                        f"{path.name} {kind} {f.name} {o}"
                    checked += 1
    assert checked >= 2 * MIN_SET


def test_sequences_spread_over_the_whole_row():
    """ob_sdlclkp_case's N row (10 fingers, 2 breaks at the least) has thousands of minimum sequences,
    more than the search keeps: the kept ones still begin with every finger, either way round, that
    begins a minimum sequence (brute force), not with one first finger alone; and the cell is then
    ordered in 12 columns, the N row's own length (10 fingers and 2 breaks), which no arrangement
    beats."""
    from obtrace import order, rules

    fingers = fold.fold(cdl.parse(REPO / "tests" / "cases" / "ob_sdlclkp_case.cdl"))
    row = [f for f in fingers if f.kind == "N"]
    least = row_min_breaks(row)
    starts = set()
    for i, f in enumerate(row):
        for o in (0, 1):
            if row_min_breaks(row[:i] + row[i + 1:], after=_ends(f, o)[1]) == least:
                starts.add((f.device, *_ends(f, o)))
    kept = order.row_sequences(fingers, "N")
    assert len(kept) >= rules.order_sequence_limit
    assert {(s[0].finger.device, s[0].left, s[0].right) for s in kept} == starts
    assert len(starts) > 1
    assert order.arrange(fingers, cdl.parse(REPO / "tests" / "cases" / "ob_sdlclkp_case.cdl").pins).columns == len(row) + least == 12


def test_corpus_generator_stops_at_its_redraw_count(tmp_path, monkeypatch):
    """A corpus netlist that no draw brings to its fewest devices stops the generator after
    REDRAWS draws, naming it; one draw short of the fewest is enough to stop it, one at it is not."""
    import gen_netlists as g

    seed, count, lo, hi = g.CORPUS["gen"]
    draws = []

    def short(rng, devices):
        draws.append(devices)
        return [("N", "Y", "A", "VGND")] * (lo - 1), ["A"], ["Y"]

    monkeypatch.setattr(g, "draw_cell", short)
    with pytest.raises(SystemExit, match=f"netlist 0 of gen: no draw of {lo} devices or more in {g.REDRAWS}"):
        g.write_corpus("gen", tmp_path / "short")
    assert len(draws) == g.REDRAWS
    monkeypatch.setattr(g, "draw_cell", lambda rng, devices: ([("N", "Y", "A", "VGND")] * lo, ["A"], ["Y"]))
    assert len(g.write_corpus("gen", tmp_path / "at")) == count
