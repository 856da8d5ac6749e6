"""DRC of one GDS top cell with Magic (full style) and both kit KLayout decks.

    .venv/bin/python signoff/drc.py GDS TOP --run DIR

Writes DIR/drc.md: per tool and rule the violation count and the first location (um).  Prints the
totals and exits 1 unless Magic, mr and lydrc all report 0.  Counts come from the tools' reports
(Magic's `drc listall why`, the .lyrdb items), never from exit codes.
"""

import argparse
import re
from pathlib import Path

import common
import klayout_drc
from obtrace.errors import ObtraceError


def magic_drc(gds: Path, top: str, run: Path):
    log = run / "magic_drc.log"
    common.magic("magic_drc.tcl", run, {"GDS": str(gds.resolve()), "TOP": top}, log)
    text = common.read_log(log)
    m = re.search(r"^MAGIC_DRC_TOTAL (\d+)$", text, re.M)
    if "MAGIC_DRC_ERROR" in text or not m:
        raise ObtraceError(f"magic drc: no total in {common.show(log)}")
    counts = {}
    for n, why in re.findall(r"^MAGIC_DRC_RULE (\d+) (.*)$", text, re.M):
        counts[why.strip()] = [int(n), ""]
    for x, y, why in re.findall(r"^MAGIC_DRC_AT (\S+) (\S+) (.*)$", text, re.M):
        counts[why.strip()][1] = f"({x}, {y})"
    if sum(c for c, _ in counts.values()) != int(m.group(1)):
        raise ObtraceError(f"magic drc: rule lines do not add up to the total in {common.show(log)}")
    return counts


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("--run", required=True, type=Path)
    args = ap.parse_args()
    run = common.run_dir(args.run)

    res = {"magic": magic_drc(args.gds, args.top, run)}
    res.update(klayout_drc.run_decks(args.gds, args.top, run))

    totals = {tool: sum(c for c, _ in counts.values()) for tool, counts in res.items()}
    rows = [(tool, rule.replace("|", "/"), n, at)
            for tool, counts in res.items() for rule, (n, at) in sorted(counts.items())]
    ok = all(t == 0 for t in totals.values())
    md = [f"# DRC {args.top}\n",
          f"GDS `{common.show(args.gds)}`; Magic drc(full) euclidean, "
          "sky130A_mr.drc feol+beol+offgrid, sky130A.lydrc with FEOL on.\n",
          common.md_table(["tool", "total"], [(t, n) for t, n in totals.items()]),
          common.md_table(["tool", "rule", "count", "first at (um)"], rows) if rows else "No violations.\n",
          f"\nVerdict: **{'PASS' if ok else 'FAIL'}**\n"]
    (run / "drc.md").write_text("\n".join(md))
    for tool, rule, n, at in rows:
        print(f"  {tool:6} {n:5}  {rule}  {at}")
    print(f"drc {args.top}: " + ", ".join(f"{t} {n}" for t, n in totals.items())
          + f" -> {'PASS' if ok else 'FAIL'}  ({common.show(run / 'drc.md')})")
    return 0 if ok else 1


if __name__ == "__main__":
    common.main_wrap(main)
