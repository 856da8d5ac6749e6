"""The netlist a cell is characterised or checked on.

Preferred: the Magic-extracted netlist of our generated cell (signoff/pex.py writes <cell>_C.spice and
<cell>_RC.spice from build/cells/<cell>.gds).  Before that GDS exists, the hand CDL in cells/ is used,
with its M lines turned into the kit's X sky130_fd_pr__ calls (no parasitics).  Every result names
which one it used.
"""

import re
import sys
from pathlib import Path

from obtrace.errors import InputError, ObtraceError
from obtrace.tools import run

REPO = Path(__file__).resolve().parent.parent
PREFIX = "sky130_fd_pr__"


def subckt_pins(path: Path, cell: str) -> list:
    """Pin names of `.subckt cell ...` in a SPICE file, joining + continuation lines."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise InputError(path, 0, f"no .subckt {cell}")


def cdl_to_spice(cdl: Path, cell: str, out: Path) -> Path:
    """Copy one subcircuit of a CDL file with 'M.. nfet_01v8 W= L=' rewritten as kit X calls."""
    out_lines, inside = [], False
    for n, raw in enumerate(Path(cdl).read_text().splitlines(), 1):
        words = raw.split()
        if not words or raw.startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1] == cell
            if inside:
                out_lines.append(raw)
            continue
        if not inside:
            continue
        if key == ".ends":
            out_lines.append(".ends")
            inside = False
            continue
        if key.startswith("m"):
            if len(words) < 6:
                raise InputError(cdl, n, "MOS line needs d g s b model")
            params = " ".join(w.lower() for w in words[6:])
            out_lines.append(f"X{words[0]} {' '.join(words[1:5])} {PREFIX}{words[5]} {params}")
        else:
            raise InputError(cdl, n, f"unexpected line in {cell}: {raw.strip()}")
    if not out_lines:
        raise InputError(cdl, 0, f"no .subckt {cell}")
    out.write_text("* from " + _rel(cdl) + " (hand CDL, no parasitics)\n" + "\n".join(out_lines) + "\n")
    return out


def _rel(path) -> str:
    try:
        return str(Path(path).resolve().relative_to(REPO))
    except ValueError:
        return Path(path).name


def pex_netlist(cell: str, mode: str, run_dir: Path) -> Path:
    """<cell>_<mode>.spice from signoff/pex.py run on build/cells/<cell>.gds."""
    gds = REPO / "build" / "cells" / f"{cell}.gds"
    script = REPO / "signoff" / "pex.py"
    if not script.exists():
        raise ObtraceError(f"{_rel(gds)} exists but signoff/pex.py does not: cannot extract")
    pex_dir = run_dir / "pex"
    pex_dir.mkdir(parents=True, exist_ok=True)
    run([sys.executable, script, cell, "--gds", gds, "--run", pex_dir], log=pex_dir / "pex.log")
    out = pex_dir / f"{cell}_{mode}.spice"
    if not out.exists():
        raise ObtraceError(f"signoff/pex.py wrote no {cell}_{mode}.spice (log: {_rel(pex_dir / 'pex.log')})")
    return out


def netlist_for(cell: str, mode: str, run_dir: Path, source: str = "auto"):
    """(path, description) of the netlist to simulate.  mode 'C' or 'RC'.
    source: 'auto' (PEX if build/cells/<cell>.gds exists, else CDL), 'pex', 'cdl' or a file path."""
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = REPO / "build" / "cells" / f"{cell}.gds"
    if source == "auto":
        source = "pex" if gds.exists() else "cdl"
    if source == "pex":
        if not gds.exists():
            raise ObtraceError(f"{_rel(gds)} not found: run 'make cells' first")
        path = pex_netlist(cell, mode, run_dir)
        return path, f"Magic {mode}-extracted netlist of build/cells/{cell}.gds"
    if source == "cdl":
        path = cdl_to_spice(REPO / "cells" / f"{cell}.cdl", cell, run_dir / f"{cell}_cdl.spice")
        return path, f"hand CDL cells/{cell}.cdl (pre-layout, no parasitics)"
    path = Path(source)
    if not path.exists():
        raise InputError(path, 0, "netlist not found")
    return path, f"netlist {path.name}"


def check_floating(path: Path):
    # Magic's '**FLOATING' tag makes ngspice (hsa) reject the line and run nothing (kit-notes A.4.2).
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if re.search(r"\*\*FLOATING", line):
            raise InputError(path, n, "'**FLOATING' tag left on a capacitor line")
