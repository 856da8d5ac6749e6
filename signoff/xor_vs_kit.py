"""XOR of one cell against every cell of the kit libraries: proof that the cell is not a kit copy.

    python -m signoff.xor_vs_kit GDS CELL [KIT.gds ...] [--top N] [--md FILE]

(KLayout Python: needs klayout.db; started under another Python it re-runs itself under $PYTHON_EXE.)
Kit libraries default to $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds and
$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds.
For each kit cell the layers 65/20 (diff), 66/20 (poly), 67/20 (li1), 68/20 (met1) of both cells are
flattened; our cell is tried in 4 orientations (R0, MX, MY, R180).  Each cell, once oriented, is aligned
at the lower-left of the bounding box of its drawn devices, diff and poly, and not at its 81/4 box: a
kit copy whose 81/4 box was widened by a site then still lands on the kit cell (aligned on 81/4 it
scored 0.29 and passed).  A cell with no diff or poly (taps, fills, decaps drawn with li1/met1 only)
is aligned on the bounding box of the 4 compared layers, and one with none of them on its 81/4 box.
Every kit cell is compared whatever its width: the extra width of a padded copy adds no XOR area,
a cell of another width adds its unmatched content.
score = sum of area(A xor B) / sum of (area A + area B) over the 4 layers: 0 = identical, 1 = nothing
shared (kit-notes A.5).
Prints (and with --md writes) a Markdown table of the nearest kit cells; exit 1 if any kit cell scores
below 0.05 (a kit latch variant derived from another scored 0.047; a moved copy 0.0037).
"""

import os
import sys

try:
    import klayout.db as db
except ImportError:
    exe = os.environ.get("PYTHON_EXE")
    if exe and not os.environ.get("SIGNOFF_REEXEC"):  # a venv python may be a symlink to the same binary
        os.environ["SIGNOFF_REEXEC"] = "1"
        # that Python has klayout but not our packages: it finds them in the checkout
        repo = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [repo, os.environ.get("PYTHONPATH")]))
        os.execv(exe, [exe, "-m", "signoff.xor_vs_kit"] + sys.argv[1:])
    sys.exit("tool not found: klayout.db (set PYTHON_EXE to a Python that has the klayout module)")

import argparse
from pathlib import Path

from signoff import common
from obtrace import kit
from obtrace.errors import InputError

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]
DEVICES = 2  # LAYERS[:2], diff and poly: the anchor, as padding the 81/4 box moves nothing there
STDC = (81, 4)
LIMIT = 0.05
ORIENT = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def layer_regions(layout, cell):
    """[merged Region per layer] of the flattened cell, and its 81/4 box (empty if it has none)."""
    li = layout.find_layer(*STDC)
    box = db.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else db.Box()
    out = []
    for ly in LAYERS:
        i = layout.find_layer(*ly)
        r = db.Region(cell.begin_shapes_rec(i)) if i is not None else db.Region()
        out.append(r.merged())
    return out, box


def anchor(regions, box):
    """Box whose lower-left is the cell's origin for the XOR: diff+poly, else all 4 layers, else 81/4."""
    for rs in (regions[:DEVICES], regions):
        b = db.Box()
        for r in rs:
            b += r.bbox()
        if not b.empty():
            return b
    return box


def place(regions, box, t):
    """Regions under orientation t, moved so that their anchor box starts at 0,0."""
    regions = [r.transformed(t) for r in regions]
    a = anchor(regions, box.transformed(t))
    if a.empty():
        return regions
    move = db.Trans(-a.left, -a.bottom)
    return [r.transformed(move) for r in regions]


def kit_cells(layout):
    """[(name, placed regions)] of every cell of a kit library, computed once per library."""
    return [(kc.name, place(*layer_regions(layout, kc), db.Trans())) for kc in layout.each_cell()]


def score(a, b):
    x = sum((ra ^ rb).area() for ra, rb in zip(a, b))
    s = sum(ra.area() + rb.area() for ra, rb in zip(a, b))
    return x / s if s else 0.0


def default_kits():
    return [kit.kit_file("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"),
            kit.flow_home() / kit.HS_GDS]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("cell")
    ap.add_argument("kits", nargs="*", type=Path)
    ap.add_argument("--top", type=int, default=5)
    ap.add_argument("--md", type=Path, help="also write the Markdown report here")
    args = ap.parse_args()
    kits = args.kits or default_kits()

    ours = db.Layout()
    ours.read(str(args.gds))
    cell = ours.cell(args.cell)
    if cell is None:
        raise InputError(common.show(args.gds), None, f"no cell {args.cell}")
    regs, box = layer_regions(ours, cell)
    if sum(r.area() for r in regs) == 0:
        raise InputError(common.show(args.gds), None, f"{args.cell} has nothing on 65/66/67/68 /20")
    variants = {name: place(regs, box, db.Trans(t, 0, 0)) for name, t in ORIENT.items()}

    results = []  # (score, kit cell, library, orientation)
    for lib in kits:
        if not lib.exists():
            raise InputError(common.show(lib), None, "kit library not found")
        ly = db.Layout()
        ly.read(str(lib))
        if abs(ly.dbu - ours.dbu) > 1e-12:
            raise InputError(common.show(lib), None, f"dbu {ly.dbu} differs from ours {ours.dbu}")
        for name, kr in kit_cells(ly):
            best = min((score(v, kr), o) for o, v in variants.items())
            results.append((best[0], name, Path(lib).name, best[1]))
    results.sort()
    low = [r for r in results if r[0] < LIMIT]
    rows = [(n, lib, o, f"{s:.4f}") for s, n, lib, o in results[:max(args.top, len(low))]]
    ok = not low
    md = (f"# XOR {args.cell} against the kit\n\n"
          f"{len(results)} kit cells from {', '.join(common.show(k) for k in kits)}; layers "
          f"{', '.join(f'{a}/{b}' for a, b in LAYERS)}; R0/MX/MY/R180, each aligned at the lower-left of "
          f"its diff+poly (no diff/poly: of the 4 layers, then of 81/4).\n\n"
          + common.md_table(["kit cell", "library", "orientation", "score"], rows)
          + f"\nVerdict: **{'PASS' if ok else 'FAIL'}** ({len(low)} kit cells below {LIMIT})\n")
    print(md)
    if args.md:
        args.md.parent.mkdir(parents=True, exist_ok=True)
        args.md.write_text(md)
    s, n, lib, o = results[0]
    print(f"xor {args.cell}: nearest {n} ({o}) score {s:.4f} -> {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    common.main_wrap(main)
