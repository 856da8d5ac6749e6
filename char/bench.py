"""What every bench of the characteriser shares, below the modules that measure (charlib: logic
cells, latchchar: latches, gatechar: clock gates) and the Liberty writer (libfile), which import it
and never each other's internals: the table indices, the input ramps and thresholds, settling, the
energy measure, the library's names, and for sequential cells the constraint conventions, PWL
waves, the placing of a search run's edges and the verdicts it is judged by (with the margins that
choose the next run, char/search.py).
"""

import math
from pathlib import Path

from char import netlists, session, spice
from obtrace.errors import ObtraceError

# Table indices for a 1x cell, geometric.  Slews: steps of x3 to x4.  Loads: 0.5 fF to 0.17 pF, two
# steps a decade (x3.1-3.2) and a last one of x3.4.  The last load is every output's max_capacitance
# and reaches what the kit lets a 1x cell of the same function carry, so that a flow mixing our cells
# with the kit's neither refuses our cells a load the kit's take nor reads our tables past their end:
# sky130_fd_sc_hs (whose rows our cells share) inv_1 0.164 pF, dlxtp_1 0.150, dlxtn_1 0.167; hd dlxtp_1
# 0.160, dlxtn_1 0.162 (hd inv_1 0.181 is not reached: hd rows are 2.72 um and never hold our cells).
# The point was appended, not the axis re-spaced: REF and every other point stay, and so does what
# reads them (the crosscheck point, the datasheet's 20 fF between 16 and 50 fF).  Past 16 fF delay and
# transition grow almost linearly with load: at 0.1 pF, mid-way on the last step, the tables' linear
# interpolation is within 1 % of a simulation (ob_inv_1 and ob_dlxtp_1, tt and ss 125 C, slew 0.15 ns;
# worst the latch's fall transition, +1.0 %).  Cost, measured in pairs on one core each: one latch's
# session at one corner 114-124 s -> 130-140 s (+14-17 s, +13 %; each edge into 0.17 pF settles 20 ns
# at the time step of the point's input ramp), ob_inv_1's 4.6 -> 5.8 s.
SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]  # ns, 20-80 %; the last is max_transition
LOADS = [0.0005, 0.0016, 0.005, 0.016, 0.05, 0.17]  # pF; the last is max_capacitance
REF = (2, 2)  # 0.15 ns, 5 fF: input capacitance, Verilog specify delays, model_vs_spice arc
SLEW_LO, SLEW_HI = 0.2, 0.8
START = 0.05  # ns before the first ramp
SETTLE_NS = 0.4  # fixed part of the hold after a ramp ...
# ... plus this per fF of load (ss 125C needs about 0.06).  At the last load and slew (0.17 pF, 1.5 ns) the
# output is within RAIL_MARGIN of its rail 4.8 ns after the input ramp at ss 125 C and 6.2 ns at ss -40 C
# (rising, ob_inv_1 and ob_dlxtp_1), of a 23.3 ns hold (24.1 in a latch); halving this saved 5-7 s a latch.
SETTLE_NS_PER_FF = 0.12
RAIL_MARGIN = 0.02  # output must be within 2 % of VDD of its rail at the end of each hold
LIB_NAME = "obtrace_sc"  # the library family: each corner's file and library are <LIB_NAME>__<corner>
EXTRACT = "RC"  # the tables come from the netlist with resistance and capacitance: the cell as drawn
LEAK_GMIN = 1e-17  # S, for the leakage operating points only


def lib_name(corner_name):
    """The Liberty library of one corner, named as the kit names its (sky130_fd_sc_hs__tt_025C_1v80):
    two corners loaded side by side (OpenSTA scenes) are two libraries, not one name read twice."""
    return f"{LIB_NAME}__{corner_name}"


def lib_path(lib_dir, corner_name):
    """<lib_dir>/<library>.lib: the file is named after its library."""
    return Path(lib_dir) / f"{lib_name(corner_name)}.lib"


def ramp_ns(slew):
    return slew / (SLEW_HI - SLEW_LO)


