"""Write the Verilog models of the library: one behavioural module per cell, with a specify block
whose values are read from the tt Liberty.

- combinational cell: `assign`, and (in => out) = (cell_rise, cell_fall) at the reference point
  (charlib.REF: input slew 0.15 ns, load 5 fF);
- latch (cellspec Latch): an always block holding IQ (Q = IQ); its timing numbers are parameters
  (ns; defaults from the tt Liberty) used by the specify block:
    (D => Q) = (DQ_RISE, DQ_FALL)     D->Q while transparent, cell_rise / cell_fall at REF;
    (posedge GATE => (Q +: D))        the opening edge (negedge GATE_N for an active-low enable):
        = (EQ_RISE, EQ_FALL)          the Liberty rising_edge / falling_edge arc at REF;
    $setuphold(closing edge, posedge D / negedge D, SETUP_*, HOLD_*, notifier)
                                      setup_* / hold_* rise_constraint (D rising) and fall_constraint
                                      (D falling) at D slew and enable slew CONSTRAINT_REF;
    $width(opening edge, MIN_PULSE_WIDTH, 0, notifier)
                                      the narrowest enable pulse that still writes.
  Our latches' windows lie before the closing edge (negative hold: the enable reaches the input gate
  through two inverters, D through one), so a latch that took D at the edge itself would keep data
  the cell misses.  The module takes D as it was in the middle of the window, from the same
  parameters, by delaying D (or, for a window after the edge, the enable) internally; Icarus hides
  that delay under the specify path delay.  A testbench of another corner sets the parameters from
  that corner's Liberty (char/model_vs_spice.py does so at ss), as an annotation would.
  A simulator that runs timing checks toggles `notifier` on a violation and Q becomes unknown.
- clock gate (cellspec ClockGate, latch_posedge): the enable latch as an always block holding the
  state (the Liberty internal pin, M), transparent while the clock is low, and out = clock & state;
  parameters (ns; defaults from the tt Liberty) used by the specify block:
    (CLK => GCLK) = (CQ_RISE, CQ_FALL) the combinational positive_unate arc, cell_rise / cell_fall
                                      at REF: GCLK rises after posedge CLK, falls after negedge CLK;
    $setuphold(posedge CLK, posedge GATE / negedge GATE, SETUP_*, HOLD_*, notifier)
                                      setup_rising / hold_rising rise_constraint (GATE rising) and
                                      fall_constraint (GATE falling) at CONSTRAINT_REF;
    $width(posedge CLK, MIN_PULSE_WIDTH_HIGH, 0, notifier), $width(negedge CLK, MIN_PULSE_WIDTH_LOW, ...)
                                      the clock's min_pulse_width rise_constraint (high pulse) and
                                      fall_constraint (low pulse).
  The enable's window is placed as a latch's: the state takes the enable as it was in the middle of
  its setup/hold window, by delaying the enable (or, for a window after the edge, the clock that
  opens and closes the latch; the AND sees the clock itself).  On a violation the state becomes
  unknown, and with it GCLK while the clock is high.
  The AND is `assign #(0, CQ_FALL)`: GCLK's fall, the end of a clock high pulse, comes CQ_FALL after
  the clock's fall inside the module already, and the specify path, timed from that same clock edge,
  adds nothing to it (as it hides the enable's shift).  Without it a clock high pulse narrower than
  CQ_RISE is lost: a module path applies its delays inertially (Icarus 13 always, and ignores
  PATHPULSE$; the LRM's default pulse limits equal the path delay), so the fall, reaching the path
  while the rise is still pending there, overtakes it.  The cell passes such pulses (ngspice on the
  extracted cell, at tt and ss): its min_pulse_width high lies below CQ_RISE at every corner of this
  release (tt 153.4 / 179.1 ps, ss 125 C 241.3 / 264.6, ss -40 C 261.3 / 283.1, ff 118.2 / 133.3),
  so the pulse the sequence of char/model_vs_spice.py drives (min_pulse_width high + 20 ps) was lost
  at all but ff.  With the delayed fall the model gives a clock high pulse w wide as it gives a
  wide one, its output from CQ_RISE to w + CQ_FALL after the clock's rise, for any w above CQ_RISE -
  CQ_FALL (every w where CQ_FALL is the larger; 11.5 ps at ss 125 C); narrower, the pulse is lost,
  far below min_pulse_width, where $width flags it.  What follows from it: without -gspecify GCLK
  rises with the clock and falls CQ_FALL after it; a CLK->GCLK fall annotated (SDF) below CQ_FALL
  comes late by the difference, so set CQ_FALL with it, as the parameters of another corner are set.
  Not carried, as before: a clock low pulse narrower than CQ_FALL (ff: min_pulse_width low + 20 ps
  is 148.0 ps, CQ_FALL 150.8 ps) with the gate enabled on both sides of it, where the cell's GCLK
  dips and the model's holds (that dip is filtered); min_pulse_width low claims only that the pulse
  writes the latch, which the model does.
  Icarus Verilog (-gspecify) applies the delays and ignores the checks (one warning per check);
  Yosys reads the file with read_verilog -lib (its -specify mode has no $width).

    python -m char.verilog [--lib build/obtrace_sc/obtrace_sc__tt_025C_1v80.lib] [--out build/obtrace_sc/obtrace_sc.v]
"""

