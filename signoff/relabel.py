"""Copy of a one-cell GDS with the texts of two pin labels swapped; every shape is kept.

    python -m signoff.relabel IN.gds OUT.gds NAME1 NAME2

Every text of the cell that reads NAME1 then reads NAME2 and the other way round: the texts on the
label purpose (/5) and on the pin purpose (/16) alike, wherever they stand.  Drawing and pin shapes are
copied unchanged, so the copy is the same layout with two ports exchanged.  Cell LVS of the copy
against the cell's CDL (signoff/lvs.py) must fail unless the circuit cannot tell the two ports apart.
Refused: a GDS that is not exactly one cell, equal names, or a name that no text of the cell carries.
Prints how many texts of each name were changed.
"""

import argparse
from pathlib import Path

import gdstk

from signoff import common
from obtrace.errors import InputError


def swap_labels(src: Path, dst: Path, a: str, b: str) -> dict:
    """Write dst: src with the texts a and b exchanged.  Returns {a: count, b: count} of texts changed."""
    if a == b:
        raise InputError(common.show(src), None, f"nothing to swap: both names are {a}")
    lib = gdstk.read_gds(str(src))
    if len(lib.cells) != 1:
        raise InputError(common.show(src), None, f"expected one cell, found {len(lib.cells)}")
    cell = lib.cells[0]
    swap = {a: b, b: a}
    changed = {a: 0, b: 0}
    for label in cell.labels:
        if label.text in swap:
            changed[label.text] += 1
            label.text = swap[label.text]
    missing = [n for n, k in changed.items() if k == 0]
    if missing:
        raise InputError(common.show(src), None, f"{cell.name}: no text {' '.join(missing)}")
    lib.write_gds(str(dst))
    return changed


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("name1")
    ap.add_argument("name2")
    args = ap.parse_args()
    changed = swap_labels(args.gds, args.out, args.name1, args.name2)
    print(f"wrote {common.show(args.out)}: " + ", ".join(f"{n} -> {args.name2 if n == args.name1 else args.name1} "
                                                       f"({k} texts)" for n, k in changed.items()))
    return 0


if __name__ == "__main__":
    common.main_wrap(main)