def energy_meas(name, t0, t1, vdd):
    """Deck lines leaving in `name` the energy (J) drawn from VPWR and VPB between t0 and t1 (ns);
    a source's current is negative while it supplies."""
    a, b = round(t0, 6), round(t1, 6)
    return [f"meas tran {name}a integ i(vvpwr) from={a}n to={b}n",
            f"meas tran {name}b integ i(vvpb) from={a}n to={b}n",
            f"let {name} = -{vdd} * ({name}a + {name}b)"]


# -- sequential cells: constraints, pulses, leakage of held states ---------------------------------
CON_SLEWS = [0.01, 0.15, 1.5]  # ns: D and enable slews of the setup/hold tables (table ends and middle)
CON_LOAD = LOADS[REF[1]]  # pF, output load while constraints are measured
MPW_SLEW = SLEWS[0]  # ns: the sharpest slew; at 0.15 ns the latch writes with a pulse one ramp wide
WINDOW_NS = 1.0  # setup/hold windows reach this far past the edges' overlap (measured: |values| < 0.8 ns)
MPW_WINDOW_NS = 2.0  # a pulse width lies within this of one ramp (a full-swing pulse is at least that)
# Maximum step of the search runs (PWL corners are breakpoints anyway).  Measured on the tt setup
# of D falling, fast D, slow enable: 10 ps put it 3.9 ps off the converged value (2 ps and below),
# 5 ps 1.0 ps off, at 2.6x less time than 2 ps.
SEARCH_TMAX_NS = 0.005
DEGRADE = 1.10  # setup passes while D->Q is pushed out by at most 10 %
RAIL = 0.10  # Q is 'at its rail' within 10 % of VDD: the end value of setup/mpw, the hold excursion
DIP = 0.01  # a pulse that falls this far below its value at the deadline is judged by its dip
PINNED = 0.1  # an excursion below this fraction of RAIL is the coupling of an edge: a margin says nothing
FAST_NS = 0.05  # ramp of the D edges set while the latch is closed (not measured)
# A search run stops this long after the last of its own edges and deadlines: the question it asks
# (Q at the deadline and at the end, Q's peak) is settled by then at every corner (at 0.5 ns Q's
# pushed-out fall at ss -40 C was not yet within RAIL near the setup boundary, and a setup moved by
# 2.4 ps), and starts with its earlier ramp
# at SEARCH_START: the cell sits in its operating point before it, so earlier time is idle (both
# shown at ss -40 C, the slowest corner, by char/settle.py, tests/test_char_settle.py).
SEARCH_SETTLE_NS = 1.0
SEARCH_START = START
OPEN_NS = 1.0  # ns the latch is held open or closed before a measured edge
TAU_START = 0.5  # a latch's regeneration time constant, first taken as this part of its reference delay
REGEN_FIT_NS = (0.0002, 0.01)  # distances from the boundary over which a search's delays refit it
# A decision a latch's regeneration takes (a pulse that writes, an edge a gate must block) is judged
# at the end of this window after the decisive ramp: near the boundary the latch hangs, and a later
# look would move it (ob_dlclkp_1's blocked hold at ss -40 C: 24 ps from 1 to 2 ns, 2 ps from 5 to 8).
DECIDE_NS = 2.0
LOOK_PAST_NS = 0.5  # ... and its run goes on this long past it, to see the output switch just after
# settling after a measured edge of a table run, past charlib's (sized for one inverter): the latch's
# slowest arc, the enable opening into an unloaded Q at ss 125 C, outlasted charlib's 0.4 ns
HOLD_NS = 1.2
# Per leakage state: wait, then average, in steps of a fiftieth of the wait.  A node between two off
# devices in series (none in ours; the kit's hd latch has them) drifts to its level on leakage alone,
# over ~100 us: on the hd dlxtp_1, 40 ns left states 20-90 x too high, 1 ms lands within 1 % of 10 ms.
LEAK_SETTLE_NS, LEAK_AVG_NS = 1e6, 1e5
LEAK_TMAX_NS = LEAK_SETTLE_NS / 50
# Maximum step of the input-power runs.  D rising with the latch closed draws ~0.05 fJ, and at 0.15 ns
# the 10 ps step of a table run put it 12 % below the converged value (5 ps and below agree to 1 %).
# A slow ramp draws its current slowly: there the step is 1/POWER_STEPS of the ramp (6.25 ps at
# 1.5 ns; every energy within 0.1 % of the 2 ps run at ss -40 C, char/settle.py, where 1/200 moved two
# by 0.11 %).
POWER_TMAX_NS = 0.002
POWER_STEPS = 400
# Smallest maximum time step of a table run (otherwise a twentieth of the input ramp, or of the
# output's transition where that is longer: a run into a large load spends its time settling, where
# the input's step would make it ten times dearer).  At the fastest slews the step, not the ramp,
# fixed the cost: a latch's table runs at 0.01 and 0.04 ns took 70.6 s with 0.5 ps and 32.3 s with
# 2 ps, every delay and transition within 0.05 ps and every charge and energy within 1 % of the
# 0.5 ps run (ob_dlxtp_1, tt); 5 ps moved the input charge by 1.1 %.
TMAX_FLOOR_NS = 0.002
# The most a table run's step may follow its output's transition: at 10 ps the fall energy into
# 0.17 pF after a 0.01 ns CLK edge moved 0.16 % at ss -40 C (char/settle.py).
OUT_TMAX_NS = 0.005


