"""Mixed abutment: our cells in rows shared with the kit's sky130_fd_sc_hs cells (issue 15).

    python -m signoff.mixed CELLDIR --out OUTDIR [--cells A B ...] [--name NAME] [--block UM]

CELLDIR holds our cells, <cell>.gds with top cell <cell> (as for signoff/arrays.py); the hs cells are
read at run time where the flow keeps them, $FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
(never copied; without $FLOW_HOME: 'nokit').  Written to OUTDIR:
  NAME.gds     top cell NAME (default mixed_array): blocks of three rows of 3.33 um side by side,
               GAP_SITES sites apart, and a row alone (below).  Row 1 of a block, mirrored in Y as in
               arrays.place, is the mixed row: each of our cells stands between hs cells (unflipped),
               and over the whole array meets every hs cell of NEIGHBOURS on its left and on its right,
               itself unflipped and flipped left-right.  Rows 0
               and 2 hold hs cells only: the mixed row shares its VPWR rail with row 0 and its VGND rail
               with row 2, and over the whole array each of our cells faces every hs cell of NEIGHBOURS
               across each rail (overlapping it in x).
  NAME_hs.gds  top cell NAME_hs, the baseline: the same blocks with each of our cells replaced by the hs
               cell of the same role (baseline_of), in the same orientation.  It must be clean, so that
               NAME.gds cannot blame a kit cell.
  NAME.md      the self-check, and every row cell by cell with its x (to find a DRC marker's pair).

The mixed row.  Each (our cell, flip) is a permutation of the hs cells: hs cell i on its left, hs cell
i+k+1 on its right for the k-th.  With the hs cells as the vertices of a graph and these triples as its
edges, an Euler circuit from the hs tap gives the row TAP c1 h1 c2 h2 ... TAP, where each hs cell is
the right neighbour of one of our cells and the left neighbour of the next.  Taps (hs tapvpwrvgnd_1,
also a neighbour) are added where the circuit passes an hs cell h, as h TAP h, so that no adjacency is
broken, at the least added width (a shortest path) that keeps every run between taps within
2 * rules.tapcell_distance; each of our cells counts at the larger of its width and its baseline's, so
that the baseline keeps the tap distance too.  The row is cut at taps into blocks of at most --block um
(default one run between taps): KLayout's lydrc runs in deep mode, and there one of its rules (vpp.5)
merges poly, li1, met1 and met2 into a polygon per connected cluster, in a time that grows faster than
the cluster; one long row took minutes, blocks take seconds.  Rows 0 and 2 are made for each block
(hs_across): at each of our cells the first hs cell it has not yet faced across that rail (VPWR in
NEIGHBOURS order, VGND the other way round), fills between, taps to keep the distance.  Last, a row
alone (no row across either rail, as at the top or bottom of a core): each of our cells unflipped and
flipped between hs taps.  Across a shared rail the hs row's li1 and met1 rails cover the rail band of
ours, so a gap at the end of one of our rails shows only there.

The self-check reads the blocks as placed: every (our cell, side, flip, hs cell) adjacency in the
mixed rows and every (our cell, rail, hs cell) facing across a rail, taps at both ends of every row, no
cell point farther than rules.tapcell_distance (14 um; Magic's LU.2/LU.3 allow 15 um from the tap
contact) from an hs tap in its row (the run between taps over 2, as in arrays.check_row), hs rows
above and below each mixed row and none of our cells in them, each of our cells unflipped and flipped
in the row alone.  Exit 1 if any of that fails.  Output is deterministic (fixed GDS timestamp, a fixed
construction).
"""

import argparse
from pathlib import Path

import gdstk

from obtrace import kit, rules
from obtrace.errors import InputError
from signoff import arrays, common

