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


def fold(sub):
    """Return the list of fingers of every device of the subcircuit, in netlist order."""
    fingers = []
    for dev in sub.devices:
        limit = fold_width(dev.kind)
        n = max(1, math.ceil(dev.w / limit - TOL))
        # equal fingers on the manufacturing grid, so that netgen's parallel sum gives W back
        while abs(rules.snap(dev.w / n) * n - dev.w) > TOL:
            n += 1
            if dev.w / n < rules.diff_width:
                raise InputError(sub.path, dev.line,
                                 f"{dev.name} W={dev.w} cannot be split into equal on-grid fingers")
        w = rules.snap(dev.w / n)
        for k in range(n):
            name = dev.name if n == 1 else f"{dev.name}_f{k}"
            fingers.append(Finger(name, dev.name, dev.kind, dev.drain, dev.gate, dev.source, w,
                                  dev.model))
    return fingers