def held_point(slew, load):
    """(ramp, hold, tstop) in ns of a sequential cell's table run: ramp up at START, hold, ramp down,
    hold (HOLD_NS, longer than a logic cell's settling, plus SETTLE_NS_PER_FF per fF of load)."""
    ramp = ramp_ns(slew)
    hold = ramp + HOLD_NS + SETTLE_NS_PER_FF * load * 1e3
    return ramp, hold, START + 2 * (ramp + hold)


def _n(v):
    return f"{v:.6f}".rstrip("0").rstrip(".") if v == v else "0"


class Wave:
    """PWL of one source built from 50 %-point edges: start level, then (t50, level, ramp) events."""

    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def edge(self, t50, level, ramp):
        if level == self.level:
            return self
        a, b = t50 - ramp / 2, t50 + ramp / 2
        if a <= self.points[-1][0]:
            raise ObtraceError(f"edge at {t50:.4f} ns overlaps the previous one")
        self.points += [(a, self.level), (b, level)]
        self.level = level
        return self

    def text(self):
        return " ".join(f"{_n(t)}n {_n(v)}" for t, v in self.points)



def tran(tstop, ramp, out_slew=None):
    """A transient to tstop with a maximum step of a twentieth of the input ramp (TMAX_FLOOR_NS at
    least, 10 ps at most) or, where longer, of out_slew (ns: the output's faster 20-80 % transition
    at the next smaller load, which this point's can only exceed), OUT_TMAX_NS at most."""
    return _tran(tstop, max(min(max(ramp / 20, TMAX_FLOOR_NS), 0.01), min((out_slew or 0.0) / 20, OUT_TMAX_NS)))


def power_tran(tstop, ramp):
    """The transient of an input-power run whose edges ramp over `ramp` ns."""
    return _tran(tstop, max(POWER_TMAX_NS, ramp / POWER_STEPS))


def _tran(tstop, tmax):
    """A transient with maximum step tmax to tstop ns plus a third of a step: no multiple of the
    step, and tstop inside the run (kit-notes A.4.8)."""
    return f"tran {_n(tmax)}n {_n(tstop + tmax / 3)}n 0 {_n(tmax)}n"


def out_slew(s, key, j):
    """The faster output transition (ns) of the table run `key` (RES: delay, transition, delay,
    transition, ...) already in session s, or None for a row's first load."""
    if j == 0:
        return None
    vals = get(s.results(), key, 10, s.name)
    return min(vals[1], vals[3]) * 1e9


def search_tran(tstop):
    """The transient of one search run, to tstop ns."""
    return _tran(tstop, SEARCH_TMAX_NS)


def placed(delta, half_move, half_fixed):
    """(t_fixed, t_move) in ns, the 50 % points of a run's fixed edge (ramp 2 * half_fixed) and of the
    edge that moves `delta` ns after it (ramp 2 * half_move), the earlier ramp starting at
    SEARCH_START."""
    t_fixed = SEARCH_START + max(half_fixed, half_move - delta)
    return t_fixed, t_fixed + delta


