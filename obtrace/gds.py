"""Write a cell as GDS with gdstk: one top cell, fixed timestamp, so two builds are byte-identical."""

import datetime
import os
from pathlib import Path

import gdstk

from . import rules

# A fixed date in the GDS header: the output must not depend on when it was built.
STAMP = datetime.datetime.fromisoformat("2026-01-01")
LIBNAME = "obtrace_sc"


def _layer(key):
    return rules.LAYER[key]


def to_library(cell) -> gdstk.Library:
    lib = gdstk.Library(LIBNAME, unit=rules.gds_unit, precision=rules.gds_precision)
    top = lib.new_cell(cell.name)
    for r in list(cell.shapes) + list(cell.pin_shapes):
        layer, datatype = _layer(r.layer)
        top.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=layer, datatype=datatype))
    for text, key, x, y in cell.labels:
        layer, texttype = _layer(key)
        top.add(gdstk.Label(text, (rules.snap(x), rules.snap(y)), layer=layer, texttype=texttype))
    return lib


def write(cell, out_dir) -> Path:
    """Write <out_dir>/<cell>.gds through a temporary file, so a failed run leaves no half file (its
    name carries the process id: two builds of one cell side by side never share it)."""
    out = Path(out_dir) / f"{cell.name}.gds"
    tmp = out.with_name(f"{out.name}.{os.getpid()}.tmp")
    to_library(cell).write_gds(str(tmp), timestamp=STAMP)
    os.replace(tmp, out)
    return out