HS = "sky130_fd_sc_hs__"
TAP = HS + "tapvpwrvgnd_1"
# The hs cells our cells must meet (hs edges measured: kit-notes A.4 item 10; the distances here are
# from the 81/4 edge, hs cells unflipped).  Meeting each on both sides of our cell, both flips, puts
# each of their two edges against each of ours.
NEIGHBOURS = tuple(HS + n for n in (
    "tapvpwrvgnd_1",  # the tap: tap and licon 0.155 from its edges
    "fill_1", "fill_2", "fill_4", "fill_8",  # every fill width: rails and wells only
    "inv_1",  # diff 0.145 from its right edge, poly 0.145 from its left
    "inv_2",  # diff 0.135 and li1 0.105 from its left edge, poly 0.105
    "nand2_1",  # poly and li1 0.105 from both edges
    "nor2_1",  # two-input gate with its series pfets: poly and li1 0.125, diff 0.135
    "mux2_1",  # li1 0.085 from its right edge
    "mux2i_1",  # poly 0.115 and li1 0.105 from its right edge
    "dlxtp_1",  # the latch
    "dlclkp_1",  # the clock gate
    # n-diffusion nearest an n-well at an edge: 1.66 um is the lowest n-well bottom these allow there
    # (difftap.9, 0.34 um, with the 0.19 um n-well overhang past the edge)
    "and3_1",  # at its left edge
    "o211a_1",  # at its right edge
    "a21bo_1",  # at its left edge
    "maj3_1",  # at both edges
))
# The baseline: each of our cells replaced by the hs cell of the same role.  Where the widths differ
# (today the inverter, 2 sites against 3, the latches and the clock gate, narrower than hs's 16, 14
# and 14 sites), the baseline's row is longer than the mixed row (rows 0 and 2 are made as long as the
# longer), and that cell's hs neighbours stand 1.44 um instead of 0.96 um apart, or farther.  At
# 0.96 um the hs shapes that reach their edges (implants, npc; the n-well 0.19 um past them) are
# farther apart than their spacing rules but the n-well's (1.27 um), which our cell's own n-well must
# bridge.  The 0.48 um cells keep their width.  A cell not listed but named ob_<hs name> takes that hs
# cell; any other name (the test cases) takes hs fills of its own width, widest first: no role, but
# its neighbours then stand exactly as in the mixed row.
BASELINE = {
    "ob_inv_1": (HS + "inv_1",),
    "ob_dlxtp_1": (HS + "dlxtp_1",),
    "ob_dlxtn_1": (HS + "dlxtn_1",),
    "ob_dlclkp_1": (HS + "dlclkp_1",),
    "ob_tapvpwrvgnd_1": (HS + "tapvpwrvgnd_1",),
    "ob_fill_1": (HS + "fill_1",),
}
FILLS = tuple(HS + f"fill_{n}" for n in (8, 4, 2, 1))
FLIPS = (False, True)
BLOCK = 2 * rules.tapcell_distance  # um: the longest block where the row can be cut (at a tap)
# blocks stand this many sites (3.84 um) apart: farther than every spacing rule with the n-well overhangs
GAP_SITES = 8
SIDES = ("left", "right")
# the rails of a mixed row (row 1 of a block, mirrored in Y): VPWR shared with row 0, VGND with row 2
RAILS = ("VPWR", "VGND")


def baseline_of(name, cells: arrays.Cells):
    """The hs cells standing for our cell `name` in the baseline, left to right."""
    if name in BASELINE:
        return BASELINE[name]
    if name.startswith("ob_"):
        kin = HS + name[len("ob_"):]
        if any(kin in by_name for _, by_name in cells.libraries):
            return (kin,)
    left, out = cells.width(name), []
    for f in FILLS:
        w = cells.width(f)
        while left >= w - 1e-6:
            out.append(f)
            left = round(left - w, 4)
    if left > 1e-6:
        raise InputError(common.show(cells.folder / f"{name}.gds"), None,
                         f"width {cells.width(name)} is not a whole number of hs fill widths")
    return tuple(out)


