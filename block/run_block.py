"""The routed blocks from RTL to a merged GDS, timed, DRC-clean and LVS-checked, with a report.

    python -m block.run_block [--design bank|regfile|regfile_hs] [--run DIR] [--compare DIR]

bank: the register bank of our cells alone (block/regbank.sv; every library cell used).  regfile:
the register file of our latches and clock gates with the kit's hs cells for its decoder and read
multiplexers (block/regfile.sv), on rows of both sites.  regfile_hs: the same RTL with the kit's hs
latch and clock gate in place of ours, for the area beside it (--compare names its run folder).

Steps (each timed, with its peak memory): Yosys, OpenSTA before layout at every corner of
block/spec.toml, OpenROAD (block/pnr.tcl), OpenRCX per corner with that corner's rules, OpenSTA
after route with each corner's SPEF, KLayout merge (block/def2gds.py), DRC (signoff/drc.py: Magic
full + both kit KLayout decks), Magic extraction, netgen LVS against the routed netlist (hs cells as
black boxes: no schematic of theirs here), and the same LVS with one latch input moved, which must
fail.  Writes RUN/report.md and RUN/figures.json; exits 1 unless the cells that must be used are,
every latch and gate is the variant's, every timing check and limit is met wherever timed,
detailed route and DRC are zero in every tool, LVS passes and the planted fault fails.  A corner
without an hs Liberty is not timed for the register file, and the report says so.

Inputs: the RTL and the spec block/spec.toml; our cells build/cells/<cell>.lef/.gds (make cells),
their Liberty (the spec's corners) and their CDL cells/<cell>.cdl; the hs platform's LEF, Liberty
and GDS read where they lie under $FLOW_HOME.  --cells/--cdl point elsewhere only for development.
"""

import argparse
import json
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from block import spec as block_spec
from block.flow import (Steps, check_no_assign, check_setup_problems, drc_totals, fresh_run_dir,
                        gate_table, merged_cell_lef, netgen, plant_fault, rel, run_sta,
                        sequential_cells, slack_table, timing_ok, wire_lengths)
from obtrace import kit, rules, tools
from obtrace.errors import ObtraceError
from signoff import cdl2spice  # the same CDL reading as the cell LVS

HERE = Path(__file__).resolve().parent
REPO = HERE.parent

# every cell of the library: the bank must use each one (the report's verdict and test_block)
CELLS = ["ob_inv_1", "ob_dlxtp_1", "ob_dlxtn_1", "ob_dlclkp_1", "ob_tapvpwrvgnd_1", "ob_fill_1"]
LIB_NAME = "obtrace_sc"
OR_SEED = 1
HS = "sky130_fd_sc_hs__"
HS_FILLS = tuple(f"{HS}fill_{n}" for n in (8, 4, 2, 1))
HS_SITE = "unit"  # the hs technology LEF's 0.48 x 3.33 um site
HS_BUFFER = f"{HS}buf_4"  # the input ports' buffer
HS_CTS = tuple(f"{HS}clkbuf_{n}" for n in (4, 8, 2))  # the gated clocks' trees, root first


@dataclass(frozen=True)
class Variant:
    name: str
    design: block_spec.Design
    synth: str         # Yosys script under block/
    storage: str       # whose latches and gates: "ours" or "hs"
    must_use: tuple    # cells the routed netlist must hold
    latches: tuple     # latch masters whose checks OpenSTA must report
    site: str          # the floorplan's site; hybrid: hs rows beside ours
    hybrid: bool
    tap: str
    fills: tuple
    buffers: bool      # hs buffers repair loads and build the gated clocks' trees (hs cells at hand)
    folder: str        # the run folder under build/ when --run is not given


