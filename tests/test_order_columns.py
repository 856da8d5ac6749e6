"""`obtrace order` against an exhaustive search that shares no code with obtrace/order.py.

The model (what `obtrace order CDL` must report):

* Fingers are obtrace.fold.fold(obtrace.cdl.parse(path)): each has a name, a kind ('N' or 'P'), a
  drain, a gate, a source and a width w.  A row (N or P) is a sequence of all of its fingers, each in
  either orientation (left/right diffusion net = drain/source or source/drain).
* Two neighbours of a row whose facing nets are equal share diffusion and sit in adjacent columns;
  otherwise the row has a break there, and a break costs exactly one empty column.  So a row of n
  fingers and b breaks spans n + b columns, and two fingers of a row in adjacent columns always share
  diffusion.  Each row's "breaks" must equal the minimum over all of its sequences.
* The two rows lie on one column grid with an integer offset between them.  "columns" is the number of
  columns from the leftmost to the rightmost finger of either row; "aligned" is the number of columns
  holding an N finger and a P finger with the same gate net.
* A column holding an N finger and a P finger with different gate nets is a split column.  It is legal
  only if its P finger is at most rules.pfet_split_width wide (a wider P finger beside it costs width,
  a split step, which this model does not count).  A column with a finger in one row only is no split
  column.
* A diffusion node is contacted at a row's end, and between two fingers where its net is a pin, a
  gate, or on another node of either row (a series node is not).  Gap k lies left of column k; an
  inner gap where both rows contact one net (not a rail) is a lane, a straight li1 wall from N to P.
  "apart" counts the nets contacted in both rows that have no lane; "crossed" counts, for each net,
  the lanes of other nets strictly between its leftmost and rightmost contact or gate (in half
  columns: gap k at 2k, column c at 2c + 1).
* The optimum, over every legal arrangement whose rows each have their minimum number of breaks: the
  fewest columns, then the fewest nets apart, then the fewest lanes crossed.

How the search is exhaustive yet fast: a row's minimum breaks is the minimum over every distinct
permutation of its fingers (itertools.permutations; fingers with the same nets are interchangeable)
of the minimum over orientations, found for a fixed permutation by a two-state walk along it (the
orientation of a finger only meets its two neighbours, so this is exact).  For the column search every
distinct permutation is expanded into every orientation assignment that reaches the row minimum (depth
first, cutting a prefix once it is over the minimum), and each such sequence is reduced to what a
column sees: per column the finger's gate, width and left and right nets, or nothing in a break.
Every pair of such P and N rows is then tried at every offset from "N wholly left of P" to "N wholly
right of P" (further offsets only add columns).

test_row_breaks covers every case with a row of at most 8 fingers (that row); test_columns covers every
case of 8 fingers or fewer in all.  bad_*.cdl are bad input and are not cases.
"""

import functools
import itertools
import json
import subprocess
import sys
from pathlib import Path

import pytest

from obtrace import cdl, fold, rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OBTRACE = [sys.executable, "-m", "obtrace.cli"]
MAX_ROW = 8     # fingers in a row for the per-row break test
MAX_CELL = 8    # fingers in a cell for the column test
TOL = 1e-9


def split_width():
    return getattr(rules, "pfet_split_width", 0.50)


def case_files():
    return sorted(p for p in CASES.glob("*.cdl") if not p.name.startswith("bad_"))


@functools.lru_cache(maxsize=None)
def pins_of(name):
    return frozenset(cdl.parse(CASES / name).pins)


@functools.lru_cache(maxsize=None)
def fingers_of(name):
    sub = cdl.parse(CASES / name)
    return sub.role, tuple(fold.fold(sub))


def row(fingers, kind):
    return [f for f in fingers if f.kind == kind]


@functools.lru_cache(maxsize=None)
def run_order(name):
    out = subprocess.run(OBTRACE + ["order", str(CASES / name)], capture_output=True, text=True,
                         cwd=ROOT)
    assert out.returncode == 0, out.stderr
    return json.loads(out.stdout)


# ---------------------------------------------------------------- one row

def _key(f):
    """What a finger is to the search: its nets (orientation free) and, for columns, gate and width."""
    return (min(f.drain, f.source), max(f.drain, f.source), f.gate, round(f.w, 6))


def _ends(key, flip):
    a, b = key[0], key[1]
    return (b, a) if flip else (a, b)


