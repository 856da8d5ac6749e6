"""Fold each device into fingers no wider than the template's diffusion height."""

import math
from dataclasses import dataclass

from . import rules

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