VARIANTS = {
    "bank": Variant("bank", block_spec.DESIGNS["bank"], "synth.tcl", "ours", tuple(CELLS),
                    ("ob_dlxtp_1", "ob_dlxtn_1"), rules.T.site_name, False, "ob_tapvpwrvgnd_1",
                    ("ob_fill_1",), False, "block"),
    "regfile": Variant("regfile", block_spec.DESIGNS["regfile"], "synth_regfile.tcl", "ours",
                       ("ob_dlxtp_1", "ob_dlclkp_1", "ob_tapvpwrvgnd_1", "ob_fill_1"),
                       ("ob_dlxtp_1",), rules.T.site_name, True, "ob_tapvpwrvgnd_1",
                       ("ob_fill_1",) + HS_FILLS, True, "mixed"),
    "regfile_hs": Variant("regfile_hs", block_spec.DESIGNS["regfile"], "synth_regfile.tcl", "hs",
                          (f"{HS}dlxtp_1", f"{HS}dlclkp_1"), (f"{HS}dlxtp_1",), HS_SITE, False,
                          f"{HS}tapvpwrvgnd_1", HS_FILLS, True, "mixed_hs"),
}


def pnr_env(sp, v: Variant, syn: Path, sdc_path: Path, libs, lefs) -> dict:
    fp = sp["floorplan"]
    return {"TOP": sp.size(v.design)[0], "TECH_LEF": "sky130_fd_sc_hs.tlef",
            "SC_LEFS": " ".join(str(x) for x in lefs), "LIBS": " ".join(str(x) for x in libs),
            "NETLIST": syn.name, "SDC": sdc_path.name, "OR_SEED": str(OR_SEED),
            "RAIL_WIDTH": str(rules.T.rail_width), "TAP_DISTANCE": str(rules.tapcell_distance),
            "SITE": v.site, "HYBRID_SITE": HS_SITE if v.hybrid else "", "TAP_CELL": v.tap,
            "FILLS": " ".join(v.fills), "PHYSICAL": " ".join((v.tap,) + v.fills),
            "BUFFER_CELL": HS_BUFFER if v.buffers else "",
            "CTS_BUFFERS": " ".join(HS_CTS) if v.buffers else "",
            "UTILIZATION": str(fp["utilization"]), "ASPECT_RATIO": str(fp["aspect_ratio"]),
            "CORE_MARGIN": str(fp["core_margin"]), "PLACE_DENSITY": str(fp["place_density"])}


def copy_flow_files(flow: Path, run: Path, cells: Path):
    """Kit and flow files the tools read, copied into the run folder, never committed (the hs cell
    LEF, Liberty and GDS are read where they lie)."""
    hs = flow / "platforms" / "sky130hs"
    for f in ("make_tracks.tcl", "setRC.tcl", "pdn.tcl"):
        shutil.copy(hs / f, run / f)
    shutil.copy(hs / "lef" / "sky130_fd_sc_hs.tlef", run / "sky130_fd_sc_hs.tlef")
    shutil.copy(flow / "platforms" / "sky130hd" / "sky130hd.lyt", run / "sky130hd.lyt")
    merged_cell_lef([cells / f"{c}.lef" for c in CELLS], run / f"{LIB_NAME}.lef")


def library_of(master: str) -> str:
    return "ours" if master.startswith("ob_") else "hs" if master.startswith(HS) else "other"


def by_library(masters: dict) -> dict:
    """{library: cell count} of the placed masters."""
    out = {}
    for m, n in masters.items():
        out[library_of(m)] = out.get(library_of(m), 0) + n
    return out


def storage_not_of(masters: dict, storage: str, sequential: set) -> list:
    """The placed masters that hold state but are not the variant's (ours or hs)."""
    return sorted(m for m in masters if m in sequential and library_of(m) != storage)


