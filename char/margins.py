"""Margins of the latches and the clock gate on their RC-extracted layout, in one Markdown report.

    python -m char.margins [--out lib/obtrace_sc/margins.md] [--run build/char/margins] [--libdir lib/obtrace_sc]

1. Hold with the enable stopped, every cell at every corner: Q written to 0 (then to 1) while the
   latch is transparent, the enable closes and stays closed HOLD_NS while D toggles; the largest
   excursion of Q from its rail, from the start of the closing edge to the end, must stay below
   HOLD_LIMIT of the supply (hold_ok).
2. Writability at -40 C (ss and ff): D arrives exactly the Liberty setup time before the closing edge,
   at every point of the setup tables (rise_constraint, fall_constraint; 3 D slews x 3 enable slews)
   of that corner's committed Liberty, and must be captured (captured).  At the tables' middle point a
   bisection finds the smallest setup that still captures: the margin below the Liberty value.
3. The planted fault that sets HOLD_NS: ob_dlxtp_1 with its feedback transmission gate cut from the
   CDL (cut_feedback_cdl), rebuilt by the synthesiser, LVS-clean against the cut CDL, extracted.  Its
   storage node X then floats while the latch holds.  The leakage current into X (a DC sweep of X on a
   probe copy whose X is a port) and the charge X takes per volt (a slow ramp) give the time for Q to
   move HOLD_LIMIT of the supply (time_to_fail); HOLD_NS must be at least SAFETY x that time, and the
   hold test of item 1 on this cell at FAULT_CORNER must fail.

4. The clock gate's glitch test at every corner and its two planted faults (char/glitch.py; the
   fault cells are built as the cut one is, by char/faultcell.py; its section is the last of the
   report).

One ngspice session per cell and corner (models loaded once); each fault cell has its own session.
Sections of the report are (title, writer) pairs in SECTIONS, so another cell kind adds its section
beside these.
"""

import argparse
import bisect
import itertools
import re
import sys
import time
from pathlib import Path

from char import cellspec, charlib, glitch, libfile, netlists, spice
from char.faultcell import build_fault_cell
from char.waves import excursion, read_table, read_wave  # noqa: F401
from obtrace import kit
from obtrace.errors import ObtraceError
from obtrace.tools import run
from signoff import common  # one reader of .subckt lines

REPO = netlists.REPO
CELLS = ("ob_dlxtp_1", "ob_dlxtn_1")
OUT = REPO / "lib" / "obtrace_sc" / "margins.md"
RUN = REPO / "build" / "char" / "margins"
LIBDIR = REPO / "lib" / "obtrace_sc"

# -- hold with the enable stopped ---------------------------------------------------------------
HOLD_LIMIT = 0.10  # Q may move less than 10 % of the supply while the latch holds (spec M1)
# The enable stays closed 3 ms, 1.7 x the 1731 us after which the cut-feedback cell loses Q = 1 at
# ss 125 C, derived from its measured leakage (about 10 pA into X at 0 V) and the charge X takes per
# volt (margins.md, its section; its own simulation crosses at 1794 us).  1 us, the hold test's
# first minimum, would not reveal that fault: X moves at most 2 mV per us.
HOLD_NS = 3.0e6
SAFETY = 1.5  # the derivation leaves out the closing edge's kick on X and the D edges' kicks
TOGGLE_NS = 2.0e4  # D period while the latch holds (10 us at each level): 150 periods in HOLD_NS.
# Both D levels leak into X half of the time, and an intact loop restores X within ns of each edge,
# so a faster toggle adds simulation time, not stress.
TOGGLE_SLEW = charlib.SLEWS[0]  # ns: D's fastest table slew couples the largest step into X per edge
ENABLE_SLEW = charlib.SLEWS[charlib.REF[0]]  # ns: the closing edge at the reference slew
LOAD_PF = charlib.LOADS[charlib.REF[1]]  # pF on Q: the Liberty reference load
CLOSE_NS = 1.0  # the closing edge starts here; before it the latch is transparent (operating point)
TOGGLE_GAP_NS = 2.0  # D first toggles this long after the enable has closed: beyond any hold time
STEP_NS = 1000.0  # largest time step of a hold run: X drifts by mV per us; D edges are breakpoints
# The kit's default gmin (1e-12 S across every junction) draws about 1.6 pA at 1.6 V, as much as the
# leakage that moves a floating X: every run of a session uses the leakage gmin of charlib.
HOLD_GMIN = charlib.LEAK_GMIN
PAD_NS = 0.0013  # tstop is no multiple of the step (ngspice-45 'Timestep too small' trap)

# -- writability at -40 C -----------------------------------------------------------------------
WRITE_CORNERS = spice.TEMP_CORNERS
OPEN_NS = 1.0  # the latch is transparent at least this long before D or the enable moves
REVERT_GAP_NS = 1.0  # D returns to its old value this long after both the enable and D have settled
SETTLE_NS = 1.0  # Q is read this long after D has returned: Q into 5 fF settles in 0.4 ns at ss -40 C
MARGIN_WINDOW_NS = 1.0  # the bisection looks this far below the Liberty setup for a failing setup
BISECT_STEPS = 10  # halvings of MARGIN_WINDOW_NS: 1 ps resolution
TMAX_FLOOR_NS, TMAX_CAP_NS = 0.0005, 0.01  # time step: a twentieth of the fastest ramp, within these

