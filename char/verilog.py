"""Write the Verilog models of the library: one behavioural module per cell, with a specify block
whose delays are the tt Liberty's cell_rise / cell_fall at the reference point (charlib.REF).

    python -m char.verilog [--lib build/obtrace_sc/obtrace_sc__tt_025C_1v80.lib] [--out build/obtrace_sc/obtrace_sc.v]
"""

import argparse
import sys
from pathlib import Path

from char import cellspec, charlib, libfile

REPO = charlib.REPO
DEFAULT_LIB = REPO / "build" / charlib.LIB_NAME / f"{charlib.LIB_NAME}__tt_025C_1v80.lib"
DEFAULT_OUT = REPO / "build" / charlib.LIB_NAME / f"{charlib.LIB_NAME}.v"


def module(cell, lib):
    i, j = charlib.REF
    ports = [("output", p) for p in cell.outputs] + [("input", p) for p in cell.inputs]
    L = ["`celldefine", f"module {cell.name} ("]
    body = [f"  {d} {p}" for d, p in ports]
    if body:
        L.append(",\n".join(body))
    L.append("`ifdef USE_POWER_PINS")
    if body:
        L.append("  ,")
    L += [",\n".join(f"  inout {p}" for p in cell.pg_pins), "`endif", ");"]
    for p, function in cell.outputs.items():
        L.append(f"  assign {p} = {cellspec.to_verilog(function)};")
    arcs = [a for a in cell.arcs if a.kind == "combinational"]
    if arcs:
        L.append("  specify")
        for a in arcs:
            rise = libfile.table(lib, cell.name, a.pin, a.related, "cell_rise")[i][j]
            fall = libfile.table(lib, cell.name, a.pin, a.related, "cell_fall")[i][j]
            L.append(f"    ({a.related} => {a.pin}) = ({max(rise, 0):.3f}, {max(fall, 0):.3f});")
        L.append("  endspecify")
    L += ["endmodule", "`endcelldefine", ""]
    return L


def write(lib_path=DEFAULT_LIB, out=DEFAULT_OUT):
    lib = libfile.read(lib_path)
    i, j = charlib.REF
    L = [f"// {charlib.LIB_NAME}: behavioural models, written by char/verilog.py; do not edit.",
         f"// Specify delays (ns) are cell_rise / cell_fall of {Path(lib_path).name}",
         f"// at input slew {charlib.SLEWS[i]:g} ns and load {charlib.LOADS[j]:g} pF.",
         "// Power pins are ports only with USE_POWER_PINS; tap and fill cells are empty modules.",
         "`timescale 1ns / 1ps", ""]
    for name in cellspec.ORDER:
        L += module(cellspec.CELLS[name], lib)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(L))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", default=str(DEFAULT_LIB))
    ap.add_argument("--out", default=str(DEFAULT_OUT))
    args = ap.parse_args(argv)
    print(charlib.netlists._rel(write(Path(args.lib), Path(args.out))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
