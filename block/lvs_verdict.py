"""Strict netgen verdict (kit-notes A.3): a pass needs all of
  - the last 'Final result:' line of the report is exactly 'Circuits match uniquely.';
  - no property errors (report text, json 'properties');
  - no 'failed pin matching', no '(no matching pin)', equal pin sets, empty badnets/badelements.
'match uniquely' alone is not enough: netgen prints it with property errors and pin failures too.

    python block/lvs_verdict.py lvs.rpt TOP      (exit 0 <=> PASS; prints LVS_VERDICT ...)
"""
import json
import re
import sys
from pathlib import Path


def verdict(report: Path, top: str):
    """(passed, [reasons]) from a netgen report and the .json netgen writes beside it."""
    why = []
    text = report.read_text(errors="replace") if report.exists() else ""
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    if not finals:
        why.append("no 'Final result' line")
    elif finals[-1].strip() != "Circuits match uniquely.":
        why.append(f"Final result: {finals[-1].strip()}")
    if re.search(r"property errors", text, re.I):
        why.append("property errors")
    if "failed pin matching" in text:
        why.append("pin matching failed")
    js = report.with_suffix(".json")
    if not js.exists():
        why.append("no netgen json")
        return False, why
    cells = json.loads(js.read_text())
    tops = [c for c in cells if c.get("name") == [top, top]]
    if not tops:
        why.append(f"top cell {top} not compared")
    for c in cells:
        name = (c.get("name") or ["?"])[0]
        if c.get("properties"):
            why.append(f"{name}: property mismatch")
        if c.get("badnets") or c.get("badelements"):
            why.append(f"{name}: {len(c.get('badnets', []))} bad nets, "
                       f"{len(c.get('badelements', []))} bad elements")
        pins = c.get("pins")
        if isinstance(pins, list) and len(pins) == 2:
            if "(no matching pin)" in json.dumps(pins):
                why.append(f"{name}: unmatched pin")
            elif sorted(map(str.lower, pins[0])) != sorted(map(str.lower, pins[1])):
                why.append(f"{name}: pin lists differ")
    return not why, why


if __name__ == "__main__":
    ok, reasons = verdict(Path(sys.argv[1]), sys.argv[2])
    print("LVS_VERDICT", "PASS" if ok else "FAIL", "; ".join(reasons))
    sys.exit(0 if ok else 1)