# -- the planted fault that sets HOLD_NS ---------------------------------------------------------
FAULT_CELL = "ob_dlxtp_1"
FAULT_CORNER = "ss_125C_1v60"  # the 125 C corner: leakage is largest there
FEEDBACK_GATE = ("MMN6", "MMP6")  # X <-> FB transmission gate of cells/ob_dlxtp_1.cdl
SWEEP_STEP_V = 0.01  # DC sweep of X: the 10 % point of Q is found to 10 mV
RAMP_NS = 20.0  # X ramped across the supply in 20 ns: slow for the cell (no delay), fast for the
                # leakage (10 pA x 20 ns is under 1e-4 of the 8.6 fC X takes)

# -- report comparison ---------------------------------------------------------------------------
REPORT_REL = 0.05  # a regenerated figure agrees within 5 % of the committed one ...
REPORT_DIGITS = 2  # ... or within 2 units of its last printed digit (a figure near 0)


def _n(v):
    return f"{v:.6f}".rstrip("0").rstrip(".") if v == v else "0"


def ramp_ns(slew):
    return charlib.ramp_ns(slew)


# ================================================================================================
# Gates: each judges measured numbers against one limit, and is tested just past it on both sides.

def hold_ok(fraction):
    """The hold gate: Q moved less than HOLD_LIMIT of the supply."""
    return fraction < HOLD_LIMIT


def first_crossing(times, volts, rail, vdd, t_from=0.0):
    """Time Q first moved HOLD_LIMIT of the supply from its rail, or None."""
    for t, v in zip(times, volts):
        if t >= t_from and abs(v - rail) >= HOLD_LIMIT * vdd:
            return t
    return None


def captured(q_end, new, vdd):
    """The writability gate: Q ends within HOLD_LIMIT of the supply of the rail D carried."""
    return abs(q_end - new * vdd) <= HOLD_LIMIT * vdd


def hold_time_enough(hold_ns, fail_ns):
    """The fault gate: the hold lasts at least SAFETY x the derived time to fail."""
    return fail_ns is not None and hold_ns >= SAFETY * fail_ns


# ================================================================================================
# The cell: pins, storage node, Liberty setup tables

def latch_of(name):
    cell = cellspec.CELLS[name]
    if cell.latch is None:
        raise ObtraceError(f"{name} is not a latch in char/cellspec.py")
    return cell, cell.latch


def _base(node):
    # Magic's RC netlists split a net into pieces NET.t3 / NET.n0; C netlists keep NET
    return re.sub(r"\.[tn]\d+$", "", node)


def storage_node(netlist, cell_name, out_pin="Q"):
    """A piece of the node that drives the output inverter's gates (X), found in the extracted
    netlist by connection: the gate of the devices whose drain or source is on the output pin."""
    _, elems = common.spice_subckt(Path(netlist), cell_name)
    gates = set()
    for e in elems:
        w = e.split()
        if w[0][0] in "Xx" and len(w) >= 6 and "fet" in w[5]:
            d, g, s = w[1], w[2], w[3]
            if out_pin in (_base(d), _base(s)):
                gates.add(g)
    nets = {_base(g) for g in gates}
    if len(nets) != 1:
        raise ObtraceError(f"{cell_name}: the gates on {out_pin} are on {sorted(nets) or 'no net'}, not one node")
    return sorted(gates)[0]


def probe_copy(netlist, cell_name, node, dst):
    """Copy of the netlist whose subckt <cell>_xprobe has `node` appended to its ports."""
    text = Path(netlist).read_text()
    new, n = re.subn(rf"^\.subckt {re.escape(cell_name)} (.*)$",
                     lambda m: f".subckt {cell_name}_xprobe {m.group(1)} {node}", text, count=1, flags=re.M | re.I)
    if n != 1:
        raise ObtraceError(f"{netlists._rel(netlist)}: no .subckt {cell_name} line to probe")
    Path(dst).write_text(new)
    return Path(dst)


def constraint_tables(lib, cell_name, pin, related, timing_type):
    """{'rise': (index_1, index_2, rows), 'fall': ...} of one constraint group under an input pin
    (libfile.table looks under output pins only).  Indices come from the table or its template."""
    cells = [g for g in lib.groups("cell") if g.args == [cell_name]]
    if not cells:
        raise ObtraceError(f"no cell {cell_name} in the Liberty")
    pins = [g for g in cells[0].groups("pin") if g.args == [pin]]
    groups = [t for p in pins for t in p.groups("timing")
              if t.attr("related_pin") == related and t.attr("timing_type") == timing_type]
    if len(groups) != 1:
        raise ObtraceError(f"{cell_name}/{pin}: {len(groups)} timing groups {timing_type} from {related}")
    templates = {g.args[0]: g for g in lib.groups("lu_table_template")}
    out = {}
    for edge in ("rise", "fall"):
        tabs = groups[0].groups(f"{edge}_constraint")
        if len(tabs) != 1:
            raise ObtraceError(f"{cell_name}/{pin} {timing_type}: no {edge}_constraint")
        tab = tabs[0]
        found = {}
        for source in (tab, templates.get(tab.args[0] if tab.args else "")):
            for it in (source.items if source is not None else []):
                if not isinstance(it, libfile.Group) and it[1] in ("index_1", "index_2", "values"):
                    found.setdefault(it[1], it[2])
        if set(found) != {"index_1", "index_2", "values"}:
            raise ObtraceError(f"{cell_name}/{pin} {timing_type} {edge}_constraint: no index or values")
        i1, i2 = libfile.numbers(found["index_1"]), libfile.numbers(found["index_2"])
        rows = [libfile.numbers([r]) for r in found["values"]]
        if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
            raise ObtraceError(f"{cell_name}/{pin} {timing_type} {edge}_constraint: {len(rows)} rows "
                               f"for {len(i1)} x {len(i2)} indices")
        out[edge] = (i1, i2, rows)
    return out


