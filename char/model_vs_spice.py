"""The Verilog model and the Liberty against ngspice on the RC-extracted netlist of one cell.

For tt_025C_1v80 and ss_125C_1v60, one ngspice session each (models loaded once).

Combinational cell (ob_inv_1):
  1. every input vector: operating point of the RC netlist; each output must be a logic level
     (<= 10 % or >= 90 % of VDD) equal to what the Verilog model gives under iverilog;
  2. a standalone bench of the first arc at the reference point (charlib.REF: 0.15 ns 20-80 % slew,
     5 fF load): cell_rise and cell_fall must lie within 5 % or 2 ps of the Liberty table value.  The
     table comes from the same RC-extracted netlist, so this is a self-consistency check of the tables
     on the same netlist, by a deck written apart from charlib's.
Latch (ob_dlxtp_1, ob_dlxtn_1): one transient per corner of a SEQUENCE of D / enable events
(latch_sequence: transparent follow of D, hold while closed with D toggling, opening with D
different from Q, D arriving setup + EDGE_MARGIN_NS before the closing edge (captured) and changing
hold + EDGE_MARGIN_NS after it (not captured), an enable pulse min_pulse_width + EDGE_MARGIN_NS wide
(writes; at the characteriser's min_pulse_width slew, latchchar.MPW_SLEW); setup, hold and
min_pulse_width from that corner's Liberty).  The same events, placed at
the inputs' 50 % times, drive the model under iverilog -gspecify: at tt as written, at ss with its
timing parameters set from the ss Liberty (the module takes D in the middle of its own setup/hold
window, and the windows of tt and ss do not overlap).  After every step Q is sampled:
the netlist's Q as a logic level, the model's Q and the value the step is meant to leave must all
agree.  The D->Q arc at REF is measured on the sequence's own transparent D edges (D slew 0.15 ns,
Q load 5 fF) against the Liberty's cell_rise / cell_fall, within 5 % or 2 ps.
Clock gate (ob_dlclkp_1): one transient per corner of a SEQUENCE of clock / enable events
(gate_sequence: disabled and enabled cycles, the enable toggling while the clock is high (blocked)
and changing while it is low (followed), the latch opening on an enable unlike its state, the enable
arriving setup + EDGE_MARGIN_NS before the rising clock edge (taken) and changing hold +
EDGE_MARGIN_NS after it (not taken), a high clock pulse min_pulse_width high + EDGE_MARGIN_NS wide
(the enabled output reaches its rail) and low pulses min_pulse_width low + EDGE_MARGIN_NS wide
(write either enable value), those pulses at the characteriser's slew; setup, hold and the pulse
widths from that corner's Liberty), driven into the netlist and the model as for the latches.  After
every step the output is sampled as a logic level: at the sample time, or, where the step claims it,
held over the whole step (its extreme away from the meant value: no glitch while only the enable
moves, nor at a disabled edge) or reached within it (the narrow pulse's peak); netlist, model and
intent must agree.  The clock->output arc at REF is measured on the sequence's own enabled clock
edges against the Liberty's cell_rise / cell_fall, within 5 % or 2 ps.
The high pulse is narrower than the clock->output rise delay: 173.4 ps against 179.1 ps at tt, 261.3
against 264.6 ps at ss (the report's 'window used' rows give both).  A module path applies its delays
inertially (Icarus 13 always, ignoring PATHPULSE$; the LRM's default pulse limits equal the path
delay), so a model whose output fall reaches the path while the rise is pending loses the pulse the
netlist passes at full height; the model carries it because its output fall is delayed inside the
module by the path's own fall delay, which the path then hides (char/verilog.py).  The step samples
the pulse's peak in both, so a model or a netlist that loses it fails there.  The low pulses' steps
sample the output after the pulse: the Liberty claims that they write the latch, not the output's
dip, which the model filters where the pulse is narrower than the fall delay (not at tt or ss: 208.1
against 191.3 ps, 314.5 against 253.1 ps).

    python -m char.model_vs_spice CELL [--verilog FILE] [--libdir DIR] [--netlist pex|FILE] [--gds FILE]
"""

import argparse
import itertools
import re
import sys
from pathlib import Path

from char import cellspec, charlib, latchchar, libfile, netlists, spice, verilog
from obtrace import kit
from obtrace.errors import ObtraceError
from obtrace.tools import run

REPO = charlib.REPO
CORNERS = ["tt_025C_1v80", "ss_125C_1v60"]
LOGIC_LO, LOGIC_HI = 0.1, 0.9
ARC_REL, ARC_ABS = 0.05, 0.002  # 5 % or 2 ps (ns)

# Latch sequences (ns).  Every input ramp is linear with a 20-80 % time of SEQ_SLEW: the constraint
# tables' middle point (verilog.CONSTRAINT_REF, where setup / hold / min_pulse_width are read) and
# the slew of charlib.REF (the D->Q arc is measured on these ramps); Q carries the REF load.
SEQ_SLEW = verilog.CONSTRAINT_REF[0]
# the enable pulses that test min_pulse_width have the slew the characteriser measured it at
MPW_SLEW = latchchar.MPW_SLEW
SEQ_LOAD = charlib.LOADS[charlib.REF[1]]  # pF
STEP_NS = 2.0  # from one event to the sample before the next: D->Q and enable->Q at 5 fF are below
               # 0.5 ns at ss 125 C (Liberty), so Q has settled 4 x over
