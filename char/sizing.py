"""A sizing study on the extracted cell: one group of devices resized at a time, drawn, extracted and timed.

    python -m char.sizing [CELL ...] [--run build/char/sizing] [--out lib/obtrace_sc/sizing.md]
                          [--points NAME ...] [--jobs 2]

Per cell, the points are the kit's hd cell of the same function ("hd"), the cell's CDL as it is ("CDL"),
and each alternative of STUDY: cells/<cell>.cdl with the W= of one group's devices changed and every
other byte kept (variant_text).  Each point is
1. drawn by the synthesiser (`obtrace build`); a variant that does not build is a row "does not build"
   with the first line of its error, not the end of the study;
2. sized: sites = the LEF macro's SIZE width / T.site_width (the hd cell: its own unithd sites);
3. Magic RC-extracted (char/netlists.py; the hd cell out of the kit GDS into the run folder,
   char/datasheet.kit_netlist, never into the repository);
4. timed by the second bench's timing runs (char/crosscheck.measure_timing: delay at SLEW and LOAD,
   setup and hold at CON_D_SLEW / CON_EN_SLEW) at the corners of the committed Liberty files.
Points run side by side in a pool of --jobs workers (one ngspice thread each); every point has its own
run folder, RUN/<cell>/<point>/, so every ngspice session has its own.  --points restricts the study
to the points named ("hd" or the hd cell's name, "CDL", or a row's full name).

The report is Markdown without time stamps or machine paths, so a rerun diffs against the last.  Exit
status 0 when every point was measured at every corner or is an alternative that does not build, 1
when any point (the CDL and hd rows included) built but could not be measured, or the CDL does not build.
"""

import argparse
import dataclasses
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from char import crosscheck, datasheet, libfile, netlists
from obtrace import cdl, kit, rules, widths
from obtrace.errors import InputError, NoKit, ObtraceError, ToolMissing
from obtrace.rules import T
from obtrace.tools import run
from signoff.common import show

REPO = netlists.REPO
CELLS_DIR = REPO / "cells"
RUN = REPO / "build" / "char" / "sizing"
OUT = REPO / "lib" / "obtrace_sc" / "sizing.md"
DEFAULT_CELLS = ("ob_dlxtp_1", "ob_dlclkp_1")  # ob_dlxtn_1 follows ob_dlxtp_1's sizes

# =============================================================================================
# The study: (group, its devices, alternative widths in the devices' order).  Each group has one
# alternative below the CDL's widths where the rules allow and one above; a group already at the
# minimum has two above.  An alternative equal to the CDL's widths is dropped (it is the "CDL" row).
# Limits (checked by check_width): nfet W >= 0.36 (spec T3, areaid.standardc), pfet W >= 0.42; at
# most the folding heights, nfet 0.745 and pfet 1.12 (a wider device folds); the transmission gates'
# pfets (MMP3, MMP6) at most rules.pfet_split_width, as they sit in split gate columns.
LATCH_STUDY = [
    ("input stage (D buffer)", ("MMN2", "MMP2"), ((0.36, 0.50), (0.54, 1.00))),
    ("input gate", ("MMN3", "MMP3"), ((0.36, 0.42), (0.54, 0.60))),
    ("forward inverter", ("MMN4", "MMP4"), ((0.36, 0.42), (0.54, 0.75))),
    ("feedback inverter", ("MMN5", "MMP5"), ((0.42, 0.50), (0.54, 0.64))),
    ("keeper (feedback gate)", ("MMN6", "MMP6"), ((0.42, 0.50), (0.54, 0.60))),
    ("output inverter", ("MMN7", "MMP7"), ((0.42, 0.84), (0.745, 1.12))),
]
STUDY = {
    "ob_dlxtp_1": LATCH_STUDY,
    "ob_dlxtn_1": LATCH_STUDY,  # the same latch with the clock phases swapped
    "ob_dlclkp_1": [
        ("input stage (GATE buffer)", ("MMN2", "MMP2"), ((0.42, 0.50), (0.745, 1.12))),
        ("input gate", ("MMN3", "MMP3"), ((0.36, 0.42), (0.54, 0.60))),
        ("latch inverter (X -> M)", ("MMN4", "MMP4"), ((0.60, 0.80), (0.745, 1.12))),
        ("feedback inverter", ("MMN5", "MMP5"), ((0.42, 0.50), (0.54, 0.64))),
        ("keeper (feedback gate)", ("MMN6", "MMP6"), ((0.42, 0.50), (0.54, 0.60))),
    ],
}
HD = datasheet.NEAREST  # our cell -> the hd cell of the same function and drive
# the committed Liberty files whose corners the bench runs at, with the report's short names
CORNERS = (("tt_025C_1v80", "tt"), ("ss_125C_1v60", "ss125"), ("ss_n40C_1v60", "ss-40"),
           ("ff_n40C_1v95", "ff-40"))
