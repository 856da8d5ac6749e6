"""A second bench, independent of the characteriser, re-simulating one point of every Liberty entry type.

    python -m char.crosscheck [--lib FILE ...] [--cells CELL ...] [--run DIR]

Its own deck writer and ngspice runner, plain ngspice `meas` measurements, nothing shared with
char.charlib / char.latchchar / char.gatechar / char.bench / char.spice / char.model_vs_spice: it
reads the netlist through char.netlists (Magic RC extraction, .subckt pins), the Liberty through
the reader of char.libfile, and loads the kit's models as every session does, cut to the netlist's
transistors by char.models (the kit's lines unchanged: tests/test_char_models.py).
The corner (model section, temperature, supply) comes from the Liberty file itself.

What the bench takes from the Liberty is structure only: the logic cells, their pins and, for a latch,
which input is the data and which the enable (latch group); for a clock gate, which pin is the clock,
the enable and the output (clock_gate_clock_pin / _enable_pin / _out_pin).  Everything else it finds
by simulation: which enable level is transparent, whether the output follows or inverts each input
(timing_sense), the edge of each timing_type, and for a gate its kind, latch and output function.
The measurement of a cell at a corner is made once (one ngspice session, models loaded once), kept as
bench.json in the run folder, and any number of Liberty copies is compared against it without
simulating again.

One point per table type, chosen so that every damage of the tests is caught (figures of the bench,
both latches, tt and ss; the clock gate's below):
- delays, transitions and output internal power at SLEW 0.15 ns, LOAD 5 fF (the middle slew, the
  convention load): cell_rise and cell_fall differ by 26-38 ps (ob_inv_1), 71-87 ps (D->Q) and
  28-87 ps (enable->Q), 1.6 times the 5 % or 2 ps a swap must exceed or more (the latches' D buffer
  sized; before it 137-216 and 82-147 ps);
- a latch's setup and hold at D slew CON_D_SLEW and two enable slews, CON_EN_SLEW (the middle of the
  3 x 3 table) and CON_EN_SLEW_2 (its first column): at one point a pair of rise and fall constraints
  may meet (ob_dlxtn_1 at ss 125 C, its D buffer sized for setup: setup 178.1 / 178.7 ps at the
  middle, 225.2 / 244.1 at the first column; hold -131.4 / -120.5 at the middle, -175.1 / -175.7 at
  the first column), so a swap is judged where the pair lies apart, and each pair lies apart past
  its bound at one of the two points at least (tests/test_char_crosscheck.py); setup and hold differ
  by 12 ps or more;
- min_pulse_width at enable slew MPW_SLEW for both data values: they differ by 41 ps or more, so the
  smaller one written for the larger fails;
- input capacitance at 0.15 ns, 5 fF (the convention); input internal power at 0.15 ns, but a latch's
  at LATCH_IN_SLEW 1.5 ns: its D's rising energy, while the latch is closed, is the small difference
  of two larger charges and crosses zero between 0.15 and 0.5 ns at ss 125 C once the latches took
  the lanes' pitch (0.0000027 pJ at 0.15 ns, where no relative bound can hold); at 1.5 ns it is
  0.0003 pJ at ss and 0.0010 pJ at tt, so that halving or doubling it still fails;
- leakage: every state of the Liberty, settled (gear integration, gmin LEAK_GMIN).
Tolerance: timing within 5 % of the bench value or 2 ps; capacitance, power, leakage within 10 %.

The clock gate (ob_dlclkp_1; figures of the bench, tt 25 C 1.8 V / ss 125 C 1.6 V).  A probe moves GATE
and CLK in turn (GATE_PROBE) and reads GCLK after each: GATE reaches M while CLK is low and not while
it is high, GCLK = CLK & M.  That is a latch_posedge gate, the one kind the decks drive (any other is
an error); clock_gating_integrated_cell, the statetable (next M per CLK, GATE) and GCLK's
state_function are judged against it, and the constraints are against CLK rising.  Its points:
- CLK->GCLK and its output internal power at GATE_SLEW 1.5 ns, GATE_LOAD 5 fF, its own point: at
  0.15 ns, 5 fF its rise and fall delays differ by 12 and 10 ps (169 / 181 ps tt, 249 / 239 ss; the
  NAND's series pull-down against the output's hvt pull-up), 1.4 x the 5 % bound at tt and 0.8 x at
  ss, where a swap would pass; at 1.5 ns they differ by 247 ps (283 / 530) and 101 ps (537 / 638;
  3.2 x the bound), the transitions by 16 ps (96 / 80; 3.2 x) and 21 ps (126 / 105; 3.4 x).  A heavier load (50 fF) separates them as well but leaves the rising output's internal
  energy 6 % of the supply's, C VDD^2 the rest;
- setup and hold at GATE slew CON_D_SLEW, CLK slew CON_EN_SLEW: rise and fall constraints differ by
  57 ps (setup 192 / 250 ps) and 131 ps (hold -102 / -233) at tt, 26 ps (298 / 325) and 151 ps
  (-146 / -297) at ss; setup and hold by 294 ps or more; every value 100 ps or more from zero, so
  halving one moves it 10 x its bound or more (figures since the GATE buffer was sized);
- min_pulse_width of CLK at MPW_SLEW: high (rise_constraint) 144 / 225 ps, low (fall_constraint)
  145 / 216 ps: within the bound of each other at both corners, so a swap is no fault there (before
  the GATE buffer was sized, 153 / 241 and 188 / 295); the low pulse is the larger of the two enable
  values, 134 / 145 ps (tt) and 198 / 216 ps (ss), so the smaller written for it fails;
- capacitance at SLEW, LOAD: CLK from the enabled gate's two edges, GATE from its edges with CLK low
  and high (they agree within 0.1 %); input internal power at SLEW, GCLK still: CLK with GATE low,
  GATE with CLK low and with CLK high (M = 0 and 1, GATE_DWELL_NS after CLK rose);
- leakage: every (CLK, GATE, M) state, GATE_LEAK_SETTLE_NS after reaching it, averaged over
  GATE_LEAK_AVG_NS.
The gate's pass criteria, the bench's own form of the quantities of the Liberty header: setup / hold:
GATE moves $mid before / after CLK's rising 50 %; where the gate must pass that CLK pulse (setup of
GATE rising, hold of GATE falling) GCLK stays at or above 50 % of VDD from CLK's 50 % + SETUP_PUSH x
the enabled CLK->GCLK rising delay (CLK slew CON_EN_SLEW, 5 fF) to the end of the high phase and ends
within CAPTURED x VDD of VDD; where it must block it, GCLK never rises above CAPTURED x VDD.
min_pulse_width high: the narrowest CLK high pulse of an enabled gate that takes GCLK within CAPTURED
x VDD of VDD; low: the narrowest CLK low pulse between two high phases after which GCLK (M under the
high clock) sits at the new enable value over the last CHECK_WINDOW_NS, the larger of the two values.
"""

import argparse
import hashlib
import itertools
import json
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from char import libfile, models, netlists
from obtrace import kit
from obtrace.errors import NoKit, ObtraceError
from obtrace.tools import run
from signoff.common import show

REPO = netlists.REPO
LIBDIR = REPO / "lib" / "obtrace_sc"
CI_CORNERS = ("tt_025C_1v80", "ss_125C_1v60")  # the corners CI checks (make crosscheck)
RUN = REPO / "build" / "char" / "crosscheck"

# ---- conventions of the Liberty (the library's common conventions), the bench's own copy: a Liberty that states other
# thresholds fails the 'thresholds' entry instead of being measured with them
DELAY_PCT = 50  # delays between the 50 % points
SLEW_LO_PCT, SLEW_HI_PCT = 20, 80  # transitions 20-80 %, slew_derate_from_library 1
RAMP_PER_SLEW = 1 / 0.6  # a linear ramp's full 0-100 % time is its 20-80 % time / 0.6

# ---- the one point of each table (ns, pF): see the module text for why
SLEW = 0.15  # ns: delay / transition / output power point; capacitance and input power slew
LATCH_IN_SLEW = 1.5  # ns: a latch's input internal power point (see the module text)
LATCH_IN_STEP_NS = 4.0  # ns per input edge at that point: a 2.5 ns ramp, then the latch settles
LOAD = 0.005  # pF: delay / transition / output power point; the convention load of the rest
CON_D_SLEW = 0.15  # ns: setup / hold point, D (constrained pin) slew; also the slew of the D->Q reference
CON_EN_SLEW = 0.15  # ns: setup / hold point, enable (related pin) slew
CON_EN_SLEW_2 = 0.01  # ns: a latch's second setup / hold point, enable slew (see the module text)
# ns: the enable slew of min_pulse_width.  The common conventions say 0.15 ns; the characteriser measures at
# 0.01 ns (a full-swing pulse at every width that writes: at 0.15 ns the narrowest writing pulses are
# triangles) and its Liberty header says so.  The bench follows the convention of the file it checks.
MPW_SLEW = 0.01

# ---- pass criteria of the constraints (the common conventions)
SETUP_PUSH = 1.1  # Q crosses 50 % no later than 1.1 x the transparent D->Q delay after D's 50 %
HOLD_EXCURSION = 0.10  # Q never moves more than 10 % of VDD from its rail
CAPTURED = 0.10  # 'Q holds the new value': within 10 % of VDD of the new rail at the end

# ---- time line of the decks (ns)
T0 = 0.2  # flat start after the operating point
STEP_NS = 2.0  # one event to the next: outputs at 5 fF settle in under 0.6 ns at every corner
SETTLED = 0.02  # an output within 2 % of VDD of a rail at the end of its step, else the step is too short
TMAX_NS = 0.005  # maximum time step: 1/50 of a 0.25 ns ramp; 2 ps moved no delay by 0.1 ps, no constraint at all
TSTOP_PAD_NS = 0.00013  # tstop no multiple of the step (ngspice-45 'Timestep too small' trap)
BISECT_STEPS = 13  # fixed count: a 2 ns range to 0.24 ps, well inside the 2 ps bound
SETUP_RANGE = (-0.5, 1.5)  # ns: setup searched here (a result on a bound is an error)
HOLD_RANGE = (-1.0, 1.0)  # ns
MPW_RANGE = (0.0, 2.0)  # ns
CHECK_WINDOW_NS = 0.5  # min_pulse_width: Q judged over the last 0.5 ns

