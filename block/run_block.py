"""The routed block: ob_chain from RTL to a merged GDS, DRC-clean and LVS-checked, with a report.

    python -m block.run_block [--run build/block]

Steps (each timed, with its peak memory): Yosys, OpenROAD (block/pnr.tcl), KLayout merge
(block/def2gds.py), DRC (signoff/drc.py: Magic full + both kit KLayout decks), Magic extraction,
netgen LVS against the routed netlist, and the same LVS with one connection of the netlist changed,
which must fail.  Writes RUN/report.md; exits 1 unless DRC is zero in every tool, LVS passes and the
planted fault fails.

Inputs: rtl block/ob_chain.sv; our cells build/cells/<cell>.lef/.gds (make cells), their Liberty
lib/obtrace_sc/obtrace_sc__tt_025C_1v80.lib and their CDL cells/<cell>.cdl.  --cells/--lib/--cdl
point elsewhere only for development against a stand-in.  Kit and flow files are copied into RUN.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from obtrace import kit, rules, tools
from obtrace.errors import InputError, ObtraceError
from signoff import cdl2spice, lvs  # the same CDL reading and verdict as the cell LVS

HERE = Path(__file__).resolve().parent
REPO = HERE.parent

TOP = "ob_chain"
CELLS = ["ob_inv_1", "ob_tapvpwrvgnd_1", "ob_fill_1"]
# every cell drawn is in the LEF OpenROAD reads, so that a new cell's abstract is seen to break
# nothing in the block, though the chain uses CELLS only
LEF_CELLS = CELLS + ["ob_dlxtp_1", "ob_dlxtn_1"]
LIB_NAME = "obtrace_sc"
OR_SEED = 1
MARK = ".block_run"


def rel(path) -> str:
    """Paths in the report and messages: repo-relative, else the last two parts (never absolute)."""
    p = Path(path).resolve()
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        return str(Path(*p.parts[-2:]))


class Steps:
    """Runs tools, one log each, recording wall time and peak RSS (wait4 covers the tool's children)."""

    def __init__(self, run: Path):
        self.run, self.rows = run, []

    def tool(self, name, argv, log, cwd=None, env=None):
        argv = [tools.which(argv[0])] + [str(a) for a in argv[1:]]
        full_env = dict(os.environ, OMP_NUM_THREADS="1", TMPDIR="/tmp")
        full_env.update(env or {})
        t0 = time.monotonic()
        log = Path(log)
        with open(log, "w") as fh:
            proc = subprocess.Popen(argv, cwd=cwd or self.run, env=full_env, stdout=fh,
                                    stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
        self.rows.append((name, time.monotonic() - t0, usage.ru_maxrss / 1024.0))
        return proc.returncode, Path(log).read_text(errors="replace")


def fresh_run_dir(path: Path) -> Path:
    if path.exists():
        if not (path / MARK).exists() and any(path.iterdir()):
            raise ObtraceError(f"{rel(path)}: not empty and not a block run folder")
        shutil.rmtree(path)
    path.mkdir(parents=True)
    (path / MARK).write_text("made by block/run_block.py; emptied at the next run\n")
    return path


def merged_cell_lef(lefs, out: Path):
    """One cell LEF with one SITE obcore and every MACRO.  Its stem differs from the tech LEF's:
    OpenROAD names a LEF library after the file stem, and a clash drops the cells (ODB-0229)."""
    T = rules.T
    site, macros = None, []
    for lef in lefs:
        text = lef.read_text()
        for m in re.finditer(r"^SITE (\S+)\s*\n(.*?)^END \1\s*$", text, re.M | re.S):
            size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
            if m.group(1) != T.site_name or not size or \
                    (float(size.group(1)), float(size.group(2))) != (T.site_width, T.height):
                raise InputError(lef, None, f"SITE {m.group(1)} is not {T.site_name} "
                                            f"{T.site_width} x {T.height}")
            site = m.group(0)
        found = re.findall(r"^MACRO (\S+)\s*\n.*?^END \1\s*$", text, re.M | re.S)
        if not found:
            raise InputError(lef, None, "no MACRO")
        macros += [re.search(rf"^MACRO {name}\s*\n.*?^END {name}\s*$", text, re.M | re.S).group(0)
                   for name in found]
    if site is None:
        site = (f"SITE {T.site_name}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
                f"  SIZE {T.site_width} BY {T.height} ;\nEND {T.site_name}")
    out.write_text('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n' + site + "\n\n"
                   + "\n\n".join(macros) + "\n\nEND LIBRARY\n")


def check_no_assign(netlist: Path):
    """OpenROAD cannot place a net alias: the synthesised netlist must have no assign."""
    if re.search(r"^\s*assign\b", netlist.read_text(), re.M):
        raise ObtraceError(f"{rel(netlist)}: net aliases (assign) left by synthesis")


def drc_totals(drc_md: Path) -> dict:
    """{tool: violations} from signoff/drc.py's drc.md; all three tools must be there."""
    text = drc_md.read_text() if drc_md.exists() else ""
    rows = dict(re.findall(r"^\| (magic|mr|lydrc) \| (\d+|not counted) \|$", text, re.M))
    if set(rows) != {"magic", "mr", "lydrc"}:
        raise ObtraceError(f"DRC gave no totals for magic, mr and lydrc: {rel(drc_md)}")
    uncounted = sorted(t for t, n in rows.items() if not n.isdigit())
    if uncounted:
        raise ObtraceError(f"DRC run of {', '.join(uncounted)} did not count (reasons in {rel(drc_md)})")
    return {t: int(n) for t, n in rows.items()}


def plant_fault(netlist: Path, out: Path) -> str:
    """Copy of the LVS netlist with one connection changed: the A input of the first inverter whose
    input is an internal net is moved onto another internal net.  Returns a one-line description."""
    text = netlist.read_text()
    pins = list(re.finditer(r"\.A\((\w+)\)", text))
    internal = [m for m in pins if m.group(1).startswith("_")]
    if len(internal) < 2:
        raise ObtraceError(f"{rel(netlist)}: no internal nets to rewire")
    victim = internal[0]
    other = next(m.group(1) for m in internal if m.group(1) != victim.group(1))
    out.write_text(text[:victim.start(1)] + other + text[victim.end(1):])
    inst = re.findall(r"ob_inv_1 (\S+) \(", text[:victim.start()])[-1]
    return f"{inst}.A moved from {victim.group(1)} to {other}"


def netgen(steps, name, run: Path, layout, cells, verilog, report):
    env = {"LAYOUT": layout, "CELLS": cells, "VERILOG": verilog, "TOP": TOP,
           "SETUP": str(kit.netgen_setup()), "REPORT": report}
    steps.tool(name, ["netgen", "-batch", "source", HERE / "netgen_lvs.tcl"],
               run / f"{name.replace(' ', '_')}.log", cwd=report.parent, env=env)
    why = lvs.netgen_verdict(report, report.with_suffix(".json"), TOP)
    return not why, why


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", type=Path, default=REPO / "build" / "block")
    ap.add_argument("--cells", type=Path, default=REPO / "build" / "cells",
                    help="folder of <cell>.lef and <cell>.gds")
    ap.add_argument("--lib", type=Path,
                    default=REPO / "lib" / LIB_NAME / f"{LIB_NAME}__tt_025C_1v80.lib")
    ap.add_argument("--cdl", type=Path, default=REPO / "cells", help="folder of <cell>.cdl")
    args = ap.parse_args()

    kit.pdk_root()  # nokit before anything runs
    flow = kit.flow_home()
    for tool in ("yosys", "openroad", "klayout", "magic", "netgen"):
        tools.which(tool)
    needed = [args.cells / f"{c}.{ext}" for c in CELLS for ext in ("lef", "gds")]
    needed += [args.cells / f"{c}.lef" for c in LEF_CELLS]
    needed += [args.lib] + [args.cdl / f"{c}.cdl" for c in CELLS]
    missing = [rel(p) for p in needed if not p.exists()]
    if missing:
        raise ObtraceError("missing inputs (make cells first?): " + ", ".join(missing))

    run = fresh_run_dir(args.run.resolve())
    steps = Steps(run)
    t_start = time.monotonic()

    # kit and flow files the tools read, copied, never committed
    hs = flow / "platforms" / "sky130hs"
    for f in ("make_tracks.tcl", "setRC.tcl", "pdn.tcl"):
        shutil.copy(hs / f, run / f)
    shutil.copy(hs / "lef" / "sky130_fd_sc_hs.tlef", run / "sky130_fd_sc_hs.tlef")
    shutil.copy(flow / "platforms" / "sky130hd" / "sky130hd.lyt", run / "sky130hd.lyt")
    merged_cell_lef([args.cells / f"{c}.lef" for c in LEF_CELLS], run / f"{LIB_NAME}.lef")

    # 1. Yosys
    syn = run / f"{TOP}_syn.v"
    rc, log = steps.tool("yosys", ["yosys", "-c", HERE / "synth.tcl"], run / "yosys.log",
                         env={"RTL": str(HERE / "ob_chain.sv"), "LIB": str(args.lib.resolve()),
                              "MAP": str(HERE / "inv_map.v"), "OUT": str(syn)})
    if rc or not syn.exists():
        raise ObtraceError(f"yosys failed: {rel(run / 'yosys.log')}")
    check_no_assign(syn)

    # 2. OpenROAD
    rc, log = steps.tool("openroad", ["openroad", "-exit", "-no_init", "-threads", "1",
                                      HERE / "pnr.tcl"], run / "openroad.log",
                         env={"TECH_LEF": "sky130_fd_sc_hs.tlef", "SC_LEF": f"{LIB_NAME}.lef",
                              "LIB": str(args.lib.resolve()), "NETLIST": syn.name,
                              "OR_SEED": str(OR_SEED), "RAIL_WIDTH": str(rules.T.rail_width)})
    if rc or not (run / f"{TOP}.def").exists():
        raise ObtraceError(f"openroad failed: {rel(run / 'openroad.log')}")
    masters = {m: int(n) for m, n in re.findall(r"^PNR master (\S+) (\d+)$", log, re.M)}
    die = re.search(r"^PNR die_um (\S+) (\S+)$", log, re.M).groups()
    drt = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    drt_final = int(drt[-1]) if drt else None
    ant = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    antenna = int(ant[-1]) if ant else None

    # 3. KLayout merge
    gds = run / f"{TOP}.gds"
    rc, log = steps.tool("klayout merge", [
        "klayout", "-b", "-r", HERE / "def2gds.py", "-rd", f"src_lyt={run / 'sky130hd.lyt'}",
        "-rd", f"lyt={run / (TOP + '.lyt')}",
        "-rd", f"lefs={run / 'sky130_fd_sc_hs.tlef'} {run / (LIB_NAME + '.lef')}",
        "-rd", f"def={run / (TOP + '.def')}", "-rd", f"top={TOP}",
        "-rd", "gds=" + " ".join(str((args.cells / f"{c}.gds").resolve()) for c in CELLS),
        "-rd", f"out={gds}"], run / "def2gds.log")
    if rc or not gds.exists() or "DEF2GDS errors 0" not in log:
        raise ObtraceError(f"GDS merge failed: {rel(run / 'def2gds.log')}")

    # 4. DRC: Magic drc(full), sky130A_mr.drc (feol, beol, offgrid), sky130A.lydrc with FEOL on
    rc, log = steps.tool("drc", [sys.executable, "-m", "signoff.drc", gds, TOP,
                                 "--run", run / "drc"], run / "drc.log", cwd=REPO)
    totals = drc_totals(run / "drc" / "drc.md")

    # 5. LVS: Magic extraction of the merged GDS vs the routed netlist + our cells' SPICE
    lvs = run / "lvs"
    lvs.mkdir()
    rc, log = steps.tool("magic extract", ["magic", "-dnull", "-noconsole", "-rcfile",
                                           kit.magicrc(), HERE / "magic_ext.tcl"],
                         run / "magic_ext.log", cwd=lvs,
                         env={"GDS": str(gds), "TOP": TOP, "OUT": "layout.spice"})
    if "MAGIC_EXT_DONE" not in log or not (lvs / "layout.spice").exists():
        raise ObtraceError(f"magic extraction failed: {rel(run / 'magic_ext.log')}")
    (lvs / "cells.spice").write_text(cdl2spice.library([args.cdl / f"{c}.cdl" for c in CELLS]))
    lvs_ok, lvs_why = netgen(steps, "netgen", run, "layout.spice", "cells.spice",
                             str(run / f"{TOP}_lvs.v"), lvs / "lvs.rpt")

    # 6. the same LVS with one connection of the routed netlist changed: must fail
    fault = plant_fault(run / f"{TOP}_lvs.v", lvs / f"{TOP}_lvs_fault.v")
    fault_ok, fault_why = netgen(steps, "netgen fault", run, "layout.spice", "cells.spice",
                                 str(lvs / f"{TOP}_lvs_fault.v"), lvs / "lvs_fault.rpt")
    total = time.monotonic() - t_start

    drc_ok = all(n == 0 for n in totals.values()) and drt_final == 0
    all_used = all(masters.get(c, 0) > 0 for c in CELLS)
    ok = drc_ok and lvs_ok and not fault_ok and all_used
    final = re.findall(r"^Final result:\s*(.*)$", (lvs / "lvs.rpt").read_text(), re.M)
    md = [f"# Block {TOP}\n",
          f"RTL `block/ob_chain.sv`; cells from `{rel(args.cells)}`, Liberty `{rel(args.lib)}`, "
          f"CDL from `{rel(args.cdl)}`; SITE {rules.T.site_name}; OpenROAD -or_seed {OR_SEED}, "
          "1 thread.\n",
          "## Cells by master\n",
          "| master | count |", "|---|---|"]
    md += [f"| {m} | {n} |" for m, n in sorted(masters.items())]
    md += [f"| total | {sum(masters.values())} |", "",
           "## Figures\n", "| item | value |", "|---|---|",
           f"| die | {float(die[0]):.3f} x {float(die[1]):.3f} um |",
           f"| detailed-route DRC (DRT-0199, final) | {drt_final} |",
           f"| antenna nets (check_antennas) | {antenna} |",
           f"| Magic DRC drc(full) | {totals['magic']} |",
           f"| KLayout sky130A_mr.drc feol+beol+offgrid | {totals['mr']} |",
           f"| KLayout sky130A.lydrc FEOL on | {totals['lydrc']} |",
           f"| LVS netgen final result | {final[-1].strip() if final else 'none'} |",
           f"| LVS verdict (strict) | {'PASS' if lvs_ok else 'FAIL: ' + '; '.join(lvs_why)} |",
           f"| planted fault ({fault}) | "
           f"{'FAIL (as required)' if not fault_ok else 'PASS (check is broken)'} |",
           "", "## Steps\n", "| step | wall s | peak RSS MB |", "|---|---|---|"]
    md += [f"| {name} | {t:.1f} | {mb:.0f} |" for name, t, mb in steps.rows]
    md += [f"| total | {total:.1f} | {max(mb for _, _, mb in steps.rows):.0f} |", "",
           f"Verdict: **{'PASS' if ok else 'FAIL'}**", ""]
    (run / "report.md").write_text("\n".join(md))
    print("\n".join(md))
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ObtraceError as err:
        print(str(err), file=sys.stderr)
        sys.exit(getattr(err, "exit_code", 2))