def euler_circuit(ours, neighbours, start):
    """[(label, vertex), ...] from `start` back to it: label (our cell, flip) on the edge into vertex
    (an index of neighbours; None for the start).  Edge set: for the k-th label, i -> i + k + 1."""
    n = len(neighbours)
    labels = [(c, f) for c in ours for f in FLIPS]
    todo = [[] for _ in range(n)]
    for k, lab in enumerate(labels):
        for i in range(n):
            todo[i].append((lab, (i + k + 1) % n))
    for t in todo:
        t.reverse()  # popped from the end: the first label first
    stack, circuit = [(None, start)], []
    while stack:  # Hierholzer
        v = stack[-1][1]
        if todo[v]:
            stack.append(todo[v].pop())
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    if len(circuit) != len(labels) * n + 1:  # the graph is connected (shift 1 is a full cycle)
        raise AssertionError("the Euler circuit missed edges")
    return circuit


def tapped_row(circuit, neighbours, tap, w_ours, w_hs, limit):
    """The one long mixed row: [(name, flip)], taps added at the least width (see the module doc)."""
    m = len(circuit) - 1
    vert = [neighbours[v] for _, v in circuit]
    edge = [None] + [lab for lab, _ in circuit[1:]]
    half = [0.0 if h == tap else w_hs(h) for h in vert]  # the part of a split hs cell in each run
    cost = [0.0 if h == tap else w_hs(h) + w_hs(tap) for h in vert]
    best, back = [0.0] + [None] * m, [None] * (m + 1)
    for b in range(1, m + 1):
        run = half[b] + w_ours(edge[b][0])
        a = b - 1
        while a >= 0 and run + half[a] <= limit + 1e-9:
            if best[a] is not None:
                c = best[a] + (cost[b] if b < m else 0.0)
                if best[b] is None or c < best[b] - 1e-9:
                    best[b], back[b] = c, a
            run += w_ours(edge[a][0]) + w_hs(vert[a]) if a > 0 else 0.0
            a -= 1
        if best[b] is None:
            raise InputError("mixed", None, f"{edge[b][0]} and its neighbours are wider than "
                             f"{limit} um between two taps")
    breaks, b = [], m
    while b is not None:
        breaks.append(b)
        b = back[b]
    breaks = set(breaks)
    row = [(tap, False)]
    for j in range(1, m + 1):
        c, f = edge[j]
        row.append((c, f))
        h = vert[j]
        if j in breaks and h != tap:
            row += [(h, False), (tap, False)] + ([(h, False)] if j < m else [])
        else:
            row.append((h, False))
    if row[-1][0] != tap:
        row.append((tap, False))
    return row


def split_row(row, length, width, tap):
    """The row cut at taps into pieces of at most `length` um where it can be (a piece is never cut
    between two taps); the tap at a cut ends one piece and starts the next."""
    pieces, cur, x = [], [row[0]], width(row[0][0])
    seg, seg_w = [], 0.0  # the cells after the last tap of cur
    for item in row[1:]:
        seg.append(item)
        seg_w += width(item[0])
        if item[0] != tap:
            continue
        if len(cur) > 1 and x + seg_w > length + 1e-9:
            pieces.append(cur)
            cur, x = [cur[-1]], width(tap)
        cur += seg
        x += seg_w
        seg, seg_w = [], 0.0
    pieces.append(cur)
    return pieces


def baseline_row(seq, base):
    """A mixed row with each of our cells replaced by its baseline (parts reversed when flipped)."""
    out = []
    for n, f in seq:
        if n in base:
            parts = base[n][::-1] if f else base[n]
            out += [(p, f) for p in parts]
        else:
            out.append((n, f))
    return out


def spans(seq, width, names):
    """[(x0, x1, name, flip)] of the cells of seq that are in names, x from the row's start."""
    out, x = [], 0.0
    for n, f in seq:
        w = width(n)
        if n in names:
            out.append((x, round(x + w, 4), n, f))
        x = round(x + w, 4)
    return out


def facing(ours_at, seq, width):
    """{(our cell, hs cell)}: each of our cells (spans) with every cell of the row seq across the rail
    that overlaps it by a positive length."""
    out, x = set(), 0.0
    for n, _ in seq:
        x1 = round(x + width(n), 4)
        out |= {(c, n) for a, b, c, _ in ours_at if a < x1 - 1e-6 and x < b - 1e-6}
        x = x1
    return out


