"""DRC of one GDS top cell with Magic (full style) and both kit KLayout decks.

    python -m signoff.drc GDS TOP --run DIR [--deck mr=FILE] [--deck lydrc=FILE]

Writes DIR/drc.md: per tool the total, or why the tool's run does not count, and per rule the violation
count and the first location (um).  Prints the totals and exits 1 unless Magic, mr and lydrc all ran to
their end and all report 0.  Counts come from the tools' reports (Magic's `drc listall why`, the .lyrdb
items), never from exit codes; when a run counts is said in klayout_drc.py and magic_drc() below.
--deck runs another copy of a kit deck (the tests run damaged copies).
"""

import argparse
import re
from pathlib import Path

from signoff import common, klayout_drc
from signoff.klayout_drc import DeckRun


def magic_drc(gds: Path, top: str, run: Path) -> DeckRun:
    """Counts only if the script printed its total and the rule lines add up to it."""
    log = run / "magic_drc.log"
    common.magic("magic_drc.tcl", run, {"GDS": str(gds.resolve()), "TOP": top}, log)
    text = common.read_log(log)
    m = re.search(r"^MAGIC_DRC_TOTAL (\d+)$", text, re.M)
    err = re.search(r"^MAGIC_DRC_ERROR (.*)$", text, re.M)
    if err or not m:
        why = common.scrub(err.group(1)) if err else "no MAGIC_DRC_TOTAL line"
        return DeckRun(failed=[why, f"see {common.show(log)}"])
    counts = {}
    for n, why in re.findall(r"^MAGIC_DRC_RULE (\d+) (.*)$", text, re.M):
        counts[why.strip()] = [int(n), ""]
    for x, y, why in re.findall(r"^MAGIC_DRC_AT (\S+) (\S+) (.*)$", text, re.M):
        counts[why.strip()][1] = f"({x}, {y})"
    if sum(c for c, _ in counts.values()) != int(m.group(1)):
        return DeckRun(counts, ["rule lines do not add up to the total", f"see {common.show(log)}"])
    return DeckRun(counts)


def deck_option(text):
    name, _, path = text.partition("=")
    if name not in klayout_drc.KIT_DECKS or not path:
        raise argparse.ArgumentTypeError(f"expected mr=FILE or lydrc=FILE, not {text}")
    return name, Path(path).resolve()


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("--run", required=True, type=Path)
    ap.add_argument("--deck", type=deck_option, action="append", default=[],
                    help="run this copy of a kit deck instead (mr=FILE, lydrc=FILE)")
    args = ap.parse_args()
    run = common.run_dir(args.run)

    res = {"magic": magic_drc(args.gds, args.top, run)}
    res.update(klayout_drc.run_decks(args.gds, args.top, run, dict(args.deck)))

    totals = {tool: ("not counted" if r.failed else sum(c for c, _ in r.counts.values()))
              for tool, r in res.items()}
    rows = [(tool, rule.replace("|", "/"), n, at)
            for tool, r in res.items() for rule, (n, at) in sorted(r.counts.items())]
    failed = [(tool, why.replace("|", "/")) for tool, r in res.items() for why in r.failed]
    ok = all(t == 0 for t in totals.values())
    decks = ", ".join(f"{d} `{common.show(p)}`" for d, p in args.deck)
    md = [f"# DRC {args.top}\n",
          f"GDS `{common.show(args.gds)}`; Magic drc(full) euclidean, "
          "sky130A_mr.drc feol+beol+offgrid, sky130A.lydrc with FEOL on"
          + (f"; decks replaced: {decks}" if decks else "") + ".\n",
          common.md_table(["tool", "total"], list(totals.items())),
          common.md_table(["tool", "why the run does not count"], failed) if failed else "",
          common.md_table(["tool", "rule", "count", "first at (um)"], rows) if rows else "No violations.\n",
          f"\nVerdict: **{'PASS' if ok else 'FAIL'}**\n"]
    (run / "drc.md").write_text("\n".join(md))
    for tool, why in failed:
        print(f"  {tool:6} NOT COUNTED  {why}")
    for tool, rule, n, at in rows:
        print(f"  {tool:6} {n:5}  {rule}  {at}")
    print(f"drc {args.top}: " + ", ".join(f"{t} {n}" for t, n in totals.items())
          + f" -> {'PASS' if ok else 'FAIL'}  ({common.show(run / 'drc.md')})")
    return 0 if ok else 1


if __name__ == "__main__":
    common.main_wrap(main)