def setup_tables(lib_path, cell_name):
    cell, lt = latch_of(cell_name)
    timing_type = "setup_falling" if lt.closing == "fall" else "setup_rising"
    return timing_type, constraint_tables(libfile.read(lib_path), cell_name, lt.data, lt.enable, timing_type)


# ================================================================================================
# The deck of one session

class Bench:
    """Deck lines of one latch at one corner; each run adds lines and says how to read its results."""

    def __init__(self, cell_name, corner_name, netlist, run_dir, probe=None):
        self.cell, self.latch = latch_of(cell_name)
        self.name, self.corner = cell_name, corner_name
        _, _, self.vdd = spice.corner(corner_name)
        self.run_dir = Path(run_dir)
        self.act = self.vdd if self.latch.active else 0.0
        self.inact = self.vdd - self.act
        self.q = next(iter(self.cell.outputs))
        pins = netlists.subckt_pins(netlist, cell_name)
        self.conn = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0",
                     self.latch.data: "n_d", self.latch.enable: "n_en", self.q: "n_q"}
        if sorted(pins) != sorted(self.conn):
            raise ObtraceError(f"{cell_name}: netlist pins {pins} are not {sorted(self.conn)}")
        self.lines = [f"* obtrace margins {cell_name} {corner_name}"] + spice.header(corner_name, netlist)
        self.lines += [f"Xdut {' '.join(self.conn[p] for p in pins)} {cell_name}",  # by name: Magic's order
                       f"Vvpwr vpwr 0 {self.vdd}", f"Vvpb vpb 0 {self.vdd}",
                       # D = a PWL (writability) in series with a pulse (the hold's toggling)
                       "Vd n_d n_dt pwl(0 0 1n 0)", "Vdt n_dt 0 pulse(0 0 0 1n 1n 1 2)",
                       f"Ven n_en 0 pwl(0 {self.act} 1n {self.act})", f"Cq n_q 0 {LOAD_PF}p"]
        if probe:
            ppath, node = probe
            ppins = netlists.subckt_pins(ppath, f"{cell_name}_xprobe")
            pconn = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0",
                     self.latch.data: "p_d", self.latch.enable: "p_en", self.q: "p_q", node: "p_x"}
            self.lines += [f'.include "{Path(ppath).resolve()}"',
                           f"Xprobe {' '.join(pconn[p] for p in ppins)} {cell_name}_xprobe",
                           "Vpd p_d 0 0", f"Vpen p_en 0 {self.inact}", f"Cpq p_q 0 {LOAD_PF}p",
                           f"Vx p_x 0 dc 0 pwl(0 0 1n 0 {_n(1 + RAMP_NS)}n {self.vdd})"]
        self.lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
                       f"option gmin={HOLD_GMIN}"]
        self.readers = []  # (what, function(results) -> value)

    def deck(self):
        return self.lines + ["quit", ".endc"]

    # -- hold ------------------------------------------------------------------------------------
    def hold(self, value, hold_ns=HOLD_NS, toggle_ns=TOGGLE_NS):
        """Q written to `value`, the enable closed at CLOSE_NS and held closed hold_ns while D toggles."""
        r, re_ = ramp_ns(TOGGLE_SLEW), ramp_ns(ENABLE_SLEW)
        v, w = value * self.vdd, (1 - value) * self.vdd
        t_toggle = CLOSE_NS + re_ + TOGGLE_GAP_NS
        tstop = CLOSE_NS + hold_ns
        wave = self.run_dir / f"hold_q{value}.txt"
        self.lines += [
            f"alter @ven[pwl] = [ 0 {self.act} {_n(CLOSE_NS)}n {self.act} {_n(CLOSE_NS + re_)}n {self.inact} ]",
            "alter @vd[pwl] = [ 0 0 1n 0 ]",
            # pulse(v1 v2 td tr tf pw per): D = v1 (the written value) until the first toggle
            f"alter @vdt[pulse] = [ {v} {w} {_n(t_toggle)}n {_n(r)}n {_n(r)}n {_n(toggle_ns / 2 - r)}n "
            f"{_n(toggle_ns)}n ]",
            f"tran {_n(STEP_NS)}n {_n(tstop + PAD_NS)}n",
            f"wrdata {wave.name} v(n_q)",
            "destroy all"]

        def read(res, value=value, tstop=tstop):
            t, q = read_wave(wave)
            rail = value * self.vdd
            frac = excursion(t, q, rail, self.vdd, CLOSE_NS * 1e-9, tstop * 1e-9)
            return {"excursion": frac, "ok": hold_ok(frac), "hold_ns": hold_ns,
                    "crossed_ns": _ns(first_crossing(t, q, rail, self.vdd, CLOSE_NS * 1e-9))}
        self.readers.append((f"hold_q{value}", read))

    # -- writability -----------------------------------------------------------------------------
    def _write_geometry(self, lo, hi, dslew, eslew):
        rd, re_ = ramp_ns(dslew), ramp_ns(eslew)
        tc = OPEN_NS + max(hi + rd / 2, re_ / 2)  # closing edge's 50 % point: both ramps start >= OPEN_NS
        t_rev = tc + max(re_ / 2, -lo + rd / 2) + REVERT_GAP_NS
        return rd, re_, tc, t_rev, t_rev + rd + SETTLE_NS

    def _d_pwl(self, old, new, ta, tb, t_rev, rd):
        # ta / tb: start and end of D's ramp as text: 'n'-suffixed times or '$&' references (seconds)
        return f"alter @vd[pwl] = [ 0 {old} {ta} {old} {tb} {new} {_n(t_rev)}n {new} {_n(t_rev + rd)}n {old} ]"

    def _tran_short(self, tstop, rd, re_):
        tmax = min(max(min(rd, re_) / 20, TMAX_FLOOR_NS), TMAX_CAP_NS)
        return f"tran {_n(tmax)}n {_n(tstop + tmax / 3)}n 0 {_n(tmax)}n"

    def write_point(self, tag, edge, setup, dslew, eslew):
        """D (rising for edge 'rise') reaches 50 % `setup` ns before the closing edge's 50 % point."""
        new = 1 if edge == "rise" else 0
        old_v, new_v = (1 - new) * self.vdd, new * self.vdd
        rd, re_, tc, t_rev, tstop = self._write_geometry(setup, setup, dslew, eslew)
        ta, tb = tc - setup - rd / 2, tc - setup + rd / 2
        self.lines += [
            f"alter @ven[pwl] = [ 0 {self.act} {_n(tc - re_ / 2)}n {self.act} {_n(tc + re_ / 2)}n {self.inact} ]",
            "alter @vdt[pulse] = [ 0 0 0 1n 1n 1 2 ]",
            self._d_pwl(old_v, new_v, f"{_n(ta)}n", f"{_n(tb)}n", t_rev, rd),
            self._tran_short(tstop, rd, re_),
            f"meas tran qe find v(n_q) at={_n(tstop)}n",
            f"echo RES {tag} $&qe",
            "destroy all"]
        def read(res):
            q_end = _one(res, tag)
            return {"q_end": q_end, "captured": captured(q_end, new, self.vdd), "setup_ns": setup,
                    "dslew": dslew, "eslew": eslew}
        self.readers.append((tag, read))

    def write_margin(self, tag, edge, setup, dslew, eslew):
        """Bisection of the smallest setup in [setup - MARGIN_WINDOW_NS, setup] that still captures."""
        new = 1 if edge == "rise" else 0
        old_v, new_v = (1 - new) * self.vdd, new * self.vdd
        lo, hi = setup - MARGIN_WINDOW_NS, setup
        rd, re_, tc, t_rev, tstop = self._write_geometry(lo, hi, dslew, eslew)
        ok = (f"let ok = qe ge {_n((1 - HOLD_LIMIT) * self.vdd)}" if new
              else f"let ok = qe le {_n(HOLD_LIMIT * self.vdd)}")
        body = [f"  let ta = ({_n(tc)} - x - {_n(rd / 2)}) * 1e-9",
                f"  let tb = ({_n(tc)} - x + {_n(rd / 2)}) * 1e-9",
                "  " + self._d_pwl(old_v, new_v, "$&ta", "$&tb", t_rev, rd),
                "  " + self._tran_short(tstop, rd, re_),
                f"  meas tran qe find v(n_q) at={_n(tstop)}n", "  " + ok]
        self.lines += [
            f"alter @ven[pwl] = [ 0 {self.act} {_n(tc - re_ / 2)}n {self.act} {_n(tc + re_ / 2)}n {self.inact} ]",
            "alter @vdt[pulse] = [ 0 0 0 1n 1n 1 2 ]",
            # the window's ends first: lo must fail and hi must capture, or the bisection means nothing
            f"let x = {_n(lo)}"] + [b[2:] for b in body] + ["set lo_ok = \"$&ok\"", "destroy all",
            f"let x = {_n(hi)}"] + [b[2:] for b in body] + ["set hi_ok = \"$&ok\"", "destroy all",
            f"set lo = {_n(lo)}", f"set hi = {_n(hi)}", f"repeat {BISECT_STEPS}",
            "  let x = ($lo + $hi) / 2", "  set xs = \"$&x\""] + body + [
            "  if ok", "    set hi = \"$xs\"", "  else", "    set lo = \"$xs\"", "  end", "  destroy all", "end",
            f"echo RES {tag} $hi $lo $lo_ok $hi_ok"]

        def read(res):
            vals = res.get(tag)
            if not vals or len(vals) != 4:
                raise ObtraceError(f"{self.name} {self.corner}: no bisection result {tag}")
            smallest, failing, lo_ok, hi_ok = vals
            # a window that does not bracket the capture gives no smallest setup: the Liberty value
            # itself fails (hi), or the margin exceeds MARGIN_WINDOW_NS (lo)
            bracketed = bool(hi_ok) and not lo_ok
            return {"smallest_ns": smallest if bracketed else None, "failing_ns": failing, "setup_ns": setup,
                    "hi_ok": bool(hi_ok), "lo_ok": bool(lo_ok)}
        self.readers.append((tag, read))

    # -- leakage into the floating X (probe instance) --------------------------------------------
    def leakage_sweep(self):
        """I into X against V(X) for D = 0 and 1 with the latch closed; charge into X along a ramp."""
        files = {}
        for d in (0, 1):
            f = self.run_dir / f"sweep_d{d}.txt"
            files[d] = f
            self.lines += [f"alter vpd dc = {d * self.vdd}", f"dc vx 0 {self.vdd} {SWEEP_STEP_V}",
                           f"wrdata {f.name} i(vx) v(p_q)", "destroy all"]
        ramp = self.run_dir / "ramp.txt"
        self.lines += ["alter vpd dc = 0", f"tran 0.01n {_n(RAMP_NS + 2)}n",
                       # charge the source takes out of X; the cell's charge is its negative
                       "let qx = integ(i(vx))", f"wrdata {ramp.name} v(p_x) qx", "destroy all"]

        def read(res):
            s0, s1, rp = read_table(files[0]), read_table(files[1]), read_table(ramp)
            return {"volts": s0[0], "amps": [(a + b) / 2 for a, b in zip(s0[1], s1[1])],
                    "amps_d": (s0[1], s1[1]), "q_out": s0[2], "ramp_v": rp[1], "ramp_q": [-q for q in rp[2]]}
        self.readers.append(("leakage", read))

    def run(self):
        res = spice.run_deck(self.run_dir, f"{self.name}_{self.corner}.sp", self.deck())
        return {what: read(res) for what, read in self.readers}