def hs_across(ours_at, length, width, need, limit):
    """An hs row of at least `length` um across a rail from a mixed row whose cells of ours stand at
    ours_at.  At each of our cells, unless the row is already past it, fills up to its left edge and
    then the first hs cell it has not faced yet (need[cell], in the order given), preferring one
    that ends before the next of our cells does, else the narrowest; fills to the end.  A tap wherever
    the next cell would take the run past `limit`.  need loses every pair the row makes."""
    row, x, run = [], 0.0, 0.0

    def put(h):
        nonlocal x, run
        if h != TAP and run + width(h) > limit + 1e-9:
            put(TAP)
        w = width(h)
        for a, b, c, _ in ours_at:
            if a < x + w - 1e-6 and x < b - 1e-6 and h in need[c]:
                need[c].remove(h)
        row.append((h, False))
        run = 0.0 if h == TAP else run + w
        x = round(x + w, 4)

    def fill_to(end):
        while x < end - 1e-6:
            put(next(f for f in FILLS if width(f) <= end - x + 1e-6))

    put(TAP)
    for i, (a, b, c, _) in enumerate(ours_at):
        if x >= b - 1e-6 or not need[c]:
            continue
        b_next = ours_at[i + 1][1] if i + 1 < len(ours_at) else length
        start = max(x, a)
        fit = [h for h in need[c] if start + width(h) <= b_next + 1e-6]
        h = fit[0] if fit else min(need[c], key=width)
        if x < a and h != TAP and run + (a - x) + width(h) > limit + 1e-9:
            put(TAP)  # the tap in the gap rather than between the gap and h
        fill_to(a)
        put(h)
    fill_to(length)
    if row[-1][0] != TAP:
        put(TAP)
    return row


def arrangement(cells, ours, neighbours, length):
    """(mixed blocks, baseline blocks); a block is a list of rows bottom to top, (kind, [(name, flip)]):
    hs, mixed, hs; the last block one row 'alone', each of our cells unflipped and flipped between
    taps.  The baseline has the hs row in place of each mixed or lone row."""
    base = {c: baseline_of(c, cells) for c in ours}
    w_base = {c: round(sum(cells.width(p) for p in base[c]), 4) for c in ours}

    def w_ours(c):
        return max(cells.width(c), w_base[c])

    limit = 2 * rules.tapcell_distance
    circuit = euler_circuit(ours, neighbours, neighbours.index(TAP))
    row = tapped_row(circuit, neighbours, TAP, w_ours, cells.width, limit)
    pieces = split_row(row, length, lambda n: w_ours(n) if n in base else cells.width(n), TAP)
    blocks_mixed, blocks_base = [], []
    # the hs cells each of ours has yet to face across each rail, in the order they are tried: the
    # VGND row takes them the other way round, so that the two rails show each placement other cells
    need = {"VPWR": {c: list(neighbours) for c in ours}, "VGND": {c: list(neighbours[::-1]) for c in ours}}
    for seq in pieces:
        b = baseline_row(seq, base)
        at = spans(seq, cells.width, set(ours))
        row_len = max(sum(cells.width(n) for n, _ in s) for s in (seq, b))
        below, above = (hs_across(at, row_len, cells.width, need[rail], limit) for rail in RAILS)
        blocks_mixed.append([("hs", below), ("mixed", seq), ("hs", above)])
        blocks_base.append([("hs", below), ("hs", b), ("hs", above)])
    # and a row alone, no row across either rail: where a row across would hide a gap in our rails
    seq = [(TAP, False)] + [item for c in ours for f in FLIPS for item in ((c, f), (TAP, False))]
    blocks_mixed.append([("alone", seq)])
    blocks_base.append([("hs", baseline_row(seq, base))])
    return blocks_mixed, blocks_base


