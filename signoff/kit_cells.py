"""Copy cells out of a library GDS into one file per cell, for checking the sign-off scripts on kit cells.

    python -m signoff.kit_cells LIB.gds OUTDIR CELL [CELL ...]

Writes OUTDIR/<CELL>.gds (the cell and its subcells).  Kit cells go to build/ or a tmp folder only;
never into the repository.
"""

import argparse
from pathlib import Path

import gdstk

from signoff import common
from signoff.arrays import STAMP
from obtrace.errors import InputError


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("lib", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("cells", nargs="+")
    args = ap.parse_args()
    lib = gdstk.read_gds(str(args.lib))
    by_name = {c.name: c for c in lib.cells}
    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in by_name:
            raise InputError(common.show(args.lib), None, f"no cell {name}")
        cell = by_name[name]
        one = gdstk.Library("signoff", unit=lib.unit, precision=lib.precision)
        for c in [cell] + sorted(cell.dependencies(True), key=lambda c: c.name):
            one.add(c)
        one.write_gds(str(args.out / f"{name}.gds"), timestamp=STAMP)
        print(f"wrote {common.show(args.out / (name + '.gds'))}")
    return 0


if __name__ == "__main__":
    common.main_wrap(main)
