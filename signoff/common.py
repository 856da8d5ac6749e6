"""Shared plumbing of the sign-off scripts: run folders, tool calls, report naming, report parsing.

The scripts in signoff/ are modules of the `signoff` package, installed with the project and run as
`python -m signoff.<script>`.  xor_vs_kit re-runs itself under $PYTHON_EXE (klayout.db) with the
repository in PYTHONPATH, so that Python finds the packages without installing them.
"""

import os
import re
import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from obtrace import kit, tools
from obtrace.errors import InputError, ObtraceError

HERE = Path(__file__).resolve().parent
REPO = HERE.parent

MARK = ".signoff_run"  # a run folder we made; only such a folder is ever emptied


def show(path) -> str:
    """A path as reports and messages may name it: repo-relative, $PDK_ROOT/..., $FLOW_HOME/...

    Anything else (a pytest tmp folder) is named by its last two parts, never absolutely.
    """
    p = Path(path).resolve()
    bases = [(REPO, "")]
    for var in ("PDK_ROOT", "FLOW_HOME"):
        if os.environ.get(var):
            bases.append((Path(os.environ[var]).resolve(), f"${var}/"))
    for base, prefix in bases:
        try:
            return prefix + str(p.relative_to(base))
        except ValueError:
            pass
    return str(Path(*p.parts[-2:])) if len(p.parts) > 1 else p.name


def scrub(text: str) -> str:
    """Replace the machine paths of the kit, flow and repo in free text (tool messages)."""
    for var in ("PDK_ROOT", "FLOW_HOME"):
        if os.environ.get(var):
            text = text.replace(str(Path(os.environ[var]).resolve()), f"${var}")
            text = text.replace(os.environ[var].rstrip("/"), f"${var}")
    return text.replace(str(REPO) + "/", "")


def run_dir(path) -> Path:
    """A fresh run folder.  An earlier run folder of ours is emptied; a foreign non-empty one is refused."""
    d = Path(path).resolve()
    if d.exists():
        if (d / MARK).exists():
            shutil.rmtree(d)
        elif any(d.iterdir()):
            raise ObtraceError(f"{show(d)}: not empty and not a sign-off run folder; give another --run")
    d.mkdir(parents=True, exist_ok=True)
    (d / MARK).write_text("made by signoff/; emptied at the next run\n")
    return d


def magic(script: str, cwd: Path, env: dict, log: Path):
    """Run a Tcl script of signoff/ in Magic with the kit rcfile; the cwd is the run folder.

    Magic exits 0 even on errors; callers read their verdict from the log."""
    rc = kit.magicrc()
    return tools.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, HERE / script],
                     cwd=cwd, env=env, log=log, check=False)


def read_log(path: Path) -> str:
    return Path(path).read_text(errors="replace")


def lyrdb_items(path: Path) -> list:
    """(category, (x, y) um of its first point or None) of every item of a KLayout marker database."""
    out = []
    for item in ET.parse(path).getroot().iter("item"):
        val = item.find("values/value")
        out.append(((item.findtext("category") or "?").strip().strip("'"),
                    point_of(val.text if val is not None and val.text else "")))
    return out


def lyrdb_counts(items) -> dict:
    """{category: [count, first location]} of lyrdb_items() (items counted one by one)."""
    out = {}
    for cat, pt in items:
        out.setdefault(cat, [0, f"({pt[0]:.3f}, {pt[1]:.3f})" if pt else ""])[0] += 1
    return out


def stdc_box(cell, path) -> tuple:
    """(x0, y0, x1, y1) of a gdstk cell's areaid.standardc (81/4) shapes: the cell boundary.
    path names the GDS in the error when the cell has none."""
    from obtrace import rules

    polys = cell.get_polygons(layer=rules.LAYER["stdc"][0], datatype=rules.LAYER["stdc"][1])
    if not polys:
        raise InputError(show(path), None, f"{cell.name} has no 81/4 box (areaid.standardc)")
    xs = [x for p in polys for x, _ in p.points]
    ys = [y for p in polys for _, y in p.points]
    return min(xs), min(ys), max(xs), max(ys)


def lyrdb_categories(path: Path) -> set:
    """Names of every rule category a KLayout marker database holds, violations or not."""
    return {(c.findtext("name") or "").strip().strip("'") for c in ET.parse(path).getroot().iter("category")}


def point_of(text: str):
    """(x, y) of the first coordinate pair of a marker's value text, or None."""
    m = re.search(r"\(?(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)", text)
    return (float(m.group(1)), float(m.group(2))) if m else None


def md_table(header, rows) -> str:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(lines) + "\n"


def main_wrap(fn):
    """Run fn(); an ObtraceError (nokit, tool missing, bad input) prints one line and exits non-zero."""
    try:
        sys.exit(fn())
    except ObtraceError as err:
        print(scrub(str(err)), file=sys.stderr)
        sys.exit(getattr(err, "exit_code", 2))


def spice_subckt(path: Path, cell: str):
    """(ports, element lines) of CELL in a SPICE netlist (Magic's port order, + lines joined)."""
    ports, elems, inside = None, [], False
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for s in lines:
        w = s.split()
        if not w or s.startswith("*"):
            continue
        if w[0].lower() == ".subckt" and w[1] == cell:
            ports, inside = w[2:], True
        elif w[0].lower() == ".ends":
            inside = False
        elif inside:
            elems.append(s)
    if ports is None:
        raise ObtraceError(f"{show(path)}: no .subckt {cell}")
    return ports, elems