def get(res, key, n, where):
    """The values of RES line `key`, n of them (None: any number)."""
    vals = res.get(key)
    if not vals or (n is not None and len(vals) != n):
        raise ObtraceError(f"{where}: no result for {key}")
    return vals


# -- reading a run's trace (time in ns, volts), linear between the points as ngspice's meas ----------
def value_at(t, v, x):
    """v at time x."""
    if not t or x < t[0] or x > t[-1]:
        raise ObtraceError(f"time {x:.6f} ns outside the run (0 to {t[-1] if t else 0:.6f} ns)")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def crossing(t, v, level, after):
    """The first time after `after` that v rises through `level`, or None."""
    for k in range(1, len(t)):
        if t[k] > after and v[k - 1] < level <= v[k]:
            return t[k - 1] + (t[k] - t[k - 1]) * (level - v[k - 1]) / (v[k] - v[k - 1])
    return None


def extreme(t, v, t0, t1, take):
    """take (max or min) of v over [t0, t1]: the points inside and the values at both ends."""
    inside = [b for a, b in zip(t, v) if t0 < a < t1]
    return take(inside + [value_at(t, v, t0), value_at(t, v, t1)])


# -- verdicts of a search run on y, the output's fraction of the way from its old to its new value ----
def arrived(t, y, tx, te, origin, tref, stays=False):
    """The output takes its new value in time: y past 0.5 at the deadline tx = origin + DEGRADE x
    tref (ns; origin: the edge its delay counts from, tref the reference delay), and within RAIL
    of 1 at the run's end te; with `stays`, also never back through 0.5 between them (a clock
    gate's pulse).  (ok, margin), the margin of the verdict's sign and continuous through the
    boundary, None where it says nothing:
    - y dips after the deadline (below its value there): y's least over [tx, te] less 0.5;
    - else ln((DEGRADE - 1) x tref / push-out), the push-out of y's 50 % crossing past origin +
      tref, which grows about exponentially as the moving edge nears the reference one, so that
      its logarithm speaks over a wide range; None where y never crossed 0.5, crossed it with no
      push-out (PINNED of the allowed one at most), or ended at the old value having crossed it
      in time (a flip)."""
    at_x = value_at(t, y, tx)
    least = extreme(t, y, tx, te, min) if stays else at_x
    at_e = value_at(t, y, te)
    ok = least >= 0.5 and at_e >= 1 - RAIL
    if least < at_x - DIP:
        return ok, least - 0.5
    allowed = (DEGRADE - 1) * tref
    crossed = crossing(t, y, 0.5, 0.0)
    if crossed is None or (at_e < 1 - RAIL and at_x >= 0.5):
        return ok, None
    push = crossed - origin - tref
    if push <= PINNED * allowed:
        return ok, None
    return ok, math.log(allowed / push)


def stayed(t, y, te, regen=None):
    """The output keeps its old value: y's peak over [0, te] within RAIL.  (ok, margin):
    - regen None, a continuous excursion (a latch's hold): margin ln(RAIL / peak), the peak falling
      about exponentially as the moving edge leaves the reference one; None where y ended past 0.5
      (the peak is then the full swing) or the peak is below PINNED x RAIL (an edge's coupling);
    - regen a Regen, a decision a latch's regeneration takes (a clock gate's blocked edge, whose
      output shows nothing until the latch flips): te closes the decision's window, and the
      margin is regen's of the time y rose through RAIL (in the run's look past te, or before)."""
    peak = extreme(t, y, 0.0, min(te, t[-1]), max)  # a run stopped early had passed RAIL already
    ok = peak <= RAIL
    if t[-1] < te and ok:
        raise ObtraceError(f"a run stopped at {t[-1]:.6f} ns, before the {te:.6f} ns its verdict reads")
    if regen is not None:
        return ok, regen.margin(crossing(t, y, RAIL, 0.0), te, writes=False)
    if value_at(t, y, te) > 0.5 or peak <= PINNED * RAIL:
        return ok, None
    return ok, math.log(RAIL / peak)