def _one(res, tag):
    vals = res.get(tag)
    if not vals or len(vals) != 1:
        raise ObtraceError(f"no result for {tag}")
    return vals[0]


def _ns(t):
    return None if t is None else t * 1e9


# ================================================================================================
# The derivation of the hold time from the leakage of the cut cell

def _interp(xs, ys, x):
    """ys at x on the monotonic samples xs (rising)."""
    k = bisect.bisect_left(xs, x)
    if k <= 0:
        return ys[0]
    if k >= len(xs):
        return ys[-1]
    x0, x1 = xs[k - 1], xs[k]
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - x0) / (x1 - x0) if x1 > x0 else ys[k]


def time_to_fail(sweep, vdd, held):
    """Time (ns) for the floating X to carry Q HOLD_LIMIT of the supply away from `held`, walking the
    DC sweep from the rail X sits on: each step takes (charge per step) / (mean leakage into X over
    both D levels).  None with the voltage where the leakage reverses, if it does before that."""
    volts, amps, q_out = sweep["volts"], sweep["amps"], sweep["q_out"]
    # ramp samples after it started, kept monotonic in V
    rv, rq = [], []
    for v, q in zip(sweep["ramp_v"], sweep["ramp_q"]):
        if not rv or v > rv[-1]:
            rv.append(v)
            rq.append(q)
    charge = [_interp(rv, rq, v) for v in volts]
    rail_q = held * vdd
    up = abs(q_out[0] - rail_q) < abs(q_out[-1] - rail_q)  # X = 0 holds this Q: X drifts upwards
    order = list(range(len(volts)) if up else range(len(volts) - 1, -1, -1))
    first = order[0]
    out = {"start_v": volts[first], "i_start": sweep["amps_d"][0][first], "i_start1": sweep["amps_d"][1][first],
           "fail_ns": None, "cap_ff": None, "stop_v": volts[order[-1]]}
    t = 0.0
    for a, b in zip(order, order[1:]):
        toward = (amps[a] + amps[b]) / 2 * (1 if up else -1)
        if toward <= 0:  # the leakage turns back here: X settles, Q never moves 10 %
            out["stop_v"] = volts[a]
            return out
        t += abs(charge[b] - charge[a]) / toward
        if abs(q_out[b] - rail_q) >= HOLD_LIMIT * vdd:
            out.update(fail_ns=t * 1e9, stop_v=volts[b],
                       cap_ff=abs(charge[b] - charge[first]) / abs(volts[b] - volts[first]) * 1e15)
            return out
    return out