LEAD_NS = 0.25  # an event's 50 % point after its step starts: its ramp (0.25 ns in all) starts after the sample
SEQ_START = 0.5  # ns: the first step starts here (operating point, then a flat start)
# Data changes this far outside the Liberty window: 20 ps is 80 x the characteriser's resolution
# (search.RESOLUTION_NS: 0.25 ps), 40 x a constraint entry's regeneration tolerance (0.5 ps),
# and below the width of the window itself (46 to 85 ps), so the event stays 'near the closing edge'.
EDGE_MARGIN_NS = 0.02
WINDOW_ROOM_NS = 1.0  # the closing edge of a near-edge step sits this far into it: room for a window
                      # lying up to 1 ns before the edge (our holds are negative, down to -0.3 ns)
TMAX_NS = 0.005  # maximum time step: 1/50 of the full input ramp
TSTOP_PAD_NS = 0.0013  # tstop is no multiple of the step (ngspice-45 'Timestep too small' trap)


def vectors(cell):
    return [dict(zip(cell.inputs, v)) for v in itertools.product((0, 1), repeat=len(cell.inputs))]


def level(v, vdd):
    """'1' at or above LOGIC_HI of VDD, '0' at or below LOGIC_LO, else 'x'."""
    return "1" if v >= LOGIC_HI * vdd else "0" if v <= LOGIC_LO * vdd else "x"


def arc_within(sim, table):
    """A measured delay (ns) agrees with its Liberty entry: within ARC_REL of it or ARC_ABS."""
    return abs(sim - table) <= max(ARC_REL * abs(table), ARC_ABS)


def _conn(cell, netlist):
    pins = netlists.subckt_pins(netlist, cell.name)
    conn = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    conn.update({p: f"s_{p.lower()}" for p in list(cell.inputs) + list(cell.outputs)})
    want = list(cell.inputs) + list(cell.outputs) + list(cell.pg_pins)
    if sorted(pins) != sorted(want):
        raise ObtraceError(f"{cell.name}: netlist pins {pins} are not the cell's {want}")
    return f"Xdut {' '.join(conn[p] for p in pins)} {cell.name}"  # by name: Magic's order differs


def bench(cell, corner_name, netlist):
    """Combinational cell.  Deck: operating point per vector, then one transient of the first arc at
    the reference point."""
    _, _, vdd = spice.corner(corner_name)
    lines = [f"* model_vs_spice {cell.name} {corner_name}"] + spice.header(corner_name, netlist)
    lines.append(_conn(cell, netlist))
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
            lvl = dict(arc.side).get(p, 0) * vdd
            lines.append(f"Vin_{p.lower()} s_{p.lower()} 0 {lvl}")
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
    out = _iverilog(tb, model, run_dir)
    vals = {}
    for m in re.finditer(r"^VEC (\d+) (.*)$", out, re.M):
        vals[int(m.group(1))] = dict(zip(cell.outputs, m.group(2).split()))
    if len(vals) != len(vecs):
        raise ObtraceError(f"iverilog printed {len(vals)} of {len(vecs)} vectors (see {run_dir.name}/vvp.log)")
    return vals


