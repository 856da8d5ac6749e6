"""The Verilog model and the Liberty against ngspice on the RC-extracted netlist of one cell.

For tt_025C_1v80 and ss_125C_1v60, one ngspice session each (models loaded once):
  1. every input vector: operating point of the RC netlist; each output must be a logic level
     (<= 10 % or >= 90 % of VDD) equal to what the Verilog model gives under iverilog;
  2. a standalone bench of the first arc at the reference point (charlib.REF: 0.15 ns 20-80 % slew,
     5 fF load): cell_rise and cell_fall must lie within 5 % or 2 ps of the Liberty table value.  The
     table comes from the same RC-extracted netlist, so this is a self-consistency check of the tables
     on the same netlist, by a deck written apart from charlib's; an independent re-simulation of every
     Liberty entry type comes with the latch views.

    python -m char.model_vs_spice CELL [--verilog FILE] [--libdir DIR] [--netlist pex|FILE]
"""

import argparse
import itertools
import re
import sys
from pathlib import Path

from char import cellspec, charlib, libfile, netlists, spice
from obtrace import kit
from obtrace.errors import ObtraceError
from obtrace.tools import run

REPO = charlib.REPO
CORNERS = ["tt_025C_1v80", "ss_125C_1v60"]
LOGIC_LO, LOGIC_HI = 0.1, 0.9
ARC_REL, ARC_ABS = 0.05, 0.002  # 5 % or 2 ps (ns)


def vectors(cell):
    return [dict(zip(cell.inputs, v)) for v in itertools.product((0, 1), repeat=len(cell.inputs))]


def bench(cell, corner_name, netlist):
    """Deck: operating point per vector, then one transient of the first arc at the reference point."""
    _, _, vdd = spice.corner(corner_name)
    pins = netlists.subckt_pins(netlist, cell.name)
    conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    conn.update({p: f"s_{p.lower()}" for p in list(cell.inputs) + list(cell.outputs)})
    want = list(cell.inputs) + list(cell.outputs) + list(cell.pg_pins)
    if sorted(pins) != sorted(want):
        raise ObtraceError(f"{cell.name}: netlist pins {pins} are not the cell's {want}")
    lines = [f"* model_vs_spice {cell.name} {corner_name}"] + spice.header(corner_name, netlist)
    lines.append(f"Xdut {' '.join(conn[p] for p in pins)} {cell.name}")
    lines.append(f"Vdd vpwr 0 {vdd}")
    if not cell.arcs:
        raise ObtraceError(f"{cell.name}: no arc to check against the Liberty")
    arc = cell.arcs[0]
    slew, load = charlib.SLEWS[charlib.REF[0]], charlib.LOADS[charlib.REF[1]]
    ramp = slew / 0.6  # 20-80 % of a linear ramp is 60 % of it
    t0, hold = 0.1, 2.0  # ns; 2 ns settles a 5 fF load at every corner
    for p in cell.inputs:
        if p == arc.related:
            pts = [(0, 0), (t0, 0), (t0 + ramp, vdd), (t0 + ramp + hold, vdd), (t0 + 2 * ramp + hold, 0)]
            pwl = " ".join(f"{t:.6f}n {v:g}" for t, v in pts)
            lines.append(f"Vin_{p.lower()} s_{p.lower()} 0 pwl({pwl})")
        else:
            level = dict(arc.side).get(p, 0) * vdd
            lines.append(f"Vin_{p.lower()} s_{p.lower()} 0 {level}")
    for p in cell.outputs:
        lines.append(f"Cload_{p.lower()} s_{p.lower()} 0 {load}p")
    lines += [".control", "set num_threads=1"]
    for k, vec in enumerate(vectors(cell)):
        for p, v in vec.items():
            lines.append(f"alter vin_{p.lower()} dc = {v * vdd}")
        lines.append("op")
        lines.append(f"echo RES vec{k} " + " ".join(f"$&v(s_{p.lower()})" for p in cell.outputs))
    # the operating point before the transient must see the pwl's start value again
    lines += [f"alter vin_{p.lower()} dc = 0" for p in cell.inputs if p == arc.related]
    lines.append(f"tran 0.5p {2 * t0 + 2 * ramp + 2 * hold}n 0 0.5p")
    r, o, mid = f"s_{arc.related.lower()}", f"s_{arc.pin.lower()}", vdd / 2
    up = "fall" if arc.sense == "negative_unate" else "rise"
    dn = "rise" if up == "fall" else "fall"
    lines += [f"meas tran dup trig v({r}) val={mid} rise=1 targ v({o}) val={mid} {up}=1",
              f"meas tran ddn trig v({r}) val={mid} fall=1 targ v({o}) val={mid} {dn}=1",
              "echo RES arc $&dup $&ddn"]
    lines += ["quit", ".endc"]
    return lines


