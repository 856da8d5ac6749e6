"""What every bench of the characteriser shares, below the modules that measure (charlib: logic
cells, latchchar: latches, gatechar: clock gates) and the Liberty writer (libfile), which import it
and never each other's internals: the table indices, the input ramps and thresholds, settling, the
energy measure, the library's names, and for sequential cells the constraint conventions, PWL
waves and the bisection written in ngspice's own .control language.
"""

from pathlib import Path

from char import netlists, spice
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
BISECT_STEPS = 12  # halvings of each window: 5.3 ns / 4096 = 1.3 ps at the slowest slews, 0.4 ps at the fastest
WINDOW_NS = 1.0  # setup/hold windows reach this far past the edges' overlap (measured: |values| < 0.8 ns)
# Maximum step of the pass/fail runs (PWL corners are breakpoints anyway).  Measured on the tt setup
# of D falling, fast D, slow enable: 10 ps put it 3.9 ps off the converged value (2 ps and below),
# 5 ps 1.0 ps off, at 2.6x less time than 2 ps.
BISECT_TMAX_NS = 0.005
DEGRADE = 1.10  # setup passes while D->Q is pushed out by at most 10 %
RAIL = 0.10  # Q is 'at its rail' within 10 % of VDD: the end value of setup/mpw, the hold excursion
FAST_NS = 0.05  # ramp of the D edges set while the latch is closed (not measured)
BISECT_SETTLE_NS = 1.0  # ns after the last ramp of a bisection run: Q settles into 5 fF at every corner
OPEN_NS = 1.0  # ns the latch is held open or closed before a measured edge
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
POWER_TMAX_NS = 0.002
# Smallest maximum time step of a table run (otherwise a twentieth of the input ramp).  At the fastest
# slews the step, not the ramp, fixed the cost: a latch's table runs at 0.01 and 0.04 ns took 70.6 s
# with 0.5 ps and 32.3 s with 2 ps, every delay and transition within 0.05 ps and every charge and
# energy within 1 % of the 0.5 ps run (ob_dlxtp_1, tt); 5 ps moved the input charge by 1.1 %.
TMAX_FLOOR_NS = 0.002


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



def tran(tstop, ramp):
    """A transient to tstop with a maximum step of a twentieth of the fastest ramp (TMAX_FLOOR_NS
    at least, 10 ps at most); tstop is not a multiple of the step (kit-notes A.4.8)."""
    tmax = min(max(ramp / 20, TMAX_FLOOR_NS), 0.01)
    return f"tran {_n(tmax)}n {_n(tstop + tmax / 3)}n 0 {_n(tmax)}n"


def bisect_head(lo, hi):
    # bounds live in control variables (set): a vector made by let is gone after the next tran
    return [f"set lo = {_n(lo)}", f"set hi = {_n(hi)}", f"repeat {BISECT_STEPS}",
            "  let x = ($lo + $hi) / 2", "  set xs = \"$&x\""]


def bisect_tail(tag, lo, hi):
    """Close a bisection whose run set `ok`: RES <tag> passing bound, failing bound, window."""
    return ["  if ok", "    set hi = \"$xs\"", "  else", "    set lo = \"$xs\"", "  end", "end",
            f"echo RES {tag} $hi $lo {_n(lo)} {_n(hi)}"]


def _max(a, b):
    """ngspice expression for the larger of two scalar expressions."""
    return f"(({a}) + ({b}) + abs(({a}) - ({b}))) / 2"


def placed_edges(sign, half_move, half_fixed, after):
    """Lines inside a bisection loop that place, for this run's x, a moving edge (50 % point at
    sign * x ns from the fixed edge's, ramp 2 * half_move) and the fixed edge (ramp 2 * half_fixed)
    so that the earlier ramp starts OPEN_NS after START, and end the run `after` +
    BISECT_SETTLE_NS ns past the fixed edge's 50 % point.  Before the first edge the cell sits in
    its operating point, so the time there is idle: placing the edges by x, rather than by the
    window's widest x, cut a third of the bisections' simulated time; what follows the edges, where
    a marginal run may resolve late, is observed as long as before.  Leaves vectors ta, tb (the
    moving ramp) and fa, fb (the fixed ramp) in s for the alter lines, and control variables tc
    (the fixed edge's 50 % point, ns), te (the end the verdict reads, s) and tr (the stop of the
    transient, s)."""
    ea, eb = f"({sign} * x - {_n(half_move)})", f"({sign} * x + {_n(half_move)})"
    return [f"  let tcv = {_n(START + OPEN_NS)} + {_max('-' + ea, _n(half_fixed))}",
            f"  let ta = (tcv + {ea}) * 1e-9", f"  let tb = (tcv + {eb}) * 1e-9",
            f"  let fa = (tcv - {_n(half_fixed)}) * 1e-9", f"  let fb = (tcv + {_n(half_fixed)}) * 1e-9",
            "  set tc = \"$&tcv\"",
            f"  let tes = (tcv + {_n(after + BISECT_SETTLE_NS)}) * 1e-9", "  set te = \"$&tes\"",
            # the stop a third of a step later: no multiple of the step, and te inside the run (kit-notes A.4.8)
            f"  let trs = tes + {_n(BISECT_TMAX_NS / 3)}e-9", "  set tr = \"$&trs\""]


def tran_to_te():
    """The transient of one bisection run, to the stop its placement chose (control variable tr)."""
    return f"  tran {_n(BISECT_TMAX_NS)}n $tr 0 {_n(BISECT_TMAX_NS)}n"


def pulse_bisection(tag, src, base, during, after, t_start, ramp, verdict):
    """A bisection of a pulse's width x (50-50 %, ramps `ramp` ns, from t_start) in the window
    [ramp, ramp + 2 ns] (a full-swing pulse is at least one ramp wide) on source `src`, whose PWL
    begins with `base` (the edges before the pulse, ending at level `after`): the pulse goes to
    `during` and back to `after`.  Every run stops BISECT_SETTLE_NS after the widest pulse's end;
    verdict(tstop) gives the lines that set ok.  RES <tag>: passing bound, failing bound, window."""
    lo, hi = ramp, ramp + 2.0
    tstop = t_start + hi + ramp + BISECT_SETTLE_NS
    return bisect_head(lo, hi) + [
        f"  let ta = ({_n(t_start)} + x - {_n(ramp / 2)}) * 1e-9",
        f"  let tb = ({_n(t_start)} + x + {_n(ramp / 2)}) * 1e-9",
        f"  alter @{src}[pwl] = [ {base} $&ta {_n(during)} $&tb {_n(after)} ]",
        "  " + tran(tstop, BISECT_TMAX_NS * 20)] + verdict(tstop) + bisect_tail(tag, lo, hi)


def get(res, key, n, where):
    vals = res.get(key)
    if not vals or len(vals) != n:
        raise ObtraceError(f"{where}: no result for {key}")
    return vals


def bisected(res, key, where):
    """The passing bound of a bisection, once its window is known to hold the boundary."""
    ok, bad, lo, hi = get(res, key, 4, where)
    step = (hi - lo) / 2 ** BISECT_STEPS
    if ok >= hi - step / 2:
        raise ObtraceError(f"{where} {key}: never passed in [{lo:g}, {hi:g}] ns")
    if bad <= lo + step / 2:
        raise ObtraceError(f"{where} {key}: passed at the window's low end {lo:g} ns")
    return ok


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
        self.lines += [f"Cq n_q 0 {CON_LOAD}p", ".control", "set num_threads=1"]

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
