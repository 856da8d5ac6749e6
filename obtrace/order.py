"""Order the fingers of each stack (P and N) along one diffusion strip, and the two rows together.

Nets are vertices and fingers are edges of a multigraph; an Euler path walks every finger once, and
two fingers next to each other share the diffusion net between them.  Where no single path exists the
walk is cut into the fewest paths (one per pair of odd vertices beyond the first, and one per extra
connected part); each cut is a diffusion break, which costs one empty gate column.

The rows are then ordered together (`arrange`), in two steps, and every arrangement either step
hands on has each row at its own minimum of breaks (spec T4): a break is never traded for a column.
First a pairing search: each row is any sequence of its fingers with the row's minimum number of
breaks (up to a count of them); the rows sit on one column grid with an integer offset; of the legal
pairs with the fewest columns (the most aligned first, up to a count of them) the best by `lanes_key`
are kept (rules.order_starts of them).  Then the two rows are improved together from each of these
(`_improve`): a hill-climb over moves of either row (a run reversed, or moved elsewhere either way
round; the offset may move by up to two columns) that leave the moved row at its minimum, judged by
`lanes_key`, least first:
  columns;
  nets apart: nets contacted in both rows in no common inner gap.  Where both rows contact a net in
    one gap the placement draws a lane there (gaps.py, place.py): one straight li1 wire from N to P;
    apart, the router must join the two contacts round the gates between them;
  lanes crossed: a lane is a li1 wall from N diffusion to P diffusion, so every net whose contacts
    and gates reach past a lane of another net crosses it, on met1 (`lanes`);
  width in um: the sum of the gaps' pitches (gaps.py);
  the most nets crossing one li1 track (each net spans from its leftmost to its rightmost gate or
    diffusion node: what the router must carry across), then the most aligned columns (one poly
    strip, one pad), the crossings summed over the tracks, and the most li1 tracks where the N and P
    diffusion nodes carry the same net.
So devices that share nets stay in nearby columns, and nets that join the rows meet in one gap: each
row's own minimum alone scatters a latch across the cell where a NOR's breaks fall.  `tracks_key`, the
measure before lanes (columns, then the track density and aligned columns), orders the arrangements
the search routes where none of those ordered for lanes routes (search.py).  The climb is
bounded by a count of evaluations (rules.order_improve_steps); a move off the minimum is refused
before it is judged.  A column whose N and P gates carry different nets is a split column: legal only
where its P finger is at most rules.pfet_split_width wide (route/pads.py contacts its P gate above
the N gate's pad); a wider P finger sharing its diffusion is a split step away (gaps.py).
"""

from dataclasses import dataclass

import networkx as nx

from . import gaps, rules
from .gaps import RAIL_NETS

BREAK_NODE = "__break__"
TOL = 1e-9


@dataclass(frozen=True)
class Placed:
    finger: object
    left: str  # diffusion net on the left of the gate
    right: str


@dataclass
class Stack:
    kind: str
    items: list  # list of Placed, in left-to-right order
    breaks: int

    def segments(self):
        """Runs of fingers with shared diffusion."""
        runs, run = [], []
        for p in self.items:
            if run and run[-1].right != p.left:
                runs.append(run)
                run = []
            run.append(p)
        if run:
            runs.append(run)
        return runs