# ================================================================================================
# The planted fault: feedback cut in the CDL, cell rebuilt, LVS, extraction

def cut_feedback_cdl(src, dst):
    """ob_dlxtp_1's CDL without the feedback transmission gate (both halves): X then has no path
    back from FB while the latch holds, so it floats on its own node."""
    kept, cut = [], []
    for line in Path(src).read_text().splitlines():
        w = line.split()
        if w and w[0] in FEEDBACK_GATE:
            cut.append(w[0])
            continue
        kept.append(line)
    if sorted(cut) != sorted(FEEDBACK_GATE):
        raise ObtraceError(f"{netlists._rel(src)}: feedback gate {FEEDBACK_GATE} not found (found {cut})")
    note = (f"* PLANTED FAULT (char/margins.py): feedback transmission gate {' / '.join(FEEDBACK_GATE)} "
            "removed; X floats while the latch holds")
    Path(dst).write_text("\n".join([note] + kept) + "\n")
    return Path(dst)


def build_cut_cell(run_dir):
    """Cut CDL -> obtrace build -> strict LVS -> RC extraction.  Returns (netlist, facts)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cdl = cut_feedback_cdl(REPO / "cells" / f"{FAULT_CELL}.cdl", run_dir / f"{FAULT_CELL}.cdl")
    return build_fault_cell(FAULT_CELL, cdl, run_dir)


# ================================================================================================
# Measurement of everything the report holds

def measure(run_dir=RUN, libdir=LIBDIR, cells=CELLS, corners=None, hold_ns=HOLD_NS, fault=True, gate=True):
    """Every session; returns the results the report is written from.  fault=False leaves out the
    planted faults (the cut-feedback latch and the clock gate's fault cells): measure_faults()."""
    kit.spice_lib()  # 'nokit' before anything runs
    run_dir, libdir = Path(run_dir), Path(libdir)
    corners = list(corners or spice.CORNERS)
    out = {"hold": {}, "write": {}, "fault": None, "libs": {}, "seconds": {}, "hold_ns": hold_ns}
    for name in cells:
        for corner_name in corners:
            t0 = time.monotonic()
            d = run_dir / name / corner_name
            netlist, _ = netlists.netlist_for(name, charlib.EXTRACT, d)
            netlists.check_floating(netlist)
            b = Bench(name, corner_name, netlist, d)
            for v in (0, 1):
                b.hold(v, hold_ns)
            if corner_name in WRITE_CORNERS:
                lib = charlib.lib_path(libdir, corner_name)
                if not lib.exists():
                    raise ObtraceError(f"{netlists._rel(lib)} not found: the setup times come from it (make temp)")
                out["libs"][corner_name] = lib
                timing_type, tabs = setup_tables(lib, name)
                for edge, (i1, i2, rows) in tabs.items():
                    for i, j in itertools.product(range(len(i1)), range(len(i2))):
                        b.write_point(f"w_{edge}_{i}_{j}", edge, rows[i][j], i1[i], i2[j])
                    mi, mj = len(i1) // 2, len(i2) // 2
                    b.write_margin(f"m_{edge}", edge, rows[mi][mj], i1[mi], i2[mj])
            res = b.run()
            out["hold"][(name, corner_name)] = {v: res[f"hold_q{v}"] for v in (0, 1)}
            if corner_name in WRITE_CORNERS:
                out["write"][(name, corner_name)] = {
                    "type": timing_type,
                    "points": {k: v for k, v in res.items() if k.startswith("w_")},
                    "margin": {e: res[f"m_{e}"] for e in ("rise", "fall")}}
            out["seconds"][(name, corner_name)] = time.monotonic() - t0
    if fault:
        out["fault"] = measure_fault(run_dir / "cut_feedback", hold_ns)
    out["glitch"] = glitch.measure(run_dir / "glitch", corners, glitch.FAULTS if fault else ()) if gate else None
    return out


def measure_faults(run_dir, hold_ns=HOLD_NS):
    """The planted faults alone, as measure() measures them: {"fault": ..., "glitch_faults": ...};
    with_faults() puts them into measure()'s results."""
    run_dir = Path(run_dir)
    return {"fault": measure_fault(run_dir / "cut_feedback", hold_ns),
            "glitch_faults": {f: glitch.measure_fault(f, run_dir / "glitch" / f) for f in glitch.FAULTS}}


def with_faults(r, faults):
    """measure(fault=False)'s results with the planted faults of measure_faults() in their places."""
    out = dict(r, fault=faults["fault"])
    if r.get("glitch") is not None:
        out["glitch"] = dict(r["glitch"], faults=faults["glitch_faults"])
    return out


def measure_fault(run_dir, hold_ns=HOLD_NS):
    t0 = time.monotonic()
    netlist, facts = build_cut_cell(run_dir)
    node = storage_node(netlist, FAULT_CELL)
    probe = probe_copy(netlist, FAULT_CELL, node, run_dir / f"{FAULT_CELL}_xprobe.spice")
    d = run_dir / FAULT_CORNER
    b = Bench(FAULT_CELL, FAULT_CORNER, netlist, d, probe=(probe, node))
    b.leakage_sweep()
    for v in (0, 1):
        b.hold(v, hold_ns)
    res = b.run()
    _, _, vdd = spice.corner(FAULT_CORNER)
    facts.update({"node": node, "hold": {v: res[f"hold_q{v}"] for v in (0, 1)},
                  "derived": {v: time_to_fail(res["leakage"], vdd, v) for v in (0, 1)},
                  "seconds": time.monotonic() - t0})
    fails = [r["fail_ns"] for r in facts["derived"].values() if r["fail_ns"] is not None]
    facts["fail_ns"] = min(fails) if fails else None
    facts["enough"] = hold_time_enough(hold_ns, facts["fail_ns"])
    return facts


# ================================================================================================
# The report

def _pct(f):
    return f"{100 * f:.3f}"


def hold_section(r):
    L = [f"Q load {LOAD_PF * 1e3:g} fF.  Q written while the latch is transparent; the enable closes "
         f"(slew {ENABLE_SLEW:g} ns) and stays closed {r['hold_ns'] / 1e3:g} us; from {TOGGLE_GAP_NS:g} ns "
         f"after the closing edge D toggles with a period of {TOGGLE_NS / 1e3:g} us (slew {TOGGLE_SLEW:g} ns).  "
         f"Excursion: the largest |Q - rail| from the start of the closing edge to the end, in % of the "
         f"supply; pass below {100 * HOLD_LIMIT:g} %.  gmin {HOLD_GMIN:g} S.", "",
         "| cell | corner | Q=0 excursion % | Q=1 excursion % | hold us | verdict |", "|---|---|---|---|---|---|"]
    for (name, corner_name), h in r["hold"].items():
        ok = h[0]["ok"] and h[1]["ok"]
        L.append(f"| {name} | {corner_name} | {_pct(h[0]['excursion'])} | {_pct(h[1]['excursion'])} | "
                 f"{h[0]['hold_ns'] / 1e3:g} | {'pass' if ok else 'FAIL'} |")
    f = r.get("fault")
    if f:
        h = f["hold"]
        ok = h[0]["ok"] and h[1]["ok"]
        L.append(f"| {FAULT_CELL} feedback cut (planted fault) | {FAULT_CORNER} | {_pct(h[0]['excursion'])} | "
                 f"{_pct(h[1]['excursion'])} | {h[0]['hold_ns'] / 1e3:g} | "
                 f"{'pass (fault NOT caught)' if ok else 'FAIL (fault caught)'} |")
    return L


def write_section(r):
    if not r["write"]:
        return ["No -40 C corner was run."]
    L = [f"D reaches 50 % exactly the Liberty setup time (rise_constraint for D rising, fall_constraint for D "
         f"falling) before the closing edge's 50 %, at each of the 3 x 3 points (D slew x enable slew) of the "
         f"setup table of that corner's Liberty; D returns {REVERT_GAP_NS:g} ns after the enable and D have "
         f"finished their ramps.  Captured: Q within {100 * HOLD_LIMIT:g} % of the supply of the new rail {SETTLE_NS:g} ns "
         f"after D returned.  Smallest capturing setup: bisection ({BISECT_STEPS} steps over "
         f"{MARGIN_WINDOW_NS:g} ns) at the middle point; margin = Liberty setup - smallest.", "",
         "| cell | corner | Liberty | D edge | setup used ns (9 points) | captured | setup at middle ns | "
         "smallest capturing ns | margin ps |", "|---|---|---|---|---|---|---|---|---|"]
    for (name, corner_name), w in r["write"].items():
        for edge in ("rise", "fall"):
            pts = [p for k, p in sorted(w["points"].items()) if k.startswith(f"w_{edge}_")]
            used = [p["setup_ns"] for p in pts]
            n_ok = sum(p["captured"] for p in pts)
            m = w["margin"][edge]
            lib = netlists._rel(r["libs"][corner_name])
            if m["smallest_ns"] is not None:
                smallest, margin = f"{m['smallest_ns']:.4f}", f"{(m['setup_ns'] - m['smallest_ns']) * 1e3:.1f}"
            elif m["lo_ok"]:
                smallest, margin = f"below {m['setup_ns'] - MARGIN_WINDOW_NS:.4f}", f"over {MARGIN_WINDOW_NS * 1e3:g}"
            else:
                smallest, margin = "above the Liberty setup", "NONE"
            L.append(f"| {name} | {corner_name} | {lib} ({w['type']}) | {edge} | {min(used):.4f} .. {max(used):.4f} | "
                     f"{'yes' if n_ok == len(pts) else 'NO'} ({n_ok}/{len(pts)}) | {m['setup_ns']:.4f} | "
                     f"{smallest} | {margin} |")
    return L


def fault_section(r):
    f = r.get("fault")
    if not f:
        return ["Not run."]
    L = [f"Planted fault: {FAULT_CELL} with its feedback transmission gate {' / '.join(FEEDBACK_GATE)} removed "
         f"from the CDL ({f['devices']} devices), rebuilt by `obtrace build`; strict LVS of the rebuilt cell "
         f"against the cut CDL: **{'PASS' if f['lvs_pass'] else 'FAIL'}**.  Removing the whole gate leaves X "
         f"on nothing but the off input gate's channel, junctions and the gates of the two inverters it drives "
         f"while the latch holds; removing one half would leave a pass transistor that still restores one "
         f"level, and cutting only its FB side would hang a second floating node (more capacitance, a slower "
         f"decay) on X.  The hold test of the first table must fail on it (its last row).", "",
         f"Measured on the rebuilt cell's RC extraction at {FAULT_CORNER} (probe copy with X, node "
         f"`{f['node']}`, as a port; latch closed; gmin {HOLD_GMIN:g} S): a DC sweep of X in "
         f"{SWEEP_STEP_V * 1e3:g} mV steps gives the current the cell drives into X for D = 0 and D = 1 (the "
         f"hold test's D spends half its time at each) and Q; a {RAMP_NS:g} ns ramp of X gives the charge X takes "
         f"per volt.  Time to fail = sum over the steps from X's rail to the point where Q has moved "
         f"{100 * HOLD_LIMIT:g} % of the supply of (charge of the step) / (mean current into X).", "",
         "| Q held | X starts V | into X at start pA (D=0 / D=1) | C of X fF | X where Q moved 10 % V | "
         "time to fail us | simulated: Q moved 10 % at us |", "|---|---|---|---|---|---|---|"]
    for v in (0, 1):
        d, h = f["derived"][v], f["hold"][v]
        cap = f"{d['cap_ff']:.2f}" if d["cap_ff"] is not None else "-"
        if d["fail_ns"] is None:
            fail = f"never: the leakage reverses at X = {d['stop_v']:.2f} V"
            stop = "-"
        else:
            fail, stop = f"{d['fail_ns'] / 1e3:.0f}", f"{d['stop_v']:.2f}"
        sim = "no" if h["crossed_ns"] is None else f"{h['crossed_ns'] / 1e3:.0f}"
        L.append(f"| {v} | {d['start_v']:.2f} | {d['i_start'] * 1e12:.2f} / {d['i_start1'] * 1e12:.2f} | {cap} | "
                 f"{stop} | {fail} | {sim} |")
    fail = f["fail_ns"]
    L += ["", f"Hold time used for every cell: {r['hold_ns'] / 1e3:g} us = "
          + (f"{r['hold_ns'] / fail:.2f} x the shortest time to fail ({fail / 1e3:.0f} us); "
             f"required at least {SAFETY:g} x: **{'met' if f['enough'] else 'NOT met'}**."
             if fail else "no time to fail was found: **NOT met**.")]
    return L


def glitch_section(r):
    return glitch.section(r)


# (title, writer); each writer reads its own results key
SECTIONS = [
    ("Hold with the enable stopped", hold_section),
    ("Writability at -40 C", write_section),
    ("Hold time from the measured leakage of the cut-feedback fault", fault_section),
    ("Glitch of the clock gate's GCLK while CLK is high", glitch_section),
]


def report(r, sections=None):
    L = ["# Latch and clock-gate margins on the RC-extracted layout", "",
         "Written by `python -m char.margins` (do not edit).  Each cell is simulated on the Magic RC extraction "
         "of build/cells/<cell>.gds with ngspice and the kit's combined model library, one session per cell "
         "and corner.", ""]
    for title, writer in sections or SECTIONS:
        L += [f"## {title}", ""] + writer(r) + [""]
    return "\n".join(L)


# ================================================================================================
# Comparison of a regenerated report with the committed one

NUM = re.compile(r"^-?\d+(?:\.(\d+))?$")


def figures_agree(a_text, b_text):
    """Two printed figures agree: within REPORT_REL of the committed one or REPORT_DIGITS units of its
    last printed digit."""
    a, b = float(a_text), float(b_text)
    m = NUM.match(a_text)
    unit = 10.0 ** -len(m.group(1) or "") if m else 0.0
    return abs(a - b) <= max(REPORT_REL * abs(a), REPORT_DIGITS * unit * (1 + 1e-9))


def compare_reports(committed, regenerated):
    """Differences between two reports: table cells compared word by word; numbers with figures_agree,
    everything else (verdicts, names, text) exactly."""
    misses = []
    a_lines, b_lines = committed.splitlines(), regenerated.splitlines()
    if len(a_lines) != len(b_lines):
        return [f"{len(a_lines)} lines committed, {len(b_lines)} regenerated"]
    for n, (a, b) in enumerate(zip(a_lines, b_lines), 1):
        aw, bw = re.split(r"(\s+|[|(),/:;]+)", a), re.split(r"(\s+|[|(),/:;]+)", b)
        if len(aw) != len(bw):
            misses.append(f"line {n}: {a!r} vs {b!r}")
            continue
        for x, y in zip(aw, bw):
            if NUM.match(x) and NUM.match(y):
                if not figures_agree(x, y):
                    misses.append(f"line {n}: {x} vs {y}")
            elif x != y:
                misses.append(f"line {n}: {x!r} vs {y!r}")
    return misses


# ================================================================================================

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(OUT), help="report to write (default lib/obtrace_sc/margins.md)")
    ap.add_argument("--run", default=str(RUN), help="run folder (default build/char/margins)")
    ap.add_argument("--libdir", default=str(LIBDIR), help="Liberty files with the -40 C setup tables")
    ap.add_argument("--compare", help="also compare the report with this committed one")
    args = ap.parse_args(argv)
    try:
        t0 = time.monotonic()
        r = measure(Path(args.run), Path(args.libdir))
        text = report(r)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
        for (name, corner_name), sec in r["seconds"].items():
            print(f"margins: {name} {corner_name}: session {sec:.1f} s")
        print(f"margins: {FAULT_CELL} feedback cut (build, LVS, extraction, session): {r['fault']['seconds']:.1f} s")
        g = r["glitch"]
        for corner_name, res in g["corners"].items():
            print(f"margins: glitch {corner_name}: session {res['seconds']:.1f} s")
        for fault, f in g["faults"].items():
            print(f"margins: glitch fault {fault} (build, 2 LVS, extraction, session): {f['seconds']:.1f} s")
        print(f"margins: wrote {netlists._rel(args.out)} in {time.monotonic() - t0:.0f} s")
        bad = [f"hold {n} {c}" for (n, c), h in r["hold"].items() if not (h[0]["ok"] and h[1]["ok"])]
        bad += [f"writability {n} {c}" for (n, c), w in r["write"].items()
                if not all(p["captured"] for p in w["points"].values())]
        f = r["fault"]
        if not f["lvs_pass"]:
            bad.append("cut-feedback cell: LVS against the cut CDL does not pass")
        if f["hold"][0]["ok"] and f["hold"][1]["ok"]:
            bad.append("cut-feedback cell: the hold test does not catch it")
        if not f["enough"]:
            bad.append(f"hold time {r['hold_ns']:g} ns is under {SAFETY:g} x the derived time to fail")
        bad += glitch.failures(g)
        if args.compare:
            committed = Path(args.compare)
            misses = (compare_reports(committed.read_text(), text) if committed.exists()
                      else ["no committed report"])
            bad += [f"report differs from {args.compare}: {m}" for m in misses]
        for b in bad:
            print(f"FAIL {b}")
        return 1 if bad else 0
    except ObtraceError as err:
        print(f"margins: {err}", file=sys.stderr)
        return err.exit_code


if __name__ == "__main__":
    sys.exit(main())