def _iverilog(tb, model, run_dir):
    """Compile tb + model with the specify delays applied (-gspecify) and run it; vvp's stdout."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "tb.v").write_text("\n".join(tb))
    run(["iverilog", "-g2005", "-gspecify", "-o", "tb.vvp", "tb.v", Path(model).resolve()], cwd=run_dir,
        log=run_dir / "iverilog.log")
    return run(["vvp", "-n", "tb.vvp"], cwd=run_dir, log=run_dir / "vvp.log").stdout


# ------------------------------------------------------------------------------------------------
# Latches


def latch_sequence(cell, lim):
    """(events, steps) of the latch sequence.  lim: verilog.latch_values of the corner's Liberty.
    events: (t50 ns, pin, 0|1, 20-80 % slew ns); steps: (sample t ns, what the step tests, Q it must
    leave, arc key)."""
    lt = cell.latch
    d, e, on, off = lt.data, lt.enable, lt.active, 1 - lt.active
    events, steps = [], []
    t = SEQ_START
    state = {d: 0, e: on}  # at time 0: transparent with D low, so the operating point is unique

    def ev(dt, pin, v, slew=SEQ_SLEW):
        events.append((round(t + dt, 6), pin, v, slew))
        state[pin] = v

    def step(what, want, dur=STEP_NS, arc=None):
        nonlocal t
        t = round(t + dur, 6)
        steps.append((t, what, want, arc))

    step("start: open, D 0", 0)
    ev(LEAD_NS, d, 1); step("open: D rises, Q follows", 1, arc="rise")
    ev(LEAD_NS, d, 0); step("open: D falls, Q follows", 0, arc="fall")
    ev(LEAD_NS, d, 1); step("open: D rises, Q follows", 1)
    for q in (1, 0):
        ev(LEAD_NS, e, off); step(f"close with Q {q}", q)
        for _ in range(3):
            ev(LEAD_NS, d, 1 - state[d]); step(f"closed: D {'rises' if state[d] else 'falls'}, Q holds", q)
        ev(LEAD_NS, e, on); step(f"open with D {state[d]} unlike Q", state[d])
    # now open with D 1 = Q
    edge = LEAD_NS + WINDOW_ROOM_NS
    for dv in (0, 1):  # D arrives setup + margin before the closing edge: captured
        key = "setup_" + ("rise" if dv else "fall")
        if dv == 1:
            ev(LEAD_NS, e, on); step("open with D 0 like Q", 0)
        ev(edge - (lim[key] + EDGE_MARGIN_NS), d, dv)
        ev(edge, e, off)
        step(f"D {'rises' if dv else 'falls'} {key.replace('_', ' ')} + {EDGE_MARGIN_NS * 1e3:g} ps before "
             f"the closing edge: captured", dv, dur=2 * STEP_NS)
    # now closed with Q = D = 1
    for q in (1, 0):  # D changes hold + margin after the closing edge: not captured
        key = "hold_" + ("fall" if q else "rise")
        ev(LEAD_NS, e, on); step(f"open with D {q} {'like' if q == 1 else 'unlike'} Q", q)
        ev(edge, e, off)
        ev(edge + lim[key] + EDGE_MARGIN_NS, d, 1 - q)
        step(f"D {'falls' if q else 'rises'} {key.replace('_', ' ')} + {EDGE_MARGIN_NS * 1e3:g} ps after "
             f"the closing edge: not captured", q, dur=2 * STEP_NS)
    # closed, Q 0, D 1: an enable pulse min_pulse_width + margin wide writes either value
    width = lim["min_pulse_width"] + EDGE_MARGIN_NS
    for dv in (1, 0):
        if state[d] != dv:
            ev(LEAD_NS, d, dv); step(f"closed: D {'rises' if dv else 'falls'}, Q holds", 1 - dv)
        ev(LEAD_NS, e, on, MPW_SLEW)
        ev(LEAD_NS + width, e, off, MPW_SLEW)
        step(f"enable pulse min_pulse_width + {EDGE_MARGIN_NS * 1e3:g} ps wide (slew {MPW_SLEW:g} ns) "
             f"writes D {dv}", dv)
    ev(LEAD_NS, e, on); step("open with D 0 like Q", 0)
    for pin in (d, e):
        times = [t50 for t50, p, *_r in events if p == pin]
        if times != sorted(times) or len(set(times)) != len(times):
            raise ObtraceError(f"{cell.name}: the sequence's {pin} events are out of order (window too wide)")
    for t50, pin, _, slew in events:
        half = charlib.ramp_ns(slew) / 2
        if any(abs(t50 - ts) <= half for ts, *_r in steps) or not SEQ_START < t50 - half:
            raise ObtraceError(f"{cell.name}: a {pin} ramp at {t50:.3f} ns meets a sample (window too wide)")
    return events, steps


def pwl(events, pin, start, vdd):
    """PWL points of one input: the sum of linear ramps (full time slew / 0.6, centred on the 50 %
    times), so a pulse narrower than its ramps is the triangle it would be."""
    ramps, prev = [], start
    for t50, p, v, slew in events:
        if p == pin:
            r = charlib.ramp_ns(slew)
            ramps.append((t50 - r / 2, r, v - prev))
            prev = v
    knots = sorted({0.0} | {round(t0, 6) for t0, _, _ in ramps} | {round(t0 + r, 6) for t0, r, _ in ramps})

    def value(t):
        return start + sum(dv * min(max((t - t0) / r, 0.0), 1.0) for t0, r, dv in ramps)

    return [(k, value(k) * vdd) for k in knots]


def latch_deck(cell, corner_name, netlist, events, steps, start):
    _, _, vdd = spice.corner(corner_name)
    lt = cell.latch
    q = list(cell.outputs)[0]
    lines = [f"* model_vs_spice {cell.name} {corner_name}: latch sequence"] + spice.header(corner_name, netlist)
    lines.append(_conn(cell, netlist))
    lines.append(f"Vdd vpwr 0 {vdd}")
    for pin in (lt.data, lt.enable):
        pts = " ".join(f"{t:.6f}n {v:.6g}" for t, v in pwl(events, pin, start[pin], vdd))
        lines.append(f"Vin_{pin.lower()} s_{pin.lower()} 0 pwl({pts})")
    lines.append(f"Cload_{q.lower()} s_{q.lower()} 0 {SEQ_LOAD}p")
    tstop = steps[-1][0] + TSTOP_PAD_NS
    lines += [".control", "set num_threads=1", f"tran {TMAX_NS}n {tstop:.6f}n 0 {TMAX_NS}n"]
    for k, (ts, *_rest) in enumerate(steps):
        lines.append(f"meas tran q{k} find v(s_{q.lower()}) at={ts:.6f}n")
    lines.append("echo RES seq " + " ".join(f"$&q{k}" for k in range(len(steps))))
    mid, d = vdd / 2, f"s_{lt.data.lower()}"
    got = []
    for k, (ts, _, _, arc) in enumerate(steps):
        if arc:
            t_from = ts - STEP_NS  # the step's start: its one D edge follows
            lines.append(f"meas tran d{arc} trig v({d}) val={mid} td={t_from:.6f}n {arc}=1 "
                         f"targ v(s_{q.lower()}) val={mid} td={t_from:.6f}n {arc}=1")
            got.append(f"$&d{arc}")
    lines += ["echo RES arc " + " ".join(got), "quit", ".endc"]
    return lines


def latch_verilog(cell, model, events, steps, start, run_dir, params=None):
    """Q of the model (0/1/x/z) at each step's sample time; params: {parameter: ns} set on the
    instance (another corner's numbers), else the model's own."""
    lt = cell.latch
    q = list(cell.outputs)[0]
    setp = f"#({', '.join(f'.{k}({v:.3f})' for k, v in params.items())}) " if params else ""
    tb = ["`timescale 1ns / 1ps", "module tb;", f"  reg {lt.data}, {lt.enable};", f"  wire {q};",
          f"  {cell.name} {setp}dut (.{q}({q}), .{lt.data}({lt.data}), .{lt.enable}({lt.enable}));",
          "  initial begin", f"    {lt.data} = 1'b{start[lt.data]}; {lt.enable} = 1'b{start[lt.enable]};"]
    todo = [(round(t * 1000), 0, f"{p} = 1'b{v};") for t, p, v, _ in events]
    todo += [(round(ts * 1000), 1, f"$display(\"SAMPLE {k} %b\", {q});") for k, (ts, *_r) in enumerate(steps)]
    now = 0
    for ps, _, stmt in sorted(todo):
        if ps > now:
            tb.append(f"    #{(ps - now) / 1000:.3f};")
            now = ps
        tb.append(f"    {stmt}")
    tb += ["    $finish;", "  end", "endmodule", ""]
    out = _iverilog(tb, model, run_dir)
    vals = {int(m.group(1)): m.group(2) for m in re.finditer(r"^SAMPLE (\d+) (\S+)$", out, re.M)}
    if len(vals) != len(steps):
        raise ObtraceError(f"iverilog printed {len(vals)} of {len(steps)} samples (see {run_dir.name}/vvp.log)")
    return [vals[k] for k in range(len(steps))]


def _session(run_dir, name, lines, runs):
    """Results of a deck; an identical deck already run in this process (runs) is not run again."""
    key = "\n".join(lines)
    if runs is None or key not in runs:
        res = spice.run_deck(run_dir, name, lines)
        if runs is None:
            return res
        runs[key] = res
    return runs[key]


def check_latch(cell, model, libs, netlist, run_root, corners, runs):
    rows, ok = [], {"sequence": True, "arc": True}
    lt = cell.latch
    q = list(cell.outputs)[0]
    start = {lt.data: 0, lt.enable: lt.active}
    for corner_name in corners:
        _, _, vdd = spice.corner(corner_name)
        lim = verilog.latch_values(libs[corner_name], cell)
        events, steps = latch_sequence(cell, lim)
        res = _session(run_root / corner_name, "sequence.sp",
                       latch_deck(cell, corner_name, netlist, events, steps, start), runs)
        # the model holds the numbers of verilog.CORNER; at another corner they are set from its Liberty
        params = None if corner_name == verilog.CORNER else verilog.latch_params(libs[corner_name], cell)
        model_q = latch_verilog(cell, model, events, steps, start, run_root / corner_name / "verilog", params)
        volts = res.get("seq")
        if not volts or len(volts) != len(steps):
            raise ObtraceError(f"{corner_name}: the sequence gave no Q samples")
        for (ts, what, want, _), v, m in zip(steps, volts, model_q):
            lvl = level(v, vdd)
            good = lvl == m == str(want)
            ok["sequence"] &= good
            rows.append(f"| {corner_name} | {ts:.3f} ns: {what} | {q} {want} | {v:.3f} V = {lvl} | {m} | "
                        f"{'ok' if good else 'MISMATCH'} |")
        sim = res.get("arc")
        if not sim or len(sim) != 2:
            raise ObtraceError(f"{corner_name}: no D->Q delay measured on the sequence")
        dq = verilog.timing_group(libs[corner_name], cell.name, q, lt.data, "combinational")
        for key, val in (("cell_rise", sim[0] * 1e9), ("cell_fall", sim[1] * 1e9)):
            tab = verilog.value_at(libs[corner_name], dq, key, SEQ_SLEW, SEQ_LOAD)
            good = arc_within(val, tab)
            ok["arc"] &= good
            rows.append(f"| {corner_name} | {lt.data}->{q} {key} | bench {val * 1e3:.1f} ps | "
                        f"table {tab * 1e3:.1f} ps | {(val - tab) * 1e3:+.1f} ps | {'ok' if good else 'OFF'} |")
        rows.append(f"| {corner_name} | window used | setup rise/fall {lim['setup_rise'] * 1e3:.1f} / "
                    f"{lim['setup_fall'] * 1e3:.1f} ps | hold rise/fall {lim['hold_rise'] * 1e3:.1f} / "
                    f"{lim['hold_fall'] * 1e3:.1f} ps | min_pulse_width {lim['min_pulse_width'] * 1e3:.1f} ps | "
                    f"{'model as written' if params is None else 'model parameters from this Liberty'} |")
    return ok, rows


# ------------------------------------------------------------------------------------------------
# Clock gates

# How a gate step's sample is taken: the output at the sample time, or held at the meant value over
# the whole step (its extreme away from that value: no glitch), or reaching it within the step (the
# extreme towards it: a pulse)
AT, HELD, REACHED = "at", "held", "reached"


def gate_sequence(cell, lim):
    """(events, steps) of the clock-gate sequence.  lim: verilog.gate_values of the corner's Liberty.
    events: (t50 ns, pin, 0|1, 20-80 % slew ns); steps: (sample t ns, what the step tests, output it
    must leave (HELD: keep throughout; REACHED: reach), arc key, AT | HELD | REACHED, step start ns).
    The meant output follows from the order of the events as written: the latch follows the enable
    while the clock is at its open level and holds from the closing edge on, so an enable event
    written before the closing edge is taken (setup) and one written after it is not (hold)."""
    cg = cell.clock_gate
    ck, en = cg.clock, cg.enable
    if cg.closing != "rise":  # the steps' words and meant values are those of an AND gate (latch_posedge)
        raise ObtraceError(f"{cell.name}: the sequence is written for a latch closing on the rising clock edge")
    events, steps = [], []
    t = SEQ_START
    state = {ck: 0, en: 0}  # at time 0: transparent with the enable low, a unique operating point
    state[cg.state] = state[en]

    def ev(dt, pin, v, slew=SEQ_SLEW):
        events.append((round(t + dt, 6), pin, v, slew))
        state[pin] = v
        if state[ck] == 0:  # transparent: the state follows the enable
            state[cg.state] = state[en]

    def out(clock=None):
        return cellspec.evaluate(cg.function, {ck: state[ck] if clock is None else clock,
                                               cg.state: state[cg.state]})

    def step(what, how, dur=STEP_NS, arc=None, want=None):
        nonlocal t
        t0, t = t, round(t + dur, 6)
        steps.append((t, what, out() if want is None else want, arc, how, t0))

    def blocked(n):
        for _ in range(n):
            ev(LEAD_NS, en, 1 - state[en])
            step(f"{ck} high: {en} {'rises' if state[en] else 'falls'}, blocked ({cg.out} holds {out()})", HELD)

    L = LEAD_NS
    step(f"start: {ck} low, {en} 0", HELD)
    ev(L, ck, 1); step(f"{ck} rises, {en} 0: disabled cycle ({cg.out} stays 0)", HELD)
    blocked(3)  # enable 1, state 0
    ev(L, ck, 0); step(f"{ck} falls: the latch opens on {en} 1 unlike {cg.state} ({cg.out} stays 0)", HELD)
    ev(L, ck, 1); step(f"{ck} rises: enabled cycle, {cg.out} rises", AT, arc="rise")
    ev(L, ck, 0); step(f"{ck} falls, {en} 1: {cg.out} falls", AT, arc="fall")
    ev(L, en, 0); step(f"{ck} low: {en} falls, followed ({cg.out} stays 0)", HELD)
    ev(L, ck, 1); step(f"{ck} rises: disabled cycle ({cg.out} stays 0)", HELD)
    ev(L, ck, 0); step(f"{ck} falls ({cg.out} stays 0)", HELD)
    ev(L, en, 1); step(f"{ck} low: {en} rises, followed ({cg.out} stays 0)", HELD)
    ev(L, ck, 1); step(f"{ck} rises: enabled cycle, {cg.out} rises", AT)
    blocked(3)  # enable 0, state 1
    ev(L, ck, 0); step(f"{ck} falls: {cg.out} falls, the latch opens on {en} 0 unlike {cg.state}", AT)
    # near the closing edge: low clock, enable 0 = state
    edge = LEAD_NS + WINDOW_ROOM_NS
    margin = f"{EDGE_MARGIN_NS * 1e3:g} ps"
    for ev_v in (1, 0):  # the enable arrives setup + margin before the closing edge: taken
        key = "setup_" + ("rise" if ev_v else "fall")
        ev(edge - (lim[key] + EDGE_MARGIN_NS), en, ev_v)
        ev(edge, ck, 1)
        step(f"{en} {'rises' if ev_v else 'falls'} {key.replace('_', ' ')} + {margin} before {ck} rises: "
             f"taken ({cg.out} {'rises' if ev_v else 'stays 0'})", AT if ev_v else HELD, dur=2 * STEP_NS)
        ev(L, ck, 0); step(f"{ck} falls ({cg.out} {'falls' if ev_v else 'stays 0'})", AT if ev_v else HELD)
    # low clock, enable 0 = state
    for old in (0, 1):  # the enable changes hold + margin after the closing edge: not taken
        key = "hold_" + ("rise" if old == 0 else "fall")
        if state[en] != old:
            ev(L, en, old); step(f"{ck} low: {en} {'rises' if old else 'falls'}, followed ({cg.out} stays 0)", HELD)
        ev(edge, ck, 1)
        ev(edge + lim[key] + EDGE_MARGIN_NS, en, 1 - old)
        step(f"{en} {'rises' if old == 0 else 'falls'} {key.replace('_', ' ')} + {margin} after {ck} rises: "
             f"not taken ({cg.out} {'rises' if old else 'stays 0'})", AT if old else HELD, dur=2 * STEP_NS)
        ev(L, ck, 0); step(f"{ck} falls ({cg.out} {'falls' if old else 'stays 0'})", AT if old else HELD)
    # low clock, enable 0 = state.  Clock pulses min_pulse_width + margin wide, at the slew the
    # characteriser measured them at: a high pulse of the enabled gate reaches the output's rail, a
    # low pulse writes either enable value into the latch
    high, low = lim["min_pulse_width_high"] + EDGE_MARGIN_NS, lim["min_pulse_width_low"] + EDGE_MARGIN_NS
    ev(L, en, 1); step(f"{ck} low: {en} rises, followed ({cg.out} stays 0)", HELD)
    ev(L, ck, 1, MPW_SLEW)
    ev(L + high, ck, 0, MPW_SLEW)
    step(f"{ck} high pulse min_pulse_width high + {margin} wide (slew {MPW_SLEW:g} ns): {cg.out} pulses to 1",
         REACHED, want=out(clock=1))
    ev(L, ck, 1); step(f"{ck} rises: enabled cycle, {cg.out} rises", AT)
    for new in (0, 1):
        ev(L, en, new); step(f"{ck} high: {en} {'rises' if new else 'falls'}, blocked ({cg.out} holds {out()})", HELD)
        ev(L, ck, 0, MPW_SLEW)
        ev(L + low, ck, 1, MPW_SLEW)
        step(f"{ck} low pulse min_pulse_width low + {margin} wide (slew {MPW_SLEW:g} ns) writes {en} {new} "
             f"({cg.out} {new} after it)", AT)
    ev(L, ck, 0); step(f"{ck} falls, {cg.out} falls", AT)
    for pin in (ck, en):
        times = [t50 for t50, p, *_r in events if p == pin]
        if times != sorted(times) or len(set(times)) != len(times):
            raise ObtraceError(f"{cell.name}: the sequence's {pin} events are out of order (window too wide)")
    for t50, pin, _, slew in events:
        half = charlib.ramp_ns(slew) / 2
        if any(abs(t50 - ts) <= half for ts, *_r in steps) or not SEQ_START < t50 - half:
            raise ObtraceError(f"{cell.name}: a {pin} ramp at {t50:.3f} ns meets a sample (window too wide)")
    return events, steps


def gate_deck(cell, corner_name, netlist, events, steps, start):
    _, _, vdd = spice.corner(corner_name)
    cg = cell.clock_gate
    o = f"s_{cg.out.lower()}"
    lines = [f"* model_vs_spice {cell.name} {corner_name}: clock-gate sequence"] + spice.header(corner_name, netlist)
    lines.append(_conn(cell, netlist))
    lines.append(f"Vdd vpwr 0 {vdd}")
    for pin in (cg.clock, cg.enable):
        pts = " ".join(f"{t:.6f}n {v:.6g}" for t, v in pwl(events, pin, start[pin], vdd))
        lines.append(f"Vin_{pin.lower()} s_{pin.lower()} 0 pwl({pts})")
    lines.append(f"Cload_{cg.out.lower()} {o} 0 {SEQ_LOAD}p")
    tstop = steps[-1][0] + TSTOP_PAD_NS
    lines += [".control", "set num_threads=1", f"tran {TMAX_NS}n {tstop:.6f}n 0 {TMAX_NS}n"]
    for k, (ts, _, want, _, how, t0) in enumerate(steps):
        if how == AT:
            lines.append(f"meas tran q{k} find v({o}) at={ts:.6f}n")
        else:  # HELD: the extreme away from the meant value; REACHED: the one towards it
            ext = "max" if (how == HELD) == (want == 0) else "min"
            lines.append(f"meas tran q{k} {ext} v({o}) from={t0:.6f}n to={ts:.6f}n")
    lines.append("echo RES seq " + " ".join(f"$&q{k}" for k in range(len(steps))))
    mid, c = vdd / 2, f"s_{cg.clock.lower()}"
    got = []
    for ts, _, _, arc, _, t0 in steps:
        if arc:  # the step's one clock edge, and the output's edge the same way
            lines.append(f"meas tran d{arc} trig v({c}) val={mid} td={t0:.6f}n {arc}=1 "
                         f"targ v({o}) val={mid} td={t0:.6f}n {arc}=1")
            got.append(f"$&d{arc}")
    lines += ["echo RES arc " + " ".join(got), "quit", ".endc"]
    return lines


def gate_verilog(cell, model, events, steps, start, run_dir, params=None):
    """The model's output (0/1/x/z) for each step, taken as the step says (AT, HELD, REACHED) from
    every change of the output under iverilog; params: {parameter: ns} set on the instance."""
    cg = cell.clock_gate
    ck, en, o = cg.clock, cg.enable, cg.out
    setp = f"#({', '.join(f'.{k}({v:.3f})' for k, v in params.items())}) " if params else ""
    tb = ["`timescale 1ns / 1ps", "module tb;", f"  reg {ck}, {en};", f"  wire {o};",
          f"  {cell.name} {setp}dut (.{o}({o}), .{ck}({ck}), .{en}({en}));",
          f'  always @({o}) $display("OUT %0t %b", $realtime, {o});',
          "  initial begin", '    $timeformat(-12, 0, "", 0);',
          f"    {ck} = 1'b{start[ck]}; {en} = 1'b{start[en]};"]
    now = 0
    for ps, stmt in sorted((round(t * 1000), f"{p} = 1'b{v};") for t, p, v, _ in events):
        if ps > now:
            tb.append(f"    #{(ps - now) / 1000:.3f};")
            now = ps
        tb.append(f"    {stmt}")
    end = round(steps[-1][0] * 1000)
    tb += [f"    #{(end - now) / 1000:.3f};", '    $display("END %0t", $realtime);', "    $finish;",
           "  end", "endmodule", ""]
    out = _iverilog(tb, model, run_dir)
    changes = [(int(m.group(1)), m.group(2)) for m in re.finditer(r"^OUT (\d+) (\S+)$", out, re.M)]
    if not re.search(rf"^END {end}$", out, re.M):
        raise ObtraceError(f"iverilog did not reach the sequence's end (see {run_dir.name}/vvp.log)")

    def at(ps):  # the value after every change up to and including ps; x before the first
        return ([v for tp, v in changes if tp <= ps] or ["x"])[-1]

    vals = []
    for ts, _, want, _, how, t0 in steps:
        a, b = round(t0 * 1000), round(ts * 1000)
        seen = [at(a)] + [v for tp, v in changes if a < tp <= b]
        if how == AT:
            vals.append(at(b))
        elif how == HELD:
            vals.append(next((v for v in seen if v != str(want)), str(want)))
        else:
            vals.append(str(want) if str(want) in seen else at(b))
    return vals


def check_gate(cell, model, libs, netlist, run_root, corners, runs):
    rows, ok = [], {"sequence": True, "arc": True}
    cg = cell.clock_gate
    start = {cg.clock: 0, cg.enable: 0}  # as gate_sequence starts
    for corner_name in corners:
        _, _, vdd = spice.corner(corner_name)
        lim = verilog.gate_values(libs[corner_name], cell)
        events, steps = gate_sequence(cell, lim)
        res = _session(run_root / corner_name, "sequence.sp",
                       gate_deck(cell, corner_name, netlist, events, steps, start), runs)
        params = None if corner_name == verilog.CORNER else verilog.gate_params(libs[corner_name], cell)
        model_o = gate_verilog(cell, model, events, steps, start, run_root / corner_name / "verilog", params)
        volts = res.get("seq")
        if not volts or len(volts) != len(steps):
            raise ObtraceError(f"{corner_name}: the sequence gave no {cg.out} samples")
        for (ts, what, want, _, how, _), v, m in zip(steps, volts, model_o):
            lvl = level(v, vdd)
            good = lvl == m == str(want)
            ok["sequence"] &= good
            taken = {AT: "", HELD: "held ", REACHED: "reached "}[how]
            ext = "" if how == AT else ("max " if (how == HELD) == (want == 0) else "min ")
            rows.append(f"| {corner_name} | {ts:.3f} ns: {what} | {cg.out} {taken}{want} | {ext}{v:.3f} V = {lvl} | "
                        f"{m} | {'ok' if good else 'MISMATCH'} |")
        sim = res.get("arc")
        if not sim or len(sim) != 2:
            raise ObtraceError(f"{corner_name}: no {cg.clock}->{cg.out} delay measured on the sequence")
        cq = verilog.timing_group(libs[corner_name], cell.name, cg.out, cg.clock, "combinational")
        for key, val in (("cell_rise", sim[0] * 1e9), ("cell_fall", sim[1] * 1e9)):
            tab = verilog.value_at(libs[corner_name], cq, key, SEQ_SLEW, SEQ_LOAD)
            good = arc_within(val, tab)
            ok["arc"] &= good
            rows.append(f"| {corner_name} | {cg.clock}->{cg.out} {key} | bench {val * 1e3:.1f} ps | "
                        f"table {tab * 1e3:.1f} ps | {(val - tab) * 1e3:+.1f} ps | {'ok' if good else 'OFF'} |")
        rows.append(f"| {corner_name} | window used | setup rise/fall {lim['setup_rise'] * 1e3:.1f} / "
                    f"{lim['setup_fall'] * 1e3:.1f} ps | hold rise/fall {lim['hold_rise'] * 1e3:.1f} / "
                    f"{lim['hold_fall'] * 1e3:.1f} ps | min_pulse_width high/low "
                    f"{lim['min_pulse_width_high'] * 1e3:.1f} / {lim['min_pulse_width_low'] * 1e3:.1f} ps "
                    f"(pulses {(lim['min_pulse_width_high'] + EDGE_MARGIN_NS) * 1e3:.1f} / "
                    f"{(lim['min_pulse_width_low'] + EDGE_MARGIN_NS) * 1e3:.1f} ps; {cg.clock}->{cg.out} rise/fall "
                    f"{lim['cq_rise'] * 1e3:.1f} / {lim['cq_fall'] * 1e3:.1f} ps) | "
                    f"{'model as written' if params is None else 'model parameters from this Liberty'} |")
    return ok, rows


def check_comb(cell, model, libs, netlist, run_root, corners, runs):
    vl = verilog_values(cell, model, run_root)
    rows, ok = [], {"vectors": True, "arc": True}
    for corner_name in corners:
        _, _, vdd = spice.corner(corner_name)
        res = _session(run_root / corner_name, "bench.sp", bench(cell, corner_name, netlist), runs)
        for k, vec in enumerate(vectors(cell)):
            volts = res.get(f"vec{k}")
            if not volts or len(volts) != len(cell.outputs):
                raise ObtraceError(f"{corner_name}: no operating point for vector {k}")
            for p, v in zip(cell.outputs, volts):
                lvl = level(v, vdd)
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
            good = arc_within(val, tab)
            ok["arc"] &= good
            rows.append(f"| {corner_name} | {arc.related}->{arc.pin} {key} | bench {val * 1e3:.1f} ps | "
                        f"table {tab * 1e3:.1f} ps | {(val - tab) * 1e3:+.1f} ps | {'ok' if good else 'OFF'} |")
    return ok, rows


def check(cell_name, model, libdir, source, run_root, corners=CORNERS, gds=None, runs=None):
    """({part: bool}, report lines).  Parts: 'vectors' and 'arc' for a combinational cell, 'sequence'
    and 'arc' for a latch or a clock gate.  gds: extract this GDS instead of build/cells/<cell>.gds.  runs: a dict
    kept by the caller; a deck already run with it is not simulated again (a test's damaged model)."""
    cell = cellspec.CELLS[cell_name]
    kit.spice_lib()  # 'nokit' before anything is run
    run_root.mkdir(parents=True, exist_ok=True)
    if gds:
        netlist = netlists.pex_netlist(cell.name, "RC", run_root, gds)
        described = f"Magic RC-extracted netlist of {Path(gds).name} (given GDS)"
    else:
        netlist, described = netlists.netlist_for(cell.name, "RC", run_root, source)
    netlists.check_floating(netlist)
    libs = {}
    for corner_name in corners:
        path = charlib.lib_path(libdir, corner_name)
        if not path.exists():
            raise ObtraceError(f"{netlists._rel(path)} not found: run 'make lib' first")
        libs[corner_name] = libfile.read(path)
    if not Path(model).exists():
        raise ObtraceError(f"{netlists._rel(model)} not found: run 'make lib' first")
    if cell.latch:
        ok, rows = check_latch(cell, model, libs, netlist, run_root, corners, runs)
        head = "| corner | sample: step | Q meant | spice | verilog | verdict |"
        what = (f"Sequence: D and enable slews {SEQ_SLEW:g} ns, Q load {SEQ_LOAD * 1e3:g} fF, data "
                f"{EDGE_MARGIN_NS * 1e3:g} ps outside the corner's setup/hold window.  D->Q arc")
    elif cell.clock_gate:
        ok, rows = check_gate(cell, model, libs, netlist, run_root, corners, runs)
        cg = cell.clock_gate
        head = f"| corner | sample: step | {cg.out} meant | spice | verilog | verdict |"
        what = (f"Sequence: {cg.clock} and {cg.enable} slews {SEQ_SLEW:g} ns ({cg.clock} pulses of min_pulse_width "
                f"{MPW_SLEW:g} ns), {cg.out} load {SEQ_LOAD * 1e3:g} fF, the enable {EDGE_MARGIN_NS * 1e3:g} ps "
                f"outside the corner's setup/hold window, pulses {EDGE_MARGIN_NS * 1e3:g} ps over min_pulse_width; "
                f"'held': the step's extreme away from the value, 'reached': towards it.  "
                f"{cg.clock}->{cg.out} arc")
    else:
        ok, rows = check_comb(cell, model, libs, netlist, run_root, corners, runs)
        head = "| corner | vector / arc | pin / spice | value | verilog / diff | verdict |"
        what = "Arc"
    report = [f"# model_vs_spice {cell.name}", "",
              f"Netlist: {described}.  Model: {netlists._rel(model)}.  {what} point: slew "
              f"{charlib.SLEWS[charlib.REF[0]]:g} ns, load {charlib.LOADS[charlib.REF[1]] * 1e3:g} fF; "
              f"tolerance {ARC_REL * 100:g} % or {ARC_ABS * 1e3:g} ps.  Logic levels: <= {LOGIC_LO * 100:g} % "
              f"or >= {LOGIC_HI * 100:g} % of VDD.", "", head, "|---|---|---|---|---|---|"] + rows
    (run_root / "report.md").write_text("\n".join(report) + "\n")
    return ok, report


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", choices=[c for c in cellspec.ORDER if not cellspec.CELLS[c].physical_only])
    ap.add_argument("--verilog", default=str(REPO / "lib" / charlib.LIB_NAME / f"{charlib.LIB_NAME}.v"))
    ap.add_argument("--libdir", default=str(REPO / "lib" / charlib.LIB_NAME))
    ap.add_argument("--netlist", default="pex", help="pex (extract build/cells/<cell>.gds) or a netlist file")
    ap.add_argument("--gds", default=None, help="extract this GDS of the cell instead (a damaged copy)")
    ap.add_argument("--corners", nargs="+", default=CORNERS, choices=list(spice.CORNERS))
    ap.add_argument("--run", default=None, help="run folder (default build/char/modelcheck/<cell>)")
    args = ap.parse_args(argv)
    run_root = Path(args.run) if args.run else REPO / "build" / "char" / "modelcheck" / args.cell
    try:
        ok, report = check(args.cell, Path(args.verilog), args.libdir, args.netlist, run_root,
                           args.corners, args.gds)
    except ObtraceError as err:
        print(f"model_vs_spice: {err}", file=sys.stderr)
        return err.exit_code
    print("\n".join(report[2:]))
    for part, good in ok.items():
        print(("PASS" if good else "FAIL") + f" model_vs_spice {args.cell} {part}")
    return 0 if all(ok.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
