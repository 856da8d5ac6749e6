"""The netlist a cell is characterised or checked on.

The Magic-extracted netlist of our generated cell (signoff/pex.py writes <cell>_C.spice and
<cell>_RC.spice from build/cells/<cell>.gds).  Every result names the netlist it used.
"""

import re
import sys
from pathlib import Path

from obtrace.errors import InputError, ObtraceError

from signoff import common  # one reader of .subckt lines
from obtrace.tools import run

REPO = Path(__file__).resolve().parent.parent
PREFIX = "sky130_fd_pr__"
CELLS_DIR = REPO / "build" / "cells"  # where `make cells` writes <cell>.gds and <cell>.lef


def subckt_pins(path: Path, cell: str) -> list:
    """Pin names of `.subckt cell ...` in a SPICE file, in the file's order."""
    return common.spice_subckt(Path(path), cell)[0]


def _rel(path) -> str:
    try:
        return str(Path(path).resolve().relative_to(REPO))
    except ValueError:
        return Path(path).name


def pex_netlist(cell: str, mode: str, run_dir: Path, gds=None) -> Path:
    """<cell>_<mode>.spice from signoff.pex run on `gds` (default build/cells/<cell>.gds)."""
    gds = Path(gds).resolve() if gds else CELLS_DIR / f"{cell}.gds"
    pex_dir = run_dir / "pex"
    pex_dir.mkdir(parents=True, exist_ok=True)
    run([sys.executable, "-m", "signoff.pex", cell, "--gds", gds, "--run", pex_dir], log=pex_dir / "pex.log")
    out = pex_dir / f"{cell}_{mode}.spice"
    if not out.exists():
        raise ObtraceError(f"signoff.pex wrote no {cell}_{mode}.spice (log: {_rel(pex_dir / 'pex.log')})")
    return out


def netlist_for(cell: str, mode: str, run_dir: Path, source: str = "pex", cells_dir=None):
    """(path, description) of the netlist to simulate.  mode 'C' or 'RC'.
    source: 'pex' (extract <cells_dir>/<cell>.gds, default build/cells) or the path of a netlist
    file.  There is no pre-layout fallback: a Liberty or a check always names the layout it came from."""
    run_dir.mkdir(parents=True, exist_ok=True)
    if source == "pex":
        gds = Path(cells_dir or CELLS_DIR) / f"{cell}.gds"
        if not gds.exists():
            raise ObtraceError(f"{_rel(gds)} not found: run 'make cells' first")
        path = pex_netlist(cell, mode, run_dir, gds)
        return path, f"Magic {mode}-extracted netlist of {_rel(gds)}"
    path = Path(source)
    if not path.exists():
        raise InputError(path, 0, "netlist not found")
    return path, f"netlist {path.name}"


def check_floating(path: Path):
    # Magic's '**FLOATING' tag makes ngspice (hsa) reject the line and run nothing (kit-notes A.4.2).
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if re.search(r"\*\*FLOATING", line):
            raise InputError(path, n, "'**FLOATING' tag left on a capacitor line")