def check(blocks, ours, neighbours, tap, width, limit):
    """Self-check of an arrangement as placed: {'sides': missing (cell, side, flip, hs) adjacencies
    in the mixed rows, 'across': missing (cell, rail, hs) facings across a mixed row's rails, 'alone':
    missing (cell, flip) in a row alone, 'worst': the farthest cell point from a tap in its row,
    'problems': anything else}.  Only an arrangement with our cells in it has anything to cover."""
    have, problems = set(), []
    ours_set, hs_set = set(ours), set(neighbours)
    covers = False
    for i, rows in enumerate(blocks):
        for r, (kind, seq) in enumerate(rows):
            if not seq or seq[0][0] != tap or seq[-1][0] != tap:
                problems.append(f"block {i} row {r}: no tap at both ends")
            if kind == "hs" and any(n in ours_set for n, _ in seq):
                problems.append(f"block {i} row {r}: one of our cells in an hs row")
            if kind == "alone":
                covers = True
                if len(rows) != 1:
                    problems.append(f"block {i} row {r}: a row 'alone' with rows across")
                have |= {(n, f) for n, f in seq if n in ours_set}
            if kind != "mixed":
                continue
            covers = True
            if not (0 < r < len(rows) - 1 and rows[r - 1][0] == "hs" and rows[r + 1][0] == "hs"):
                problems.append(f"block {i} row {r}: a mixed row without hs rows above and below")
            for (a, fa), (b, fb) in zip(seq, seq[1:]):
                if a in ours_set and b in hs_set and not fb:
                    have.add((a, "right", fa, b))
                if b in ours_set and a in hs_set and not fa:
                    have.add((b, "left", fb, a))
            # across the rails: VPWR at the bottom of an odd (mirrored) row, VGND at its top
            at = spans(seq, width, ours_set)
            for other, rail in ((r - 1, "VPWR" if r % 2 else "VGND"), (r + 1, "VGND" if r % 2 else "VPWR")):
                if 0 <= other < len(rows):
                    have |= {(c, rail, h) for c, h in facing(at, rows[other][1], width) if h in hs_set}
    want = {"sides": [(c, s, f, h) for c in ours for s in SIDES for f in FLIPS for h in neighbours],
            "across": [(c, rail, h) for c in ours for rail in RAILS for h in neighbours],
            "alone": [(c, f) for c in ours for f in FLIPS]}
    out = {k: [x for x in v if covers and x not in have] for k, v in want.items()}
    out["total"] = {k: len(v) if covers else 0 for k, v in want.items()}
    out["worst"] = max(arrays.check_row([n for n, _ in seq], [], tap, width, limit)[1]
                       for rows in blocks for _, seq in rows)
    out["problems"] = problems
    return out


def draw(cells, blocks, name, out: Path, gap):
    """Blocks side by side, `gap` um apart, rows on the common row grid; the GDS and each block's x."""
    h = cells.height(TAP)
    top = gdstk.Cell(name)
    x_block, at = 0.0, []
    for rows in blocks:
        at.append(x_block)
        ends = []
        for r, (_, seq) in enumerate(rows):
            x = x_block
            for n, f in seq:
                arrays.place(top, cells, n, x, r, h, flip=f)
                x = round(x + cells.width(n), 4)
            ends.append(x)
        x_block = round(max(ends) + gap, 4)
    path = out / f"{name}.gds"
    arrays.write(path, cells, top, sorted({n for rows in blocks for _, seq in rows for n, _ in seq}))
    (x0, y0), (x1, y1) = top.bounding_box()
    return path, at, (round(x1 - x0, 3), round(y1 - y0, 3))


def short(n):
    return n.removeprefix(HS)


def summary(blocks, res, size):
    n_inst = sum(len(seq) for rows in blocks for _, seq in rows)
    n_rows = sorted({len(rows) for rows in blocks}, reverse=True)
    lines = [f"{len(blocks)} blocks of {' or '.join(map(str, n_rows))} rows, {n_inst} instances, "
             f"{size[0]} x {size[1]} um"]
    what = {"sides": "adjacencies (our cell, side, flip, hs cell)",
            "across": "across a rail (our cell, rail, hs cell)",
            "alone": "in a row alone (our cell, flip)"}
    for k, text in what.items():
        if res["total"][k]:
            lines.append(f"{text} {res['total'][k] - len(res[k])}/{res['total'][k]}")
    lines.append(f"farthest cell point from a tap {res['worst']} um (limit {rules.tapcell_distance})")
    return lines