# ---- the clock gate's own points (see the module text)
GATE_SLEW = 1.5  # ns: CLK->GCLK delay / transition / output power point (input power: SLEW)
GATE_LOAD = 0.005  # pF: the CLK->GCLK point's load
GATE_ARC_STEP_NS = 4.0  # ns per CLK edge of the arc run: a 2.5 ns ramp, then GCLK settles
# GATE's internal energy while CLK is high is measured this long after CLK rose: with M = 0 the node
# between the NAND's series nfets goes on charging through the CLK nfet for microseconds, and a window
# near the CLK edge draws that tail too.  GATE rising at SLEW, M = 0, a 3.5 ns window from the edge
# 1 / 2 / 5 / 20 / 50 ns after CLK's (fJ): tt -0.543 -0.561 -0.578 -0.590 -0.593, ss -0.294 -0.316
# -0.336 -0.349 -0.353; less the same window without the GATE edge, -0.595 (tt) and -0.356 (ss) at
# every distance.  With M = 1 (that node held at 0 V) the bench's run gives -0.595 and -0.354.
GATE_DWELL_NS = 50.0
# Leakage of the gate: with M = 0 the node between its NAND's series nfets settles on subthreshold
# currents alone (measured, tt: CLK&!GATE&!GCLK reached from !CLK&!GATE is 123 % above its value at
# 1 ms 1 us after the edge, 2 % at 0.1 ms, 0.2 % at 0.5 ms; ss within 0.1 % after 10 us); gear steps of
# up to 10 us
GATE_LEAK_SETTLE_NS = 4e5
GATE_LEAK_AVG_NS = 1e5
GATE_LEAK_TMAX_NS = 1e4

# ---- leakage: settled states, the supply and input currents averaged (gear: no trapezoidal ringing
# at pA; it agreed with an operating point within 0.02 % on the transparent latch)
LEAK_GMIN = 1e-17  # S: the default 1e-12 S draws ~1.8 pA at 1.8 V, more than a 1x cell's tt leakage
LEAK_SETTLE_NS = 5.0  # settled to 0.01 % after 5 ns (measured, ob_dlxtp_1 tt)
LEAK_AVG_NS = 5.0
LEAK_TMAX_NS = 0.01

# ---- tolerances
TIME_REL, TIME_ABS = 0.05, 0.002  # timing: 5 % of the bench value or 2 ps (ns), whichever is larger
OTHER_REL = 0.10  # capacitance, internal power, leakage: 10 %

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)$")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"  # kit-notes A.4: the kit's behaviour, no model check
LOG_BAD = re.compile(r"error|fail|no such vector|unknown parameter|singular|timestep too small|"
                     r"could not find|not found|aborted", re.I)
RESULT = re.compile(r"^(xc_\w+) = (\S+)$")


# =============================================================================================
# The Liberty: corner, cells, tables (structure only; values are compared, never used to measure)

@dataclass(frozen=True)
class Corner:
    name: str
    section: str  # model section of the combined library
    temp: float  # C
    vdd: float  # V


@dataclass(frozen=True)
class CellView:
    name: str
    inputs: tuple
    output: str
    data: str = None  # latch: data_in pin
    enable: str = None  # latch: enable pin (its active level is found by simulation)
    clock: str = None  # clock gate: clock_gate_clock_pin
    gate: str = None  # clock gate: clock_gate_enable_pin (the output is the clock_gate_out_pin)


def corner_of(lib) -> Corner:
    """The corner a Liberty describes: name from operating_conditions, which must agree with
    nom_temperature / nom_voltage and with the condition's own temperature and voltage."""
    ops = lib.groups("operating_conditions")
    if len(ops) != 1:
        raise ObtraceError("Liberty: expected one operating_conditions group")
    name = ops[0].args[0]
    m = CORNER_NAME.match(name)
    if not m:
        raise ObtraceError(f"Liberty: corner name {name} is not <tt|ss|ff>_<temp>C_<v>v<mv>")
    temp = (-1 if m.group(2) else 1) * float(m.group(3))
    vdd = float(f"{m.group(4)}.{m.group(5)}")
    for what, got, want in (("nom_temperature", lib.attr("nom_temperature"), temp),
                            ("nom_voltage", lib.attr("nom_voltage"), vdd),
                            ("temperature", ops[0].attr("temperature"), temp),
                            ("voltage", ops[0].attr("voltage"), vdd)):
        if got is None or abs(float(got) - want) > 1e-9:
            raise ObtraceError(f"Liberty: {what} {got} disagrees with the corner name {name}")
    return Corner(name, m.group(1), temp, vdd)


def _cell(lib, name):
    found = [g for g in lib.groups("cell") if g.args == [name]]
    return found[0] if found else None


def logic_cells(lib) -> list:
    """Cells with an output pin: what the bench can drive."""
    out = []
    for c in lib.groups("cell"):
        pins = c.groups("pin")
        ins = tuple(p.args[0] for p in pins if p.attr("direction") == "input")
        outs = [p.args[0] for p in pins if p.attr("direction") == "output"]
        if not outs:
            continue
        if len(outs) != 1:
            raise ObtraceError(f"{c.args[0]}: the bench drives one output, the Liberty has {outs}")
        flagged = {f: [p.args[0] for p in pins if (p.attr(f"clock_gate_{f}_pin") or "").lower() == "true"]
                   for f in ("clock", "enable", "out")}
        if c.attr("clock_gating_integrated_cell") is not None or any(flagged.values()):
            if (any(len(v) != 1 for v in flagged.values()) or set(ins) != {flagged["clock"][0], flagged["enable"][0]}
                    or flagged["out"] != outs):
                raise ObtraceError(f"{c.args[0]}: clock_gate_clock_pin / enable_pin / out_pin {flagged} are not "
                                   f"one each of its inputs {ins} and output {outs}")
            out.append(CellView(c.args[0], (flagged["clock"][0], flagged["enable"][0]), outs[0],
                                clock=flagged["clock"][0], gate=flagged["enable"][0]))
            continue
        latch = c.groups("latch")
        data = enable = None
        if latch:
            data = latch[0].attr("data_in")
            enable = (latch[0].attr("enable") or "").replace("!", "").strip()
            if data not in ins or enable not in ins or len(ins) != 2:
                raise ObtraceError(f"{c.args[0]}: latch group data_in {data} / enable {enable} are not "
                                   f"its two inputs {ins}")
        elif len(ins) != 1:
            raise ObtraceError(f"{c.args[0]}: combinational cells with side inputs are not benched yet")
        out.append(CellView(c.args[0], ins, outs[0], data, enable))
    return out


def _templates(lib):
    t = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.groups(kind):
            t[g.args[0]] = [g.attr(f"variable_{k}") for k in (1, 2, 3) if g.attr(f"variable_{k}")]
    return t


def _complex(group, name):
    for it in group.items:
        if not isinstance(it, libfile.Group) and it[0] == "complex" and it[1] == name:
            return it[2]
    return None


def table_value(lib, table, point):
    """(value, None, where) of a table at a point {variable: value}, or (None, why, None); where =
    (index of the values item in table.items, row, column) locates the number (tests damage it)."""
    tname = table.args[0] if table.args else "scalar"
    k_values = [k for k, it in enumerate(table.items)
                if not isinstance(it, libfile.Group) and it[0] == "complex" and it[1] == "values"]
    if not k_values:
        return None, "no values", None
    rows = [libfile.numbers([r]) for r in table.items[k_values[0]][2]]
    if tname == "scalar":
        if len(rows) == 1 and len(rows[0]) == 1:
            return rows[0][0], None, (k_values[0], 0, 0)
        return None, "not scalar", None
    variables = _templates(lib).get(tname)
    if variables is None:
        return None, f"template {tname} not found", None
    pos = []
    for k, var in enumerate(variables, 1):
        if var not in point:
            return None, f"the bench has no point for {var}", None
        index = _complex(table, f"index_{k}")
        if index is None:  # the template's index
            tg = [g for g in lib.groups() if g.name.endswith("template") and g.args == [tname]][0]
            index = _complex(tg, f"index_{k}")
        hit = [i for i, v in enumerate(libfile.numbers(index or [])) if abs(v - point[var]) < 1e-9]
        if not hit:
            return None, f"{var} {point[var]:g} is not in index_{k}", None
        pos.append(hit[0])
    r, c = (0, pos[0]) if len(pos) == 1 else pos
    try:
        return rows[r][c], None, (k_values[0], r, c)
    except IndexError:
        return None, "values do not fill the index", None


def parse_when(text):
    """'D&!GATE&Q' -> {D: 1, GATE: 0, Q: 1}; None for anything but a product of literals."""
    state = {}
    for lit in re.split(r"[&*]", text.replace(" ", "")):
        m = re.fullmatch(r"(!?)(\w+)", lit)
        if not m or m.group(2) in state:
            return None
        state[m.group(2)] = 0 if m.group(1) else 1
    return state


# =============================================================================================
# The deck: pwl sources altered between transients, 'meas' results printed as 'xc_<key> = value'

def _src(pin):
    return f"v{pin.lower()}"


def _node(pin):
    return f"n_{pin.lower()}"


def _s(ns):
    """A time in ns as deck text in seconds."""
    return f"{ns * 1e-9:.9e}"