def _perm_min_breaks(perm):
    """Fewest breaks of one permutation over all orientations: best[o] = fewest breaks so far with
    the last finger in orientation o."""
    best = {0: 0, 1: 0}
    for prev, cur in zip(perm, perm[1:]):
        best = {o: min(best[p] + (_ends(prev, p)[1] != _ends(cur, o)[0]) for p in (0, 1))
                for o in (0, 1)}
    return min(best.values())


def _perms(keys):
    return set(itertools.permutations(sorted(keys)))


def row_min_breaks(fingers):
    keys = [_key(f) for f in fingers]
    if len(keys) < 2:
        return 0
    return min(_perm_min_breaks(p) for p in _perms(keys))


def _min_sequences(perm, limit):
    """Every orientation assignment of perm with at most `limit` breaks, as a tuple of orientations
    (0: drain left)."""
    out = []

    def walk(i, right, orient, breaks):
        if breaks > limit:
            return
        if i == len(perm):
            out.append(tuple(orient))
            return
        for o in (0, 1):
            left, new_right = _ends(perm[i], o)
            brk = i > 0 and left != right
            walk(i + 1, new_right, orient + [o], breaks + brk)

    walk(0, None, [], 0)
    return out


def row_layouts(fingers, kind):
    """Every distinct column content of a row at its minimum breaks: a tuple with, per column, the
    finger's (gate, w, left net, right net), or None for the empty column of a break."""
    keys = [_key(f) for f in fingers]
    if not keys:
        return {()}, 0
    limit = row_min_breaks(fingers)
    layouts = set()
    for perm in _perms(keys):
        for orient in set(_min_sequences(perm, limit)):
            cols = []
            for i, (k, o) in enumerate(zip(perm, orient)):
                left, right = _ends(k, o)
                if i and cols[-1][3] != left:
                    cols.append(None)
                cols.append((k[2], k[3], left, right))
            layouts.add(tuple(cols))
    return layouts, limit


def _legal_and_aligned(p_row, n_row, off):
    """N column j sits under P column j + off.  None if a split column is illegal, else aligned."""
    wmax = split_width() + TOL
    aligned = 0
    for c, pf in enumerate(p_row):
        if pf is None:
            continue
        j = c - off
        nf = n_row[j] if 0 <= j < len(n_row) else None
        if nf is None:
            continue
        if nf[0] == pf[0]:
            aligned += 1
            continue
        # split column: its own P finger must be narrow enough for the P pad below it
        if pf[1] > wmax:
            return None
    return aligned


RAILS = ("VPWR", "VGND")


def lane_terms(p_row, n_row, off, pins, gates):
    """(nets contacted in both rows in no common gap, lanes crossed) with N column j under P
    column j + off.  A node is contacted at a row's end, or between two fingers where its net is a
    pin, a gate or on another node; an inner gap where both rows contact one net (not a rail) is a
    lane, and every net whose contacts and gates reach past a lane of another net crosses it."""
    rows = {"P": {c: f for c, f in enumerate(p_row) if f},
            "N": {j + off: f for j, f in enumerate(n_row) if f}}
    cols = [c for r in rows.values() for c in r]
    first, last = min(cols), max(cols)
    nodes = {}
    for r in rows.values():
        for c, f in r.items():
            if c - 1 not in r:
                nodes[f[2]] = nodes.get(f[2], 0) + 1
            nodes[f[3]] = nodes.get(f[3], 0) + 1
    contacted = {"P": {}, "N": {}}  # gap k (left of column k) -> net
    for kind, r in rows.items():
        for c, f in r.items():
            if c - 1 not in r or f[2] in pins or f[2] in gates or nodes[f[2]] > 1:
                contacted[kind][c] = f[2]
            if c + 1 not in r:
                contacted[kind][c + 1] = f[3]
    lanes = {k: net for k, net in contacted["N"].items()
             if first < k <= last and contacted["P"].get(k) == net and net not in RAILS}
    span = {}
    for kind, r in rows.items():
        places = [(2 * k, net) for k, net in contacted[kind].items() if net not in RAILS]
        places += [(2 * c + 1, f[0]) for c, f in r.items()]
        for pos, net in places:
            lo, hi = span.get(net, (pos, pos))
            span[net] = (min(lo, pos), max(hi, pos))
    both = set(contacted["N"].values()) & set(contacted["P"].values()) - set(RAILS)
    apart = len(both - set(lanes.values()))
    crossed = sum(1 for net, (lo, hi) in span.items() for k, wall in lanes.items()
                  if wall != net and lo < 2 * k < hi)
    return apart, crossed


