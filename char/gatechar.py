"""Characterise an integrated clock gate at one corner: one ngspice session per cell and corner.

The gate (cellspec.ClockGate, latch_posedge): out = clock & M, M the enable latched while the clock
is high.  Every table point is a transient of the RC-extracted cell with PWL sources re-`alter`ed
between runs; setup, hold and the pulse widths are bisections in the deck's .control language
(bench.BISECT_STEPS halvings), as for the latches (char/latchchar.py).

Conventions (bench.py holds the shared ones; the Liberty header repeats these):
- CLK->GCLK (combinational, positive_unate): the enable held high, CLK ramps up then down; CLK's
  input capacitance is the charge of those ramps at the reference point.
- Setup (setup_rising) = t50(CLK rising) - t50(GATE), hold (hold_rising) = t50(GATE) - t50(CLK
  rising), GCLK load CON_LOAD; rise_constraint for GATE rising.  The pass criterion, per the value
  the gate must take at that CLK edge:
    enabled  (GATE rising for setup, falling for hold): GCLK crosses 50 % no later than DEGRADE x
             the CLK->GCLK delay after CLK's 50 %, never falls back through 50 % after that, and ends
             within RAIL of VDD: the pulse at full height, its delay pushed out by at most 10 %;
    disabled (GATE falling for setup, rising for hold): GCLK never rises more than RAIL of VDD
             above 0 through the edge and the high phase.
  The smallest passing value is written; a window that never passes or never fails is an error.
- min_pulse_width of CLK: high (rise_constraint), the narrowest CLK high pulse (50-50 %, MPW_SLEW)
  after which GCLK of an enabled gate reached within RAIL of VDD; low (fall_constraint), the
  narrowest low pulse after which the latch holds a new enable (both values, the larger written).
- internal power: CLK->GCLK energy per edge (output rising less C_load * VDD^2); CLK with the gate
  disabled (GCLK still), GATE with the latch closed (CLK high) and transparent (CLK low).
- leakage per state (CLK, GATE, GCLK), each reached by a transient and averaged while settled, as
  for the latches (an operating point cannot tell which state a closed latch holds).
"""

import itertools
from pathlib import Path

from char import bench, netlists, spice
from char.bench import (BISECT_SETTLE_NS, BISECT_TMAX_NS, CON_LOAD, CON_SLEWS, DEGRADE, FAST_NS,
                        LEAK_AVG_NS, LEAK_SETTLE_NS, MPW_SLEW, OPEN_NS, POWER_TMAX_NS, RAIL, WINDOW_NS,
                        Wave, _n)
from char.cellspec import Arc
from obtrace.errors import ObtraceError

# (clock, enable, latched enable) of each leakage state in the order the run visits them: one input
# moves at a time, the enable only while the latch's state follows from it (closed, or transparent)
LEAK_STATES = [(0, 0, 0), (0, 1, 1), (1, 1, 1), (1, 0, 1), (0, 0, 0), (1, 0, 0), (1, 1, 0)]
# the input-power run's measured edges, in order (see GateDeck.input_power)
POWER_EDGES = ("clk_rise_off", "clk_fall_off", "en_rise_open", "en_fall_open", "en_fall_closed",
               "en_rise_closed")


def enabled_after(kind, edge):
    """Must the gate pass the clock edge (True) or block it, when the enable makes `edge` and the
    constraint `kind` is met?  Setup: the new value counts; hold: the old one."""
    new_high = edge == "rise"
    return new_high if kind == "setup" else not new_high