class Deck:
    """Control lines of one session.  Levels of the inputs: 0 / 1 (a logic value of a data pin, the
    supply or ground) or 'on' / 'off' (the enable's transparent and closed levels, found in the
    session: the set-variables $von / $voff)."""

    def __init__(self, vdd, cell):
        self.vdd, self.cell = vdd, cell
        self.lines = []
        self.runs = {}  # run name -> its events (times, levels) or leakage windows, to read the results

    def level(self, v):
        return {"on": "$von", "off": "$voff"}.get(v, f"{v * self.vdd:g}" if v in (0, 1) else v)

    def pwl(self, pin, points):
        body = " ".join(f"{_s(t)} {self.level(v)}" for t, v in points)
        self.lines.append(f"alter @{_src(pin)}[pwl] = [ {body} ]")

    def tran(self, tstop, tmax=TMAX_NS):
        self.lines.append(f"tran {_s(tmax)} {_s(tstop + TSTOP_PAD_NS)} 0 {_s(tmax)}")

    def meas(self, key, what):
        self.lines += [f"meas tran xc_{key} {what}", f"print xc_{key}"]

    def let(self, key, expr):
        self.lines += [f"let xc_{key} = {expr}", f"print xc_{key}"]

    def events(self, name, start, events, load, step=STEP_NS, keep=False):
        """One transient: inputs at `start` levels, then each event (pin, level, slew, watch) at the
        start of its own step (a number, or one per event); watch: the output is expected to switch
        (its crossings are measured).  keep: leave the plot for the caller's own 'let' lines (it
        destroys it)."""
        vdd, cell = self.vdd, self.cell
        out = _node(cell.output)
        state = dict(start)
        waves = {p: [(0.0, v)] for p, v in start.items()}
        recs = []
        steps = step if isinstance(step, (tuple, list)) else None
        a = T0
        for k, (pin, lvl, slew, watch) in enumerate(events):
            a = T0 + k * step if steps is None else a
            dur = step if steps is None else steps[k]
            ramp = slew * RAMP_PER_SLEW
            waves[pin] += [(a, state[pin]), (a + ramp, lvl)]
            recs.append({"pin": pin, "from": state[pin], "to": lvl, "a": a, "b": a + dur, "ramp": ramp,
                         "watch": watch})
            state[pin] = lvl
            a += dur
        tstop = T0 + len(events) * step if steps is None else a
        for p, pts in waves.items():
            self.pwl(p, pts)
        self.lines.append(f"alter cload = {load * 1e-12:.6e}")
        self.tran(tstop)
        for k, r in enumerate(recs):
            key = f"{name}_{k}"
            a, b, p = _s(r["a"]), _s(r["b"] - 0.01), r["pin"]
            self.meas(f"{key}_q0", f"find v({out}) at={a}")
            self.meas(f"{key}_q1", f"find v({out}) at={b}")
            self.meas(f"{key}_ch", f"integ i({_src(p)}) from={a} to={_s(r['b'])}")
            self.meas(f"{key}_ep", f"integ i(vvpwr) from={a} to={_s(r['b'])}")
            self.meas(f"{key}_eb", f"integ i(vvpb) from={a} to={_s(r['b'])}")
            if r["watch"]:
                for pct in (SLEW_LO_PCT, DELAY_PCT, SLEW_HI_PCT):
                    self.meas(f"{key}_t{pct}", f"when v({out})={vdd * pct / 100:g} cross=1 td={a}")
        if not keep:
            self.lines.append("destroy all")
        self.runs[name] = {"events": recs, "load": load}
        return recs

    def bisect(self, name, lo, hi, trial):
        """Smallest passing parameter in [lo, hi] ns by BISECT_STEPS halvings.  trial(mid) writes the
        sources for $mid (seconds), the transient and 'let xpass = 1 or 0'."""
        self.lines += [f"set lo = {_s(lo)}", f"set hi = {_s(hi)}", f"repeat {BISECT_STEPS}",
                       "let xmid = ($lo + $hi) / 2", 'set mid = "$&xmid"']
        self.lines += trial()
        self.lines += ["if xpass > 0.5", 'set hi = "$mid"', "else", 'set lo = "$mid"', "end",
                       "destroy all", "end"]
        self.let(f"{name}_lo", "$lo")
        self.let(f"{name}_hi", "$hi")


def _header(corner, netlist, cell):
    pins = netlists.subckt_pins(netlist, cell.name)
    conn = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}
    conn.update({p: _node(p) for p in cell.inputs + (cell.output,)})
    if sorted(pins) != sorted(conn):
        raise ObtraceError(f"{cell.name}: netlist pins {pins} are not the Liberty's {sorted(conn)}")
    lines = [f"* crosscheck {cell.name} {corner.name}",
             f'.lib "{models.library_for(corner.section, netlist)}" {corner.section}',
             f".temp {corner.temp:g}",
             f'.include "{Path(netlist).resolve()}"',
             f"Xdut {' '.join(conn[p] for p in pins)} {cell.name}",  # by name: Magic's order differs
             f"Vvpwr vpwr 0 {corner.vdd:g}", f"Vvpb vpb 0 {corner.vdd:g}"]
    lines += [f"{_src(p).upper()} {_node(p)} 0 pwl(0 0 1 0)" for p in cell.inputs]
    lines.append(f"Cload {_node(cell.output)} 0 {LOAD}p")
    saves = [_node(p) for p in cell.inputs + (cell.output,)] + ["vvpwr#branch", "vvpb#branch"]
    saves += [f"{_src(p)}#branch" for p in cell.inputs]
    return lines + [".control", "set num_threads=1", "set numdgt=12", "save " + " ".join(saves)]


def comb_deck(cell, corner, netlist):
    d = Deck(corner.vdd, cell)
    a = cell.inputs[0]
    d.events("arc", {a: 0}, [(a, 1, SLEW, True), (a, 0, SLEW, True)], LOAD)
    _leak_run(d, {a: 0}, [((a, 1), True)], None)
    return _header(corner, netlist, cell) + d.lines + ["quit", ".endc", ".end"], d


def _probe_and_dq(d, cell):
    """A latch's first two runs.  1. which enable level is transparent: D toggles with the enable held
    high, then held low; the session sets $von / $voff from the second probe (its plot still live),
    Python checks both.  2. D->Q while transparent: delays, transitions, D capacitance, output power,
    and the setup criterion's reference delay ($lim_rise / $lim_fall: SETUP_PUSH x D->Q at
    CON_D_SLEW, 5 fF)."""
    if CON_D_SLEW != SLEW:
        raise ObtraceError("the setup reference D->Q delay is the dq run's, at SLEW: keep CON_D_SLEW = SLEW")
    vdd, D, E = d.vdd, cell.data, cell.enable
    d.events("probe_hi", {D: 0, E: 1}, [(D, 1, SLEW, False), (D, 0, SLEW, False)], LOAD)
    d.events("probe_lo", {D: 0, E: 0}, [(D, 1, SLEW, False), (D, 0, SLEW, False)], LOAD, keep=True)
    d.lines += [f"let xfollow = abs(xc_probe_lo_0_q1 - xc_probe_lo_1_q1) / {vdd:g}",
                "if xfollow > 0.5", "set von = 0", f"set voff = {vdd:g}", "else",
                f"set von = {vdd:g}", "set voff = 0", "end", "destroy all"]
    dq = d.events("dq", {D: 0, E: "on"}, [(D, 1, SLEW, True), (D, 0, SLEW, True)], LOAD, keep=True)
    for k, new in enumerate(("rise", "fall")):
        t50d = dq[k]["a"] + dq[k]["ramp"] / 2
        d.lines += [f"let xlim = {SETUP_PUSH} * (xc_dq_{k}_t{DELAY_PCT} - {_s(t50d)})",
                    f'set lim_{new} = "$&xlim"']
    d.lines.append("destroy all")


def latch_deck(cell, corner, netlist):
    vdd, D, E = corner.vdd, cell.data, cell.enable
    d = Deck(vdd, cell)
    _probe_and_dq(d, cell)
    # 3. enable->Q at the opening edge, D set while closed; enable capacitance
    d.events("eq", {D: 0, E: "on"},
             [(E, "off", SLEW, False), (D, 1, SLEW, False), (E, "on", SLEW, True),
              (E, "off", SLEW, False), (D, 0, SLEW, False), (E, "on", SLEW, True)], LOAD)
    # 4. input internal power at LATCH_IN_SLEW: the enable toggling with D = Q; D toggling while closed
    s = LATCH_IN_SLEW
    for v in (0, 1):
        d.events(f"en_q{v}", {D: v, E: "on"}, [(E, "off", s, False), (E, "on", s, False)], LOAD,
                 step=LATCH_IN_STEP_NS)
        d.events(f"d_q{v}", {D: v, E: "on"},
                 [(E, "off", s, False), (D, 1 - v, s, False), (D, v, s, False)], LOAD,
                 step=LATCH_IN_STEP_NS)
    # 5. setup, hold (at both enable slews), min_pulse_width by bisection
    for new in (1, 0):
        _setup(d, cell, new)
        _hold(d, cell, new)
        _setup(d, cell, new, CON_EN_SLEW_2, "2")
        _hold(d, cell, new, CON_EN_SLEW_2, "2")
        _mpw(d, cell, new)
    # 6. leakage in each state: transparent 0 and 1, then closed with every D / Q pair
    _leak_run(d, {D: 0, E: "on"}, [((D, 1), True), ((E, "off"), True), ((D, 0), True),
                                   ((E, "on"), False), ((E, "off"), True), ((D, 1), True)],
              lambda st, q: st[D] if st[E] == "on" else q)
    return _header(corner, netlist, cell) + d.lines + ["quit", ".endc", ".end"], d


# the behaviour probe of a clock gate: (pin, level) events from CLK = GATE = 0, and GCLK after each
# as a latch_posedge gate leaves it (GCLK = CLK & M, M = GATE while CLK is low, held while it is high)
GATE_PROBE = (("gate", 1), ("clock", 1), ("gate", 0), ("clock", 0), ("clock", 1), ("gate", 1), ("clock", 0))
POSEDGE_GCLK = (0, 1, 1, 0, 0, 0, 0)


def _gate_probe(d, cell):
    """A clock gate's behaviour run: GATE and CLK moved in turn, GCLK read after each (read_gate and
    read_timing judge it)."""
    C, G = cell.clock, cell.gate
    d.events("probe", {C: 0, G: 0}, [({"clock": C, "gate": G}[p], v, SLEW, False) for p, v in GATE_PROBE],
             LOAD)


def _gate_ref(d, cell):
    """CLK->GCLK at SLEW, LOAD, the gate enabled: CLK capacitance, and the setup criterion's reference
    delay ($glim: SETUP_PUSH x CLK->GCLK rising at the constraints' CLK slew, 5 fF)."""
    if CON_EN_SLEW != SLEW:
        raise ObtraceError("the gate's setup reference CLK->GCLK delay is the ref run's, at SLEW: keep "
                           "CON_EN_SLEW = SLEW")
    C, G = cell.clock, cell.gate
    ref = d.events("ref", {C: 0, G: 1}, [(C, 1, SLEW, True), (C, 0, SLEW, True)], LOAD, keep=True)
    d.lines += [f"let xlim = {SETUP_PUSH} * (xc_ref_0_t{DELAY_PCT} - {_s(ref[0]['a'] + ref[0]['ramp'] / 2)})",
                'set glim = "$&xlim"', "destroy all"]