def optimum(fingers, pins):
    """(columns, apart, crossed) of the best legal arrangement (least first), and the per-row
    minimum breaks."""
    p_layouts, p_breaks = row_layouts(row(fingers, "P"), "P")
    n_layouts, n_breaks = row_layouts(row(fingers, "N"), "N")
    gates = {f.gate for f in fingers}
    best = None
    for p_row in p_layouts:
        for n_row in n_layouts:
            if not p_row or not n_row:
                offs = [0]
            else:
                offs = range(-len(n_row), len(p_row) + 1)
            for off in offs:
                if p_row and n_row and _legal_and_aligned(p_row, n_row, off) is None:
                    continue
                lo, hi = (min(0, off), max(len(p_row), off + len(n_row))) if p_row and n_row else \
                    (0, max(len(p_row), len(n_row)))
                cand = (hi - lo,) + lane_terms(p_row, n_row, off, pins, gates)
                if best is None or cand < best:
                    best = cand
    return best, {"P": p_breaks, "N": n_breaks}


# ---------------------------------------------------------------- which cases

def _row_cases():
    out = []
    for path in case_files():
        role, fingers = fingers_of(path.name)
        if role != "logic":
            continue
        for kind in ("P", "N"):
            if len(row(fingers, kind)) <= MAX_ROW:
                out.append((path.name, kind))
    return out


def _cell_cases():
    out = []
    for path in case_files():
        role, fingers = fingers_of(path.name)
        if role == "logic" and len(fingers) <= MAX_CELL:
            out.append(path.name)
    return out


ROW_CASES = _row_cases()
CELL_CASES = _cell_cases()


def _check_order_list(got, fingers, kind):
    assert sorted(got[kind]["order"]) == sorted(f.name for f in row(fingers, kind)), \
        f"{kind} order is not a permutation of the row's fingers"


# ---------------------------------------------------------------- the tests

def test_cases_found():
    """The case lists hold what they should: the column test the small cells, the row test a row of
    every case whose rows are small enough."""
    assert "ob_nand2_case.cdl" in CELL_CASES and "ob_break_case.cdl" in CELL_CASES
    for path in case_files():
        for kind in ("P", "N"):
            small = len(row(fingers_of(path.name)[1], kind)) <= MAX_ROW
            assert ((path.name, kind) in ROW_CASES) == small


@pytest.mark.parametrize("name,kind", ROW_CASES, ids=[f"{n}-{k}" for n, k in ROW_CASES])
def test_row_breaks(name, kind):
    """The row's breaks in the JSON equal its brute-force minimum; the order is its fingers."""
    _, fingers = fingers_of(name)
    got = run_order(name)
    _check_order_list(got, fingers, kind)
    assert got[kind]["breaks"] == row_min_breaks(row(fingers, kind))


@pytest.mark.parametrize("name", CELL_CASES)
def test_columns(name):
    """Breaks per row at their minimum, then the fewest columns, then the fewest nets joined N to P
    in no lane, then the fewest lanes crossed."""
    _, fingers = fingers_of(name)
    best, breaks = optimum(fingers, pins_of(name))
    got = run_order(name)
    for kind in ("P", "N"):
        _check_order_list(got, fingers, kind)
        assert got[kind]["breaks"] == breaks[kind], f"{kind} breaks"
    assert {"columns", "apart", "crossed"} <= set(got), \
        f"obtrace order reports no 'columns'/'apart'/'crossed' (brute force: {best})"
    assert (got["columns"], got["apart"], got["crossed"]) == best


# ---------------------------------------------------------------- the search itself

class _F:
    def __init__(self, kind, d, g, s, w):
        self.kind, self.drain, self.gate, self.source, self.w = kind, d, g, s, w
        self.name = f"{kind}{g}{d}{s}"