LIBDIR = REPO / "lib" / "obtrace_sc"
HD_TLEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"  # SITE unithd
CDL_ROW, HD_ROW = "CDL", "hd"
OVER_HD = "*"  # summary mark: the figure is over the hd cell's at that corner

W_TOKEN = re.compile(r"(?i)(?<!\S)W=([^\s$]+)")


def lib_path(corner_name):
    return LIBDIR / f"obtrace_sc__{corner_name}.lib"


# =============================================================================================
# Variant CDLs

def fmt_w(w) -> str:
    """A width as the CDLs write it: two decimals, three where the grid needs them."""
    s = f"{w:.3f}"
    return s[:-1] if s.endswith("0") else s


def pass_gate_pfets(sub) -> set:
    """The pfets of transmission gates: a pfet with an nfet across the same two nets, neither a rail."""
    rails = {"VPWR", "VGND"}
    n_pairs = {frozenset((d.drain, d.source)) for d in sub.devices if d.kind == "N"}
    return {d.name for d in sub.devices if d.kind == "P" and not rails & {d.drain, d.source}
            and frozenset((d.drain, d.source)) in n_pairs}


def check_width(path, dev, w, entry, pass_gates):
    """Refuse a width the template cannot draw unfolded, naming the CDL line and the study entry."""
    if dev.kind == "N":
        lo, hi, lo_why = rules.gate_width_min_nfet_stdcell, rules.nfet_fold_width, "an nfet's minimum (spec T3)"
    else:
        lo, hi, lo_why = rules.gate_width_min, rules.pfet_fold_width, "a pfet's minimum (difftap.2)"
    hi_why = "the folding height: a wider device folds"
    if dev.name in pass_gates:
        hi, hi_why = rules.pfet_split_width, "rules.pfet_split_width: a transmission gate's pfet"
    if w < lo - 1e-9:
        raise InputError(path, dev.line, f"study entry '{entry}': {dev.name} W={fmt_w(w)} is below {lo:g}, {lo_why}")
    if w > hi + 1e-9:
        raise InputError(path, dev.line, f"study entry '{entry}': {dev.name} W={fmt_w(w)} is above {hi:g}, {hi_why}")
    if abs(rules.snap(w) - w) > 1e-9:
        raise InputError(path, dev.line, f"study entry '{entry}': {dev.name} W={w} is off the {rules.grid} um grid")


def _subckt_line(lines):
    return next((k for k, l in enumerate(lines, 1) if l.lstrip().upper().startswith(".SUBCKT")), None)


def variant_text(path, new_w: dict, entry: str) -> str:
    """The CDL at `path` with the W= of each device of new_w ({name: um}) set, every other byte kept."""
    path = Path(path)
    sub = cdl.parse(path)
    text = path.read_bytes().decode()  # bytes, not read_text(): its newline translation would move bytes
    lines = text.splitlines(keepends=True)
    devices = {d.name: d for d in sub.devices}
    pass_gates = pass_gate_pfets(sub)
    for name, w in new_w.items():
        dev = devices.get(name)
        if dev is None:
            raise InputError(path, _subckt_line(lines), f"study entry '{entry}': {sub.name} has no device {name} "
                                                        f"(its devices: {', '.join(devices)})")
        check_width(path, dev, w, entry, pass_gates)
        # W= on the device's line or one of its '+' continuations (comment and blank lines between)
        k = dev.line - 1
        while True:
            body = lines[k].split("$")[0]
            m = W_TOKEN.search(body) if not body.lstrip().startswith("*") else None
            if m:
                lines[k] = lines[k][:m.start(1)] + fmt_w(w) + lines[k][m.end(1):]
                break
            k += 1
            nxt = lines[k].strip() if k < len(lines) else None
            if nxt is None or not (nxt == "" or nxt.startswith(("+", "*"))):
                raise InputError(path, dev.line, f"{name}: no W= to change")
    return "".join(lines)


