"""Regenerate the Liberty (and the Verilog made from it) in build/ and compare with the committed files.

Tolerances (libfile.py): every timing table value passes if within 1 % OR within 0.5 ps of the committed
value; pin capacitances if within 1 % OR 0.01 fF; leakage powers (cell_leakage_power and each
leakage_power value) if within 1 % OR 0.1 fW, far below the smallest committed leakage (0.13 pW, tt),
so for leakage 1 % is the bound.  Everything else (table indices, area, functions, pins, arcs,
attributes) must be identical, and the regenerated Verilog must be byte-identical to the committed one.

    python -m char.lib_vs_regen [CORNER ...]                 regenerate and compare (exit 0 = agree)
    python -m char.lib_vs_regen --regen FILE --committed FILE   compare two files only
"""

import argparse
import sys
from pathlib import Path

from char import charlib, libfile, spice, verilog
from obtrace.errors import ObtraceError

REPO = charlib.REPO
LIBDIR = REPO / "lib" / charlib.LIB_NAME
REGEN = REPO / "build" / "char" / "regen"


def compare_files(committed, regen):
    try:
        misses = libfile.compare(libfile.read(committed), libfile.read(regen))
    except (ValueError, IndexError) as err:
        misses = [f"cannot parse: {err}"]
    name = Path(committed).name
    print(("FAIL " if misses else "PASS ") + f"{name}: {len(misses)} value(s) off")
    for m in misses[:40]:
        print("  " + m)
    return not misses


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corners", nargs="*")
    ap.add_argument("--regen", help="compare this file instead of regenerating")
    ap.add_argument("--committed", help="committed file to compare against (with --regen)")
    ap.add_argument("--jobs", type=int, default=2, help="cells characterised side by side (as many as CI has cores)")
    ap.add_argument("--cells-dir", default=None, help="where <cell>.gds and <cell>.lef lie (default build/cells)")
    args = ap.parse_args(argv)
    if args.regen:
        if not args.committed:
            ap.error("--regen needs --committed")
        return 0 if compare_files(args.committed, args.regen) else 1
    try:
        corners = args.corners or spice.CI_CORNERS
        missing = [c for c in corners if not charlib.lib_path(LIBDIR, c).exists()]
        for c in missing:
            print(f"FAIL {charlib.lib_path(LIBDIR, c).name}: no committed file")
        ok = not missing
        # every corner's sessions in one pool: the long sequential sessions of both corners share it
        regens = charlib.characterise_corners({c: REGEN / c for c in corners if c not in missing}, REGEN,
                                              jobs=args.jobs, cells_dir=args.cells_dir)
        for c, regen in regens.items():
            ok &= compare_files(charlib.lib_path(LIBDIR, c), regen)
            if c == "tt_025C_1v80":
                v = verilog.write(regen, REGEN / f"{charlib.LIB_NAME}.v")
                committed_v = LIBDIR / v.name
                same = committed_v.exists() and v.read_text() == committed_v.read_text()
                print(("PASS " if same else "FAIL ") + f"{v.name}: regenerated model "
                      + ("identical" if same else "differs"))
                ok &= same
    except ObtraceError as err:
        print(f"lib_vs_regen: {err}", file=sys.stderr)
        return err.exit_code
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