def test_search_on_hand_worked_rows():
    """Figures worked by hand, so that a wrong search cannot agree with a wrong order.py: (columns,
    nets joined N to P in no lane, lanes crossed)."""
    # NAND2: N series Y-A-n1-B-VGND, P parallel: 0 breaks each, 2 columns; Y is contacted at an end
    # of the N row, so it meets P's Y in no inner gap (no lane); n1 is a series node, uncontacted
    nand2 = [_F("N", "Y", "A", "n1", 0.54), _F("N", "n1", "B", "VGND", 0.54),
             _F("P", "Y", "A", "VPWR", 0.84), _F("P", "Y", "B", "VPWR", 0.84)]
    assert optimum(nand2, {"Y", "A", "B"}) == ((2, 1, 0), {"P": 0, "N": 0})
    # two fingers with no common net: one break, three columns in that row
    apart = [_F("N", "a", "G", "b", 0.42), _F("N", "c", "H", "d", 0.42)]
    assert row_min_breaks(apart) == 1
    assert optimum(apart, set()) == ((3, 0, 0), {"P": 0, "N": 1})
    # a wide P over an N of another gate cannot share a column: the rows go side by side
    wide = [_F("N", "Y", "A", "VGND", 0.42), _F("P", "Z", "B", "VPWR", 1.0)]
    assert optimum(wide, set()) == ((2, 0, 0), {"P": 0, "N": 0})
    # the same with a narrow P: one split column
    narrow = [_F("N", "Y", "A", "VGND", 0.42), _F("P", "Z", "B", "VPWR", 0.42)]
    assert optimum(narrow, set()) == ((1, 0, 0), {"P": 0, "N": 0})
    # a narrow split P whose diffusion neighbour is wide: legal, a split step away
    tg = [_F("N", "Q", "G", "D", 0.42), _F("N", "Y", "A", "VGND", 0.42),
          _F("P", "Q", "GB", "D", 0.42), _F("P", "D", "A", "VPWR", 1.0)]
    # P row [GB][A] (shared D, 0 breaks); N row [G][ ][A] (no common net, 1 break), 3 columns.
    # GB over G is a split column beside the wide A finger: D is then shared in P's gap 1 and ends
    # N's G there, a lane; Q ends both rows at the cell edge (gap 0), joined but no lane: one apart,
    # and nothing crosses D's lane (A's gates lie right of it).  Either way round, the same.
    assert optimum(tg, set()) == ((3, 1, 0), {"P": 0, "N": 1})
    # orientation matters: three fingers on one net chain in a line, a star does not
    star = [_F("N", "c", "A", "x", 0.42), _F("N", "c", "B", "y", 0.42), _F("N", "c", "C", "z", 0.42)]
    assert row_min_breaks(star) == 1


def _naive_optimum(fingers, pins):
    """The plainest form of the model: every permutation times every orientation of each row, every
    offset, no sharing of identical fingers and no pruning (small cells only)."""
    def sequences(fs):
        for perm in itertools.permutations(fs):
            for ori in itertools.product((0, 1), repeat=len(perm)):
                ends = [(f.drain, f.source) if o == 0 else (f.source, f.drain)
                        for f, o in zip(perm, ori)]
                cols, brk = [], 0
                for i, f in enumerate(perm):
                    if i and ends[i - 1][1] != ends[i][0]:
                        cols.append(None)
                        brk += 1
                    cols.append((f, ends[i]))
                yield brk, cols

    rows = {k: list(sequences(row(fingers, k))) for k in ("P", "N")}
    mins = {k: min(b for b, _ in rows[k]) for k in rows}
    gates = {f.gate for f in fingers}
    best = None
    for pb, p_cols in rows["P"]:
        for nb, n_cols in rows["N"]:
            if (pb, nb) != (mins["P"], mins["N"]):
                continue
            offs = range(-len(n_cols), len(p_cols) + 1) if p_cols and n_cols else [0]
            for off in offs:
                at = {}
                for c, f in enumerate(p_cols):
                    if f is not None:
                        at.setdefault(c, {})["P"] = f[0]
                for c, f in enumerate(n_cols):
                    if f is not None:
                        at.setdefault(c + off, {})["N"] = f[0]
                legal = True
                for c, here in at.items():
                    if len(here) < 2 or here["P"].gate == here["N"].gate:
                        continue
                    for k in (c - 1, c, c + 1):
                        if "P" in at.get(k, {}) and at[k]["P"].w > split_width() + TOL:
                            legal = False
                if legal:
                    as_row = lambda cols: tuple(None if f is None else (f[0].gate, f[0].w, *f[1])
                                                for f in cols)
                    cand = (max(at) - min(at) + 1,) + lane_terms(as_row(p_cols), as_row(n_cols), off,
                                                                 pins, gates)
                    if best is None or cand < best:
                        best = cand
    return best, mins


NAIVE_CASES = [n for n in CELL_CASES if len(fingers_of(n)[1]) <= 6]


@pytest.mark.parametrize("name", NAIVE_CASES)
def test_search_agrees_with_naive(name):
    """The pruned search of test_columns gives what the unpruned one gives."""
    fingers = fingers_of(name)[1]
    assert optimum(fingers, pins_of(name)) == _naive_optimum(fingers, pins_of(name))