class GateDeck(bench.HeldDeck):
    """Deck lines of one clock gate at one corner (CLK on n_clk, GATE on n_en, GCLK on n_q)."""

    def __init__(self, cell, corner_name, netlist, subckt=None):
        self.cg = cell.clock_gate
        super().__init__("clock-gate characterisation", cell, corner_name, netlist,
                         {self.cg.clock: ("vclk", "n_clk", 0), self.cg.enable: ("ven", "n_en", 0)},
                         self.cg.out, subckt)

    def waves(self, clk, en, load):
        return self.sources({self.cg.clock: clk, self.cg.enable: en}, load)

    # -- tables ----------------------------------------------------------------------------------
    def clk_to_out(self, i, slew, j, load):
        """Enabled: CLK up then down.  RES ck_i_j: delay/slew rise, delay/slew fall, CLK charge of
        the two edges, energy of the two edges, GCLK at the end of each hold."""
        ramp, hold, tstop = bench.held_point(slew, load)
        t1 = bench.START + ramp / 2
        t2 = t1 + ramp / 2 + hold + ramp / 2
        clk = Wave(0.0).edge(t1, self.vdd, ramp).edge(t2, 0.0, ramp)
        up0, up1 = t1 - ramp / 2, t2 - ramp / 2
        L = self.waves(clk, Wave(self.vdd), load) + [bench.tran(tstop, ramp)]
        L += self.edge_meas("d1", "s1", "n_clk", "rise", 0, "rise")
        L += self.edge_meas("d2", "s2", "n_clk", "fall", up1, "fall")
        L += [f"meas tran q1 integ i(vclk) from={_n(up0)}n to={_n(up1)}n",
              f"meas tran q2 integ i(vclk) from={_n(up1)}n to={_n(tstop)}n"]
        L += bench.energy_meas("e1", up0, up1, self.vdd) + bench.energy_meas("e2", up1, tstop, self.vdd)
        L += [f"meas tran x1 find v(n_q) at={_n(up1)}n", f"meas tran x2 find v(n_q) at={_n(tstop)}n",
              f"echo RES ck_{i}_{j} $&d1 $&s1 $&d2 $&s2 $&q1 $&q2 $&e1 $&e2 $&x1 $&x2"]
        return L

    def input_power(self, i, slew):
        """Energy (and charge) of input edges that leave GCLK still: CLK with the gate disabled,
        the enable while the latch is transparent (M follows) and closed (M holds).  The latch is
        closed on M = 1: closed on M = 0, the node between the NAND's series nfets goes on charging
        through the CLK nfet for microseconds after the edge, and a GATE edge 1 ns later was billed
        for it (13 % of its energy at ss 125 C; the second bench, char/crosscheck.py, saw it).
        RES ip_i: the energies of POWER_EDGES, then the CLK and enable charges of the first four."""
        ramp, hold, _ = bench.held_point(slew, CON_LOAD)
        span = ramp + hold
        clk, en = Wave(0.0), Wave(0.0)
        win = {}
        t = bench.START

        def measured(wave, name, level):
            nonlocal t
            wave.edge(t + ramp / 2, level, ramp)
            win[name] = (t, t + span)
            t += span

        measured(clk, "clk_rise_off", self.vdd)  # enable 0 since t = 0: M = 0, GCLK stays 0
        measured(clk, "clk_fall_off", 0.0)
        measured(en, "en_rise_open", self.vdd)  # CLK low: M follows, GCLK stays 0
        measured(en, "en_fall_open", 0.0)
        en.edge(t + FAST_NS / 2, self.vdd, FAST_NS)  # M = 1 while CLK is low ...
        t += FAST_NS + OPEN_NS
        clk.edge(t + FAST_NS / 2, self.vdd, FAST_NS)  # ... and closed on it: GCLK high, still
        t += FAST_NS + OPEN_NS
        measured(en, "en_fall_closed", 0.0)
        measured(en, "en_rise_closed", self.vdd)
        L = self.waves(clk, en, CON_LOAD) + [bench.tran(t, POWER_TMAX_NS * 20)]
        for k, name in enumerate(POWER_EDGES):
            L += bench.energy_meas(f"p{k}", *win[name], self.vdd)
        charges = []
        for k, (name, src) in enumerate(zip(POWER_EDGES[:4], ("vclk", "vclk", "ven", "ven"))):
            a, b = win[name]
            L.append(f"meas tran c{k} integ i({src}) from={_n(a)}n to={_n(b)}n")
            charges.append(f"$&c{k}")
        L += [f"echo RES ip_{i} " + " ".join(f"$&p{k}" for k in range(len(POWER_EDGES))) + " "
              + " ".join(charges)]
        return L

    # -- constraints -----------------------------------------------------------------------------
    def clk_ref(self, j, slew):
        """CLK->GCLK rising delay at CON_LOAD, the enabled gate: the setup and hold criterion's
        reference, kept in the control variable tref<j> (ns)."""
        ramp, hold, tstop = bench.held_point(slew, CON_LOAD)
        clk = Wave(0.0).edge(bench.START + ramp / 2, self.vdd, ramp)
        mid = 0.5 * self.vdd
        L = self.waves(clk, Wave(self.vdd), CON_LOAD) + [bench.tran(tstop, ramp)]
        L += [f"meas tran tr{j} trig v(n_clk) val={mid} rise=1 targ v(n_q) val={mid} rise=1",
              # a control variable (set): a vector of this run's plot is gone after the next tran
              f"let tr{j}ns = tr{j} * 1e9", f"set tref{j} = \"$&tr{j}ns\"",
              f"echo RES tref_{j} $tref{j}"]
        return L

    def constraint(self, kind, i, eslew, j, cslew, edge):
        """Bisection of a setup or hold value of the enable (slew eslew, `edge`) against CLK rising
        (slew cslew).  RES <kind>_<r|f>_i_j: passing bound, failing bound, window."""
        re_, rc = bench.ramp_ns(eslew), bench.ramp_ns(cslew)
        old, new = (0.0, self.vdd) if edge == "rise" else (self.vdd, 0.0)
        if kind == "setup":
            lo, hi = -rc / 2 - WINDOW_NS / 2, (re_ + rc) / 2 + WINDOW_NS
        else:
            lo, hi = -(re_ + rc) / 2 - WINDOW_NS, rc / 2 + WINDOW_NS / 2
        sign = -1 if kind == "setup" else 1  # setup: the enable before the CLK edge by x; hold: after
        enabled = enabled_after(kind, edge)
        late = f"{DEGRADE} * $tref{j}"  # ns past CLK's 50 %: where an enabled GCLK must be past 50 %
        tag = f"{kind}_{edge[0]}_{i}_{j}"
        L = [f"alter cq {CON_LOAD}p"] + bench.bisect_head(lo, hi)
        L += bench.placed_edges(sign, re_ / 2, rc / 2, max(-lo, hi) + re_ / 2 + rc / 2)
        L += [f"  alter @vclk[pwl] = [ 0 0 $&fa 0 $&fb {_n(self.vdd)} ]",
              f"  alter @ven[pwl] = [ 0 {old} $&ta {old} $&tb {new} ]",
              bench.tran_to_te()]
        L += self._verdict(enabled, f"($tc + {late}) * 1e-9")
        return L + bench.bisect_tail(tag, lo, hi)

    def _verdict(self, enabled, t_late):
        """Lines setting `ok` after a run ending at te: an enabled pulse crossed 50 % by t_late (an
        expression, s), stayed above it and ended at full height; a disabled one stayed within RAIL
        of 0 V throughout."""
        vdd = self.vdd
        if enabled:
            return [f"  let tx = {t_late}", "  meas tran qx find v(n_q) at=$&tx",
                    "  meas tran qm min v(n_q) from=$&tx to=$te",
                    "  meas tran qe find v(n_q) at=$te",
                    f"  let ok = (qx ge {_n(0.5 * vdd)}) and (qm ge {_n(0.5 * vdd)}) and "
                    f"(qe ge {_n((1 - RAIL) * vdd)})"]
        return [f"  meas tran qm max v(n_q) from={_n(bench.START)}n to=$te",
                f"  let ok = qm le {_n(RAIL * vdd)}"]

    def mpw_high(self):
        """The narrowest CLK high pulse after which an enabled gate's GCLK reached full height."""
        r = bench.ramp_ns(MPW_SLEW)
        t_rise = bench.START + OPEN_NS
        a0, a1 = t_rise - r / 2, t_rise + r / 2
        L = [f"alter @ven[pwl] = [ {Wave(self.vdd).text()} ]", f"alter cq {CON_LOAD}p"]
        base = f"0 0 {_n(a0)}n 0 {_n(a1)}n {_n(self.vdd)}"
        return L + bench.pulse_bisection("mpwh", "vclk", base, self.vdd, 0.0, t_rise, r, lambda tstop: [
            f"  meas tran qm max v(n_q) from={_n(bench.START)}n to={_n(tstop)}n",
            f"  let ok = qm ge {_n((1 - RAIL) * self.vdd)}"])

    def mpw_low(self, new):
        """The narrowest CLK low pulse that writes the enable `new` into the latch: M = old under a
        high clock, the enable moves to `new`, CLK drops for the pulse and rises for good; GCLK at
        the end tells what the latch holds."""
        r = bench.ramp_ns(MPW_SLEW)
        old = self.vdd - new
        t_close = bench.START + OPEN_NS
        t_en = t_close + OPEN_NS
        t_fall = t_en + OPEN_NS
        en = Wave(old).edge(t_en, new, FAST_NS)
        pre = Wave(0.0).edge(t_close, self.vdd, r)
        a0, a1 = t_fall - r / 2, t_fall + r / 2
        base = pre.text() + f" {_n(a0)}n {_n(self.vdd)} {_n(a1)}n 0"
        L = [f"alter @ven[pwl] = [ {en.text()} ]", f"alter cq {CON_LOAD}p"]
        ok = f"qe ge {_n((1 - RAIL) * self.vdd)}" if new else f"qe le {_n(RAIL * self.vdd)}"
        return L + bench.pulse_bisection(f"mpwl_{int(bool(new))}", "vclk", base, 0.0, self.vdd, t_fall, r,
                                         lambda tstop: [f"  meas tran qe find v(n_q) at={_n(tstop)}n",
                                                        f"  let ok = {ok}"])

    # -- leakage ---------------------------------------------------------------------------------
    def leakage(self):
        step = LEAK_SETTLE_NS + LEAK_AVG_NS
        first = LEAK_STATES[0]
        clk, en = Wave(first[0] * self.vdd), Wave(first[1] * self.vdd)
        t = 0.0
        for cv, ev, _ in LEAK_STATES[1:]:
            t += step
            clk.edge(t, cv * self.vdd, FAST_NS / 2)  # one of the two moves; Wave skips the other
            en.edge(t, ev * self.vdd, FAST_NS / 2)
        return self.leak_run({self.cg.clock: clk, self.cg.enable: en},
                             [{self.cg.clock: c, self.cg.enable: e} for c, e, _ in LEAK_STATES], step)