def study_points(cell, cdl_path=None) -> list:
    """[(point name, {device: W})] of a cell: the CDL itself, then each group's alternatives that differ
    from the CDL; every variant is written once in memory, so a bad entry stops the study before any run."""
    if cell not in STUDY:
        raise ObtraceError(f"no sizing study for {cell} (studied: {', '.join(STUDY)})")
    path = Path(cdl_path or CELLS_DIR / f"{cell}.cdl")
    sub = cdl.parse(path)
    if sub.name != cell:
        raise InputError(path, None, f".SUBCKT {sub.name} is not {cell}")
    devices = {d.name: d for d in sub.devices}
    points = [(CDL_ROW, {})]
    for group, names, alternatives in STUDY[cell]:
        for alt in alternatives:
            if len(alt) != len(names):
                raise ObtraceError(f"sizing STUDY {cell} '{group}': {alt} does not give one W per device of {names}")
            new_w = dict(zip(names, alt))
            variant_text(path, new_w, group)  # refuses an unknown device or a width off the limits
            if all(abs(devices[n].w - w) < 1e-9 for n, w in new_w.items()):
                continue  # the CDL's own widths: the "CDL" row
            points.append((f"{group}: " + " / ".join(f"{n} {fmt_w(w)}" for n, w in new_w.items()), new_w))
    return points


# =============================================================================================
# One point: build, size, extract, time

def slug(name) -> str:
    return re.sub(r"[^A-Za-z0-9.]+", "_", name).strip("_")


def first_error(text) -> str:
    """The first line of a failed build's error: obtrace's own message, else a traceback's last line."""
    lines = [l.strip() for l in text.splitlines() if l.strip()]
    for l in lines:
        if l.startswith("obtrace: error:"):
            return l[len("obtrace: error:"):].strip()
    if lines and lines[0].startswith("Traceback"):
        return lines[-1]
    return lines[0] if lines else "no message"


def lef_sites(text, cell, site_width) -> int:
    sizes = widths.lef_sizes(text, "")
    if cell not in sizes:
        raise ObtraceError(f"LEF has no MACRO {cell} with a SIZE")
    n = sizes[cell][0] / site_width
    if abs(n - round(n)) > 1e-6:
        raise ObtraceError(f"{cell}: LEF width {sizes[cell][0]} is not a whole number of {site_width} um sites")
    return round(n)


def hd_site_width() -> float:
    m = re.search(r"^SITE unithd\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY", kit.kit_file(HD_TLEF).read_text(), re.M | re.S)
    if not m:
        raise ObtraceError(f"$PDK_ROOT/sky130A/{HD_TLEF}: no SITE unithd SIZE")
    return float(m.group(1))


def _measure(point, view, netlist, corners, bench_dir):
    for corner in corners:
        t = crosscheck.measure_timing(view, corner, bench_dir, netlist=netlist)
        point["timing"][corner.name] = {k: t[k] for k in ("delay", "setup", "hold")}


