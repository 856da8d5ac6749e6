"""LVS of one cell: Magic extraction of the cell alone from GDS against its CDL, compared by netgen.

    python -m signoff.lvs CELL --gds G --cdl C --run DIR [--no-stdcell]

Verdict (kit-notes A.3; netgen exits 0 on any result):  PASS only if lvs.out has
  'Final result: Circuits match uniquely.'  AND no 'Property errors were found.'
  AND in lvs.json every pin of CELL is matched (no '(no matching pin)', same names pairwise)
  AND badnets and badelements are empty in every circuit.
For a CDL without devices (tap, fill) netgen does not check ("no elements"); the verdict is then the
extracted .subckt port set equal to the CDL port set, and zero extracted devices.  The report says so.
Every cell, with or without devices, must also pass the checks of probes.py on a second extraction of
a probed copy: rails whole from edge to edge, n-well and substrate on their ports (a tap ties them to
VPWR and VGND), and for a cell without devices every node on exactly one port.
Writes DIR/lvs.md; exit 1 on FAIL.
"""

import argparse
import json
import re
from pathlib import Path

from signoff import cdl2spice, common, probes
from obtrace import kit, tools
from obtrace.errors import ObtraceError

FINAL_OK = "Final result: Circuits match uniquely."
PROP_ERR = "Property errors were found."
NOPIN = "(no matching pin)"


def extract(gds: Path, cell: str, run: Path) -> Path:
    out = run / f"{cell}_ext.spice"
    log = run / "magic_ext.log"
    common.magic("magic_ext_lvs.tcl", run, {"GDS": str(gds.resolve()), "TOP": cell, "OUT": out.name}, log)
    if "MAGIC_EXT_DONE" not in common.read_log(log) or not out.exists():
        raise ObtraceError(f"magic extraction of {cell} failed (log: {common.show(log)})")
    return out


def netgen_verdict(out: Path, js: Path, cell: str, ports=None):
    """List of failure reasons (empty = pass) from netgen's report and json.  With ports (the
    schematic's), each must be among the pins netgen matched."""
    if not out.exists():
        return ["no netgen report", "no 'Final result' line"]
    if not js.exists():
        return ["no netgen json"]
    text = out.read_text(errors="replace")
    why = []
    finals = re.findall(r"^Final result:.*$", text, re.M)
    if not finals or finals[-1].strip() != FINAL_OK:
        why.append(finals[-1].strip() if finals else "no 'Final result' line")
    if PROP_ERR in text:
        why.append("property errors")
    data = json.loads(js.read_text())
    top = [c for c in data if c.get("name", [None])[0] == cell]
    if not top:
        why.append(f"no circuit {cell} in json")
    for c in data:
        name = c.get("name", ["?"])[0]
        if c.get("badnets"):
            why.append(f"{name}: {len(c['badnets'])} bad nets")
        if c.get("badelements"):
            why.append(f"{name}: {len(c['badelements'])} bad elements")
        if c.get("properties"):
            why.append(f"{name}: property mismatches")
    for c in top:
        a, b = c.get("pins", [[], []])
        if not a:
            why.append("netgen compared no pins")
        if len(a) != len(b):
            why.append(f"pin lists differ in length ({len(a)} vs {len(b)})")
        for p, q in zip(a, b):
            if NOPIN in (p, q) or p.lower() != q.lower():
                why.append(f"pin {p} <-> {q}")
        unseen = sorted({p.lower() for p in ports or []} - {p.lower() for p in a})
        if unseen:
            why.append(f"ports not among netgen's pins: {' '.join(unseen)}")
    return why


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--gds", required=True, type=Path)
    ap.add_argument("--cdl", required=True, type=Path)
    ap.add_argument("--run", required=True, type=Path)
    ap.add_argument("--no-stdcell", action="store_true", help="passed to cdl2spice")
    args = ap.parse_args()
    run = common.run_dir(args.run)
    cell = args.cell

    ref_text, ref_ports, ref_ndev = cdl2spice.convert(args.cdl, cell, not args.no_stdcell)
    ref = run / f"{cell}_ref.spice"
    ref.write_text(ref_text)
    ext = extract(args.gds, cell, run)
    ext_ports, ext_elems = common.spice_subckt(ext, cell)

    rows = [("layout", common.show(args.gds), " ".join(ext_ports), len(ext_elems)),
            ("schematic", common.show(args.cdl), " ".join(ref_ports), ref_ndev)]
    if ref_ndev == 0:
        method = ("CDL has no devices: netgen does not check such a cell; compared the extracted port "
                  "set with the CDL ports and required zero extracted devices")
        why = []
        if sorted(ext_ports) != sorted(ref_ports):
            why.append(f"ports: layout {sorted(ext_ports)} vs CDL {sorted(ref_ports)}")
        if ext_elems:
            why.append(f"{len(ext_elems)} extracted devices, expected 0")
    else:
        method = "netgen (kit setup) on the extracted netlist and the converted CDL"
        out = run / "lvs.out"
        tools.run(["netgen", "-batch", "lvs", f"{ext.name} {cell}", f"{ref.name} {cell}",
                   kit.netgen_setup(), out.name, "-json"], cwd=run, log=run / "netgen.log", check=False)
        if not out.exists() or not (run / "lvs.json").exists():
            raise ObtraceError(f"netgen wrote no report (log: {common.show(run / 'netgen.log')})")
        why = netgen_verdict(out, run / "lvs.json", cell, ref_ports)
    probed = probes.run(args.gds, cell, ref_ndev > 0, run, extract)
    why += [f"{name}: {found}" for name, good, found in probed if not good]

    ok = not why
    md = [f"# LVS {cell}\n", f"Method: {method}.\n",
          common.md_table(["side", "file", "ports", "devices"], rows),
          "Connections in the extraction of a probed copy (signoff/probes.py):\n",
          common.md_table(["check", "result", "found"],
                          [(name, "ok" if good else "FAIL", found) for name, good, found in probed]),
          ("" if ok else "Failures:\n\n" + "\n".join(f"- {w}" for w in why) + "\n"),
          f"Verdict: **{'PASS' if ok else 'FAIL'}**\n"]
    (run / "lvs.md").write_text("\n".join(md))
    for w in why:
        print(f"  {w}")
    print(f"lvs {cell}: {len(ext_elems)} devices / {ref_ndev} in CDL -> {'PASS' if ok else 'FAIL'}"
          f"  ({common.show(run / 'lvs.md')})")
    return 0 if ok else 1


if __name__ == "__main__":
    common.main_wrap(main)
