"""What the block flows share (block/run_block.py): running tools with their time and memory, the
run folder, the cell LEF, synthesis and DRC checks, the planted LVS fault and netgen's verdict,
OpenSTA's checks read from block/sta_checks.tcl and their verdict, and the report's slack tables."""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from block import spec as block_spec
from obtrace import kit, rules, tools
from obtrace.errors import InputError, ObtraceError
from signoff import lvs  # the same verdict as the cell LVS

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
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
    """Copy of the LVS netlist with one connection changed: the D input of the first latch (ours or
    hs's) is moved onto the net of another latch's D.  Returns a one-line description."""
    text = netlist.read_text()
    insts = list(re.finditer(r"^\s*(\w*dlxt[pn]_1)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S))
    pins = []
    for inst in insts:
        m = re.search(r"\.D\(([^()]+?)\s*\)", inst.group(3))
        if m:
            pins.append((inst, m))
    if len({m.group(1) for _, m in pins}) < 2:
        raise ObtraceError(f"{rel(netlist)}: no two latch inputs on different nets to swap")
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
            name=None, design=block_spec.DESIGNS["bank"], hs=False):
    """One corner's OpenSTA run in folder out: (checks, check_setup problems, log text)."""
    out.mkdir(parents=True, exist_ok=True)
    script = out / f"sta_{corner.name}.tcl"
    script.write_text(block_spec.sta_script(sp, corner, netlist, sdc_path, spef, design, hs))
    rc, log = steps.tool(name or f"sta {corner.name}", ["sta", "-no_init", "-no_splash", "-exit",
                                                         script], out / f"sta_{corner.name}.log",
                         cwd=out)
    if rc:
        raise ObtraceError(f"OpenSTA failed: {rel(out / f'sta_{corner.name}.log')}")
    return parse_sta(log), check_setup_problems(log), log


def timing_ok(checks, gates, latches=("ob_dlxtp_1", "ob_dlxtn_1"), limits=True) -> list:
    """Reasons the checks of one STA run fail (empty = met): a gating check per clock gate, setup and
    hold of each latch master given and of the outputs, the limits, every slack >= 0.  limits=False
    leaves the limits' slack out of the verdict (a netlist before the flow repairs loads and slews)."""
    why = []
    gating = [c for c in checks if c[0] == "gating"]
    if len({c[1] for c in gating}) != gates or len(gating) != 2 * gates:
        why.append(f"{len(gating)} gating checks for {gates} clock gates")
    kinds = {(c[0], c[1], c[2]) for c in checks}
    needs = [("latch", ref, check) for ref in latches for check in ("setup", "hold")]
    for need in needs + [("output", "outputs", "setup"), ("output", "outputs", "hold"),
                         ("limit", "max_transition", "limit"), ("limit", "max_capacitance", "limit")]:
        if need not in kinds:
            why.append("no check " + " ".join(need))
    for kind, name, check, slack, end in checks:
        if kind == "limit" and not limits:
            continue
        if slack is None:
            why.append(f"{kind} {name} {check}: no path")
        elif slack < 0:
            why.append(f"{kind} {name} {check}: slack {slack:.4f} at {end}")
    return why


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


def wire_lengths(log: str) -> dict:
    """{layer: um} of the detailed router's last wire-length summary in an OpenROAD log."""
    blocks = re.findall(r"Total wire length = [\d.]+ um\.\n((?:.*Total wire length on LAYER .*\n)+)", log)
    if not blocks:
        raise ObtraceError("no wire length summary in the OpenROAD log")
    return {layer: float(um) for layer, um in
            re.findall(r"Total wire length on LAYER (\S+) = ([\d.]+) um", blocks[-1])}


def sequential_cells(liberty: Path) -> set:
    """Names of the Liberty's cells that hold state (a latch, ff or statetable group, or a clock
    gate), read from the file: the register file's storage must be ours."""
    text = liberty.read_text(errors="replace")
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', text, re.M)]
    found = set()
    for (at, name), (end, _) in zip(starts, starts[1:] + [(len(text), None)]):
        if re.search(r"^\s*(latch|ff|statetable)\s*\(|clock_gating_integrated_cell", text[at:end], re.M):
            found.add(name)
    return found