def run_point(job) -> dict:
    """Measure one point (see the module text); a build that fails or a run that stops is the row's status."""
    cell, name, new_w, view, corners, point_dir = job
    point_dir = Path(point_dir)
    point_dir.mkdir(parents=True, exist_ok=True)
    point = {"name": name, "kind": "hd" if new_w is None else "cdl" if name == CDL_ROW else "alt",
             "sites": None, "status": "ok", "error": "", "timing": {}}
    try:
        if new_w is None:
            hd = HD[cell]
            point["sites"] = f"{lef_sites(kit.kit_file(widths.HD_LEF).read_text(), hd, hd_site_width())} hd"
            path = datasheet.kit_netlist(hd, point_dir)
            _measure(point, dataclasses.replace(view, name=hd), (path, f"Magic RC-extracted {hd}"), corners,
                     point_dir / "bench")
            return point
        (point_dir / f"{cell}.cdl").write_text(variant_text(CELLS_DIR / f"{cell}.cdl", new_w, name))
        # relative arguments from the point's folder: the build's messages name no machine path
        proc = run([sys.executable, "-m", "obtrace.cli", "build", f"{cell}.cdl", "--out", "cell"],
                   cwd=point_dir, log=point_dir / "build.log", check=False)
        if proc.returncode != 0:
            point.update(status="does not build", error=scrub(first_error(proc.stderr or proc.stdout), point_dir))
            return point
        point["sites"] = str(lef_sites((point_dir / "cell" / f"{cell}.lef").read_text(), cell, T.site_width))
        path, described = netlists.netlist_for(cell, "RC", point_dir / "extract", cells_dir=point_dir / "cell")
        netlists.check_floating(path)
        _measure(point, view, (path, described), corners, point_dir / "bench")
    except (NoKit, ToolMissing):
        raise  # no kit or tool: nothing of the study can run
    except (ObtraceError, OSError) as err:  # a file a step should have written: this point fails, not the study
        point.update(status="fails", error=scrub(str(err).splitlines()[0], point_dir))
    return point


def scrub(text, point_dir) -> str:
    """A message as the report may print it: the point's folder and the repository named relatively."""
    return text.replace(str(Path(point_dir).resolve()), "<point>").replace(f"{REPO}/", "")


# =============================================================================================
# The report

def worst(pair) -> float:
    """The worse of a rise / fall pair: the larger."""
    return max(pair["rise"], pair["fall"])


def ps(ns) -> str:
    return f"{ns * 1e3:.1f}"


def _cell_md(cell, res, corners):
    out = [f"## {cell}", ""]
    if res.get("arc"):
        out += [f"Delay {res['arc']}; setup and hold of {res['constraint']}.", ""]
    for corner_name, label in corners:
        out += [f"### {cell} {corner_name} ({label})", "",
                "| point | sites | setup rise | setup fall | hold rise | hold fall | delay rise | delay fall |",
                "|---|---|---|---|---|---|---|---|"]
        for p in res["points"]:
            t = p["timing"].get(corner_name)
            if t:
                figs = [ps(t[k][e]) for k in ("setup", "hold", "delay") for e in ("rise", "fall")]
            else:
                why = f"{p['status']}: {p['error']}" if p["status"] != "ok" else "not measured"
                figs = [why.replace("|", "\\|")] + ["-"] * 5
            out.append(f"| {p['name']} | {p['sites'] or '-'} | " + " | ".join(figs) + " |")
        out.append("")
    labels = " / ".join(label for _, label in corners)
    hd = next((p for p in res["points"] if p["kind"] == "hd"), None)
    out += [f"### {cell} summary", "",
            f"Worst (larger of rise and fall) in ps; {OVER_HD} marks a figure over the hd cell's at that corner.", "",
            f"| point | sites | worst setup {labels} | worst delay {labels} |", "|---|---|---|---|"]
    for p in res["points"]:
        cols = []
        for what in ("setup", "delay"):
            figs = []
            for corner_name, _ in corners:
                t = p["timing"].get(corner_name)
                if not t:
                    figs.append("-")
                    continue
                v = worst(t[what])
                ref = hd["timing"].get(corner_name) if hd and p is not hd else None
                figs.append(ps(v) + (OVER_HD if ref and v > worst(ref[what]) else ""))
            cols.append(" / ".join(figs))
        out.append(f"| {p['name']} | {p['sites'] or '-'} | {cols[0]} | {cols[1]} |")
    out.append("")
    return out