import argparse
import sys
from pathlib import Path

from char import cellspec, charlib, libfile
from obtrace.errors import ObtraceError

REPO = charlib.REPO
CORNER = "tt_025C_1v80"  # the corner whose Liberty gives the models' numbers
DEFAULT_LIB = charlib.lib_path(REPO / "build" / charlib.LIB_NAME, CORNER)
DEFAULT_OUT = REPO / "build" / charlib.LIB_NAME / f"{charlib.LIB_NAME}.v"
# (D slew, enable slew) in ns at which $setuphold reads the constraint tables: the middle point of
# obtrace_con_3x3 (0.01 0.15 1.5) and the slew of charlib.REF
CONSTRAINT_REF = (0.15, 0.15)


def _cell_group(lib, cell):
    found = [g for g in lib.groups("cell") if g.args == [cell]]
    if not found:
        raise ObtraceError(f"the Liberty has no cell {cell}")
    return found[0]


def timing_group(lib, cell, pin, related, timing_type):
    """The timing () group of cell/pin with this related_pin and timing_type."""
    pins = [g for g in _cell_group(lib, cell).groups("pin") if g.args == [pin]]
    for t in (pins[0].groups("timing") if pins else []):
        if t.attr("related_pin") == related and (t.attr("timing_type") or "combinational") == timing_type:
            return t
    raise ObtraceError(f"the Liberty has no {timing_type} timing of {cell}/{pin} from {related}")


def _values_and_index(lib, table):
    """(rows of values, index_1, index_2) of a table group; indices from the group or its template."""
    idx, rows = {}, None
    for it in table.items:
        if isinstance(it, libfile.Group):
            continue
        if it[1] in ("index_1", "index_2"):
            idx[it[1]] = libfile.numbers(it[2])
        elif it[1] == "values":
            rows = [libfile.numbers([r]) for r in it[2]]
    templates = [g for g in lib.groups() if g.name in ("lu_table_template", "power_lut_template")
                 and g.args == table.args]
    for it in (templates[0].items if templates else []):
        if not isinstance(it, libfile.Group) and it[1] in ("index_1", "index_2") and it[1] not in idx:
            idx[it[1]] = libfile.numbers(it[2])
    return rows, idx.get("index_1", []), idx.get("index_2", [])


def value_at(lib, timing, key, x=None, y=None):
    """One value of table `key` in a timing group: the scalar, or the entry at index values x, y."""
    tables = timing.groups(key)
    if not tables:
        raise ObtraceError(f"timing from {timing.attr('related_pin')} has no {key}")
    rows, i1, i2 = _values_and_index(lib, tables[0])
    if x is None:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise ObtraceError(f"{key} is not a scalar")
        return rows[0][0]
    try:
        i, j = i1.index(x), i2.index(y)
    except ValueError:
        raise ObtraceError(f"{key}: index {x:g} / {y:g} ns not in {i1} / {i2}") from None
    return rows[i][j]


