"""A planted fault's cell: its damaged CDL rebuilt by the synthesiser, checked by strict LVS against
that CDL (so the fault is in the layout too), and RC-extracted for the margin tests
(char/margins.py, char/glitch.py)."""

import sys
from pathlib import Path

from char import netlists
from obtrace.tools import run


def lvs_passes(cell, gds, cdl, run_dir):
    """(verdict, report): strict LVS of `gds` against `cdl` (signoff/lvs.py)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    lvs = run([sys.executable, "-m", "signoff.lvs", cell, "--gds", gds, "--cdl", cdl, "--run", run_dir],
              log=run_dir.parent / f"{run_dir.name}.log", check=False)
    md = run_dir / "lvs.md"
    return lvs.returncode == 0 and md.exists() and "Verdict: **PASS**" in md.read_text(), md


def build_fault_cell(cell, cdl, run_dir):
    """A planted fault's CDL (written into run_dir) -> obtrace build -> strict LVS against that CDL ->
    RC extraction.  Returns (netlist, facts)."""
    run_dir = Path(run_dir)
    cell_dir = run_dir / "cell"
    run([sys.executable, "-m", "obtrace.cli", "build", cdl, "--out", cell_dir], log=run_dir / "build.log")
    gds = cell_dir / f"{cell}.gds"
    lvs_pass, lvs_md = lvs_passes(cell, gds, cdl, run_dir / "lvs")
    run([sys.executable, "-m", "signoff.pex", cell, "--gds", gds, "--run", run_dir / "pex"],
        log=run_dir / "pex.log")
    netlist = run_dir / "pex" / f"{cell}_RC.spice"
    netlists.check_floating(netlist)
    devices = sum(1 for l in Path(cdl).read_text().splitlines() if l.split() and l.split()[0].startswith("M"))
    return netlist, {"cdl": cdl, "gds": gds, "lvs_pass": lvs_pass, "lvs_md": lvs_md, "devices": devices}