def failures(res):
    """One line per missing item and problem of a check() result."""
    out = [f"missing: {c} {'flipped' if f else 'unflipped'}, {short(h)} on its {s}"
           for c, s, f, h in res["sides"]]
    out += [f"missing: {c} never across {rail} from {short(h)}" for c, rail, h in res["across"]]
    out += [f"missing: {c} {'flipped' if f else 'unflipped'} in a row alone" for c, f in res["alone"]]
    if res["worst"] > rules.tapcell_distance:
        out.append(f"a cell point {res['worst']} um from a tap (limit {rules.tapcell_distance})")
    return out + res["problems"]


def report(blocks, at, cells, ours, res, lines, name):
    md = [f"# Mixed abutment {name}\n",
          f"Our cells: {', '.join(ours)}.  hs neighbours ({len(NEIGHBOURS)}): "
          f"{', '.join(short(n) for n in NEIGHBOURS)}.\n",
          "; ".join(lines) + ".\n"]
    md += [f"- {f}" for f in failures(res)]
    md.append("\nEach block's rows bottom to top (row 1 mirrored in Y); x of each cell's left edge in um, "
              f"`~` flipped left-right.  The baseline ({name}_hs) has the hs row in place of each mixed "
              "row and of the row alone.\n")
    for i, rows in enumerate(blocks):
        for r, (kind, seq) in enumerate(rows):
            if r == 2 and seq == rows[0][1]:
                md.append(f"block {i} row 2: as row 0\n")
                continue
            x, cells_at = at[i], []
            for n, f in seq:
                cells_at.append(f"{x:g} {'~' if f else ''}{short(n)}")
                x = round(x + cells.width(n), 4)
            md.append(f"block {i} row {r} ({kind}): " + ", ".join(cells_at) + "\n")
    return "\n".join(md)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("celldir", type=Path)
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--cells", nargs="+", help="our cells (default: every CELLDIR/*.gds)")
    ap.add_argument("--name", default="mixed_array", help="top cell and file of the mixed array")
    ap.add_argument("--block", type=float, default=BLOCK, help=f"block length, um (default {BLOCK})")
    args = ap.parse_args()

    ours = args.cells or sorted(p.stem for p in args.celldir.glob("*.gds"))
    if not ours:
        raise InputError(common.show(args.celldir), None, "no cell GDS files")
    cells = arrays.Cells(args.celldir)
    cells.add_library(kit.hs_file(kit.HS_GDS))
    for n in ours:
        if n.startswith(HS) or any(n in by_name for _, by_name in cells.libraries):
            raise InputError(common.show(args.celldir), None, f"{n}: a kit cell name")
    heights = {n: cells.height(n) for n in list(ours) + list(NEIGHBOURS)}
    if len(set(heights.values())) != 1:
        raise InputError(common.show(args.celldir), None, f"row heights differ: {heights}")
    args.out.mkdir(parents=True, exist_ok=True)

    blocks_mixed, blocks_base = arrangement(cells, ours, NEIGHBOURS, args.block)
    gap = GAP_SITES * cells.width(TAP)
    ok = True
    for blocks, name in ((blocks_mixed, args.name), (blocks_base, f"{args.name}_hs")):
        path, at, size = draw(cells, blocks, name, args.out, gap)
        res = check(blocks, ours, NEIGHBOURS, TAP, cells.width, rules.tapcell_distance)
        lines = summary(blocks, res, size)
        if name == args.name:
            (args.out / f"{name}.md").write_text(report(blocks, at, cells, ours, res, lines, name))
        print(f"wrote {common.show(path)}: " + "; ".join(lines))
        bad = failures(res)
        for f in bad:
            print(f"  {f}")
        ok = ok and not bad
    print(f"wrote {common.show(args.out / (args.name + '.md'))}")
    print(f"mixed: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    common.main_wrap(main)
