"""Test arrangements for DRC: each cell between two taps, and an abutment array of all cells.

    python -m signoff.arrays CELLDIR --tap TAPCELL --out OUTDIR [--cells A B ...] [--array NAME] [--batch NAME]

CELLDIR holds one cell per file, <cell>.gds, top cell <cell>, whose 81/4 (areaid.standardc) box is the
cell boundary.  Written to OUTDIR:
  <cell>_tapped.gds   top cell <cell>_tapped = TAP | CELL | TAP, for every cell given;
  NAME.gds            top cell NAME (default abut_array): three rows, row 1 mirrored in Y on top of row
                      0 so that both share the VPWR rail (kit-notes A.0), row 2 sharing VGND with row
                      1; row 1 runs in reverse order.  The row is a de Bruijn walk:
                      every cell is a left and a right neighbour of every cell, itself included.  Tap
                      cells end the row and are inserted so that no point of any cell is farther than
                      rules.tapcell_distance (14 um) from a tap in its row.
  NAME.gds, NAME.json  with --batch NAME: every <cell>_tapped in one column (one DRC run for them all)
                      and each one's region (batch()).
Output is deterministic (fixed GDS timestamp, cells in a fixed order).  Exit 1 if a cell has no 81/4
box, the heights differ, or the array misses a neighbour pair (self-check).
"""

import argparse
import datetime
import json
import math
from pathlib import Path

import gdstk

from signoff import common
from obtrace import rules
from obtrace.errors import InputError

STAMP = datetime.datetime(2000, 1, 1)  # fixed, so that two runs give identical bytes


class Cells:
    """Cell GDS files read once; the cell, its 81/4 box, and all its subcells.  Cells come from
    FOLDER/<name>.gds, or from a library GDS of many cells given to add_library (read where it lies:
    signoff/mixed.py takes the kit's hs cells from it)."""

    def __init__(self, folder: Path):
        self.folder = folder
        self.cells = {}  # name -> (gdstk.Cell, (x0, y0, x1, y1))
        self.owner = {}  # any cell name -> file it came from, to catch clashing subcell names
        self.libraries = []  # (path, {name: gdstk.Cell}) of add_library, searched before the folder

    def add_library(self, path: Path):
        lib = gdstk.read_gds(str(path))
        self.libraries.append((path, {c.name: c for c in lib.cells}))

    def get(self, name):
        if name in self.cells:
            return self.cells[name]
        path = self.folder / f"{name}.gds"
        found = [(lib, by_name) for lib, by_name in self.libraries if name in by_name]
        if found:
            if path.exists():  # one name, two cells: refuse rather than pick one
                raise InputError(common.show(path), None,
                                 f"cell {name} also defined in {common.show(found[0][0])}")
            path, by_name = found[0]
        else:
            if not path.exists():
                raise InputError(common.show(path), None, "no such cell file")
            lib = gdstk.read_gds(str(path))
            by_name = {c.name: c for c in lib.cells}
        if name not in by_name:
            raise InputError(common.show(path), None, f"no cell named {name}")
        cell = by_name[name]
        for c in [cell] + list(cell.dependencies(True)):
            if c.name in self.owner and self.owner[c.name] != path:
                raise InputError(common.show(path), None,
                                 f"cell {c.name} also defined in {common.show(self.owner[c.name])}")
            self.owner[c.name] = path
        self.cells[name] = (cell, common.stdc_box(cell, path))
        return self.cells[name]

    def width(self, name):
        b = self.get(name)[1]
        return round(b[2] - b[0], 4)

    def height(self, name):
        b = self.get(name)[1]
        return round(b[3] - b[1], 4)

    def all_cells(self, names):
        seen = {}
        for n in names:
            cell = self.get(n)[0]
            for c in [cell] + sorted(cell.dependencies(True), key=lambda c: c.name):
                seen.setdefault(c.name, c)
        return list(seen.values())