def latch_values(lib, cell):
    """Every number the latch's specify block holds, in ns, by name."""
    lt = cell.latch
    q = list(cell.outputs)[0]
    slew, load = charlib.SLEWS[charlib.REF[0]], charlib.LOADS[charlib.REF[1]]
    closing = "falling" if lt.closing == "fall" else "rising"
    edge = "rising_edge" if lt.opening == "rise" else "falling_edge"
    dq = timing_group(lib, cell.name, q, lt.data, "combinational")
    eq = timing_group(lib, cell.name, q, lt.enable, edge)
    setup = timing_group(lib, cell.name, lt.data, lt.enable, f"setup_{closing}")
    hold = timing_group(lib, cell.name, lt.data, lt.enable, f"hold_{closing}")
    mpw = timing_group(lib, cell.name, lt.enable, lt.enable, "min_pulse_width")
    v = {
        "dq_rise": value_at(lib, dq, "cell_rise", slew, load),
        "dq_fall": value_at(lib, dq, "cell_fall", slew, load),
        "eq_rise": value_at(lib, eq, "cell_rise", slew, load),
        "eq_fall": value_at(lib, eq, "cell_fall", slew, load),
        "min_pulse_width": value_at(lib, mpw, f"{lt.opening}_constraint"),
    }
    for name, g in (("setup", setup), ("hold", hold)):
        for edge_d in ("rise", "fall"):
            v[f"{name}_{edge_d}"] = value_at(lib, g, f"{edge_d}_constraint", *CONSTRAINT_REF)
    return v


def gate_values(lib, cell):
    """Every number the clock gate's specify block holds, in ns, by name."""
    cg = cell.clock_gate
    slew, load = charlib.SLEWS[charlib.REF[0]], charlib.LOADS[charlib.REF[1]]
    closing = "rising" if cg.closing == "rise" else "falling"
    cq = timing_group(lib, cell.name, cg.out, cg.clock, "combinational")
    setup = timing_group(lib, cell.name, cg.enable, cg.clock, f"setup_{closing}")
    hold = timing_group(lib, cell.name, cg.enable, cg.clock, f"hold_{closing}")
    mpw = timing_group(lib, cell.name, cg.clock, cg.clock, "min_pulse_width")
    v = {
        "cq_rise": value_at(lib, cq, "cell_rise", slew, load),
        "cq_fall": value_at(lib, cq, "cell_fall", slew, load),
        "min_pulse_width_high": value_at(lib, mpw, "rise_constraint"),
        "min_pulse_width_low": value_at(lib, mpw, "fall_constraint"),
    }
    for name, g in (("setup", setup), ("hold", hold)):
        for edge_e in ("rise", "fall"):
            v[f"{name}_{edge_e}"] = value_at(lib, g, f"{edge_e}_constraint", *CONSTRAINT_REF)
    return v


def _ns(v):
    return f"{v:.3f}"


def latch_params(lib, cell):
    """{parameter: value in ns} of a latch module, rounded as written: the specify block's numbers
    (delays not below 0).  A testbench of another corner sets them from that corner's Liberty."""
    v = latch_values(lib, cell)
    for k in ("dq_rise", "dq_fall", "eq_rise", "eq_fall"):
        v[k] = max(v[k], 0.0)
    return {k.upper(): float(_ns(x)) for k, x in v.items()}


def gate_params(lib, cell):
    """{parameter: value in ns} of a clock gate's module, rounded as written (delays not below 0)."""
    v = gate_values(lib, cell)
    for k in ("cq_rise", "cq_fall"):
        v[k] = max(v[k], 0.0)
    return {k.upper(): float(_ns(x)) for k, x in v.items()}


def _ports(cell):
    ports = [("output", p) for p in cell.outputs] + [("input", p) for p in cell.inputs]
    L = [f"module {cell.name} ("]
    body = [f"  {d} {p}" for d, p in ports]
    if body:
        L.append(",\n".join(body))
    L.append("`ifdef USE_POWER_PINS")
    if body:
        L.append("  ,")
    L += [",\n".join(f"  inout {p}" for p in cell.pg_pins), "`endif", ");"]
    return L


