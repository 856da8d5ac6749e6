"""Parasitic extraction of one cell alone: C-only and RC (extresist) netlists for ngspice.

    python -m signoff.pex CELL --gds G --run DIR

Writes DIR/<CELL>_C.spice and DIR/<CELL>_RC.spice (Magic scratch files in DIR/C and DIR/RC) and
DIR/pex.md with the port list and the device, R and C counts.  The netlists carry bare um numbers
(ext2spice scale off in the kit rcfile): simulate them only with the kit model library, whose
`.option scale=1.0u` makes them right (kit-notes A.4).
Exit 1 if a netlist is missing, has no .subckt CELL, still has a '**FLOATING' tag, or has no capacitor.
"""

import argparse
import re
from pathlib import Path

from signoff import common
from obtrace.errors import ObtraceError

UNIT = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}  # to fF


def farads_ff(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)", v.strip().lower())
    if not m:
        raise ObtraceError(f"capacitor value not understood: {v}")
    x = float(m.group(1))
    return x * UNIT[m.group(2)] if m.group(2) else x * 1e15


def summary(path: Path, cell: str):
    ports, elems = common.spice_subckt(path, cell)
    caps = [e.split() for e in elems if e[0] in "Cc"]
    res = [e for e in elems if e[0] in "Rr"]
    devs = [e for e in elems if e[0] in "XxMm"]
    total = sum(farads_ff(c[3]) for c in caps)
    return ports, len(devs), len(res), len(caps), total


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--gds", required=True, type=Path)
    ap.add_argument("--run", required=True, type=Path)
    args = ap.parse_args()
    run = common.run_dir(args.run)
    cell = args.cell
    rows, why = [], []
    for mode in ("C", "RC"):
        scratch = run / mode
        scratch.mkdir()
        out = run / f"{cell}_{mode}.spice"
        log = run / f"magic_pex_{mode}.log"
        common.magic("magic_ext_pex.tcl", scratch,
                     {"GDS": str(args.gds.resolve()), "TOP": cell, "OUT": str(out), "MODE": mode}, log)
        if "MAGIC_PEX_DONE" not in common.read_log(log) or not out.exists():
            why.append(f"{mode}: no netlist (log {common.show(log)})")
            continue
        if "FLOATING" in out.read_text():
            why.append(f"{mode}: **FLOATING tag left in {out.name}")
        ports, ndev, nres, ncap, total = summary(out, cell)
        if ncap == 0:
            why.append(f"{mode}: no capacitor extracted")
        rows.append((mode, out.name, " ".join(ports), ndev, nres, ncap, f"{total:.2f}"))
    ok = not why
    md = [f"# PEX {cell}\n", f"GDS `{common.show(args.gds)}`, Magic extraction of the cell alone.\n",
          common.md_table(["mode", "netlist", "ports", "devices", "R", "C", "C total (fF)"], rows),
          ("" if ok else "Failures:\n\n" + "\n".join(f"- {w}" for w in why) + "\n"),
          f"Verdict: **{'PASS' if ok else 'FAIL'}**\n"]
    (run / "pex.md").write_text("\n".join(md))
    for r in rows:
        print(f"  {r[0]:2}: {r[3]} devices, {r[4]} R, {r[5]} C, {r[6]} fF  ({r[1]})")
    for w in why:
        print(f"  {w}")
    print(f"pex {cell}: {'PASS' if ok else 'FAIL'}  ({common.show(run / 'pex.md')})")
    return 0 if ok else 1


if __name__ == "__main__":
    common.main_wrap(main)