def place(top: gdstk.Cell, cells: Cells, name, x, row, height, flip=False):
    """Put cell `name` with its 81/4 lower-left at (x, row*height); odd rows mirrored in Y.
    flip: mirrored left-right as well (its 81/4 box still lands on [x, x + width])."""
    cell, (x0, y0, x1, _) = cells.get(name)
    if flip:
        # a half turn, after the x_reflection in even rows: x -> -x, so [x0, x1] lands on [x, x+w]
        if row % 2 == 0:
            top.add(gdstk.Reference(cell, (x + x1, row * height - y0), rotation=math.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, (x + x1, (row + 1) * height + y0), rotation=math.pi))
    elif row % 2 == 0:
        top.add(gdstk.Reference(cell, (x - x0, row * height - y0)))
    else:
        # x_reflection maps y -> -y: the box [y0, y0+H] lands on [row*H, (row+1)*H]
        top.add(gdstk.Reference(cell, (x - x0, (row + 1) * height + y0), x_reflection=True))


def write(path: Path, cells: Cells, top: gdstk.Cell, names):
    lib = gdstk.Library("signoff", unit=1e-6, precision=1e-9)
    for c in cells.all_cells(names):
        lib.add(c)
    lib.add(top)
    lib.write_gds(str(path), timestamp=STAMP)


def tapped(cells: Cells, cell, tap, out: Path):
    h = cells.height(cell)
    top = gdstk.Cell(f"{cell}_tapped")
    x = 0.0
    for n in (tap, cell, tap):
        place(top, cells, n, x, 0, h)
        x = round(x + cells.width(n), 4)
    path = out / f"{cell}_tapped.gds"
    write(path, cells, top, [tap, cell])
    return path, top


def batch(cells: Cells, names, tapped_tops, tap, out: Path, name):
    """NAME.gds: every TAP | CELL | TAP of `tapped_tops` in one column, rules.drc_batch_gap apart, so
    that one run of each DRC tool checks them all; NAME.json: each one's region, its box grown by half
    the gap (signoff/drc.py --regions counts each tool's violations per region)."""
    h, gap = cells.height(names[0]), rules.drc_batch_gap
    top = gdstk.Cell(name)
    regions = {}
    for i, (n, t) in enumerate(zip(names, tapped_tops)):
        y = round(i * (h + gap), 4)
        top.add(gdstk.Reference(t, (0, y)))
        (x0, y0), (x1, y1) = t.bounding_box()
        regions[n] = [round(x0 - gap / 2, 4), round(y + y0 - gap / 2, 4), round(x1 + gap / 2, 4),
                      round(y + y1 + gap / 2, 4)]
    lib = gdstk.Library("signoff", unit=1e-6, precision=1e-9)
    for c in cells.all_cells(sorted(set(names) | {tap})) + list(tapped_tops):
        lib.add(c)
    lib.add(top)
    path = out / f"{name}.gds"
    lib.write_gds(str(path), timestamp=STAMP)
    (out / f"{name}.json").write_text(json.dumps(regions, indent=1) + "\n")
    return path


def de_bruijn(n):
    """Cyclic sequence over 0..n-1 of length n*n holding every ordered pair once (FKM algorithm)."""
    a = [0] * 3
    seq = []

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, n):
                a[t] = j
                db(t + 1, t)

    db(1, 1)
    return seq


def row_sequence(names, tap, width, limit):
    """Row of cell names: every ordered pair of `names` adjacent somewhere, taps at both ends and
    often enough that every run of non-tap cells is at most 2*limit long."""
    if len(names) == 1:
        walk = [names[0], names[0]]
    else:
        cyc = [names[i] for i in de_bruijn(len(names))]
        start = cyc.index(tap) if tap in cyc else 0
        cyc = cyc[start:] + cyc[:start]
        walk = cyc + [cyc[0]]
    pending = list(zip(walk, walk[1:]))
    seq = [tap]
    run = 0.0
    broken = []
    # walk the pairs; a tap inserted between a and b breaks the pair, which is walked again later
    for i, (a, b) in enumerate(pending):
        if i == 0 and a != tap:
            seq.append(a)
            run += width(a)
        if b == tap:
            seq.append(b)
            run = 0.0
            continue
        if run + width(b) > 2 * limit:
            if seq[-1] != tap:
                seq.append(tap)
                broken.append((a, b))
            run = 0.0
        seq.append(b)
        run += width(b)
    for a, b in broken:
        if seq[-1] != tap:
            seq.append(tap)
        seq += [a, b]
        if width(a) + width(b) > 2 * limit:
            raise InputError("arrays", None, f"{a}+{b} wider than twice the tap distance")
    if seq[-1] != tap:
        seq.append(tap)
    return seq


