"""Write the LEF abstract of a cell: SITE, pins on li1 and met1, obstructions, antenna areas."""

import os
from pathlib import Path

from .errors import InputError
from .rails import BODY_RAIL, body_abstract
from .rules import T

CLASS = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
OBS_LAYERS = ("li1", "met1")


def _num(v):
    return f"{v:.3f}"


def _rect(r):
    return f"        RECT {_num(r.x0)} {_num(r.y0)} {_num(r.x1)} {_num(r.y1)} ;"


def site_text():
    return "\n".join([
        f"SITE {T.site_name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_num(T.site_width)} BY {_num(T.height)} ;",
        f"END {T.site_name}",
    ])


def macro_text(cell):
    out = [
        f"MACRO {cell.name}",
        f"  CLASS {CLASS[cell.role]} ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_num(cell.width)} BY {_num(T.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {T.site_name} ;",
    ]
    pin_rects = set()
    for pin in sorted(cell.pins, key=lambda p: p.name):
        out.append(f"  PIN {pin.name}")
        if pin.name in cell.gate_area:
            out.append(f"    ANTENNAGATEAREA {cell.gate_area[pin.name]:.4f} ;")
        if pin.name in cell.diff_area:
            out.append(f"    ANTENNADIFFAREA {cell.diff_area[pin.name]:.4f} ;")
        out.append(f"    DIRECTION {pin.direction} ;")
        out.append(f"    USE {pin.use} ;")
        shapes = pin.shapes or (body_abstract(pin.name) if pin.name in BODY_RAIL else [])
        if pin.use != "SIGNAL" and pin.shapes:
            out.append("    SHAPE ABUTMENT ;")
        if shapes:
            out.append("    PORT")
            for layer in OBS_LAYERS:
                rects = [r for r in shapes if r.layer == layer]
                if rects:
                    out.append(f"      LAYER {layer} ;")
                    out += [_rect(r) for r in sorted(rects, key=lambda r: (r.x0, r.y0))]
                    pin_rects.update(rects)
            out.append("    END")
        out.append(f"  END {pin.name}")
    obs = [r for r in cell.shapes if r.layer in OBS_LAYERS and r not in pin_rects]
    if obs:
        out.append("  OBS")
        for layer in OBS_LAYERS:
            rects = sorted((r for r in obs if r.layer == layer), key=lambda r: (r.x0, r.y0))
            if rects:
                out.append(f"      LAYER {layer} ;")
                out += [_rect(r) for r in rects]
        out.append("  END")
    out.append(f"END {cell.name}")
    return "\n".join(out)


def header():
    return "\n".join(['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
                      'UNITS', '  DATABASE MICRONS 1000 ;', 'END UNITS'])


def cell_text(cell):
    """A stand-alone LEF for one cell: the SITE is repeated so the file reads on its own."""
    return "\n".join([header(), "", site_text(), "", macro_text(cell), "", "END LIBRARY", ""])


def library_text(cells):
    return library_of([macro_text(cell) for cell in cells])


def library_of(macros):
    body = [header(), "", site_text(), ""]
    for macro in macros:
        body += [macro, ""]
    body.append("END LIBRARY")
    return "\n".join(body) + "\n"


def macro_of(path) -> str:
    """The MACRO of a cell's own LEF (as write() wrote it): a library LEF of cells built once, read
    back instead of built again."""
    if not Path(path).is_file():
        raise InputError(path, 0, "no such LEF (build the cell first: obtrace build)")
    lines = Path(path).read_text().splitlines()
    starts = [n for n, line in enumerate(lines) if line.startswith("MACRO ")]
    if len(starts) != 1:
        raise InputError(path, starts[1] + 1 if starts else 0, f"{len(starts)} MACRO lines, not one")
    name = lines[starts[0]].split()[1]
    for n in range(starts[0], len(lines)):
        if lines[n] == f"END {name}":
            return "\n".join(lines[starts[0]:n + 1])
    raise InputError(path, starts[0] + 1, f"MACRO {name} has no 'END {name}'")


def write_text(text, path) -> Path:
    path = Path(path)
    tmp = path.with_name(f"{path.name}.{os.getpid()}.tmp")  # two builds side by side never share it
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def write(cell, out_dir) -> Path:
    return write_text(cell_text(cell), Path(out_dir) / f"{cell.name}.lef")