def deck(cell, corner_name, netlist, slews, loads, con_slews, subckt=None, power=True):
    dk = GateDeck(cell, corner_name, netlist, subckt)
    L = dk.lines
    for (i, s), (j, c) in itertools.product(enumerate(slews), enumerate(loads)):
        L += dk.clk_to_out(i, s, j, c)
    if power:
        for i, s in enumerate(slews):
            L += dk.input_power(i, s)
    for j, s in enumerate(con_slews):
        L += dk.clk_ref(j, s)
    for kind, edge in itertools.product(("setup", "hold"), ("rise", "fall")):
        for (i, es), (j, cs) in itertools.product(enumerate(con_slews), enumerate(con_slews)):
            L += dk.constraint(kind, i, es, j, cs, edge)
    L += dk.mpw_high() + dk.mpw_low(dk.vdd) + dk.mpw_low(0.0)
    if power:
        L += dk.leakage()
    L += ["quit", ".endc"]
    return dk, L


def leak_when(cg, clk, en, state):
    """The Liberty `when` of a leakage state, in the cell's pins (the output tells the state while
    the clock is high, as the kit writes it)."""
    out = clk and state
    return "&".join(n if v else f"!{n}" for n, v in ((cg.clock, clk), (cg.enable, en), (cg.out, out)))