def check_row(seq, names, tap, width, limit):
    """Self-check of the row: (missing pairs, worst distance from a cell point to a tap)."""
    have = set(zip(seq, seq[1:]))
    missing = [(a, b) for a in names for b in names if (a, b) not in have]
    worst, run = 0.0, 0.0
    for n in seq + [tap]:
        if n == tap:
            worst = max(worst, run / 2)
            run = 0.0
        else:
            run += width(n)
    ends_ok = seq[0] == tap and seq[-1] == tap
    return missing, round(worst, 4), ends_ok


def array(cells: Cells, names, tap, out: Path, name):
    h = cells.height(names[0])
    seq = row_sequence(names, tap, cells.width, rules.tapcell_distance)
    missing, worst, ends_ok = check_row(seq, names, tap, cells.width, rules.tapcell_distance)
    top = gdstk.Cell(name)
    # row 1 is mirrored and reversed, so that other cells face each other across both shared rails
    # (VPWR between rows 0 and 1, VGND between rows 1 and 2) than along the rows
    for row, order in enumerate((seq, seq[::-1], seq)):
        x = 0.0
        for n in order:
            place(top, cells, n, x, row, h)
            x = round(x + cells.width(n), 4)
    path = out / f"{name}.gds"
    write(path, cells, top, sorted(set(seq)))
    return path, seq, missing, worst, ends_ok


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("celldir", type=Path)
    ap.add_argument("--tap", required=True, help="tap cell name (CELLDIR/<tap>.gds)")
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--cells", nargs="+", help="cells (default: every CELLDIR/*.gds)")
    ap.add_argument("--array", default="abut_array", help="name of the array cell and file")
    ap.add_argument("--batch", help="also NAME.gds, every tapped cell in one column, and NAME.json")
    args = ap.parse_args()

    names = args.cells or sorted(p.stem for p in args.celldir.glob("*.gds"))
    if not names:
        raise InputError(common.show(args.celldir), None, "no cell GDS files")
    cells = Cells(args.celldir)
    heights = {n: cells.height(n) for n in names + [args.tap]}
    if len(set(heights.values())) != 1:
        raise InputError(common.show(args.celldir), None, f"row heights differ: {heights}")
    args.out.mkdir(parents=True, exist_ok=True)

    tops = []
    for n in names:
        p, top = tapped(cells, n, args.tap, args.out)
        tops.append(top)
        print(f"wrote {common.show(p)}")
    if args.batch:
        p = batch(cells, names, tops, args.tap, args.out, args.batch)
        print(f"wrote {common.show(p)}: {len(names)} tapped cells, {rules.drc_batch_gap} um apart")
    p, seq, missing, worst, ends_ok = array(cells, names, args.tap, args.out, args.array)
    print(f"wrote {common.show(p)}: 2 rows x {len(seq)} cells: {' '.join(seq)}")
    npairs = len(names) ** 2
    print(f"neighbour pairs {npairs - len(missing)}/{npairs}; farthest cell point from a tap "
          f"{worst} um (limit {rules.tapcell_distance}); taps at row ends: {'yes' if ends_ok else 'NO'}")
    if missing or worst > rules.tapcell_distance or not ends_ok:
        print(f"arrays: FAIL missing pairs {missing}")
        return 1
    print("arrays: PASS")
    return 0


if __name__ == "__main__":
    common.main_wrap(main)