def verilog_values(cell, model, run_dir):
    """{vector index: {output: 0/1/x}} from iverilog on the model."""
    vecs = vectors(cell)
    tb = ["`timescale 1ns / 1ps", "module tb;"]
    tb += [f"  reg {p};" for p in cell.inputs] + [f"  wire {p};" for p in cell.outputs]
    ports = ", ".join(f".{p}({p})" for p in list(cell.outputs) + list(cell.inputs))
    tb += [f"  {cell.name} dut ({ports});", "  initial begin"]
    for k, vec in enumerate(vecs):
        tb += [f"    {p} = 1'b{v};" for p, v in vec.items()]
        tb.append("    #10;")
        tb.append(f"    $display(\"VEC {k}" + " %b" * len(cell.outputs) + "\""
                  + "".join(f", {p}" for p in cell.outputs) + ");")
    tb += ["    $finish;", "  end", "endmodule", ""]
    (run_dir / "tb.v").write_text("\n".join(tb))
    run(["iverilog", "-g2005", "-o", "tb.vvp", "tb.v", Path(model).resolve()], cwd=run_dir,
        log=run_dir / "iverilog.log")
    out = run(["vvp", "-n", "tb.vvp"], cwd=run_dir, log=run_dir / "vvp.log").stdout
    vals = {}
    for m in re.finditer(r"^VEC (\d+) (.*)$", out, re.M):
        vals[int(m.group(1))] = dict(zip(cell.outputs, m.group(2).split()))
    if len(vals) != len(vecs):
        raise ObtraceError(f"iverilog printed {len(vals)} of {len(vecs)} vectors (see {run_dir.name}/vvp.log)")
    return vals


def check(cell_name, model, libdir, source, run_root):
    """({'vectors': bool, 'arc': bool}, report lines)."""
    cell = cellspec.CELLS[cell_name]
    kit.spice_lib()  # 'nokit' before anything is run
    run_root.mkdir(parents=True, exist_ok=True)
    netlist, described = netlists.netlist_for(cell.name, "RC", run_root, source)
    netlists.check_floating(netlist)
    libs = {}
    for corner_name in CORNERS:
        path = Path(libdir) / f"{charlib.LIB_NAME}__{corner_name}.lib"
        if not path.exists():
            raise ObtraceError(f"{netlists._rel(path)} not found: run 'make lib' first")
        libs[corner_name] = libfile.read(path)
    if not Path(model).exists():
        raise ObtraceError(f"{netlists._rel(model)} not found: run 'make lib' first")
    vl = verilog_values(cell, model, run_root)
    rows, ok = [], {"vectors": True, "arc": True}
    for corner_name in CORNERS:
        _, _, vdd = spice.corner(corner_name)
        res = spice.run_deck(run_root / corner_name, "bench.sp", bench(cell, corner_name, netlist))
        for k, vec in enumerate(vectors(cell)):
            volts = res.get(f"vec{k}")
            if not volts or len(volts) != len(cell.outputs):
                raise ObtraceError(f"{corner_name}: no operating point for vector {k}")
            for p, v in zip(cell.outputs, volts):
                lvl = "1" if v >= LOGIC_HI * vdd else "0" if v <= LOGIC_LO * vdd else "x"
                good = lvl != "x" and lvl == vl[k][p]
                ok["vectors"] &= good
                ins = " ".join(f"{q}={x}" for q, x in vec.items())
                rows.append(f"| {corner_name} | {ins} | {p} | {v:.3f} V = {lvl} | {vl[k][p]} | "
                            f"{'ok' if good else 'MISMATCH'} |")
        arc = cell.arcs[0]  # bench() refuses a cell without one
        sim = res.get("arc")
        if not sim or len(sim) != 2:
            raise ObtraceError(f"{corner_name}: arc bench gave no result")
        up = "cell_fall" if arc.sense == "negative_unate" else "cell_rise"
        dn = "cell_rise" if up == "cell_fall" else "cell_fall"
        for key, val in ((up, sim[0] * 1e9), (dn, sim[1] * 1e9)):
            tab = libfile.table(libs[corner_name], cell.name, arc.pin, arc.related, key)
            tab = tab[charlib.REF[0]][charlib.REF[1]]
            good = abs(val - tab) <= max(ARC_REL * abs(tab), ARC_ABS)
            ok["arc"] &= good
            rows.append(f"| {corner_name} | {arc.related}->{arc.pin} {key} | bench {val * 1e3:.1f} ps | "
                        f"table {tab * 1e3:.1f} ps | {(val - tab) * 1e3:+.1f} ps | {'ok' if good else 'OFF'} |")
    report = [f"# model_vs_spice {cell.name}", "",
              f"Netlist: {described}.  Model: {netlists._rel(model)}.  Arc point: slew "
              f"{charlib.SLEWS[charlib.REF[0]]:g} ns, load {charlib.LOADS[charlib.REF[1]] * 1e3:g} fF; "
              f"tolerance {ARC_REL * 100:g} % or {ARC_ABS * 1e3:g} ps.", "",
              "| corner | vector / arc | pin / spice | value | verilog / diff | verdict |",
              "|---|---|---|---|---|---|"] + rows
    (run_root / "report.md").write_text("\n".join(report) + "\n")
    return ok, report


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", choices=[c for c in cellspec.ORDER if not cellspec.CELLS[c].physical_only])
    ap.add_argument("--verilog", default=str(REPO / "lib" / charlib.LIB_NAME / f"{charlib.LIB_NAME}.v"))
    ap.add_argument("--libdir", default=str(REPO / "lib" / charlib.LIB_NAME))
    ap.add_argument("--netlist", default="pex")
    ap.add_argument("--run", default=None, help="run folder (default build/char/modelcheck/<cell>)")
    args = ap.parse_args(argv)
    run_root = Path(args.run) if args.run else REPO / "build" / "char" / "modelcheck" / args.cell
    try:
        ok, report = check(args.cell, Path(args.verilog), args.libdir, args.netlist, run_root)
    except ObtraceError as err:
        print(f"model_vs_spice: {err}", file=sys.stderr)
        return err.exit_code
    print("\n".join(report[2:]))
    for part, good in ok.items():
        print(("PASS" if good else "FAIL") + f" model_vs_spice {args.cell} {part}")
    return 0 if all(ok.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