def latch_body(cell, lib, lib_name):
    lt = cell.latch
    q = list(cell.outputs)[0]
    p = latch_params(lib, cell)
    on, off = ("1'b1", "1'b0") if lt.active else ("1'b0", "1'b1")
    open_e = "posedge" if lt.opening == "rise" else "negedge"
    close_e = "negedge" if open_e == "posedge" else "posedge"
    d, e = lt.data, lt.enable
    return [
        f"  // ns, from {lib_name}; a testbench of another corner sets them from that corner's Liberty",
        f"  parameter real DQ_RISE = {_ns(p['DQ_RISE'])}, DQ_FALL = {_ns(p['DQ_FALL'])};"
        f"  // {d} -> {q} while transparent",
        f"  parameter real EQ_RISE = {_ns(p['EQ_RISE'])}, EQ_FALL = {_ns(p['EQ_FALL'])};"
        f"  // {e} opening -> {q}",
        f"  parameter real SETUP_RISE = {_ns(p['SETUP_RISE'])}, HOLD_RISE = {_ns(p['HOLD_RISE'])};"
        f"  // {d} rising against the closing edge",
        f"  parameter real SETUP_FALL = {_ns(p['SETUP_FALL'])}, HOLD_FALL = {_ns(p['HOLD_FALL'])};"
        f"  // {d} falling",
        f"  parameter real MIN_PULSE_WIDTH = {_ns(p['MIN_PULSE_WIDTH'])};",
        "  // The latch keeps D as it was in the middle of the setup/hold window (C_* after the closing",
        "  // edge; negative when the window lies before it): DC is D that much later than the enable",
        "  // EC, so data changing outside the window is taken or not as by the cell.",
        "  localparam real C_RISE = (HOLD_RISE - SETUP_RISE) / 2.0, C_FALL = (HOLD_FALL - SETUP_FALL) / 2.0;",
        "  localparam real LATE = C_RISE > C_FALL ? (C_RISE > 0.0 ? C_RISE : 0.0) : (C_FALL > 0.0 ? C_FALL : 0.0);",
        "  wire DC, EC;",
        "  reg IQ;",
        "  reg notifier;  // toggled by a simulator that runs the timing checks: Q becomes unknown",
        f"  assign #(LATE - C_RISE, LATE - C_FALL) DC = {d};  // inertial: no pulse comes out reordered",
        f"  assign #(LATE) EC = {e};",
        "  always @* begin",
        f"    if (EC === {on}) IQ = DC;",
        f"    else if (EC !== {off} && IQ !== DC) IQ = 1'bx;  // enable unknown",
        "  end",
        "  always @(notifier) IQ = 1'bx;",
        f"  assign {q} = IQ;",
        "  specify",
        f"    ({d} => {q}) = (DQ_RISE, DQ_FALL);",
        f"    ({open_e} {e} => ({q} +: {d})) = (EQ_RISE, EQ_FALL);",
        f"    $setuphold({close_e} {e}, posedge {d}, SETUP_RISE, HOLD_RISE, notifier);",
        f"    $setuphold({close_e} {e}, negedge {d}, SETUP_FALL, HOLD_FALL, notifier);",
        f"    $width({open_e} {e}, MIN_PULSE_WIDTH, 0, notifier);",
        "  endspecify",
    ]