def gate_deck(cell, corner, netlist):
    C, G = cell.clock, cell.gate
    d = Deck(corner.vdd, cell)
    # 1. behaviour
    _gate_probe(d, cell)
    # 2. CLK->GCLK, the gate enabled, at the arc's point: delays, transitions, output power
    d.events("arc", {C: 0, G: 1}, [(C, 1, GATE_SLEW, True), (C, 0, GATE_SLEW, True)], GATE_LOAD,
             step=GATE_ARC_STEP_NS)
    # 3. the same at SLEW, LOAD: CLK capacitance and the setup criterion's reference delay
    _gate_ref(d, cell)
    # 4. input internal power and GATE capacitance at SLEW, LOAD, GCLK still: CLK with GATE low; GATE
    # with CLK low (transparent) and high (closed on M = 0 and on M = 1, GATE_DWELL_NS after CLK rose)
    d.events("clk_off", {C: 0, G: 0}, [(C, 1, SLEW, False), (C, 0, SLEW, False)], LOAD)
    d.events("gate_open", {C: 0, G: 0}, [(G, 1, SLEW, False), (G, 0, SLEW, False)], LOAD)
    closed = (GATE_DWELL_NS, STEP_NS, STEP_NS)
    d.events("gate_closed0", {C: 0, G: 0}, [(C, 1, SLEW, False), (G, 1, SLEW, False), (G, 0, SLEW, False)],
             LOAD, step=closed)
    d.events("gate_closed1", {C: 0, G: 1}, [(C, 1, SLEW, True), (G, 0, SLEW, False), (G, 1, SLEW, False)],
             LOAD, step=closed)
    # 5. setup and hold of GATE against CLK rising, the two CLK pulse widths, by bisection
    for new in (1, 0):
        _gate_constraint(d, cell, "setup", new)
        _gate_constraint(d, cell, "hold", new)
    _gate_mpw_high(d, cell)
    for new in (1, 0):
        _gate_mpw_low(d, cell, new)
    # 6. leakage: every (CLK, GATE, M) state, one input moving at a time; (0, 0, 0) is visited twice
    # (the second visit not kept)
    latched = {}

    def gclk(st, q):
        if st[C] == 0:
            latched["M"] = st[G]
        return st[C] * latched["M"]
    _leak_run(d, {C: 0, G: 0}, [((G, 1), True), ((C, 1), True), ((G, 0), True), ((C, 0), False),
                                ((C, 1), True), ((G, 1), True)], gclk,
              GATE_LEAK_SETTLE_NS, GATE_LEAK_AVG_NS, GATE_LEAK_TMAX_NS)
    return _header(corner, netlist, cell) + d.lines + ["quit", ".endc", ".end"], d


def _gate_verdict(enabled, vdd, q, chk, tstop):
    """Trial lines setting xpass.  Enabled (the gate must pass the CLK pulse): GCLK at or above 50 %
    of VDD from the deadline `chk` (a set-variable, s) to the end of the high phase, and within
    CAPTURED x VDD of VDD at its end.  Disabled: GCLK never above CAPTURED x VDD."""
    if enabled:
        return [f"meas tran xm min v({q}) from={chk} to={_s(tstop)}", f"meas tran xe find v({q}) at={_s(tstop)}",
                f"let xpass = (xm ge {vdd / 2:g}) * (xe ge {(1 - CAPTURED) * vdd:g})"]
    return [f"meas tran xw max v({q}) from=0 to={_s(tstop)}", f"let xpass = 1 * (xw le {CAPTURED * vdd:g})"]


def _gate_constraint(d, cell, kind, new):
    """GATE moves to `new` with its 50 % point $mid before (setup) or after (hold) CLK's rising 50 %
    point; the gate must pass that CLK pulse if the value the constraint protects is 1 (setup: the
    new value, hold: the old one), else block it (_gate_verdict; deadline: CLK's 50 % + $glim)."""
    C, G, vdd, q = cell.clock, cell.gate, d.vdd, _node(cell.output)
    rg, rc = CON_D_SLEW * RAMP_PER_SLEW, CON_EN_SLEW * RAMP_PER_SLEW
    rng = SETUP_RANGE if kind == "setup" else HOLD_RANGE
    sign = -1 if kind == "setup" else 1
    tc = T0 + max(-sign * rng[0], -sign * rng[1], 0) + rg / 2  # GATE's earliest ramp starts at T0
    tstop = tc + max(sign * rng[0], sign * rng[1], 0) + rg / 2 + STEP_NS
    old = 1 - new
    enabled = (new if kind == "setup" else old) == 1
    d.pwl(C, [(0, 0), *_edge(tc, rc, 0, 1)])
    d.lines.append(f"alter cload = {LOAD * 1e-12:.6e}")

    def trial():
        return [f"let xt1 = {_s(tc - rg / 2)} + {sign} * ($mid)", f"let xt2 = {_s(tc + rg / 2)} + {sign} * ($mid)",
                f"let xchk = {_s(tc)} + $glim",
                'set t1 = "$&xt1"', 'set t2 = "$&xt2"', 'set chk = "$&xchk"',
                f"alter @{_src(G)}[pwl] = [ 0 {old * vdd:g} $t1 {old * vdd:g} $t2 {new * vdd:g} ]",
                f"tran {_s(TMAX_NS)} {_s(tstop + TSTOP_PAD_NS)} 0 {_s(TMAX_NS)}"] + \
            _gate_verdict(enabled, vdd, q, "$chk", tstop)
    d.bisect(f"{kind}_{'rise' if new else 'fall'}", *rng, trial)


def _gate_mpw_high(d, cell):
    """The gate enabled (GATE high throughout), CLK low, then a CLK high pulse of $mid (50 %-50 %,
    slew MPW_SLEW); pass: GCLK reached within CAPTURED x VDD of VDD."""
    C, G, vdd, q = cell.clock, cell.gate, d.vdd, _node(cell.output)
    r = MPW_SLEW * RAMP_PER_SLEW
    t_up = T0 + 1.0
    tstop = t_up + MPW_RANGE[1] + r / 2 + STEP_NS
    d.pwl(G, [(0, 1), (tstop, 1)])
    d.lines.append(f"alter cload = {LOAD * 1e-12:.6e}")
    head = f"0 0 {_s(t_up - r / 2)} 0"

    def trial():
        return _pulse(_src(C), head, t_up, r, "0", f"{vdd:g}") + [
            f"tran {_s(TMAX_NS)} {_s(tstop + TSTOP_PAD_NS)} 0 {_s(TMAX_NS)}",
            f"meas tran xw max v({q}) from=0 to={_s(tstop)}",
            f"let xpass = 1 * (xw ge {(1 - CAPTURED) * vdd:g})"]
    d.bisect("mpw_high", *MPW_RANGE, trial)


def _gate_mpw_low(d, cell, new):
    """CLK rises (the latch closes on M = old = GATE), GATE moves to `new`, then a CLK low pulse of
    $mid (50 %-50 %, slew MPW_SLEW) and CLK high for good; pass: GCLK (= M under the high clock) at
    the new rail, within CAPTURED x VDD, over the last CHECK_WINDOW_NS."""
    C, G, vdd, q = cell.clock, cell.gate, d.vdd, _node(cell.output)
    r = MPW_SLEW * RAMP_PER_SLEW
    t_close, t_g, t_dn = T0 + r / 2, T0 + 1.0, T0 + 2.0
    tstop = t_dn + MPW_RANGE[1] + r / 2 + STEP_NS
    old = 1 - new
    d.pwl(G, [(0, old), (t_g, old), (t_g + CON_D_SLEW * RAMP_PER_SLEW, new)])
    d.lines.append(f"alter cload = {LOAD * 1e-12:.6e}")
    head = f"0 0 {_s(t_close - r / 2)} 0 {_s(t_close + r / 2)} {vdd:g} {_s(t_dn - r / 2)} {vdd:g}"

    def trial():
        worst, ok = ("min", f"xw ge {(1 - CAPTURED) * vdd:g}") if new else ("max", f"xw le {CAPTURED * vdd:g}")
        return _pulse(_src(C), head, t_dn, r, f"{vdd:g}", "0") + [
            f"tran {_s(TMAX_NS)} {_s(tstop + TSTOP_PAD_NS)} 0 {_s(TMAX_NS)}",
            f"meas tran xw {worst} v({q}) from={_s(tstop - CHECK_WINDOW_NS)} to={_s(tstop)}",
            f"let xpass = 1 * ({ok})"]
    d.bisect(f"mpw_low_{new}", *MPW_RANGE, trial)


def _edge(edge_ns, ramp, lvl_from, lvl_to):
    """pwl points of one ramp whose 50 % point is at edge_ns."""
    return [(edge_ns - ramp / 2, lvl_from), (edge_ns + ramp / 2, lvl_to)]


def _setup(d, cell, new, en_slew=CON_EN_SLEW, tag=""):
    """D changes to `new` setup = $mid before the closing edge's 50 %; pass: Q crosses 50 % within
    SETUP_PUSH x the transparent D->Q delay after D's 50 %, and ends at the new rail.  The enable
    ramps at en_slew; tag names the point's results (setup<tag>_rise / _fall)."""
    D, E, vdd, q = cell.data, cell.enable, d.vdd, _node(cell.output)
    rd, re_ = CON_D_SLEW * RAMP_PER_SLEW, en_slew * RAMP_PER_SLEW
    tc = T0 + SETUP_RANGE[1] + rd / 2  # the closing edge: D's earliest ramp starts at T0
    tstop = tc - SETUP_RANGE[0] + rd / 2 + STEP_NS
    lim = f"$lim_{'rise' if new else 'fall'}"
    d.pwl(E, [(0, "on"), *_edge(tc, re_, "on", "off")])
    d.lines.append(f"alter cload = {LOAD * 1e-12:.6e}")

    def trial():
        old = 1 - new
        return [f"let xt1 = {_s(tc - rd / 2)} - ($mid)", f"let xt2 = {_s(tc + rd / 2)} - ($mid)",
                f"let xchk = {_s(tc)} - ($mid) + {lim}",
                'set t1 = "$&xt1"', 'set t2 = "$&xt2"', 'set chk = "$&xchk"',
                f"alter @{_src(D)}[pwl] = [ 0 {old * vdd:g} $t1 {old * vdd:g} $t2 {new * vdd:g} ]",
                f"tran {_s(TMAX_NS)} {_s(tstop + TSTOP_PAD_NS)} 0 {_s(TMAX_NS)}",
                f"meas tran xa find v({q}) at=$chk", f"meas tran xe find v({q}) at={_s(tstop)}",
                (f"let xpass = (xa ge {vdd / 2:g}) * (xe ge {(1 - CAPTURED) * vdd:g})" if new else
                 f"let xpass = (xa le {vdd / 2:g}) * (xe le {CAPTURED * vdd:g})")]
    d.bisect(f"setup{tag}_{'rise' if new else 'fall'}", *SETUP_RANGE, trial)