def report(results, corners) -> str:
    """The Markdown report of {cell: {"hd", "arc", "constraint", "points": [point]}} at corners
    [(corner name, short label)]."""
    names = ", ".join(f"{n} ({label})" for n, label in corners)
    out = ["# Sizing study (char/sizing.py, make sizing)", "",
           "Each point is the cell's CDL (cells/<cell>.cdl) as it is (row CDL) or with the W of one group of "
           "devices changed (row 'group: device W / device W', um), drawn by obtrace build, Magic RC-extracted "
           "and timed by the second bench's timing runs (char/crosscheck.py): delay at "
           f"{crosscheck.SLEW:g} ns input slew and {crosscheck.LOAD * 1e3:g} fF load, setup and hold at "
           f"{crosscheck.CON_D_SLEW:g} ns on the constrained pin and {crosscheck.CON_EN_SLEW:g} ns on the related "
           f"pin, {crosscheck.LOAD * 1e3:g} fF, at the corners of the committed Liberty files "
           f"lib/obtrace_sc/obtrace_sc__<corner>.lib: {names}.  The first row of each table is the kit's hd "
           "cell of the same function, extracted from the kit GDS and timed on the same bench.  Figures in "
           "ps; rise and fall are the output's edge (delay) or the constrained pin's (setup, hold).  Sites: "
           f"the LEF SIZE width over our {T.site_width:g} um site ({T.height:g} um tall); the hd cell's in its "
           "own unithd sites (0.46 x 2.72 um).", ""]
    for cell, res in results.items():
        out += _cell_md(cell, res, corners)
    return "\n".join(out).rstrip("\n") + "\n"


# =============================================================================================
# Command line

def study(cells, run_root, jobs=2, wanted=None):
    """{cell: results} of every point of the cells (wanted: the point names to run; None: all)."""
    kit.spice_lib()  # nokit before anything runs
    run_root = Path(run_root)
    libs = [libfile.read(lib_path(c)) for c, _ in CORNERS]
    corners = [crosscheck.corner_of(lib) for lib in libs]
    for (want, _), got in zip(CORNERS, corners):
        if got.name != want:
            raise ObtraceError(f"{show(lib_path(want))} describes corner {got.name}")
    views = {v.name: v for v in crosscheck.logic_cells(libs[0])}
    jobs_list, results, known = [], {}, {HD_ROW}
    for cell in cells:
        points = study_points(cell)  # an unstudied cell or a bad entry stops here, before any run
        if cell not in views:
            raise ObtraceError(f"{show(lib_path(CORNERS[0][0]))}: no logic cell {cell}")
        view = views[cell]
        points = [(HD[cell], None)] + points
        known |= {n for n, _ in points}
        if wanted is not None:
            points = [p for p in points if p[0] in wanted or (p[1] is None and HD_ROW in wanted)]
        arc = f"{view.clock} -> {view.output}" if view.clock else f"{view.data} -> {view.output}"
        constraint = (f"{view.gate} against {view.clock}" if view.clock else f"{view.data} against {view.enable}")
        results[cell] = {"hd": HD[cell], "arc": arc, "constraint": constraint, "points": []}
        jobs_list += [(cell, name, new_w, view, corners, run_root / cell / slug(name)) for name, new_w in points]
    if wanted is not None and set(wanted) - known:
        raise ObtraceError(f"--points: no point {sorted(set(wanted) - known)} (known: {', '.join(sorted(known))})")
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            done = list(pool.map(run_point, jobs_list))
    else:
        done = [run_point(j) for j in jobs_list]
    for job, point in zip(jobs_list, done):
        results[job[0]]["points"].append(point)
    return results, [(c.name, label) for c, (_, label) in zip(corners, CORNERS)]


def failed(results) -> list:
    """Points that count against the study: any that stopped, and a CDL or hd row without every figure."""
    bad = []
    for cell, res in results.items():
        for p in res["points"]:
            if p["status"] == "fails" or (p["kind"] != "alt" and p["status"] != "ok"):
                bad.append(f"{cell} {p['name']}: {p['status']}: {p['error']}")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", default=list(DEFAULT_CELLS), help=f"cells (default: {' '.join(DEFAULT_CELLS)})")
    ap.add_argument("--run", default=str(RUN), help="run folder: RUN/<cell>/<point>/")
    ap.add_argument("--out", default=str(OUT), help="the Markdown report")
    ap.add_argument("--points", nargs="+", default=None,
                    help=f"only these points: '{HD_ROW}', '{CDL_ROW}', or a row's full name")
    ap.add_argument("--jobs", type=int, default=2, help="points side by side (one ngspice thread each)")
    args = ap.parse_args(argv)
    try:
        results, corners = study(args.cells, args.run, args.jobs, args.points)
    except ObtraceError as err:
        print(f"sizing: {err}", file=sys.stderr)
        return err.exit_code
    text = report(results, corners)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    bad = failed(results)
    for line in bad:
        print(f"sizing: {line}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
