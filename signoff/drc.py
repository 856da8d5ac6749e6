"""DRC of one GDS top cell with Magic (full style) and both kit KLayout decks.

    python -m signoff.drc GDS TOP --run DIR [--deck mr=FILE] [--deck lydrc=FILE] [--regions FILE]

Writes DIR/drc.md: per tool the total, or why the tool's run does not count, and per rule the violation
count and the first location (um).  Prints the totals and exits 1 unless Magic, mr and lydrc all ran to
their end and all report 0.  Counts come from the tools' reports (Magic's `drc listall why`, the .lyrdb
items), never from exit codes; when a run counts is said in klayout_drc.py and magic_drc() below.
--deck runs another copy of a kit deck (the tests run damaged copies).  --regions (a JSON file of named
boxes, signoff/arrays.py --batch) adds a table of each tool's violations per box, and of those in none:
several cells checked in one run of each tool, each with its own verdict.
"""

import argparse
import json
import re
from pathlib import Path

from signoff import common, klayout_drc
from signoff.klayout_drc import DeckRun
from obtrace.errors import InputError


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
    points = [(float(x), float(y)) for x, y in re.findall(r"^MAGIC_DRC_BOX (\S+) (\S+)$", text, re.M)]
    if len(points) != int(m.group(1)):
        return DeckRun(counts, ["box lines do not add up to the total", f"see {common.show(log)}"])
    return DeckRun(counts, [], points)


OUTSIDE = "(outside every region)"  # the row of violations in no region


def read_regions(path: Path) -> dict:
    """{name: (x0, y0, x1, y1)} um from a JSON file (signoff/arrays.py --batch writes one)."""
    try:
        raw = json.loads(Path(path).read_text())
        regions = {str(k): tuple(float(v) for v in box) for k, box in raw.items()}
    except (OSError, ValueError, TypeError, AttributeError) as err:
        raise InputError(common.show(path), None, f"not a JSON object of name: [x0, y0, x1, y1] ({err})")
    if not regions or any(len(b) != 4 or b[0] >= b[2] or b[1] >= b[3] for b in regions.values()):
        raise InputError(common.show(path), None, "no region, or a box that is not [x0, y0, x1, y1]")
    return regions


def per_region(res: dict, regions: dict) -> dict:
    """{region or OUTSIDE: {tool: violations whose point lies in it}}; a tool whose run does not count
    has 'not counted' in every row, and a violation with no coordinate is OUTSIDE."""
    rows = {name: {} for name in [*regions, OUTSIDE]}
    for tool, r in res.items():
        for name in rows:
            rows[name][tool] = "not counted" if r.failed else 0
        if r.failed:
            continue
        for pt in r.points:
            where = next((n for n, (x0, y0, x1, y1) in regions.items()
                          if pt is not None and x0 <= pt[0] <= x1 and y0 <= pt[1] <= y1), OUTSIDE)
            rows[where][tool] += 1
    return rows



def deck_option(text):
    name, _, path = text.partition("=")
    if name not in klayout_drc.KIT_DECKS or not path:
        raise argparse.ArgumentTypeError(f"expected mr=FILE or lydrc=FILE, not {text}")
    return name, Path(path).resolve()


REGION_TITLE = "Violations per region (`--regions`):"


def region_table(rows: dict) -> str:
    tools_ = list(next(iter(rows.values())))
    return (REGION_TITLE + "\n\n"
            + common.md_table(["region", *tools_], [[n, *(r[t] for t in tools_)] for n, r in rows.items()]))


def region_totals(md_text: str) -> dict:
    """{region: {tool: count or 'not counted'}} from the region table of a drc.md ({} without one)."""
    _, found, rest = md_text.partition(REGION_TITLE)
    parts = rest.split("\n\n", 2)
    table = parts[1].splitlines() if found and len(parts) > 1 else []
    if not table:
        return {}
    head = [c.strip() for c in table[0].strip("| ").split("|")][1:]
    out = {}
    for line in table[2:]:  # past the header and its rule line
        cells = [c.strip() for c in line.strip("| ").split("|")]
        out[cells[0]] = {t: (int(v) if v.isdigit() else v) for t, v in zip(head, cells[1:])}
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("top")
    ap.add_argument("--run", required=True, type=Path)
    ap.add_argument("--deck", type=deck_option, action="append", default=[],
                    help="run this copy of a kit deck instead (mr=FILE, lydrc=FILE)")
    ap.add_argument("--regions", type=Path,
                    help="JSON {name: [x0, y0, x1, y1]} um: violations counted per region as well")
    args = ap.parse_args()
    regions = read_regions(args.regions) if args.regions else None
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
          "sky130A_mr.drc feol+beol+offgrid, sky130A.lydrc with FEOL on (flat mode)"
          + (f"; decks replaced: {decks}" if decks else "") + ".\n",
          common.md_table(["tool", "total"], list(totals.items())),
          common.md_table(["tool", "why the run does not count"], failed) if failed else "",
          common.md_table(["tool", "rule", "count", "first at (um)"], rows) if rows else "No violations.\n",
          region_table(per_region(res, regions)) if regions else "",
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