def _euler_cover(fingers):
    graph = nx.MultiGraph()
    for f in fingers:
        graph.add_edge(f.drain, f.source, key=f.name, finger=f)
    # A virtual vertex joined to every odd vertex (and twice to one vertex of each all-even part)
    # makes the graph Eulerian; cutting the circuit at it gives the fewest paths.
    aug = graph.copy()
    aug.add_node(BREAK_NODE)
    for comp in sorted(nx.connected_components(graph), key=lambda c: sorted(c)):
        odd = sorted(v for v in comp if graph.degree(v) % 2)
        if odd:
            for v in odd:
                aug.add_edge(BREAK_NODE, v, key=f"virt_{v}")
        else:
            v = sorted(comp)[0]
            aug.add_edge(BREAK_NODE, v, key=f"virt_{v}_a")
            aug.add_edge(BREAK_NODE, v, key=f"virt_{v}_b")
    paths, path = [], []
    for u, v, key in nx.eulerian_circuit(aug, source=BREAK_NODE, keys=True):
        if BREAK_NODE in (u, v):
            if path:
                paths.append(path)
            path = []
            continue
        path.append(Placed(graph.edges[u, v, key]["finger"], u, v))
    if path:
        paths.append(path)
    return paths


def _breaks(items):
    return sum(1 for a, b in zip(items, items[1:]) if a.right != b.left)


def order_stack(fingers, kind) -> Stack:
    mine = [f for f in fingers if f.kind == kind]
    if not mine:
        return Stack(kind, [], 0)
    paths = _euler_cover(mine)
    items = [p for path in paths for p in path]
    return Stack(kind, items, _breaks(items))


# ---------------------------------------------------------------------------------------------
# Every sequence of a row with its minimum breaks (up to a count)