class Regen:
    """The margin of a verdict a latch's regeneration decides (a pulse that writes, an edge a gate
    must block), judged at the end te of a stated window (DECIDE_NS after the decisive ramp; the
    run looks LOOK_PAST_NS further).  Near the boundary the output switches after a delay that
    grows as tau * ln(1 / distance to the width or offset where the latch would hang), so with the
    time T it switched, exp(-(T - te) / tau) - 1 is a line through zero where T = te: positive
    where switching in time passes (a write), its negative where it fails (a blocked edge).  tau
    (ns) starts at TAU_START of the reference delay and is refitted from each search (fit)."""

    def __init__(self, ref_delay):
        self.tau = TAU_START * ref_delay

    def margin(self, switched, te, writes):
        """The margin of an output that switched at `switched` ns (None: it did not, in the run)."""
        if switched is None:
            return None
        g = math.exp(min(-(switched - te) / self.tau, 600.0))
        return g - 1 if writes else 1 - g

    def fit(self, found, trials):
        """Refit tau from a search that ended at found.value.  Where the window ends close to the
        latch's hanging point (the typical case) |margin| grows as distance ** (tau_true / tau)
        away from the boundary: the slope of ln|margin| against ln(distance) over the trials within
        REGEN_FIT_NS of it (three at least) scales tau, by a factor of two at most."""
        pts = []
        for t in trials:
            d = abs(t.x - found.value)
            if t.margin is None or not REGEN_FIT_NS[0] <= d <= REGEN_FIT_NS[1]:
                continue
            if t.margin != 0:
                pts.append((math.log(d), math.log(abs(t.margin))))
        if len(pts) < 3:
            return
        mx = sum(p for p, _ in pts) / len(pts)
        my = sum(q for _, q in pts) / len(pts)
        sxx = sum((p - mx) ** 2 for p, _ in pts)
        if sxx > 0:
            slope = sum((p - mx) * (q - my) for p, q in pts) / sxx
            self.tau *= min(max(slope, 0.5), 2.0)