def from_results(dk, res, slews, loads, con_slews, power=True):
    """The measured dict (see measure) from the RES lines of one session."""
    cell, cg, vdd = dk.cell, dk.cg, dk.vdd
    where = f"{cell.name} {dk.corner}"
    ck, en, q = cg.clock, cg.enable, cg.out
    t = {n: [[None] * len(loads) for _ in slews] for n in
         ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    energy = {n: [[None] * len(loads) for _ in slews] for n in ("rise_power", "fall_power")}
    caps = {ck: {"rise": [], "fall": []}, en: {"rise": [], "fall": []}}
    full = (slews, loads) == (bench.SLEWS, bench.LOADS)
    for (i, s), (j, c) in itertools.product(enumerate(slews), enumerate(loads)):
        key = f"ck_{i}_{j}"
        d1, s1, d2, s2, q1, q2, e1, e2, x1, x2 = bench.get(res, key, 10, where)
        if abs(x1 - vdd) > bench.RAIL_MARGIN * vdd or abs(x2) > bench.RAIL_MARGIN * vdd:
            raise ObtraceError(f"{where} {key}: {q} not settled ({x1:.3f} V, {x2:.3f} V)")
        t["cell_rise"][i][j], t["rise_transition"][i][j] = d1 * 1e9, s1 * 1e9
        t["cell_fall"][i][j], t["fall_transition"][i][j] = d2 * 1e9, s2 * 1e9
        energy["rise_power"][i][j] = (e1 - c * 1e-12 * vdd ** 2) * 1e12
        energy["fall_power"][i][j] = e2 * 1e12
        if full and (i, j) == bench.REF:
            # charge in pC / V = pF; the source's current is negative while it charges the pin
            caps[ck]["rise"].append(-q1 / vdd * 1e12)
            caps[ck]["fall"].append(q2 / vdd * 1e12)
    data = {"timing": {(ck, q): (Arc(related=ck, pin=q, sense="positive_unate"), t)},
            "constraints": {}, "caps": {}, "power": {}, "leakage": [], "mpw": None}
    if power:
        data["power"][(q, ck, None)] = energy
        ins = {n: [None] * len(slews) for n in POWER_EDGES}
        for i in range(len(slews)):
            vals = bench.get(res, f"ip_{i}", len(POWER_EDGES) + 4, where)
            for n, v in zip(POWER_EDGES, vals):
                ins[n][i] = v * 1e12
            if full and i == bench.REF[0]:
                c_ck_r, c_ck_f, c_en_r, c_en_f = vals[len(POWER_EDGES):]
                caps[en]["rise"].append(-c_en_r / vdd * 1e12)
                caps[en]["fall"].append(c_en_f / vdd * 1e12)
        data["power"][(ck, None, f"!{en}")] = {"rise_power": ins["clk_rise_off"], "fall_power": ins["clk_fall_off"]}
        data["power"][(en, None, f"!{ck}")] = {"rise_power": ins["en_rise_open"], "fall_power": ins["en_fall_open"]}
        data["power"][(en, None, ck)] = {"rise_power": ins["en_rise_closed"], "fall_power": ins["en_fall_closed"]}
    if caps[ck]["rise"] and caps[en]["rise"]:
        data["caps"] = caps
    for kind in ("setup", "hold"):
        group = {}
        for edge in ("rise", "fall"):
            group[f"{edge}_constraint"] = [[bench.bisected(res, f"{kind}_{edge[0]}_{i}_{j}", where)
                                            for j in range(len(con_slews))] for i in range(len(con_slews))]
        data["constraints"][(en, ck, f"{kind}_rising")] = group
    high = bench.bisected(res, "mpwh", where)
    low1, low0 = bench.bisected(res, "mpwl_1", where), bench.bisected(res, "mpwl_0", where)
    data["mpw"] = {"pin": ck, "rise": high, "fall": max(low0, low1), "values": (high, low0, low1)}
    if power:
        leak = bench.get(res, "leak", 2 * len(LEAK_STATES), where)
        seen = {}
        for k, (cv, ev, mv) in enumerate(LEAK_STATES):
            p, vq = leak[2 * k], leak[2 * k + 1]
            if abs(vq - cv * mv * vdd) > bench.RAIL_MARGIN * vdd:
                raise ObtraceError(f"{where}: leakage state {k} has {q} at {vq:.3f} V, not {cv * mv}")
            seen.setdefault(leak_when(cg, cv, ev, mv), p * 1e9)  # W -> nW; the first visit counts
        data["leakage"] = list(seen.items())
    return data


def measure(cell, corner_name, netlist, run_dir, slews=None, loads=None, con_slews=None, subckt=None,
            power=True):
    """Measured dict of one clock gate on one netlist at one corner (one ngspice session), in the
    latches' layout (latchchar.measure): timing {(CLK, GCLK): (Arc, tables)}, constraints
    {(GATE, CLK, setup_rising | hold_rising): {rise_constraint, fall_constraint}} [GATE slew][CLK
    slew], mpw {pin, rise (high pulse), fall (low pulse), values}, caps, power, leakage."""
    slews = list(slews or bench.SLEWS)
    loads = list(loads or bench.LOADS)
    con_slews = list(con_slews or CON_SLEWS)
    netlists.check_floating(netlist)
    dk, lines = deck(cell, corner_name, Path(netlist), slews, loads, con_slews, subckt, power)
    res = spice.run_deck(Path(run_dir), f"{subckt or cell.name}.sp", lines)
    return from_results(dk, res, slews, loads, con_slews, power)