def synth_env(v: Variant, sp, lib: Path, out: Path, hs_lib: Path = None, rtl: Path = None) -> dict:
    """The environment of the variant's Yosys script (block/synth.tcl, block/synth_regfile.tcl);
    rtl replaces the design's RTL (a test's damaged copy)."""
    _, words, bits = sp.size(v.design)
    env = {"RTL": str(rtl or HERE / v.design.rtl), "LIB": str(lib), "OUT": str(out),
           "WORDS": str(words), "BITS": str(bits)}
    if v.design.name == "regfile":
        env.update(HS_LIB=str(hs_lib), STORAGE=v.storage, MAP=str(HERE / "regfile_map.v"))
    else:
        env.update(MAP=str(HERE / "cells_map.v"))
    return env


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--design", choices=sorted(VARIANTS), default="bank")
    ap.add_argument("--run", type=Path, default=None, help="run folder (build/block, build/mixed, ...)")
    ap.add_argument("--cells", type=Path, default=REPO / "build" / "cells",
                    help="folder of <cell>.lef and <cell>.gds")
    ap.add_argument("--cdl", type=Path, default=REPO / "cells", help="folder of <cell>.cdl")
    ap.add_argument("--spec", type=Path, default=block_spec.SPEC)
    ap.add_argument("--compare", type=Path, default=None,
                    help="run folder of another variant, whose area the report shows beside")
    args = ap.parse_args()
    v = VARIANTS[args.design]
    run_arg = args.run or REPO / "build" / v.folder

    kit.pdk_root()  # nokit before anything runs
    flow = kit.flow_home()
    sp = block_spec.load(args.spec)
    top, words, bits = sp.size(v.design)
    corners = sp.corners
    with_hs = v.design.name == "regfile"
    for tool in ("yosys", "sta", "openroad", "klayout", "magic", "netgen"):
        tools.which(tool)
    needed = [args.cells / f"{c}.{ext}" for c in CELLS for ext in ("lef", "gds")]
    needed += [c.liberty_path() for c in corners] + [args.cdl / f"{c}.cdl" for c in CELLS]
    missing = [rel(p) for p in needed if not p.exists()]
    if missing:
        raise ObtraceError("missing inputs (make cells first?): " + ", ".join(missing))
    for c in corners:
        c.rules_path()  # nokit if a corner's RC rules are not in the kit
        c.hs_liberty_path()  # likewise a named hs Liberty
    lib = corners[0].liberty_path()  # synthesis and placement on the first corner's Liberty
    hs_lib = corners[0].hs_liberty_path() if with_hs else None
    if with_hs and hs_lib is None:
        raise ObtraceError(f"the first corner {corners[0].name} has no hs Liberty")
    hs_lef = kit.hs_file(kit.HS_LEF)
    timed = [c for c in corners if not with_hs or c.hs_liberty]  # corners OpenSTA can read

    run = fresh_run_dir(run_arg.resolve())
    steps = Steps(run)
    t_start = time.monotonic()
    copy_flow_files(flow, run, args.cells)
    sdc_path = run / f"{top}.sdc"
    sdc_path.write_text(block_spec.sdc(sp, design=v.design))

    # 1. Yosys
    syn = run / f"{top}_syn.v"
    rc, log = steps.tool("yosys", ["yosys", "-c", HERE / v.synth], run / "yosys.log",
                         env=synth_env(v, sp, lib, syn, hs_lib))
    if rc or not syn.exists():
        raise ObtraceError(f"yosys failed: {rel(run / 'yosys.log')}")
    check_no_assign(syn)

    # 2. OpenSTA before layout, every corner with its libraries
    timing, setup_problems = {}, {}
    for c in timed:
        checks, problems, _ = run_sta(steps, sp, c, syn, sdc_path, run / "sta_pre",
                                      name=f"sta before route {c.name}", design=v.design, hs=with_hs)
        timing[("pre", c.name)], setup_problems[("pre", c.name)] = checks, problems

    # 3. OpenROAD
    libs = ([hs_lib] if with_hs else []) + [lib]
    lefs = ([hs_lef] if with_hs else []) + [f"{LIB_NAME}.lef"]
    rc, log = steps.tool("openroad", ["openroad", "-exit", "-no_init", "-threads", "1",
                                      HERE / "pnr.tcl"], run / "openroad.log",
                         env=pnr_env(sp, v, syn, sdc_path, libs, lefs))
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
    wires = wire_lengths(log)
    odb_ours = [line for line in log.splitlines() if "WARNING ODB" in line and "ob_" in line]

    # 4. OpenRCX per corner, then OpenSTA after route with that corner's SPEF
    for c in corners:
        spef = run / f"{top}_{c.name}.spef"
        script = run / f"rcx_{c.name}.tcl"
        script.write_text(block_spec.rcx_script(sp, c, run / f"{top}.odb", spef, top))
        rc, _ = steps.tool(f"openrcx {c.name}", ["openroad", "-exit", "-no_init", "-threads", "1",
                                                  script], run / f"rcx_{c.name}.log")
        if rc or not spef.exists():
            raise ObtraceError(f"extraction failed: {rel(run / f'rcx_{c.name}.log')}")
        if c not in timed:
            continue
        checks, problems, _ = run_sta(steps, sp, c, run / f"{top}.v", sdc_path, run / "sta_post",
                                      spef=spef, name=f"sta after route {c.name}", design=v.design,
                                      hs=with_hs)
        timing[("post", c.name)], setup_problems[("post", c.name)] = checks, problems

    # 5. KLayout merge: our cell GDS, and the hs GDS where it lies
    gds = run / f"{top}.gds"
    gds_in = [str((args.cells / f"{c}.gds").resolve()) for c in CELLS]
    gds_in += [str(kit.hs_file(kit.HS_GDS))] if with_hs else []
    rc, log = steps.tool("klayout merge", [
        "klayout", "-b", "-r", HERE / "def2gds.py", "-rd", f"src_lyt={run / 'sky130hd.lyt'}",
        "-rd", f"lyt={run / (top + '.lyt')}",
        "-rd", "lefs=" + " ".join([str(run / "sky130_fd_sc_hs.tlef")] + ([str(hs_lef)] if with_hs else [])
                                  + [str(run / (LIB_NAME + ".lef"))]),
        "-rd", f"def={run / (top + '.def')}", "-rd", f"top={top}",
        "-rd", "gds=" + " ".join(gds_in), "-rd", f"out={gds}"], run / "def2gds.log")
    if rc or not gds.exists() or "DEF2GDS errors 0" not in log:
        raise ObtraceError(f"GDS merge failed: {rel(run / 'def2gds.log')}")

    # 6. DRC: Magic drc(full), sky130A_mr.drc (feol, beol, offgrid), sky130A.lydrc with FEOL on
    steps.tool("drc", [sys.executable, "-m", "signoff.drc", gds, top, "--run", run / "drc"],
               run / "drc.log", cwd=REPO)
    totals = drc_totals(run / "drc" / "drc.md")

    # 7. LVS: Magic extraction of the merged GDS vs the routed netlist + our cells' SPICE; hs cells
    #    have no schematic here and are black boxes, matched by their pins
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

    sequential = set()
    for path in libs:
        sequential |= sequential_cells(Path(path))
    wrong_storage = storage_not_of(masters, v.storage, sequential)
    # where the flow buffers (hs cells at hand), the limits bind the routed netlist, not the mapped one
    gates = sp.gates(v.design)
    timing_why = {k: timing_ok(t, gates, v.latches, limits=not (v.buffers and k[0] == "pre"))
                  + [f"check_setup: {p}" for p in setup_problems[k]] for k, t in timing.items()}
    drc_ok = all(n == 0 for n in totals.values()) and drt_final == 0
    unused = [c for c in v.must_use if masters.get(c, 0) == 0]
    timing_met = not any(timing_why.values())
    ok = (drc_ok and lvs_ok and not fault_ok and not unused and timing_met and not wrong_storage
          and not odb_ours)
    final = re.findall(r"^Final result:\s*(.*)$", (lvs_dir / "lvs.rpt").read_text(), re.M)
    core_area = core[0] * core[1]
    figures = {"design": v.name, "top": top, "die_um": die, "core_um": core,
               "logic_area_um2": logic_area, "masters": masters}
    (run / "figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    md = [f"# Block {top} ({v.name})\n",
          f"RTL `block/{v.design.rtl}`, {words} words x {bits} bits; spec `{rel(args.spec)}`; cells "
          f"from `{rel(args.cells)}`, CDL from `{rel(args.cdl)}`"
          + ("; the kit's hs cells from the flow's sky130hs platform" if with_hs else "")
          + f"; SITE {v.site}" + (f" with {HS_SITE} rows on the same lines" if v.hybrid else "")
          + f"; OpenROAD -or_seed {OR_SEED}, 1 thread.\n",
          "## Cells by master\n",
          "| master | library | count |", "|---|---|---|"]
    md += [f"| {m} | {library_of(m)} | {n} |" for m, n in sorted(masters.items())]
    md += [f"| total | {', '.join(f'{k} {n}' for k, n in sorted(by_library(masters).items()))} | "
           f"{sum(masters.values())} |", "",
           "## Figures\n", "| item | value |", "|---|---|",
           f"| die | {die[0]:.3f} x {die[1]:.3f} um |",
           f"| core | {core[0]:.3f} x {core[1]:.3f} um |",
           f"| utilisation (logic cells / core) | {100 * logic_area / core_area:.1f} % |",
           f"| logic cell area | {logic_area:.1f} um2 |"]
    if args.compare:
        other = json.loads((args.compare / "figures.json").read_text())
        md.append(f"| logic cell area beside {other['design']} | {logic_area:.1f} um2 vs "
                  f"{other['logic_area_um2']:.1f} um2 ({100 * logic_area / other['logic_area_um2']:.1f} %);"
                  f" core {core[0]:.2f} x {core[1]:.2f} vs {other['core_um'][0]:.2f} x "
                  f"{other['core_um'][1]:.2f} um |")
    md += [f"| cells that must be used, unused | {', '.join(unused) if unused else 'none'} |",
           f"| latches and gates not {v.storage} | {', '.join(wrong_storage) if wrong_storage else 'none'} |",
           f"| ODB warnings naming our cells | {len(odb_ours)} |",
           f"| detailed-route DRC (DRT-0199, final) | {drt_final} |",
           f"| antenna nets (check_antennas) | {antenna} |",
           f"| Magic DRC drc(full) | {totals['magic']} |",
           f"| KLayout sky130A_mr.drc feol+beol+offgrid | {totals['mr']} |",
           f"| KLayout sky130A.lydrc FEOL on | {totals['lydrc']} |",
           f"| LVS black boxes (hs cells: no schematic of theirs here) | "
           f"{', '.join(m.removeprefix(HS) for m in sorted(masters) if m.startswith(HS) and m not in v.fills + (v.tap,)) or 'none'} |",
           f"| LVS netgen final result | {final[-1].strip() if final else 'none'} |",
           f"| LVS verdict (strict) | {'PASS' if lvs_ok else 'FAIL: ' + '; '.join(lvs_why)} |",
           f"| planted fault ({fault}) | "
           f"{'FAIL (as required)' if not fault_ok else 'PASS (check is broken)'} |",
           f"| timing (every check and limit, every corner timed, before and after route"
           + ("; limits after route, where the flow repairs them" if v.buffers else "") + ") | "
           f"{'MET' if timing_met else 'VIOLATED'} |",
           f"| corners not timed | {', '.join(c.name for c in corners if c not in timed) or 'none'} |",
           "", "## Wire length by layer (detailed route)\n", "| layer | um |", "|---|---|"]
    md += [f"| {layer} | {um:.0f} |" for layer, um in wires.items()]
    md += ["", "## Slack (ns; worst of each check; limits: slack to the spec's limit)\n"]
    md += slack_table(timing, timed)
    md += ["", "Each clock gate's enable against its clock (setup / hold, ns):\n"]
    md += gate_table(timing, timed)
    for (stage, corner), why in timing_why.items():
        md += [f"- {stage} {corner}: {w}" for w in why]
    for c in corners:
        if c not in timed:
            md.append(f"- {c.name}: not timed, the hs platform has no Liberty of this corner")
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