def _hold(d, cell, new, en_slew=CON_EN_SLEW, tag=""):
    """D changes to `new` hold = $mid after the closing edge's 50 %; pass: Q never leaves the old rail
    by more than HOLD_EXCURSION x VDD.  en_slew, tag: as for _setup."""
    D, E, vdd, q = cell.data, cell.enable, d.vdd, _node(cell.output)
    rd, re_ = CON_D_SLEW * RAMP_PER_SLEW, en_slew * RAMP_PER_SLEW
    tc = T0 - HOLD_RANGE[0] + rd / 2
    tstop = tc + HOLD_RANGE[1] + rd / 2 + STEP_NS
    d.pwl(E, [(0, "on"), *_edge(tc, re_, "on", "off")])
    d.lines.append(f"alter cload = {LOAD * 1e-12:.6e}")

    def trial():
        old = 1 - new
        worst = "max" if old == 0 else "min"
        ok = (f"xw le {HOLD_EXCURSION * vdd:g}" if old == 0 else f"xw ge {(1 - HOLD_EXCURSION) * vdd:g}")
        return [f"let xt1 = {_s(tc - rd / 2)} + ($mid)", f"let xt2 = {_s(tc + rd / 2)} + ($mid)",
                'set t1 = "$&xt1"', 'set t2 = "$&xt2"',
                f"alter @{_src(D)}[pwl] = [ 0 {old * vdd:g} $t1 {old * vdd:g} $t2 {new * vdd:g} ]",
                f"tran {_s(TMAX_NS)} {_s(tstop + TSTOP_PAD_NS)} 0 {_s(TMAX_NS)}",
                f"meas tran xw {worst} v({q}) from=0 to={_s(tstop)}", f"let xpass = 1 * ({ok})"]
    d.bisect(f"hold{tag}_{'rise' if new else 'fall'}", *HOLD_RANGE, trial)


def _pulse(src, head, t_up, r, rest, peak):
    """Trial lines altering `src` into `head` (pwl text up to t_up - r / 2) and then a pulse of $mid
    (50 %-50 %, ramps r) from level `rest` to `peak` starting at t_up.  A pulse narrower than its
    ramp is a triangle with the ramp's slope (its peak short of `peak`)."""
    return [f"if $mid < {_s(r)}",
            f"let xt1 = {_s(t_up)} + ($mid) / 2",
            f"let xt2 = {_s(t_up + r / 2)} + ($mid)",
            f"let xpk = {rest} + ({peak} - {rest}) * (0.5 + ($mid) / {2 * r * 1e-9:.9e})",
            'set t1 = "$&xt1"', 'set t2 = "$&xt2"', 'set pk = "$&xpk"',
            f"alter @{src}[pwl] = [ {head} $t1 $pk $t2 {rest} ]",
            "else",
            f"let xt1 = {_s(t_up - r / 2)} + ($mid)",
            f"let xt2 = {_s(t_up + r / 2)} + ($mid)",
            'set t1 = "$&xt1"', 'set t2 = "$&xt2"',
            f"alter @{src}[pwl] = [ {head} {_s(t_up + r / 2)} {peak} $t1 {peak} $t2 {rest} ]",
            "end"]


def _mpw(d, cell, new):
    """Closed with Q = old, D set to `new`, then an enable pulse of $mid (50 %-50 %, slew MPW_SLEW);
    pass: Q at the new rail (within CAPTURED x VDD) over the last CHECK_WINDOW_NS."""
    D, E, vdd, q = cell.data, cell.enable, d.vdd, _node(cell.output)
    r = MPW_SLEW * RAMP_PER_SLEW
    t_close, t_d, t_up = T0 + r / 2, T0 + 1.0, T0 + 2.0
    tstop = t_up + MPW_RANGE[1] + r / 2 + STEP_NS
    old = 1 - new
    d.pwl(D, [(0, old), (t_d, old), (t_d + CON_D_SLEW * RAMP_PER_SLEW, new)])
    d.lines.append(f"alter cload = {LOAD * 1e-12:.6e}")
    head = f"0 $von {_s(t_close - r / 2)} $von {_s(t_close + r / 2)} $voff {_s(t_up - r / 2)} $voff"

    def trial():
        worst, ok = ("min", f"xw ge {(1 - CAPTURED) * vdd:g}") if new else ("max", f"xw le {CAPTURED * vdd:g}")
        return _pulse(_src(E), head, t_up, r, "$voff", "$von") + [
            f"tran {_s(TMAX_NS)} {_s(tstop + TSTOP_PAD_NS)} 0 {_s(TMAX_NS)}",
            f"meas tran xw {worst} v({q}) from={_s(tstop - CHECK_WINDOW_NS)} to={_s(tstop)}",
            f"let xpass = 1 * ({ok})"]
    d.bisect(f"mpw_{new}", *MPW_RANGE, trial)


def _leak_run(d, start, steps, latch, settle=LEAK_SETTLE_NS, avg=LEAK_AVG_NS, tmax=LEAK_TMAX_NS):
    """Settled states one after another; each step ((pin, level), keep) moves one input, waits
    `settle` ns and averages the supply and input currents over `avg` ns.  The start state is the
    first window.  latch(state, q) gives the output after a step (None: combinational, the output
    follows from the measured sense)."""
    cell, out = d.cell, _node(d.cell.output)
    d.lines += [f"option gmin={LEAK_GMIN:g}", "option method=gear"]
    slot = settle + avg
    state = dict(start)
    q = latch(state, None) if latch else None
    waves = {p: [(0.0, v)] for p, v in start.items()}
    windows = [(dict(state), q, True)]
    for k, ((pin, lvl), keep) in enumerate(steps, 1):
        a = k * slot
        waves[pin] += [(a, state[pin]), (a + SLEW * RAMP_PER_SLEW, lvl)]
        state[pin] = lvl
        q = latch(state, q) if latch else None
        windows.append((dict(state), q, keep))
    for p, pts in waves.items():
        d.pwl(p, pts)
    d.tran(len(windows) * slot, tmax)
    recs = []
    for k, (st, q, keep) in enumerate(windows):
        if not keep:
            continue
        a, b = _s(k * slot + settle), _s((k + 1) * slot - 0.01)
        for src in ["vvpwr", "vvpb"] + [_src(p) for p in cell.inputs]:
            d.meas(f"leak_{k}_{src}", f"avg i({src}) from={a} to={b}")
        d.meas(f"leak_{k}_q", f"find v({out}) at={b}")
        recs.append((k, st, q))
    d.lines.append("destroy all")
    d.runs["leak"] = {"windows": recs}


# =============================================================================================
# Runner and results

def run_session(run_dir: Path, name: str, lines: list) -> dict:
    """Write the deck and .spiceinit into run_dir, run ngspice in batch, return {xc_key: value}."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck = run_dir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = run_dir / f"{name}.log"
    proc = run(["ngspice", "-b", deck.name], cwd=run_dir, log=log, check=False)
    text = proc.stdout + proc.stderr
    bad = [l.strip() for l in text.splitlines() if LOG_BAD.search(l)]
    if proc.returncode != 0 or bad:
        raise ObtraceError(f"ngspice: {bad[0] if bad else f'exit {proc.returncode}'} (log: {show(log)})")
    res = {}
    for line in text.splitlines():
        m = RESULT.match(line.strip())
        if m:
            res[m.group(1)[3:]] = float(m.group(2))  # the last print of a key wins
    return res


class Reader:
    """Turns the printed results of one session into Liberty quantities (ns, pF, pJ, nW)."""

    def __init__(self, cell, corner, deck, res, act=1):
        self.cell, self.vdd, self.deck, self.res, self.act = cell, corner.vdd, deck, res, act

    def get(self, key):
        if key not in self.res:
            raise ObtraceError(f"{self.cell.name}: no result {key} in the session's log")
        return self.res[key]

    def volts(self, lvl):
        return self.logic(lvl) * self.vdd

    def event(self, run_name, k):
        """One event: the output's direction, delay, transition, the input's charge and the supply
        energy over its step."""
        r = self.deck.runs[run_name]["events"][k]
        key, vdd = f"{run_name}_{k}", self.vdd
        q0, q1 = self.get(f"{key}_q0"), self.get(f"{key}_q1")
        if min(q1, vdd - q1) > SETTLED * vdd:
            raise ObtraceError(f"{self.cell.name} {run_name} event {k}: output at {q1:.3f} V, not settled")
        swing = q1 - q0
        out = "rise" if swing > vdd / 2 else "fall" if swing < -vdd / 2 else None
        if out is None and abs(swing) > SETTLED * vdd:
            raise ObtraceError(f"{self.cell.name} {run_name} event {k}: output moved {swing:.3f} V")
        v_from, v_to = self.volts(r["from"]), self.volts(r["to"])
        e = {"out": out, "in": "rise" if v_to > v_from else "fall",
             "energy": -vdd * (self.get(f"{key}_ep") + self.get(f"{key}_eb")) * 1e12,  # pJ
             "cap": abs(self.get(f"{key}_ch")) / vdd * 1e12}  # pF: charge over the swing
        if (v_to > v_from) != (self.get(f"{key}_ch") < 0):
            raise ObtraceError(f"{self.cell.name} {run_name} event {k}: input charge of the wrong sign")
        if r["watch"]:
            if out is None:
                raise ObtraceError(f"{self.cell.name} {run_name} event {k}: the output did not switch")
            t50_in = r["a"] + r["ramp"] / 2
            e["delay"] = self.get(f"{key}_t{DELAY_PCT}") * 1e9 - t50_in
            e["transition"] = abs(self.get(f"{key}_t{SLEW_HI_PCT}") - self.get(f"{key}_t{SLEW_LO_PCT}")) * 1e9
            if out == "rise":
                e["energy"] -= self.deck.runs[run_name]["load"] * vdd ** 2  # pF V^2 = pJ to the load
        elif out is not None:
            raise ObtraceError(f"{self.cell.name} {run_name} event {k}: the output switched unexpectedly")
        return e

    def arc(self, run_name, ks, kind):
        """A timing arc from the events ks: sense, delays, transitions, output internal energy."""
        ev = [self.event(run_name, k) for k in ks]
        pairs = {(e["in"], e["out"]) for e in ev}
        if kind == "combinational":
            sense = ("positive_unate" if pairs == {("rise", "rise"), ("fall", "fall")} else
                     "negative_unate" if pairs == {("rise", "fall"), ("fall", "rise")} else "non_unate")
        else:  # the same enable edge makes the output rise or fall: the data decides
            sense = "non_unate" if {o for _, o in pairs} == {"rise", "fall"} else "positive_unate"
        a = {"timing_type": kind, "timing_sense": sense}
        for e in ev:
            a[f"cell_{e['out']}"] = e["delay"]
            a[f"{e['out']}_transition"] = e["transition"]
            a[f"{e['out']}_power"] = e["energy"]
        missing = [t for t in TIME_TABLES if t not in a]
        if missing:
            raise ObtraceError(f"{self.cell.name} {run_name}: the output never made {missing}")
        return a

    def caps(self, run_name, ks):
        c = {"rise": [], "fall": []}
        for k in ks:
            e = self.event(run_name, k)
            c[e["in"]].append(e["cap"])
        return {edge: sum(v) / len(v) for edge, v in c.items()}

    def toggles(self, run_name, ks):
        p = {}
        for k in ks:
            e = self.event(run_name, k)
            p[f"{e['in']}_power"] = e["energy"]
        return p

    def leakage(self, comb_logic=None):
        """[{state: {pin: 0/1, output: 0/1}, value: nW}] of the leak run's kept windows."""
        out = []
        for k, st, q_want in self.deck.runs["leak"]["windows"]:
            watts = -self.vdd * (self.get(f"leak_{k}_vvpwr") + self.get(f"leak_{k}_vvpb"))
            watts -= sum(self.volts(st[p]) * self.get(f"leak_{k}_{_src(p)}") for p in self.cell.inputs)
            state = {p: self.logic(v) for p, v in st.items()}
            want = comb_logic(state) if q_want is None else q_want
            q = self.get(f"leak_{k}_q")
            if abs(q - want * self.vdd) > SETTLED * self.vdd:
                raise ObtraceError(f"{self.cell.name} leakage state {state}: output {q:.3f} V, want {want}")
            state[self.cell.output] = want
            out.append({"state": state, "value": watts * 1e9})  # nW
        return out

    def logic(self, lvl):
        """The logic value on a pin: 0 / 1, or the enable's on / off through the active level."""
        return (self.act if lvl == "on" else 1 - self.act) if lvl in ("on", "off") else lvl

    def bisected(self, name, rng):
        lo, hi = self.get(f"{name}_lo") * 1e9, self.get(f"{name}_hi") * 1e9
        if abs(hi - rng[1]) < 1e-6 or abs(lo - rng[0]) < 1e-6:
            raise ObtraceError(f"{self.cell.name} {name}: the boundary lies outside {rng} ns")
        return hi


