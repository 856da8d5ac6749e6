"""The routed block: the register bank from RTL to a merged GDS, timed, DRC-clean and LVS-checked.

    python -m block.run_block [--run build/block]

Steps (each timed, with its peak memory): Yosys (block/synth.tcl), OpenSTA before layout at every
corner of block/spec.toml, OpenROAD (block/pnr.tcl), OpenRCX per corner with that corner's rules,
OpenSTA after route with each corner's SPEF, KLayout merge (block/def2gds.py), DRC (signoff/drc.py:
Magic full + both kit KLayout decks), Magic extraction, netgen LVS against the routed netlist, and
the same LVS with one connection of the netlist changed, which must fail.  Writes RUN/report.md;
exits 1 unless every library cell is used, every timing check and limit is met at every corner
before and after route, detailed route and DRC are zero in every tool, LVS passes and the planted
fault fails.

Inputs: rtl block/regbank.sv and the spec block/spec.toml; our cells build/cells/<cell>.lef/.gds
(make cells), their Liberty (the spec's corners) and their CDL cells/<cell>.cdl.  --cells/--cdl point
elsewhere only for development against a stand-in.  Kit and flow files are copied into RUN.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from block import spec as block_spec
from obtrace import kit, rules, tools
from obtrace.errors import InputError, ObtraceError
from signoff import cdl2spice, lvs  # the same CDL reading and verdict as the cell LVS

HERE = Path(__file__).resolve().parent
REPO = HERE.parent

# every cell of the library: the bank must use each one (the report's verdict and test_block)
CELLS = ["ob_inv_1", "ob_dlxtp_1", "ob_dlxtn_1", "ob_dlclkp_1", "ob_tapvpwrvgnd_1", "ob_fill_1"]
PHYSICAL = ("ob_tapvpwrvgnd_1", "ob_fill_1")  # no logic: not in the LVS netlist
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
    """Copy of the LVS netlist with one connection changed: the D input of the first latch whose D
    is an internal net is moved onto the net of another latch's D.  Returns a one-line description."""
    text = netlist.read_text()
    insts = list(re.finditer(r"^\s*(ob_dlxt[pn]_1)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S))
    pins = []
    for inst in insts:
        m = re.search(r"\.D\(([^()]+?)\s*\)", inst.group(3))
        if m and not m.group(1).lstrip("\\").startswith(("wdata", "we")):
            pins.append((inst, m))
    if len(pins) < 2:
        raise ObtraceError(f"{rel(netlist)}: no two latch inputs on internal nets to swap")
    inst, victim = pins[0]
    other = next(m.group(1) for _, m in pins if m.group(1) != victim.group(1))
    at = inst.start(3) + victim.start(1)
    out.write_text(text[:at] + other + text[at + len(victim.group(1)):])
    return f"{inst.group(2)}.D moved from {victim.group(1).strip()} to {other.strip()}"


def netgen(steps, name, run: Path, layout, cells, verilog, report, top):
    env = {"LAYOUT": layout, "CELLS": cells, "VERILOG": verilog, "TOP": top,
           "SETUP": str(kit.netgen_setup()), "REPORT": report}
    steps.tool(name, ["netgen", "-batch", "source", HERE / "netgen_lvs.tcl"],
               run / f"{name.replace(' ', '_')}.log", cwd=report.parent, env=env)
    why = lvs.netgen_verdict(report, report.with_suffix(".json"), top)
    return not why, why


STA_LINE = re.compile(r"^STA (\w+) (\S+) (setup|hold|limit) (\S+) (\S+)$", re.M)


def parse_sta(log: str) -> list:
    """[(kind, name, check, slack or None, endpoint)] from block/sta_checks.tcl's STA lines."""
    if "STA_DONE" not in log:
        raise ObtraceError("OpenSTA did not finish its checks")
    return [(k, n, c, None if v == "none" else float(v), e) for k, n, c, v, e in STA_LINE.findall(log)]


# the power grid's pins (pdn.tcl: define_pdn_grid -pins), ports of the routed netlist that no
# timing path ends on
SUPPLY_PORTS = ("VDD", "VSS")


def check_setup_problems(log: str) -> list:
    """What check_setup printed between its markers (unconstrained endpoints, unclocked latches,
    loops): none is allowed, but for the supply ports left unconstrained after route."""
    m = re.search(r"STA_CHECK_SETUP_BEGIN\n(.*?)STA_CHECK_SETUP_END", log, re.S)
    if not m:
        raise ObtraceError("OpenSTA printed no check_setup section")
    lines = [line for line in m.group(1).splitlines() if line.strip()]
    head = re.match(r"Warning: There (?:are|is) (\d+) unconstrained endpoints?\.$", lines[0]) if lines else None
    if head and len(lines) == 1 + int(head.group(1)) and \
            sorted(x.strip() for x in lines[1:]) == sorted(SUPPLY_PORTS):
        return []
    return lines


def run_sta(steps, sp, corner, netlist: Path, sdc_path: Path, out: Path, spef: Path = None,
            name=None):
    """One corner's OpenSTA run in folder out: (checks, check_setup problems, log text)."""
    out.mkdir(parents=True, exist_ok=True)
    script = out / f"sta_{corner.name}.tcl"
    script.write_text(block_spec.sta_script(sp, corner, netlist, sdc_path, spef))
    rc, log = steps.tool(name or f"sta {corner.name}", ["sta", "-no_init", "-no_splash", "-exit",
                                                         script], out / f"sta_{corner.name}.log",
                         cwd=out)
    if rc:
        raise ObtraceError(f"OpenSTA failed: {rel(out / f'sta_{corner.name}.log')}")
    return parse_sta(log), check_setup_problems(log), log


def timing_ok(checks, words) -> list:
    """Reasons the checks of one STA run fail (empty = met): a gating check per clock gate, setup and
    hold, latch and output checks of each kind, the limits, every slack >= 0."""
    why = []
    gating = [c for c in checks if c[0] == "gating"]
    if len({c[1] for c in gating}) != words or len(gating) != 2 * words:
        why.append(f"{len(gating)} gating checks for {words} clock gates")
    kinds = {(c[0], c[1], c[2]) for c in checks}
    for need in [("latch", "ob_dlxtp_1", "setup"), ("latch", "ob_dlxtp_1", "hold"),
                 ("latch", "ob_dlxtn_1", "setup"), ("latch", "ob_dlxtn_1", "hold"),
                 ("output", "q", "setup"), ("output", "q", "hold"),
                 ("limit", "max_transition", "limit"), ("limit", "max_capacitance", "limit")]:
        if need not in kinds:
            why.append("no check " + " ".join(need))
    for kind, name, check, slack, end in checks:
        if slack is None:
            why.append(f"{kind} {name} {check}: no path")
        elif slack < 0:
            why.append(f"{kind} {name} {check}: slack {slack:.4f} at {end}")
    return why


def pnr_env(sp, syn: Path, sdc_path: Path, lib: Path) -> dict:
    fp = sp["floorplan"]
    return {"TOP": sp.top, "TECH_LEF": "sky130_fd_sc_hs.tlef", "SC_LEF": f"{LIB_NAME}.lef",
            "LIB": str(lib), "NETLIST": syn.name, "SDC": sdc_path.name, "OR_SEED": str(OR_SEED),
            "RAIL_WIDTH": str(rules.T.rail_width), "TAP_DISTANCE": str(rules.tapcell_distance),
            "UTILIZATION": str(fp["utilization"]), "ASPECT_RATIO": str(fp["aspect_ratio"]),
            "CORE_MARGIN": str(fp["core_margin"]), "PLACE_DENSITY": str(fp["place_density"])}


def copy_flow_files(flow: Path, run: Path, cells: Path):
    """Kit and flow files the tools read, copied into the run folder, never committed."""
    hs = flow / "platforms" / "sky130hs"
    for f in ("make_tracks.tcl", "setRC.tcl", "pdn.tcl"):
        shutil.copy(hs / f, run / f)
    shutil.copy(hs / "lef" / "sky130_fd_sc_hs.tlef", run / "sky130_fd_sc_hs.tlef")
    shutil.copy(flow / "platforms" / "sky130hd" / "sky130hd.lyt", run / "sky130hd.lyt")
    merged_cell_lef([cells / f"{c}.lef" for c in CELLS], run / f"{LIB_NAME}.lef")


def _stage_table(first, rows, timing, corners, cell) -> list:
    """Markdown rows: a header of every corner before and after route, then per row name the
    text cell(checks of that stage and corner) gives."""
    head = f"| {first} | " + " | ".join(f"{c.name} {stage}" for c in corners
                                        for stage in ("before route", "after route")) + " |"
    out = [head, "|---|" + "---|" * (2 * len(corners))]
    for row in rows:
        cells = [cell(row, timing.get((stage, c.name), [])) for c in corners for stage in ("pre", "post")]
        out.append(f"| {row} | " + " | ".join(cells) + " |")
    return out


def _first_seen(timing, key) -> list:
    seen = []
    for checks in timing.values():
        for check in checks:
            k = key(check)
            if k is not None and k not in seen:
                seen.append(k)
    return seen


def slack_table(timing: dict, corners) -> list:
    """Markdown rows: each check's worst slack at each corner before and after route."""
    def key(check):
        kind, name, which, _, _ = check
        return " ".join((kind, "clock gates" if kind == "gating" else name, which))

    def worst(row, checks):
        vals = [c[3] for c in checks if key(c) == row and c[3] is not None]
        return f"{min(vals):.3f}" if vals else "-"
    return _stage_table("check", _first_seen(timing, key), timing, corners, worst)


def gate_table(timing: dict, corners) -> list:
    """Markdown rows: every clock gate's setup / hold slack at each corner before and after route."""
    def both(gate, checks):
        got = {which: s for kind, name, which, s, _ in checks if kind == "gating" and name == gate}
        return " / ".join("-" if got.get(w) is None else f"{got[w]:.3f}" for w in ("setup", "hold"))
    gates = _first_seen(timing, lambda c: c[1] if c[0] == "gating" else None)
    return _stage_table("clock gate", gates, timing, corners, both)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", type=Path, default=REPO / "build" / "block")
    ap.add_argument("--cells", type=Path, default=REPO / "build" / "cells",
                    help="folder of <cell>.lef and <cell>.gds")
    ap.add_argument("--cdl", type=Path, default=REPO / "cells", help="folder of <cell>.cdl")
    ap.add_argument("--spec", type=Path, default=block_spec.SPEC)
    args = ap.parse_args()

    kit.pdk_root()  # nokit before anything runs
    flow = kit.flow_home()
    sp = block_spec.load(args.spec)
    top, corners = sp.top, sp.corners
    for tool in ("yosys", "sta", "openroad", "klayout", "magic", "netgen"):
        tools.which(tool)
    needed = [args.cells / f"{c}.{ext}" for c in CELLS for ext in ("lef", "gds")]
    needed += [c.liberty_path() for c in corners] + [args.cdl / f"{c}.cdl" for c in CELLS]
    missing = [rel(p) for p in needed if not p.exists()]
    if missing:
        raise ObtraceError("missing inputs (make cells first?): " + ", ".join(missing))
    for c in corners:
        c.rules_path()  # nokit if a corner's RC rules are not in the kit
    lib = corners[0].liberty_path()  # synthesis and placement on the first corner's Liberty

    run = fresh_run_dir(args.run.resolve())
    steps = Steps(run)
    t_start = time.monotonic()
    copy_flow_files(flow, run, args.cells)
    sdc_path = run / f"{top}.sdc"
    sdc_path.write_text(block_spec.sdc(sp))

    # 1. Yosys
    syn = run / f"{top}_syn.v"
    rc, log = steps.tool("yosys", ["yosys", "-c", HERE / "synth.tcl"], run / "yosys.log",
                         env={"RTL": str(HERE / "regbank.sv"), "LIB": str(lib),
                              "MAP": str(HERE / "cells_map.v"), "OUT": str(syn),
                              "WORDS": str(sp["design"]["words"]),
                              "BITS": str(sp["design"]["bits"])})
    if rc or not syn.exists():
        raise ObtraceError(f"yosys failed: {rel(run / 'yosys.log')}")
    check_no_assign(syn)

    # 2. OpenSTA before layout, every corner
    timing, setup_problems = {}, {}
    for c in corners:
        checks, problems, _ = run_sta(steps, sp, c, syn, sdc_path, run / "sta_pre",
                                      name=f"sta before route {c.name}")
        timing[("pre", c.name)], setup_problems[("pre", c.name)] = checks, problems

    # 3. OpenROAD
    rc, log = steps.tool("openroad", ["openroad", "-exit", "-no_init", "-threads", "1",
                                      HERE / "pnr.tcl"], run / "openroad.log",
                         env=pnr_env(sp, syn, sdc_path, lib))
    if rc or not (run / f"{top}.def").exists():
        raise ObtraceError(f"openroad failed: {rel(run / 'openroad.log')}")
    masters = {m: int(n) for m, n in re.findall(r"^PNR master (\S+) (\d+)$", log, re.M)}
    die = [float(x) for x in re.search(r"^PNR die_um (\S+) (\S+)$", log, re.M).groups()]
    core = [float(x) for x in re.search(r"^PNR core_um (\S+) (\S+)$", log, re.M).groups()]
    logic_area = float(re.search(r"^PNR logic_area_um2 (\S+)$", log, re.M).group(1))
    drt = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    drt_final = int(drt[-1]) if drt else None
    ant = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    antenna = int(ant[-1]) if ant else None

    # 4. OpenRCX per corner, then OpenSTA after route with that corner's SPEF
    for c in corners:
        spef = run / f"{top}_{c.name}.spef"
        script = run / f"rcx_{c.name}.tcl"
        script.write_text(block_spec.rcx_script(sp, c, run / f"{top}.odb", spef))
        rc, _ = steps.tool(f"openrcx {c.name}", ["openroad", "-exit", "-no_init", "-threads", "1",
                                                  script], run / f"rcx_{c.name}.log")
        if rc or not spef.exists():
            raise ObtraceError(f"extraction failed: {rel(run / f'rcx_{c.name}.log')}")
        checks, problems, _ = run_sta(steps, sp, c, run / f"{top}.v", sdc_path, run / "sta_post",
                                      spef=spef, name=f"sta after route {c.name}")
        timing[("post", c.name)], setup_problems[("post", c.name)] = checks, problems

    # 5. KLayout merge
    gds = run / f"{top}.gds"
    rc, log = steps.tool("klayout merge", [
        "klayout", "-b", "-r", HERE / "def2gds.py", "-rd", f"src_lyt={run / 'sky130hd.lyt'}",
        "-rd", f"lyt={run / (top + '.lyt')}",
        "-rd", f"lefs={run / 'sky130_fd_sc_hs.tlef'} {run / (LIB_NAME + '.lef')}",
        "-rd", f"def={run / (top + '.def')}", "-rd", f"top={top}",
        "-rd", "gds=" + " ".join(str((args.cells / f"{c}.gds").resolve()) for c in CELLS),
        "-rd", f"out={gds}"], run / "def2gds.log")
    if rc or not gds.exists() or "DEF2GDS errors 0" not in log:
        raise ObtraceError(f"GDS merge failed: {rel(run / 'def2gds.log')}")

    # 6. DRC: Magic drc(full), sky130A_mr.drc (feol, beol, offgrid), sky130A.lydrc with FEOL on
    steps.tool("drc", [sys.executable, "-m", "signoff.drc", gds, top, "--run", run / "drc"],
               run / "drc.log", cwd=REPO)
    totals = drc_totals(run / "drc" / "drc.md")

    # 7. LVS: Magic extraction of the merged GDS vs the routed netlist + our cells' SPICE
    lvs_dir = run / "lvs"
    lvs_dir.mkdir()
    rc, log = steps.tool("magic extract", ["magic", "-dnull", "-noconsole", "-rcfile",
                                           kit.magicrc(), HERE / "magic_ext.tcl"],
                         run / "magic_ext.log", cwd=lvs_dir,
                         env={"GDS": str(gds), "TOP": top, "OUT": "layout.spice"})
    if "MAGIC_EXT_DONE" not in log or not (lvs_dir / "layout.spice").exists():
        raise ObtraceError(f"magic extraction failed: {rel(run / 'magic_ext.log')}")
    (lvs_dir / "cells.spice").write_text(cdl2spice.library([args.cdl / f"{c}.cdl" for c in CELLS]))
    lvs_ok, lvs_why = netgen(steps, "netgen", run, "layout.spice", "cells.spice",
                             str(run / f"{top}_lvs.v"), lvs_dir / "lvs.rpt", top)

    # 8. the same LVS with one connection of the routed netlist changed: must fail
    fault = plant_fault(run / f"{top}_lvs.v", lvs_dir / f"{top}_lvs_fault.v")
    fault_ok, _ = netgen(steps, "netgen fault", run, "layout.spice", "cells.spice",
                         str(lvs_dir / f"{top}_lvs_fault.v"), lvs_dir / "lvs_fault.rpt", top)
    total = time.monotonic() - t_start

    words = sp["design"]["words"]
    timing_why = {k: timing_ok(v, words) + [f"check_setup: {p}" for p in setup_problems[k]]
                  for k, v in timing.items()}
    drc_ok = all(n == 0 for n in totals.values()) and drt_final == 0
    unused = [c for c in CELLS if masters.get(c, 0) == 0]
    timing_met = not any(timing_why.values())
    ok = drc_ok and lvs_ok and not fault_ok and not unused and timing_met
    final = re.findall(r"^Final result:\s*(.*)$", (lvs_dir / "lvs.rpt").read_text(), re.M)
    core_area = core[0] * core[1]
    md = [f"# Block {top}\n",
          f"RTL `block/regbank.sv`, {words} words x {sp['design']['bits']} bits; spec "
          f"`{rel(args.spec)}`; cells from `{rel(args.cells)}`, CDL from `{rel(args.cdl)}`; "
          f"SITE {rules.T.site_name}; OpenROAD -or_seed {OR_SEED}, 1 thread.\n",
          "## Cells by master\n",
          "| master | count |", "|---|---|"]
    md += [f"| {m} | {n} |" for m, n in sorted(masters.items())]
    md += [f"| total | {sum(masters.values())} |", "",
           "## Figures\n", "| item | value |", "|---|---|",
           f"| die | {die[0]:.3f} x {die[1]:.3f} um |",
           f"| core | {core[0]:.3f} x {core[1]:.3f} um |",
           f"| utilisation (logic cells / core) | {100 * logic_area / core_area:.1f} % |",
           f"| library cells unused | {', '.join(unused) if unused else 'none'} |",
           f"| detailed-route DRC (DRT-0199, final) | {drt_final} |",
           f"| antenna nets (check_antennas) | {antenna} |",
           f"| Magic DRC drc(full) | {totals['magic']} |",
           f"| KLayout sky130A_mr.drc feol+beol+offgrid | {totals['mr']} |",
           f"| KLayout sky130A.lydrc FEOL on | {totals['lydrc']} |",
           f"| LVS netgen final result | {final[-1].strip() if final else 'none'} |",
           f"| LVS verdict (strict) | {'PASS' if lvs_ok else 'FAIL: ' + '; '.join(lvs_why)} |",
           f"| planted fault ({fault}) | "
           f"{'FAIL (as required)' if not fault_ok else 'PASS (check is broken)'} |",
           f"| timing (every check and limit, every corner, before and after route) | "
           f"{'MET' if timing_met else 'VIOLATED'} |",
           "", "## Slack (ns; worst of each check; limits: slack to the spec's limit)\n"]
    md += slack_table(timing, corners)
    md += ["", "Each clock gate's enable against its clock (setup / hold, ns):\n"]
    md += gate_table(timing, corners)
    for (stage, corner), why in timing_why.items():
        md += [f"- {stage} {corner}: {w}" for w in why]
    md += ["", "## Steps\n", "| step | wall s | peak RSS MB |", "|---|---|---|"]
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