def _paths_needed(ends):
    """Fewest paths covering the fingers, given as (drain, source) pairs: per connected part,
    max(1, odd vertices / 2)."""
    parent = {}

    def find(v):
        while parent.setdefault(v, v) != v:
            parent[v] = parent[parent[v]]
            v = parent[v]
        return v

    degree = {}
    for a, b in ends:
        parent[find(a)] = find(b)
        for v in (a, b):
            degree[v] = degree.get(v, 0) + 1
    odd = {}
    for v, d in degree.items():
        odd[find(v)] = odd.get(find(v), 0) + d % 2
    return sum(max(1, n // 2) for n in odd.values())


def _breaks_after(net, rest):
    """Fewest breaks of the fingers `rest` placed after a finger whose right net is `net`, the
    junction with it counted: a virtual finger from `net` to a vertex of its own starts the first
    path, so the fewest paths of the fingers and it, less one, is exact (the virtual vertex has
    degree one and ends a path)."""
    return _paths_needed([(net, BREAK_NODE)] + [(f.drain, f.source) for f in rest]) - 1


def _signature(items):
    """A sequence as what its layout sees: fingers of one device are interchangeable."""
    return tuple((p.finger.device, p.finger.gate, p.left, p.right) for p in items)


def row_sequences(fingers, kind, limit=rules.order_sequence_limit, steps=rules.order_search_steps):
    """Distinct sequences (tuples of Placed) of the row with its minimum breaks, in a fixed order.
    Fingers of one device are interchangeable, so sequences that differ only by which finger of a
    device stands where count once.

    Two depth-first searches, each of at most `limit` sequences and `steps` nodes: the first keeps the
    first sequences it finds, which differ mostly in their last fingers; the second shares what is
    left of its limit evenly among the branches of each node (a branch holding fewer sequences than
    its share passes the rest on), so that its sequences differ from the first finger on: a row with
    many thousands of minimum sequences is not paired from one corner of them alone.  The second
    adds the sequences the first did not find."""
    mine = sorted((f for f in fingers if f.kind == kind), key=lambda f: f.name)
    if not mine:
        return [()]
    best = order_stack(mine, kind).breaks
    found, seen = [], set()

    def walk(seq, rest, breaks, quota, budget, shared):
        """Sequences found below this node, at most `quota`."""
        if quota <= 0 or budget[0] <= 0:
            return 0
        budget[0] -= 1
        if not rest:
            sig = _signature(seq)
            if sig in seen:
                return 0
            seen.add(sig)
            found.append(tuple(seq))
            return 1
        end = seq[-1].right if seq else None
        options, tried = [], set()
        for i, f in enumerate(rest):
            for left, right in ((f.drain, f.source), (f.source, f.drain)):
                key = (f.device, f.gate, left, right)
                if key in tried:
                    continue
                tried.add(key)
                cost = 0 if end is None or left == end else 1
                remaining = rest[:i] + rest[i + 1:]
                # exact: every branch kept holds at least one sequence at the minimum
                if breaks + cost + _breaks_after(right, remaining) <= best:
                    options.append((cost, i, left, right, remaining))
        options.sort(key=lambda o: o[:4])
        got = 0
        for k, (cost, i, left, right, remaining) in enumerate(options):
            # what is left, shared by the branches left; or all of it, first come first served
            share = -(-(quota - got) // (len(options) - k)) if shared else quota - got
            got += walk(seq + [Placed(rest[i], left, right)], remaining, breaks + cost, share, budget,
                        shared)
        return got

    for shared in (False, True):
        walk([], mine, 0, limit, [steps], shared)
    if not found:  # the search ran out of steps: the Euler cover is always a minimum
        found.append(tuple(order_stack(mine, kind).items))
    return found


def row_columns(items, start=0):
    """Column of each item: runs in sequence, one empty column between runs."""
    cols, col = [], start
    for i, item in enumerate(items):
        if i and items[i - 1].right != item.left:
            col += 1  # diffusion break
        cols.append(col)
        col += 1
    return cols


# ---------------------------------------------------------------------------------------------
# The two rows together

@dataclass
class Arrangement:
    stacks: dict  # 'N' / 'P' -> Stack (the chosen sequences)
    cols: dict  # 'N' / 'P' -> column of each item
    columns: int
    aligned: int
    split: int  # columns whose N and P gates carry different nets
    sites: int = 0  # the sites its gaps take (gaps.py)
    apart: int = 0  # nets contacted in both rows in no lane
    crossed: int = 0  # lanes crossed by the other nets (lanes())


class _Row:
    """A sequence and what the arrangement needs of it, indexed by column."""

    def __init__(self, items):
        self.items = items
        self.breaks = _breaks(items)
        self.cols = row_columns(items)
        self.length = (self.cols[-1] + 1) if items else 0
        self.gate = {c: it.finger.gate for c, it in zip(self.cols, items)}
        # nets on the li1 track left of each column (track c sits left of column c)
        self.track = {}
        for c, it in zip(self.cols, items):
            self.track.setdefault(c, it.left)
            self.track[c + 1] = it.right
        # where each net reaches, in half columns: node k at 2k, the gate of column c at 2c + 1
        self.span = {}
        for c, it in zip(self.cols, items):
            for net, pos in ((it.left, 2 * c), (it.finger.gate, 2 * c + 1), (it.right, 2 * c + 2)):
                if net in RAIL_NETS:
                    continue
                lo, hi = self.span.get(net, (pos, pos))
                self.span[net] = (min(lo, pos), max(hi, pos))
        # a split column's own P finger must fit above the pad; a wider neighbour takes a split step
        self.split_ok = {c: it.finger.w <= rules.pfet_split_width + TOL for c, it in zip(self.cols, items)}


def _aligned(n, p, shift):
    """Columns with the same gate net in both rows, or None if a split column is illegal, with the
    P row moved right by `shift` columns."""
    aligned = 0
    for c, g in p.gate.items():
        other = n.gate.get(c + shift)
        if other is None:
            continue
        if other == g:
            aligned += 1
        elif not p.split_ok[c]:
            return None
    return aligned


def _density(n, p, shift):
    """(most nets crossing one li1 track, their sum over the tracks): each net spans from its
    leftmost to its rightmost gate or diffusion node; the rails do not count."""
    spans = dict(n.span)
    for net, (lo, hi) in p.span.items():
        lo, hi = lo + 2 * shift, hi + 2 * shift
        if net in spans:
            a, b = spans[net]
            spans[net] = (min(a, lo), max(b, hi))
        else:
            spans[net] = (lo, hi)
    if not spans:
        return 0, 0
    first = min(lo for lo, _ in spans.values())
    last = max(hi for _, hi in spans.values())
    count = [0] * (last - first + 1)
    for lo, hi in spans.values():
        for k in range(lo - first + 1, hi - first + 1):
            count[k - 1] += 1
    return max(count), sum(count)


def _shared(n, p, shift):
    return sum(1 for c, net in p.track.items() if n.track.get(c + shift) == net)


def _group(rows, key):
    groups = {}
    for r in rows:
        groups.setdefault(key(r), []).append(r)
    return list(groups.values())


def arrangements(fingers, pins, count=1, improve=True, judge=None):
    """The `count` best arrangements, best first, by `judge` (lanes_key unless given: see the module
    docstring; tracks_key the other measure); with improve=False, the pairing search's alone (each
    row at its own fewest breaks).  pins: the cell's pins (a pin's diffusion node is contacted,
    which sets its gap)."""
    judge = judge or lanes_key
    ctx = Nets(frozenset(pins), frozenset(f.gate for f in fingers))
    n_rows = [_Row(s) for s in row_sequences(fingers, "N")]
    p_rows = [_Row(s) for s in row_sequences(fingers, "P")]
    n_len, p_len = n_rows[0].length, p_rows[0].length  # every sequence of a row has its length
    if not n_len or not p_len:
        shift_sets = [[0]]
    else:
        # fewest columns first: the shorter row inside the longer; then one more column at a time
        lo, hi = min(0, n_len - p_len), max(0, n_len - p_len)
        shift_sets = [[s for s in range(lo - k, hi + k + 1) if s in (lo - k, hi + k) or k == 0]
                      for k in range(0, max(n_len, p_len) + 1)]
    # sequences with the same gate pattern score the same: pair the patterns, then the sequences
    n_groups = _group(n_rows, lambda r: tuple(sorted(r.gate.items())))
    p_groups = _group(p_rows, lambda r: (tuple(sorted(r.gate.items())), tuple(sorted(r.split_ok.items()))))
    for shifts in shift_sets:
        legal = []
        for ng in n_groups:
            for pg in p_groups:
                for shift in shifts:
                    a = _aligned(ng[0], pg[0], shift)
                    if a is not None:
                        legal.append((-a, len(legal), ng, pg, shift))
        if legal:
            break
    # the most aligned first, each by `judge`; a fixed count of pairs is looked at
    scored, looked = [], 0
    for _, _, ng, pg, shift in sorted(legal, key=lambda t: t[:2]):
        for n in ng:
            for p in pg:
                if looked >= rules.order_pair_limit:
                    break
                scored.append((judge(n.items, p.items, shift, ctx, n, p) + (abs(shift), looked),
                               n, p, shift))
                looked += 1
    scored.sort(key=lambda t: t[0])
    if not improve:
        return [_arrangement(n, p, shift, n_len and p_len, ctx) for _, n, p, shift in scored[:count]]
    starts = [(n.items, p.items, shift) for _, n, p, shift in scored[:rules.order_starts]]
    # every sequence of the pairing search is at its row's minimum: the climb keeps it there
    least = {"N": n_rows[0].breaks, "P": p_rows[0].breaks}
    found = {}
    budget = [rules.order_improve_steps]
    for start in starts:
        key, n_items, p_items, shift = _improve(*start, budget, least, ctx, judge)
        sig = (_signature(n_items), _signature(p_items), shift)
        found.setdefault(sig, (key, n_items, p_items, shift))
    best_found = sorted(found.values(), key=lambda t: t[0])[:count]
    return [_arrangement(_Row(n), _Row(p), shift, n_len and p_len, ctx)
            for key, n, p, shift in best_found]


# ---------------------------------------------------------------------------------------------
# The rows improved together



@dataclass(frozen=True)
class Nets:
    """What the gaps of an arrangement depend on beyond its rows: the pins and the gate nets."""
    pins: frozenset
    gates: frozenset


def lanes(n, p, shift, ctx):
    """The gaps of two rows at P offset `shift` (gaps.py): (width in um, nets apart, lanes crossed).
    Nets apart: contacted in both rows (rails aside) in no lane.  Each net's pieces (its contacts
    and gates) span from the leftmost to the rightmost, and every lane of another net inside that
    span is a wall its route crosses (on met1: a lane is li1 from N contact to P contact).
    n, p: _Row."""
    lo = min(0, shift)
    cols = {"N": [c - lo for c in n.cols], "P": [c + shift - lo for c in p.cols]}
    rows = {"N": n.items, "P": p.items}
    kinds, joined, nets = gaps.kinds(rows, cols, gaps.contact_rule(ctx.pins, ctx.gates, rows.values()))
    width = sum(gaps.pitches(kinds))
    span = {}  # net -> (leftmost, rightmost) in half columns: gap k at 2k, column c at 2c + 1
    both = {}
    for kind in "NP":
        for k, net in enumerate(nets[kind]):
            if net is not None and net not in RAIL_NETS:
                a, b = span.get(net, (2 * k, 2 * k))
                span[net] = (min(a, 2 * k), max(b, 2 * k))
                both.setdefault(net, set()).add(kind)
        for c, it in zip(cols[kind], rows[kind]):
            net = it.finger.gate
            a, b = span.get(net, (2 * c + 1, 2 * c + 1))
            span[net] = (min(a, 2 * c + 1), max(b, 2 * c + 1))
    walls = [(2 * k, net) for k, net in enumerate(joined) if net is not None and kinds["N"][k] == "lane"]
    together = {net for _, net in walls}
    apart = sum(1 for net, rows_of in both.items() if len(rows_of) == 2 and net not in together)
    crossed = sum(1 for net, (a, b) in span.items() for pos, wall in walls if wall != net and a < pos < b)
    return width, apart, crossed


def _placed(n_items, p_items, shift, n=None, p=None):
    """What both measures read of two rows at P offset `shift`: (n, p, shift, aligned, columns) with
    the rows' _Row (made where not given), or None if a split column is illegal.  A row left empty
    puts the other at offset 0, with no aligned column."""
    n = n or _Row(n_items)
    p = p or _Row(p_items)
    if not (n_items and p_items):
        return n, p, 0, 0, max(n.length, p.length)
    aligned = _aligned(n, p, shift)
    if aligned is None:
        return None
    return n, p, shift, aligned, max(n.length, p.length + shift) - min(0, shift)


def lanes_key(n_items, p_items, shift, ctx, n=None, p=None):
    """What an arrangement of two rows at their minimum breaks is judged by, least first: its
    columns, the nets joined N to P in no lane, the lanes the other nets cross (lanes()), its width
    in um, the most nets crossing one li1 track (the horizontal tracks the router needs), the most
    aligned columns, the sum of the nets crossing each track, then the most straight N-to-P tracks.
    None if a split column is illegal.  n, p: the rows' _Row, where already made."""
    placed = _placed(n_items, p_items, shift, n, p)
    if placed is None:
        return None
    n, p, shift, aligned, columns = placed
    width, apart, crossed = lanes(n, p, shift, ctx)
    dmax, dsum = _density(n, p, shift)
    return (columns, apart, crossed, round(width, 6), dmax, -aligned, dsum, -_shared(n, p, shift))


def tracks_key(n_items, p_items, shift, ctx, n=None, p=None):
    """The other measure (the ordering before lanes), least first: columns, the most nets crossing
    one li1 track, the most aligned columns, the crossings summed over the tracks, the most straight
    N-to-P tracks.  None if a split column is illegal."""
    placed = _placed(n_items, p_items, shift, n, p)
    if placed is None:
        return None
    n, p, shift, aligned, columns = placed
    dmax, dsum = _density(n, p, shift)
    return (columns, dmax, -aligned, dsum, -_shared(n, p, shift))


def _moves(items):
    """Every row the sequence becomes by reversing one run of it (each finger turned round), or by
    moving one run of at most rules.order_move_run fingers elsewhere, either way round; in a fixed
    order."""
    n = len(items)
    flip = lambda run: tuple(Placed(q.finger, q.right, q.left) for q in reversed(run))
    for i in range(n):
        for j in range(i + 1, n + 1):
            yield items[:i] + flip(items[i:j]) + items[j:]
    for i in range(n):
        for j in range(i + 1, min(n, i + rules.order_move_run) + 1):
            run, rest = items[i:j], items[:i] + items[j:]
            for k in range(len(rest) + 1):
                if k == i:
                    continue
                for r in (run, flip(run)):
                    yield rest[:k] + r + rest[k:]


def _improve(n_items, p_items, shift, budget, least, ctx, judge):
    """Hill-climb from an arrangement: take the first move of either row (at the same P offset or one
    or two columns either side) that keeps the row at its minimum breaks (least['N'], least['P']) and
    lowers `judge`, until none does or `budget` (a one-item list of evaluations, shared by every start)
    runs out."""
    n_items, p_items = tuple(n_items), tuple(p_items)
    best = judge(n_items, p_items, shift, ctx)
    improved = True
    while improved and budget[0] > 0:
        improved = False
        for kind in ("N", "P"):
            fixed = _Row(p_items if kind == "N" else n_items)
            for row in _moves(n_items if kind == "N" else p_items):
                if budget[0] <= 0:
                    break
                if _breaks(row) > least[kind]:
                    continue  # a break beyond the row's minimum is never traded for anything
                moved = _Row(row)
                for ds in (0, -1, 1, -2, 2):
                    budget[0] -= 1
                    if kind == "N":
                        key = judge(row, p_items, shift + ds, ctx, moved, fixed)
                    else:
                        key = judge(n_items, row, shift + ds, ctx, fixed, moved)
                    if key is not None and key < best:
                        best, shift = key, shift + ds
                        n_items, p_items = (row, p_items) if kind == "N" else (n_items, row)
                        improved = True
                        break
                if improved:
                    break
            if improved:
                break
    return best, n_items, p_items, shift


def _arrangement(n, p, shift, both, ctx):
    lo = min(0, shift) if both else 0
    aligned = _aligned(n, p, shift) if both else 0
    n_cols = [c - lo for c in n.cols]
    p_cols = [c + shift - lo for c in p.cols]
    stacks = {"N": Stack("N", list(n.items), _breaks(n.items)),
              "P": Stack("P", list(p.items), _breaks(p.items))}
    columns = max(n_cols + p_cols) + 1
    overlap = len(set(n_cols) & set(p_cols))
    width, apart, crossed = lanes(n, p, shift if both else 0, ctx)
    return Arrangement(stacks, {"N": n_cols, "P": p_cols}, columns, aligned, overlap - aligned,
                       gaps.sites(width), apart, crossed)


def arrange(fingers, pins) -> Arrangement:
    return arrangements(fingers, pins)[0]


def order(fingers, pins):
    return arrange(fingers, pins).stacks


def as_json(arr):
    """What `obtrace order` prints: per row its fingers left to right, each finger's left and right
    diffusion nets (so that the breaks can be counted again from the output), and its breaks; the
    cell's columns and aligned columns."""
    out = {kind: {"order": [p.finger.name for p in arr.stacks[kind].items],
                  "sides": [[p.left, p.right] for p in arr.stacks[kind].items],
                  "breaks": arr.stacks[kind].breaks} for kind in ("P", "N")}
    out["columns"] = arr.columns
    out["aligned"] = arr.aligned
    out["sites"] = arr.sites
    out["apart"] = arr.apart
    out["crossed"] = arr.crossed
    return out