def read_comb(cell, corner, deck, res):
    r = Reader(cell, corner, deck, res)
    a = cell.inputs[0]
    arc = r.arc("arc", (0, 1), "combinational")
    inverting = arc["timing_sense"] == "negative_unate"
    return {"kind": "combinational", "arcs": {a: arc}, "caps": {a: r.caps("arc", (0, 1))},
            "input_power": [], "leakage": r.leakage(lambda s: 1 - s[a] if inverting else s[a])}


def read_latch(cell, corner, deck, res):
    D, E = cell.data, cell.enable
    follow = {}
    for lvl in (1, 0):
        q = [res.get(f"probe_{'hi' if lvl else 'lo'}_{k}_q1") for k in (0, 1)]
        if None in q:
            raise ObtraceError(f"{cell.name}: no probe result")
        follow[lvl] = abs(q[0] - q[1]) > corner.vdd / 2
    if follow[0] == follow[1]:
        raise ObtraceError(f"{cell.name}: Q follows D at {'both' if follow[0] else 'neither'} enable level")
    act = 1 if follow[1] else 0
    r = Reader(cell, corner, deck, res, act)
    opening, closing = ("rising", "falling") if act else ("falling", "rising")
    m = {"kind": "latch", "enable_active": act, "arcs": {}, "caps": {}, "input_power": []}
    m["arcs"][D] = r.arc("dq", (0, 1), "combinational")
    m["arcs"][E] = r.arc("eq", (2, 5), f"{opening}_edge")
    for k in (0, 1, 3, 4):  # no output change at the closing edges and the D changes while closed
        r.event("eq", k)
    m["caps"][D] = r.caps("dq", (0, 1))
    m["caps"][E] = r.caps("eq", (0, 2, 3, 5))
    inactive = 1 - act
    for v in (0, 1):
        m["input_power"].append({"pin": E, "state": {D: v, cell.output: v}, **r.toggles(f"en_q{v}", (0, 1))})
        r.event(f"d_q{v}", 0)
        m["input_power"].append({"pin": D, "state": {E: inactive, cell.output: v},
                                 **r.toggles(f"d_q{v}", (1, 2))})
    for what, rng in (("setup", SETUP_RANGE), ("hold", HOLD_RANGE)):
        for tag in ("", "2"):  # the two enable slews
            m[what + tag] = {"timing_type": f"{what}_{closing}",
                             "rise_constraint": r.bisected(f"{what}{tag}_rise", rng),
                             "fall_constraint": r.bisected(f"{what}{tag}_fall", rng)}
    widths = {f"new_{v}": r.bisected(f"mpw_{v}", MPW_RANGE) for v in (1, 0)}
    m["min_pulse_width"] = {"pin": E, **widths,
                            "tables": {"rise_constraint" if act else "fall_constraint": max(widths.values())}}
    m["leakage"] = r.leakage()
    return m


def read_gate(cell, corner, deck, res):
    C, G, Q, vdd = cell.clock, cell.gate, cell.output, corner.vdd
    # the behaviour: GCLK after each probe event, against a latch_posedge gate's
    seen = []
    for k in range(len(GATE_PROBE)):
        v = res.get(f"probe_{k}_q1")
        if v is None:
            raise ObtraceError(f"{cell.name}: no probe result")
        if min(v, vdd - v) > SETTLED * vdd:
            raise ObtraceError(f"{cell.name} probe event {k}: {Q} at {v:.3f} V, not settled")
        seen.append(int(v > vdd / 2))
    if tuple(seen) != POSEDGE_GCLK:
        raise ObtraceError(f"{cell.name}: {Q} after the probe events {GATE_PROBE} is {seen}, a latch_posedge "
                           f"gate's is {list(POSEDGE_GCLK)}; the bench drives latch_posedge gates only")
    r = Reader(cell, corner, deck, res)
    m = {"kind": "gate", "clock_gating": "latch_posedge",
         # the latch: next M per (CLK, GATE); 'N' holds.  The output: CLK & M
         "next_state": {"00": "L", "01": "H", "10": "N", "11": "N"},
         "arcs": {C: r.arc("arc", (0, 1), "combinational")}, "input_power": []}
    r.arc("ref", (0, 1), "combinational")  # checks: the output made both edges, settled
    # GATE: its four edges with the latch transparent and closed (they agree within 0.2 %)
    opened, closed = r.caps("gate_open", (0, 1)), [r.caps(f"gate_closed{v}", (1, 2)) for v in (0, 1)]
    m["caps"] = {C: r.caps("ref", (0, 1)),
                 G: {e: (2 * opened[e] + closed[0][e] + closed[1][e]) / 4 for e in ("rise", "fall")}}
    m["caps_detail"] = {"gate_open": opened, "gate_closed": closed}
    m["input_power"].append({"pin": C, "state": {G: 0, Q: 0}, **r.toggles("clk_off", (0, 1))})
    m["input_power"].append({"pin": G, "state": {C: 0, Q: 0}, **r.toggles("gate_open", (0, 1))})
    for v in (0, 1):
        r.event(f"gate_closed{v}", 0)
        m["input_power"].append({"pin": G, "state": {C: 1, Q: v}, **r.toggles(f"gate_closed{v}", (1, 2))})
    for what, rng in (("setup", SETUP_RANGE), ("hold", HOLD_RANGE)):
        m[what] = {"timing_type": f"{what}_rising",  # the latch closes at CLK rising (the probe)
                   "rise_constraint": r.bisected(f"{what}_rise", rng),
                   "fall_constraint": r.bisected(f"{what}_fall", rng)}
    low = {f"low_{v}": r.bisected(f"mpw_low_{v}", MPW_RANGE) for v in (1, 0)}
    high = r.bisected("mpw_high", MPW_RANGE)
    m["min_pulse_width"] = {"pin": C, "high": high, **low,
                            "tables": {"rise_constraint": high, "fall_constraint": max(low.values())}}
    m["leakage"] = r.leakage()
    return m


# =============================================================================================
# Measure once per cell and corner

_EXTRACTED = {}
BENCH_FORMAT = "bench.json 3"  # part of the cache key: a kept bench.json of another layout is measured anew