class HeldDeck:
    """The deck of one sequential cell at one corner, what the latch and clock-gate benches share:
    the cell connected by pin name, VPWR and VPB sources, a PWL source per input (re-`alter`ed
    between runs) and a capacitor on the output node n_q."""

    def __init__(self, title, cell, corner_name, netlist, inputs, out, subckt=None):
        """inputs: {pin: (source name, node, starting level)}, in the order the sources are altered."""
        self.cell, self.corner = cell, corner_name
        _, _, self.vdd = spice.corner(corner_name)
        self.inputs = inputs
        name = subckt or cell.name
        pins = netlists.subckt_pins(netlist, name)
        conn = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0", out: "n_q"}
        conn.update({p: node for p, (_, node, _) in inputs.items()})
        if sorted(pins) != sorted(conn):
            raise ObtraceError(f"{name}: netlist pins {pins} are not {sorted(conn)}")
        self.lines = [f"* obtrace {title} {name} {corner_name}"] + spice.header(corner_name, netlist)
        self.lines += [f"Xdut {' '.join(conn[p] for p in pins)} {name}",
                       f"Vvpwr vpwr 0 {self.vdd}", f"Vvpb vpb 0 {self.vdd}"]
        self.lines += [f"{src[0].upper()}{src[1:]} {node} 0 pwl(0 {level} 1n {level})"
                       for src, node, level in inputs.values()]
        self.lines += [f"Cq n_q 0 {CON_LOAD}p"]  # the circuit: a session's commands follow it
        self.name = name

    def session(self, run_dir, max_runs=None):
        """The ngspice session of this cell and corner, the circuit loaded (char/session.py)."""
        return session.Session(run_dir, self.name, self.lines, max_runs)

    @staticmethod
    def point(s, lines):
        """One table run's lines in session s, its vectors discarded once measured."""
        s.run(lines)
        s.discard()

    @staticmethod
    def search_run(s, lines, tend, stop=None):
        """One search run in session s: `lines` (the sources), a transient to tend ns that the
        ngspice line `stop` ('stop when ...') may end early.  (t ns, v(n_q) V), the run's vectors
        discarded and its stop condition deleted (it would hold in every later run)."""
        s.run(lines + ([stop] if stop else []) + [search_tran(tend)])
        t, (q,) = s.trace("n_q")
        s.discard()
        if stop:
            s.cmd("delete all")
        return t, q

    def ref_delays(self, s, lines, k, n):
        """The n delays (ns) of RES tref_<k>, from `lines`, one run of its own in session s."""
        self.point(s, lines)
        return [v * 1e9 for v in get(s.results(), f"tref_{k}", n, self.name)]

    def con_load_delays(self, s, slews, loads, con_slews, table, picks, ref_lines):
        """[[ns]] per constraint slew: the delays at CON_LOAD a constraint's criterion refers to, the
        values `picks` (indices) of the table run <table>_<i>_<j> of that slew and load where the
        tables hold that point, else of a run of its own (ref_lines(k, slew): RES tref_<k>, the
        same delays in the same order)."""
        out = []
        for k, cs in enumerate(con_slews):
            if cs in slews and CON_LOAD in loads:
                vals = get(s.results(), f"{table}_{slews.index(cs)}_{loads.index(CON_LOAD)}", 10, self.name)
                out.append([vals[p] * 1e9 for p in picks])
            else:
                out.append(self.ref_delays(s, ref_lines(k, cs), k, len(picks)))
        return out

    def sources(self, waves, load):
        """alter lines: each input's Wave (in the order of `inputs`) and the load."""
        return ([f"alter @{self.inputs[p][0]}[pwl] = [ {w.text()} ]" for p, w in waves.items()]
                + [f"alter cq {load}p"])

    def edge_meas(self, dname, sname, src, src_edge, t_from, out_edge):
        """Delay from node src's 50 % (edge src_edge) to n_q's, and n_q's 20-80 % transition."""
        lo, mid, hi = SLEW_LO * self.vdd, 0.5 * self.vdd, SLEW_HI * self.vdd
        first, second = (hi, lo) if out_edge == "fall" else (lo, hi)
        td = f"td={_n(t_from)}n"
        return [f"meas tran {dname} trig v({src}) val={mid} {td} {src_edge}=1 targ v(n_q) val={mid} {td} {out_edge}=1",
                f"meas tran {sname} trig v(n_q) val={first} {td} {out_edge}=1 targ v(n_q) val={second} {td} {out_edge}=1"]

    def leak_run(self, waves, levels, step):
        """The leakage run: the inputs' Waves ({pin: Wave}) take the cell through len(levels)
        states of `step` ns each, the k-th with the inputs at levels[k] ({pin: 0 or 1}); gear
        integration, gmin LEAK_GMIN.  Each state's power, -sum(V * I) of every source averaged over
        the last LEAK_AVG_NS, and n_q's mean: RES leak <power> <n_q> per state."""
        L = [f"option gmin={LEAK_GMIN}", "option method=gear"] + self.sources(waves, CON_LOAD)
        L.append(f"tran 1n {_n(len(levels) * step)}n 0 {_n(LEAK_TMAX_NS)}n")
        out = []
        for k, state in enumerate(levels):
            t1 = (k + 1) * step - LEAK_TMAX_NS  # clear of the next state's edges (meas rounds 'to' up a step)
            t0 = t1 - LEAK_AVG_NS
            # the sources are constant in the window: power = level x mean current
            volts = {"vvpwr": self.vdd, "vvpb": self.vdd}
            volts.update({self.inputs[p][0]: v * self.vdd for p, v in state.items()})
            for src in volts:
                L.append(f"meas tran l{k}{src} avg i({src}) from={_n(t0)}n to={_n(t1)}n")
            L.append(f"meas tran lq{k} avg v(n_q) from={_n(t0)}n to={_n(t1)}n")
            L.append(f"let l{k} = -(" + " + ".join(f"{_n(v)} * l{k}{s}" for s, v in volts.items()) + ")")
            out.append(f"$&l{k} $&lq{k}")
        L.append("echo RES leak " + " ".join(out))
        return L