def gate_body(cell, lib, lib_name):
    cg = cell.clock_gate
    p = gate_params(lib, cell)
    ck, en, out, m = cg.clock, cg.enable, cg.out, cg.state
    close_e = "posedge" if cg.closing == "rise" else "negedge"
    # the enable latch is transparent at the clock level before its closing edge (low for a rising one)
    on, off = ("1'b0", "1'b1") if cg.closing == "rise" else ("1'b1", "1'b0")
    # the pulse the gate passes: high for a rising closing edge (out = clock & state), whose trailing
    # edge is the output's fall; low for a falling one, trailing edge the rise
    if cg.closing == "rise":
        pulse, lead, trail, lead_by, trail_by = "high", "rise", "fall", "CQ_RISE", "CQ_FALL"
    else:
        pulse, lead, trail, lead_by, trail_by = "low", "fall", "rise", "CQ_FALL", "CQ_RISE"
    rise_d, fall_d = ("0", "CQ_FALL") if cg.closing == "rise" else ("CQ_RISE", "0")
    return [
        f"  // ns, from {lib_name}; a testbench of another corner sets them from that corner's Liberty",
        f"  parameter real CQ_RISE = {_ns(p['CQ_RISE'])}, CQ_FALL = {_ns(p['CQ_FALL'])};"
        f"  // {ck} -> {out}, the gate enabled",
        f"  parameter real SETUP_RISE = {_ns(p['SETUP_RISE'])}, HOLD_RISE = {_ns(p['HOLD_RISE'])};"
        f"  // {en} rising, against {ck} {'rising' if cg.closing == 'rise' else 'falling'}",
        f"  parameter real SETUP_FALL = {_ns(p['SETUP_FALL'])}, HOLD_FALL = {_ns(p['HOLD_FALL'])};"
        f"  // {en} falling",
        f"  parameter real MIN_PULSE_WIDTH_HIGH = {_ns(p['MIN_PULSE_WIDTH_HIGH'])}, "
        f"MIN_PULSE_WIDTH_LOW = {_ns(p['MIN_PULSE_WIDTH_LOW'])};  // {ck} pulses",
        f"  // The latch keeps {en} as it was in the middle of the setup/hold window (C_* after the closing",
        f"  // edge; negative when the window lies before it): EC is {en} that much later than the clock",
        "  // CC that opens and closes the latch, so an enable changing outside the window is taken or not",
        f"  // as by the cell.  The AND sees {ck} itself.",
        "  localparam real C_RISE = (HOLD_RISE - SETUP_RISE) / 2.0, C_FALL = (HOLD_FALL - SETUP_FALL) / 2.0;",
        "  localparam real LATE = C_RISE > C_FALL ? (C_RISE > 0.0 ? C_RISE : 0.0) : (C_FALL > 0.0 ? C_FALL : 0.0);",
        "  wire EC, CC;",
        f"  reg {m};",
        f"  reg notifier;  // toggled by a simulator that runs the timing checks: {m} becomes unknown",
        f"  assign #(LATE - C_RISE, LATE - C_FALL) EC = {en};  // inertial: no pulse comes out reordered",
        f"  assign #(LATE) CC = {ck};",
        "  always @* begin",
        f"    if (CC === {on}) {m} = EC;",
        f"    else if (CC !== {off} && {m} !== EC) {m} = 1'bx;  // clock unknown",
        "  end",
        f"  always @(notifier) {m} = 1'bx;",
        f"  // {out} {trail}s {trail_by} after {ck} here already; the specify path, timed from the same {ck}",
        f"  // edge, adds nothing to it.  So that {trail} reaches the path after the {lead} of a {ck} {pulse} pulse",
        f"  // narrower than {lead_by} has come out, instead of overtaking it there (path delays are inertial).",
        f"  assign #({rise_d}, {fall_d}) {out} = {cellspec.to_verilog(cg.function)};",
        "  specify",
        f"    ({ck} => {out}) = (CQ_RISE, CQ_FALL);",
        f"    $setuphold({close_e} {ck}, posedge {en}, SETUP_RISE, HOLD_RISE, notifier);",
        f"    $setuphold({close_e} {ck}, negedge {en}, SETUP_FALL, HOLD_FALL, notifier);",
        f"    $width(posedge {ck}, MIN_PULSE_WIDTH_HIGH, 0, notifier);",
        f"    $width(negedge {ck}, MIN_PULSE_WIDTH_LOW, 0, notifier);",
        "  endspecify",
    ]


def module(cell, lib, lib_name):
    i, j = charlib.REF
    L = ["`celldefine"] + _ports(cell)
    if cell.latch:
        L += latch_body(cell, lib, lib_name)
    elif cell.clock_gate:
        L += gate_body(cell, lib, lib_name)
    else:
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
         f"// Latches: parameters SETUP_* / HOLD_* are setup / hold (D rising, D falling) at D slew",
         f"// {CONSTRAINT_REF[0]:g} ns and enable slew {CONSTRAINT_REF[1]:g} ns, MIN_PULSE_WIDTH the enable's min_pulse_width.",
         "// Clock gates: SETUP_* / HOLD_* of the enable (rising, falling) at enable slew",
         f"// {CONSTRAINT_REF[0]:g} ns and clock slew {CONSTRAINT_REF[1]:g} ns, MIN_PULSE_WIDTH_HIGH / _LOW the clock's min_pulse_width.",
         "// Power pins are ports only with USE_POWER_PINS; tap and fill cells are empty modules.",
         "`timescale 1ns / 1ps", ""]
    for name in cellspec.ORDER:
        L += module(cellspec.CELLS[name], lib, Path(lib_path).name)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(L))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", default=str(DEFAULT_LIB))
    ap.add_argument("--out", default=str(DEFAULT_OUT))
    args = ap.parse_args(argv)
    try:
        out = write(Path(args.lib), Path(args.out))
    except ObtraceError as err:
        print(f"verilog: {err}", file=sys.stderr)
        return err.exit_code
    print(charlib.netlists._rel(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
