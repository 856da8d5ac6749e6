"""Fold each device into fingers no wider than the template's diffusion height."""

import math
from dataclasses import dataclass

from . import rules
from .errors import InputError

TOL = 1e-9


@dataclass(frozen=True)
class Finger:
    name: str  # device name, with _f<k> when folded
    device: str
    kind: str  # 'N' or 'P'
    drain: str
    gate: str
    source: str
    w: float
    model: str


def fold_width(kind: str) -> float:
    return rules.nfet_fold_width if kind == "N" else rules.pfet_fold_width


def finger_widths(w, limit):
    """The fewest fingers no wider than `limit` whose widths lie on the manufacturing grid, differ by
    one grid step at the most and add up to `w` exactly (netgen sums parallel fingers back to W)."""
    n = max(1, math.ceil(w / limit - TOL))
    steps = round(w / rules.grid)
    base, extra = divmod(steps, n)
    return [rules.snap((base + (1 if k < extra else 0)) * rules.grid) for k in range(n)]


def fold(sub):
    """Return the list of fingers of every device of the subcircuit, in netlist order."""
    fingers = []
    for dev in sub.devices:
        widths = finger_widths(dev.w, fold_width(dev.kind))
        for k, w in enumerate(widths):
            name = dev.name if len(widths) == 1 else f"{dev.name}_f{k}"
            fingers.append(Finger(name, dev.name, dev.kind, dev.drain, dev.gate, dev.source, w,
                                  dev.model))
    return fingers


def check_drawable(sub, fingers):
    """Refuse a device whose fingers would be extracted as another device than its CDL line says.
    Inside areaid.standardc Magic extracts an nfet narrower than difftap.2's 0.42 as
    rules.nfet_stdcell_model, and LVS matches each CDL device by its own W: an nfet of at least 0.42
    folded into fingers below it (W between rules.nfet_fold_width and twice gate_width_min) would be
    drawn as narrow devices the CDL does not hold, so it is an error naming the line, never a cell
    that fails LVS."""
    for dev in sub.devices:
        if dev.kind != "N" or dev.w < rules.gate_width_min - TOL:
            continue
        narrow = sorted({f.w for f in fingers if f.device == dev.name and f.w < rules.gate_width_min - TOL})
        if narrow:
            raise InputError(sub.path, dev.line,
                             f"{dev.name} W={dev.w} folds into fingers of {', '.join(f'{w:g}' for w in narrow)}, "
                             f"below {rules.gate_width_min} (difftap.2): they would be extracted as "
                             f"{rules.nfet_stdcell_model}; give W at most {rules.nfet_fold_width} or at least "
                             f"{2 * rules.gate_width_min:g}")
