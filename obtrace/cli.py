"""Command line: obtrace build CDL --out DIR | obtrace order CDL | obtrace place CDL |
obtrace lef CDL|LEF... --out FILE"""

import argparse
import json
import sys
from pathlib import Path

from . import cdl, fold, gds, lef, order, place
from .cell import build, synthesise
from .errors import InputError, ObtraceError


def _build(args):
    out = Path(args.out)
    cells = [build(p) for p in args.cdl]  # every cell is built in memory before anything is written
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        g = gds.write(cell, out)
        l = lef.write(cell, out)
        print(f"{cell.name}: {cell.width:.2f} x {lef.T.height:.2f} um -> {g} {l}")


def _order(args):
    sub = cdl.parse(args.cdl)
    print(json.dumps(order.as_json(order.arrange(fold.fold(sub), sub.pins))))


def _place(args):
    sub = cdl.parse(args.cdl)
    if sub.role != "logic":
        raise InputError(args.cdl, None, f"{sub.name} is a {sub.role} cell: it has no gates to place")
    _, placement, _ = synthesise(sub)
    print(json.dumps(place.as_json(placement)))


def _lef(args):
    # a cell's own LEF (written by `obtrace build`) is read back; a CDL is built
    macros = [lef.macro_of(p) if str(p).endswith(".lef") else lef.macro_text(build(p)) for p in args.cdl]
    lef.write_text(lef.library_of(macros), args.out)
    print(f"{len(macros)} cells -> {args.out}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="obtrace")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="CDL -> GDS and LEF")
    b.add_argument("cdl", nargs="+")
    b.add_argument("--out", required=True)
    b.set_defaults(func=_build)
    o = sub.add_parser("order", help="print the order of the P and N rows and their columns as JSON")
    o.add_argument("cdl")
    o.set_defaults(func=_order)
    pl = sub.add_parser("place", help="print the placement the build keeps (columns, gate and contact x, "
                                      "the gaps and their kinds) as JSON")
    pl.add_argument("cdl")
    pl.set_defaults(func=_place)
    lib = sub.add_parser("lef", help="one library LEF of several cells, from their CDL or their built LEF")
    lib.add_argument("cdl", nargs="+", metavar="CDL|LEF")
    lib.add_argument("--out", required=True)
    lib.set_defaults(func=_lef)
    args = ap.parse_args(argv)
    try:
        args.func(args)
    except ObtraceError as err:
        print(f"obtrace: error: {err}", file=sys.stderr)
        return err.exit_code
    return 0


if __name__ == "__main__":
    sys.exit(main())