def _canonical(netlist):
    """The netlist's content for the cache key: Magic writes its R and C lines in a different order,
    numbering and node order at each extraction, so drop the element names, order each element's two
    nodes and sort the lines."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        w = line.split()
        if len(w) >= 4 and w[0][:1] in "CRcr":
            w = sorted(w[1:3]) + w[3:]
        lines.append(" ".join(w))
    return "\n".join(sorted(lines))


def _key(lines, netlist):
    """The cache key of a session: its deck, the netlist's content and the bench's format."""
    return hashlib.sha256(("\n".join(lines) + _canonical(netlist) + BENCH_FORMAT).encode()).hexdigest()[:16]


def _netlist(cell, run_root, netlist):
    """(path, description) of the netlist a cell is measured on: `netlist` as given, else the Magic RC
    extraction of build/cells/<cell>.gds, once per cell and run folder (every corner uses it)."""
    if netlist is not None:
        return Path(netlist[0]), netlist[1]
    where = (str(Path(run_root).resolve()), cell.name)
    if where not in _EXTRACTED:
        _EXTRACTED[where] = netlists.netlist_for(cell.name, "RC", run_root / "pex" / cell.name)
    return _EXTRACTED[where]


def measure(cell, corner, run_root: Path, netlist=None) -> dict:
    """Bench values of one cell at one corner: run_root/<corner>/<cell>/bench.json, reused when the
    deck and the netlist are unchanged.  netlist: (path, description) of another netlist to measure
    (a drawn variant, a kit cell's extraction) instead of build/cells/<cell>.gds extracted."""
    netlist, described = _netlist(cell, run_root, netlist)
    netlists.check_floating(netlist)
    kind = "gate" if cell.clock else "latch" if cell.enable else "comb"
    lines, deck = {"gate": gate_deck, "latch": latch_deck, "comb": comb_deck}[kind](cell, corner, netlist)
    key = _key(lines, netlist)
    run_dir = run_root / corner.name / cell.name
    cached = run_dir / "bench.json"
    if cached.exists():
        old = json.loads(cached.read_text())
        if old.get("key") == key:
            old["reused"] = True
            return old
    t0 = time.monotonic()
    res = run_session(run_dir, cell.name, lines)
    m = {"gate": read_gate, "latch": read_latch, "comb": read_comb}[kind](cell, corner, deck, res)
    slew, load = (GATE_SLEW, GATE_LOAD) if kind == "gate" else (SLEW, LOAD)
    m.update({"cell": cell.name, "corner": corner.__dict__, "netlist": described, "key": key,
              "session_s": round(time.monotonic() - t0, 1),
              "point": {"slew": slew, "load": load,
                        "in_slew": LATCH_IN_SLEW if kind == "latch" else SLEW, "con_d_slew": CON_D_SLEW,
                        "con_en_slew": CON_EN_SLEW, "mpw_slew": MPW_SLEW,
                        **({"con_en_slew_2": CON_EN_SLEW_2} if kind == "latch" else {})}})
    cached.write_text(json.dumps(m, indent=1) + "\n")
    m["reused"] = False
    return m


# =============================================================================================
# Timing alone: delay, setup and hold of a latch or a clock gate at the bench's points, the runs of
# latch_deck / gate_deck that give them and nothing else (the sizing study and the datasheet's table
# at every corner compare many cells and corners: a third of a full session each)

def timing_deck(cell, corner, netlist):
    """Lines and Deck of the timing runs: a latch's enable probe, D->Q at SLEW, LOAD and the setup and
    hold bisections; a clock gate's behaviour probe, CLK->GCLK at SLEW, LOAD and its setup and hold."""
    if not (cell.clock or cell.enable):
        raise ObtraceError(f"{cell.name}: timing runs are a latch's or a clock gate's")
    d = Deck(corner.vdd, cell)
    if cell.clock:
        _gate_probe(d, cell)
        _gate_ref(d, cell)
        for new in (1, 0):
            _gate_constraint(d, cell, "setup", new)
            _gate_constraint(d, cell, "hold", new)
    else:
        _probe_and_dq(d, cell)
        for new in (1, 0):
            _setup(d, cell, new)
            _hold(d, cell, new)
    return _header(corner, netlist, cell) + d.lines + ["quit", ".endc", ".end"], d


def read_timing(cell, corner, deck, res):
    """{'arc': (from pin, to pin), 'delay': {rise, fall}, 'setup': {rise, fall}, 'hold': {rise, fall}}
    in ns; rise / fall: of the output (delay) or of the constrained pin (setup, hold)."""
    if cell.clock:
        seen = [int(res.get(f"probe_{k}_q1", -1) > corner.vdd / 2) for k in range(len(GATE_PROBE))]
        if tuple(seen) != POSEDGE_GCLK:
            raise ObtraceError(f"{cell.name}: {cell.output} after the probe events {GATE_PROBE} is {seen}, a "
                               f"latch_posedge gate's is {list(POSEDGE_GCLK)}")
        r, run, arc = Reader(cell, corner, deck, res), "ref", (cell.clock, cell.output)
    else:
        follow = abs(res.get("probe_lo_0_q1", 0) - res.get("probe_lo_1_q1", 0)) > corner.vdd / 2
        r, run, arc = Reader(cell, corner, deck, res, 0 if follow else 1), "dq", (cell.data, cell.output)
    a = r.arc(run, (0, 1), "combinational")
    out = {"arc": arc, "delay": {"rise": a["cell_rise"], "fall": a["cell_fall"]}}
    for what, rng in (("setup", SETUP_RANGE), ("hold", HOLD_RANGE)):
        out[what] = {e: r.bisected(f"{what}_{e}", rng) for e in ("rise", "fall")}
    return out


def measure_timing(cell, corner, run_root: Path, netlist=None) -> dict:
    """read_timing's values of one cell at one corner, kept as run_root/<corner>/<cell>/timing.json and
    reused while the deck and the netlist are unchanged (netlist as for measure)."""
    netlist, described = _netlist(cell, run_root, netlist)
    netlists.check_floating(netlist)
    lines, deck = timing_deck(cell, corner, netlist)
    key = _key(lines, netlist)
    run_dir = Path(run_root) / corner.name / cell.name
    cached = run_dir / "timing.json"
    if cached.exists():
        old = json.loads(cached.read_text())
        if old.get("key") == key:
            return old
    m = read_timing(cell, corner, deck, run_session(run_dir, f"{cell.name}_timing", lines))
    m.update({"cell": cell.name, "corner": corner.name, "netlist": described, "key": key})
    cached.write_text(json.dumps(m, indent=1) + "\n")
    return m


# =============================================================================================
# Compare a Liberty with the bench values

@dataclass
class Row:
    entry: str
    lib: str
    bench: str
    diff: str = "-"
    ok: bool = None  # None: shown, not judged (an entry the Liberty does not carry and need not)
    at: tuple = None  # (group, index in its items, row, column) of a compared number
    kind: str = None  # time / cap / power / leak: the bound of a compared number
    values: tuple = None  # (Liberty, bench) of a compared number

    @property
    def verdict(self):
        return "-" if self.ok is None else "ok" if self.ok else "MISS"


def bound(kind, bench):
    """The largest |Liberty - bench| that passes: timing 5 % or 2 ps, the rest 10 % (of the bench)."""
    return max(TIME_REL * abs(bench), TIME_ABS) if kind == "time" else OTHER_REL * abs(bench)


def judge(entry, kind, lib_v, bench_v, at=None):
    diff = lib_v - bench_v
    rel = f" ({diff / bench_v * 100:+.1f} %)" if bench_v else ""
    return Row(entry, f"{lib_v:.6g}", f"{bench_v:.6g}", f"{diff:+.4g}{rel}", abs(diff) <= bound(kind, bench_v), at,
               kind, (lib_v, bench_v))


THRESHOLDS = {**{f"{io}_threshold_pct_{e}": DELAY_PCT for io in ("input", "output") for e in ("rise", "fall")},
              **{f"slew_lower_threshold_pct_{e}": SLEW_LO_PCT for e in ("rise", "fall")},
              **{f"slew_upper_threshold_pct_{e}": SLEW_HI_PCT for e in ("rise", "fall")},
              "slew_derate_from_library": 1}
LIB_UNITS = {"time_unit": "1ns", "leakage_power_unit": "1nW", "voltage_unit": "1V"}


def _library_rows(lib):
    rows = []
    got = {k: lib.attr(k) for k in THRESHOLDS}
    ok = all(v is not None and float(v) == THRESHOLDS[k] for k, v in got.items())
    rows.append(Row("library thresholds (delay %, slew %, derate)",
                    " ".join(str(got[k]) for k in THRESHOLDS), " ".join(f"{v:g}" for v in THRESHOLDS.values()),
                    ok=ok))
    units = {k: lib.attr(k) for k in LIB_UNITS}
    cap = _complex(lib, "capacitive_load_unit") or []
    ok = units == LIB_UNITS and [a.lower() for a in cap] == ["1", "pf"]
    rows.append(Row("library units (time, leakage, voltage, capacitance)",
                    " ".join(map(str, units.values())) + " " + ",".join(cap), "1ns 1nW 1V 1,pf", ok=ok))
    return rows


def _point(m, inputs=False):
    """The table point of a cell's bench values; inputs: of its input pins' internal power."""
    p = m["point"]
    return {"input_net_transition": p["slew"], "total_output_net_capacitance": p["load"],
            "input_transition_time": p.get("in_slew", p["slew"]) if inputs else p["slew"],
            "constrained_pin_transition": p["con_d_slew"], "related_pin_transition": p["con_en_slew"]}


def _consistent(when, state):
    return all(state.get(p) == v for p, v in when.items())


def _statetable_next(table, inputs):
    """{'<clk><gate>': next state L / H / N} of a statetable over two inputs, or None if it is not a
    table of rows 'a b : current : next' covering each input pair once."""
    nxt = {}
    for row in table.split(","):
        parts = [x.split() for x in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[2]) != 1:
            return None
        for combo in itertools.product("01", repeat=len(inputs)):
            if all(v in ("-", "LH"[int(b)]) for v, b in zip(parts[0], combo)):
                if "".join(combo) in nxt:
                    return None
                nxt["".join(combo)] = parts[2][0]
    return nxt if len(nxt) == 2 ** len(inputs) else None


def _gate_structure(c, m):
    """The clock gate's kind, its latch (statetable) and its output function, against the probe."""
    name, rows = c.args[0], []
    got = c.attr("clock_gating_integrated_cell")
    rows.append(Row(f"{name} clock_gating_integrated_cell", str(got), m["clock_gating"], ok=got == m["clock_gating"]))
    pins = {p.args[0]: p for p in c.groups("pin")}
    clock = m["min_pulse_width"]["pin"]
    gate = [p for p in m["caps"] if p != clock][0]
    st = c.groups("statetable")
    internal = None
    if len(st) != 1 or len(st[0].args) != 2:
        rows.append(Row(f"{name} statetable", f"{len(st)} groups", "one", ok=False))
    else:
        ins, internal = st[0].args[0].split(), st[0].args[1]
        nxt = _statetable_next(st[0].attr("table") or "", ins) if sorted(ins) == sorted([clock, gate]) else None
        if nxt and ins != [clock, gate]:
            nxt = {b + a: v for (a, b), v in ((tuple(k), v) for k, v in nxt.items())}
        ok = (nxt == m["next_state"] and internal in pins and pins[internal].attr("direction") == "internal")
        rows.append(Row(f"{name} statetable next {internal} per ({clock}, {gate})",
                        " ".join(f"{k}:{v}" for k, v in sorted(nxt.items())) if nxt else str(st[0].attr("table")),
                        " ".join(f"{k}:{v}" for k, v in sorted(m["next_state"].items())), ok=ok))
    out = [p for p in c.groups("pin") if p.attr("direction") == "output"][0]
    fn = (out.attr("state_function") or "").replace(" ", "")
    ok = internal is not None and sorted(re.split(r"[&*]", fn)) == sorted([clock, internal])
    rows.append(Row(f"{name} {out.args[0]} state_function", fn or "absent", f"{clock}&{internal}", ok=ok))
    return rows


def compare_cell(lib, m) -> list:
    """Rows for one cell of a parsed Liberty against its bench values m (measure())."""
    name, point = m["cell"], _point(m)
    c = _cell(lib, name)
    if c is None:
        return [Row(f"{name}", "absent", "measured", ok=False)]
    rows, seen = [], set()

    def table(entry, group, kind, bench_v, at=point):
        v, why, where = table_value(lib, group, at)
        if v is None:
            rows.append(Row(entry, why, f"{bench_v:.6g}", ok=False))
        else:
            rows.append(judge(entry, kind, v, bench_v, (group, *where)))

    def attr_at(group, name):
        return [k for k, it in enumerate(group.items) if not isinstance(it, libfile.Group) and it[1] == name][0]

    if m["kind"] == "latch":
        latch = c.groups("latch")
        got = latch[0].attr("enable") if latch else None
        en = m["min_pulse_width"]["pin"]
        want = en if m["enable_active"] else f"!{en}"
        rows.append(Row(f"{name} latch enable", str(got), want,
                        ok=got is not None and got.replace(" ", "") == want))
    if m["kind"] == "gate":
        rows += _gate_structure(c, m)
    out_pins = {p.args[0] for p in c.groups("pin") if p.attr("direction") == "output"}
    has_power = any(p.groups("internal_power") for p in c.groups("pin"))
    for pin in c.groups("pin"):
        p = pin.args[0]
        if p in m["caps"]:
            bench = m["caps"][p]
            for attr, v in (("rise_capacitance", bench["rise"]), ("fall_capacitance", bench["fall"]),
                            ("capacitance", (bench["rise"] + bench["fall"]) / 2)):
                lv = pin.attr(attr)
                if lv is None:
                    rows.append(Row(f"{name} {p} {attr} pF", "absent", f"{v:.6g}", ok=False))
                else:
                    rows.append(judge(f"{name} {p} {attr} pF", "cap", float(lv), v, (pin, attr_at(pin, attr), None, None)))
                seen.add(("cap", p, attr))
        for t in pin.groups("timing"):
            rel, ttype = t.attr("related_pin"), t.attr("timing_type") or "combinational"
            where = f"{name} {p}<-{rel}" if p in out_pins else f"{name} {p} {ttype}"
            tables = [g for g in t.groups() if g.name in TIME_TABLES + ("rise_constraint", "fall_constraint")]
            others = [g.name for g in t.groups() if g not in tables]
            for o in others:
                rows.append(Row(f"{where} {o}", "present", "not benched", ok=False))
            if p in out_pins:
                arc = m["arcs"].get(rel)
                if arc is None:
                    rows.append(Row(f"{where}", "timing group", "no bench arc", ok=False))
                    continue
                rows.append(Row(f"{where} timing_type", ttype, arc["timing_type"], ok=ttype == arc["timing_type"]))
                sense = t.attr("timing_sense")
                rows.append(Row(f"{where} timing_sense", str(sense), arc["timing_sense"],
                                ok=sense == arc["timing_sense"]))
                for g in tables:
                    if g.name not in arc:
                        rows.append(Row(f"{where} {g.name}", "present", "not benched", ok=False))
                        continue
                    table(f"{where} {g.name} ns", g, "time", arc[g.name])
                    seen.add(("arc", rel, g.name))
                continue
            kind = ttype.split("_")[0]
            if kind in ("setup", "hold") and kind in m and rel == m["min_pulse_width"]["pin"]:
                bench = m[kind]
                rows.append(Row(f"{where} timing_type", ttype, bench["timing_type"],
                                ok=ttype == bench["timing_type"]))
                for g in tables:
                    if g.name not in bench:
                        rows.append(Row(f"{where} {g.name}", "present", "not benched", ok=False))
                        continue
                    table(f"{where} {g.name} ns", g, "time", bench[g.name])
                    seen.add((kind, g.name))
                    if kind + "2" in m:  # a latch's second enable slew
                        second = {**point, "related_pin_transition": m["point"]["con_en_slew_2"]}
                        table(f"{where} {g.name} ns at {rel} slew {m['point']['con_en_slew_2']:g}", g, "time",
                              m[kind + "2"][g.name], second)
                        seen.add((kind + "2", g.name))
            elif ttype == "min_pulse_width" and "min_pulse_width" in m and rel == m["min_pulse_width"]["pin"]:
                mpw = m["min_pulse_width"]["tables"]
                for g in tables:
                    if g.name not in mpw:
                        rows.append(Row(f"{where} {g.name} ns", "present",
                                        f"none (the bench's pulses: {', '.join(mpw)})", ok=False))
                        continue
                    table(f"{where} {g.name} ns", g, "time", mpw[g.name])
                    seen.add(("mpw", g.name))
            else:
                rows.append(Row(f"{where}", f"related_pin {rel}", "no bench value", ok=False))
        for ip in pin.groups("internal_power"):
            rel, when = ip.attr("related_pin"), ip.attr("when")
            powers = [g for g in ip.groups() if g.name in ("rise_power", "fall_power")]
            if p in out_pins:
                arc = m["arcs"].get(rel)
                where = f"{name} {p}<-{rel} internal"
                if arc is None:
                    rows.append(Row(where, "internal_power", "no bench arc", ok=False))
                    continue
                for g in powers:
                    table(f"{where} {g.name} pJ", g, "power", arc[g.name])
                    seen.add(("power", rel, g.name))
                continue
            state = parse_when(when) if when else {}
            where = f"{name} {p} internal when {when}"
            match = [e for e in m["input_power"] if e["pin"] == p and state is not None
                     and _consistent(state, e["state"])]
            if not match:
                rows.append(Row(where, "internal_power", "no bench state", ok=False))
                continue
            for g in powers:
                table(f"{where} {g.name} pJ", g, "power", sum(e[g.name] for e in match) / len(match),
                      _point(m, inputs=True))
                for e in match:
                    seen.add(("inpower", p, json.dumps(e["state"], sort_keys=True), g.name))
    for lp in c.groups("leakage_power"):
        when = lp.attr("when")
        state = parse_when(when) if when else None
        match = [e for e in m["leakage"] if state is not None and _consistent(state, e["state"])]
        entry = f"{name} leakage when {when} nW"
        if len(match) != 1:
            rows.append(Row(entry, lp.attr("value") or "-", f"{len(match)} bench states match", ok=False))
            continue
        rows.append(judge(entry, "leak", float(lp.attr("value")), match[0]["value"], (lp, attr_at(lp, "value"), None, None)))
        seen.add(("leak", json.dumps(match[0]["state"], sort_keys=True)))
    mean = sum(e["value"] for e in m["leakage"]) / len(m["leakage"])
    cl = c.attr("cell_leakage_power")
    rows.append(judge(f"{name} cell_leakage_power nW", "leak", float(cl), mean, (c, attr_at(c, "cell_leakage_power"), None, None))
                if cl is not None else
                Row(f"{name} cell_leakage_power nW", "absent", f"{mean:.6g}", ok=False))
    # every bench value must have been compared: a missing or relabelled entry fails here
    want = []
    for rel, arc in m["arcs"].items():
        want += [(("arc", rel, t), f"{name} <-{rel} {t}") for t in TIME_TABLES]
        want += [(("power", rel, t), f"{name} <-{rel} internal {t}") for t in ("rise_power", "fall_power")
                 if has_power]
    for p, _ in m["caps"].items():
        want += [(("cap", p, a), f"{name} {p} {a}") for a in ("rise_capacitance", "fall_capacitance")]
    for kind in ("setup", "hold", "setup2", "hold2"):
        if kind in m:
            want += [((kind, t), f"{name} {m[kind]['timing_type']} {t}" + (" (second point)" if kind[-1] == "2" else ""))
                     for t in ("rise_constraint", "fall_constraint")]
    if "min_pulse_width" in m:
        want += [(("mpw", t), f"{name} min_pulse_width {t}") for t in m["min_pulse_width"]["tables"]]
    for e in m["input_power"]:
        if has_power:
            st = json.dumps(e["state"], sort_keys=True)
            want += [(("inpower", e["pin"], st, t), f"{name} {e['pin']} internal in state {e['state']} {t}")
                     for t in ("rise_power", "fall_power")]
    for e in m["leakage"]:
        want.append((("leak", json.dumps(e["state"], sort_keys=True)), f"{name} leakage in state {e['state']}"))
    for key, entry in want:
        if key not in seen:
            rows.append(Row(entry, "absent", "measured", ok=False))
    if not has_power:
        for rel, arc in m["arcs"].items():
            rows.append(Row(f"{name} <-{rel} internal rise/fall_power pJ", "not in the Liberty",
                            f"{arc['rise_power']:.6g} / {arc['fall_power']:.6g}"))
    return rows


def compare(lib, measured: dict) -> list:
    """Rows of a parsed Liberty against bench values {cell: m}; the corner must be the bench's."""
    corner = corner_of(lib)
    rows = _library_rows(lib)
    for name, m in measured.items():
        if m["corner"]["name"] != corner.name:
            rows.append(Row(f"{name} corner", corner.name, m["corner"]["name"], ok=False))
            continue
        rows += compare_cell(lib, m)
    return rows


def table_md(rows) -> list:
    out = ["| entry | Liberty | bench | diff | verdict |", "|---|---|---|---|---|"]
    out += [f"| {r.entry} | {r.lib} | {r.bench} | {r.diff} | {r.verdict} |" for r in rows]
    return out


def misses(rows) -> list:
    return [r for r in rows if r.ok is False]


# =============================================================================================
# Command line

def check(lib_paths, cells=None, run_root=RUN):
    """(ok, report lines, {corner: {cell: bench values}}): every Liberty against the bench; each cell
    and corner measured once."""
    run_root = Path(run_root)
    kit.spice_lib()  # nokit before anything runs
    measured, report, ok = {}, [], True
    for path in lib_paths:
        lib = libfile.read(path)
        corner = corner_of(lib)
        views = [v for v in logic_cells(lib) if not cells or v.name in cells]
        if cells and len(views) != len(set(cells)):
            raise ObtraceError(f"{show(path)}: no logic cell {sorted(set(cells) - {v.name for v in views})}")
        ms = {}
        for v in views:
            if (corner.name, v.name) not in measured:
                measured[(corner.name, v.name)] = measure(v, corner, run_root)
            ms[v.name] = measured[(corner.name, v.name)]
        rows = compare(lib, ms)
        bad = misses(rows)
        ok = ok and not bad
        sessions = ", ".join(f"{n} " + ("reused" if m["reused"] else f"{m['session_s']} s") for n, m in ms.items())
        report += [f"## {show(path)} ({corner.name}): {'PASS' if not bad else f'FAIL, {len(bad)} missed'}", "",
                   f"Bench sessions: {sessions}.", ""] + table_md(rows) + [""]
    by_corner = {}
    for (corner_name, cell_name), m in measured.items():
        by_corner.setdefault(corner_name, {})[cell_name] = m
    return ok, report, by_corner


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib", nargs="*", default=None,
                    help="Liberty files (default: lib/obtrace_sc at the CI corners)")
    ap.add_argument("--cells", nargs="*", default=None, help="logic cells to check (default: all)")
    ap.add_argument("--run", default=str(RUN), help="run folder (bench sessions, bench.json, report.md)")
    args = ap.parse_args(argv)
    libs = args.lib or [LIBDIR / f"obtrace_sc__{c}.lib" for c in CI_CORNERS]
    try:
        ok, report, _ = check(libs, args.cells, args.run)
    except NoKit as err:
        print(f"crosscheck: {err}", file=sys.stderr)
        return err.exit_code
    except ObtraceError as err:
        print(f"crosscheck: {err}", file=sys.stderr)
        return err.exit_code
    text = ["# Liberty against the independent bench (char/crosscheck.py)", ""] + report
    text.append("PASS" if ok else "FAIL")
    Path(args.run).mkdir(parents=True, exist_ok=True)
    (Path(args.run) / "report.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
