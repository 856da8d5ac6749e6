"""One subcircuit of a hand (or kit) CDL, rewritten as the SPICE netgen compares with Magic's netlist.

    python -m signoff.cdl2spice CDL CELL OUT [--no-stdcell]

- `+` continuation lines are joined; only CELL's .SUBCKT ... .ENDS is kept.
- Each MOS line `M<n> d g s b <model> W= L= [m=]` becomes `XM<n> d g s b sky130_fd_pr__<model> w= l= [m=]`
  (Magic writes X calls to sky130_fd_pr__*; the kit netgen setup does not equate the bare names).
  Layout-derived CDL properties (sa, sb, sd, area, perim, topography, mult) are dropped; netgen
  compares w and l.
- Inside areaid.standardc (81/4, every cell of ours) Magic extracts an nfet narrower than the difftap.2
  width as a different device; such an nfet is renamed accordingly.  Threshold and names come from
  obtrace.rules (gate_width_min, nfet_model, nfet_stdcell_model, kit_prefix).  --no-stdcell turns the
  renaming off for a layout without 81/4.
Any element other than M is refused with the file and line.
"""

import argparse
from pathlib import Path

from signoff import common
from obtrace import rules
from obtrace.errors import InputError

KEEP = ("w", "l", "m")


def logical_lines(path: Path):
    """(line number, text) with + continuations joined and blank lines dropped."""
    out = []
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.strip()
        if not s:
            continue
        if s.startswith("+"):
            if not out:
                raise InputError(common.show(path), no, "continuation without a line")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((no, s))
    return out


def number(path, no, text):
    t = text.lower()
    if t.endswith("u"):
        t = t[:-1]
    try:
        return float(t)
    except ValueError:
        raise InputError(common.show(path), no, f"not a number in um: {text}")


def convert(path: Path, cell: str, stdcell=True):
    """(SPICE text, ports, device count) of CELL."""
    body, ports, inside, found = [], [], False, False
    for no, s in logical_lines(path):
        low = s.lower()
        if low.startswith(".subckt"):
            words = s.split()
            if len(words) > 1 and words[1] == cell:
                if found:
                    raise InputError(common.show(path), no, f"{cell} defined twice")
                inside = found = True
                ports = words[2:]
                body.append(f".subckt {cell} {' '.join(ports)}")
            continue
        if not inside:
            continue
        if low.startswith(".ends"):
            body.append(".ends")
            inside = False
            continue
        if s.startswith("*"):
            continue
        if s[0] not in "Mm":
            raise InputError(common.show(path), no, f"only M lines are converted, not: {s[:40]}")
        words = s.split()
        if len(words) < 6:
            raise InputError(common.show(path), no, "M line needs d g s b model")
        name, nets, model = words[0], words[1:5], words[5]
        props = {}
        for w in words[6:]:
            if "=" not in w:
                raise InputError(common.show(path), no, f"property without '=': {w}")
            k, v = w.split("=", 1)
            props[k.lower()] = v
        if "w" not in props or "l" not in props:
            raise InputError(common.show(path), no, "M line needs W= and L=")
        width = number(path, no, props["w"])
        if model.startswith(rules.kit_prefix):
            model = model[len(rules.kit_prefix):]
        if stdcell and model == rules.nfet_model and width < rules.gate_width_min - 1e-9:
            model = rules.nfet_stdcell_model
        kept = " ".join(f"{k}={number(path, no, props[k]):g}" for k in KEEP if k in props)
        body.append(f"X{name} {' '.join(nets)} {rules.kit_prefix}{model} {kept}")
    if not found:
        raise InputError(common.show(path), None, f"no .SUBCKT {cell}")
    if inside:
        raise InputError(common.show(path), None, f"{cell}: .ENDS missing")
    ndev = sum(1 for b in body if b.startswith("X"))
    text = f"* {cell} from {common.show(path)} by signoff/cdl2spice.py\n" + "\n".join(body) + "\n"
    return text, ports, ndev


def library(paths, stdcell=True) -> str:
    """Every cell of the given one-cell CDL files, as one SPICE file (the block's LVS reference)."""
    parts = []
    for path in paths:
        names = [s.split()[1] for _, s in logical_lines(path)
                 if s.lower().startswith(".subckt") and len(s.split()) > 1]
        if len(names) != 1:
            raise InputError(common.show(path), None, f"expected one .SUBCKT, found {len(names)}")
        parts.append(convert(path, names[0], stdcell)[0])
    return "".join(parts)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cdl", type=Path)
    ap.add_argument("cell")
    ap.add_argument("out", type=Path)
    ap.add_argument("--no-stdcell", action="store_true", help="layout has no 81/4: no renaming")
    args = ap.parse_args()
    text, ports, ndev = convert(args.cdl, args.cell, not args.no_stdcell)
    args.out.write_text(text)
    print(f"wrote {common.show(args.out)}: {args.cell}, {len(ports)} ports, {ndev} devices")
    return 0


if __name__ == "__main__":
    common.main_wrap(main)
