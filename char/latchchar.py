"""Characterise a latch at one corner: one ngspice session per cell and corner, models loaded once.

Every table point is a transient of the RC-extracted cell with PWL sources re-`alter`ed between runs;
setup, hold and min_pulse_width are bisections written in the deck's own .control language (a fixed
number of steps, BISECT_STEPS), so the session never returns to Python between steps.

Conventions (the Liberty header repeats them; char/bench.py holds the shared ones: 20-80 % slews of
linear ramps, 50 % delays, SLEWS x LOADS tables):
- D->Q (combinational, positive_unate): enable held active, D ramps up then down.
- enable->Q (rising_edge for a latch transparent while the enable is high, falling_edge otherwise,
  non_unate): D set while the latch is closed, then the enable opens at the table slew.
- setup = t50(closing edge) - t50(D), hold = t50(D) - t50(closing edge), at Q load CON_LOAD;
  rise_constraint for D rising.  Setup passes when Q reaches the new value (within RAIL of its rail at
  the end) and crosses 50 % no later than DEGRADE x the transparent D->Q delay after D's 50 %; hold
  passes when Q never leaves the old rail by more than RAIL of VDD.  The smallest passing value is
  written.  Windows are checked: a bisection that never passes or never fails is an error.
- min_pulse_width: the narrowest enable pulse (50 % to 50 %, at slew MPW_SLEW) after which Q holds the
  new value, for both data values; the larger is written.
- internal energy per transition (pJ), supply VPWR + VPB over the edge and its settling: output rising
  E - C_load * VDD^2, output falling E; input pins with the output unchanged (D with the latch closed,
  the enable with D = Q).
- leakage: -sum(V * I) of every source in each settled state, averaged over the last LEAK_AVG_NS of
  LEAK_SETTLE_NS, gear integration (trapezoidal ringing of the capacitor currents is larger than the
  leakage itself), gmin LEAK_GMIN; the transparent states agree with an operating point to 1e-4.  (An
  operating point cannot be told which of a closed latch's two states to find.)
"""

import itertools
from pathlib import Path

from char import bench, netlists, spice
from char.bench import (BISECT_SETTLE_NS, BISECT_STEPS, BISECT_TMAX_NS, CON_LOAD, CON_SLEWS,  # noqa: F401
                        DEGRADE, FAST_NS, LEAK_AVG_NS, LEAK_SETTLE_NS, MPW_SLEW, OPEN_NS, POWER_TMAX_NS,
                        RAIL, WINDOW_NS, Wave, _n)
from char.cellspec import Arc
from obtrace.errors import ObtraceError


class LatchDeck(bench.HeldDeck):
    """Deck lines of one latch at one corner (D on n_d, the enable on n_en, Q on n_q)."""

    def __init__(self, cell, corner_name, netlist, subckt=None):
        self.latch = cell.latch
        self.d, self.en = self.latch.data, self.latch.enable
        self.q = next(iter(cell.outputs))
        _, _, vdd = spice.corner(corner_name)
        self.act = vdd if self.latch.active else 0.0
        self.inact = vdd - self.act
        super().__init__("latch characterisation", cell, corner_name, netlist,
                         {self.d: ("vd", "n_d", 0), self.en: ("ven", "n_en", self.act)}, self.q, subckt)

    def waves(self, d, en, load):
        return self.sources({self.d: d, self.en: en}, load)

    # -- tables ----------------------------------------------------------------------------------
    def d_to_q(self, i, slew, j, load):
        """Transparent: D up then down.  RES dq_i_j: delay/slew rise, delay/slew fall, charge up/down, energy up/down."""
        ramp, hold, tstop = bench.held_point(slew, load)
        t1 = bench.START + ramp / 2
        t2 = t1 + ramp / 2 + hold + ramp / 2
        d = Wave(0.0).edge(t1, self.vdd, ramp).edge(t2, 0.0, ramp)
        en = Wave(self.act)
        up0, up1 = t1 - ramp / 2, t2 - ramp / 2
        L = self.waves(d, en, load) + [bench.tran(tstop, ramp)]
        L += self.edge_meas("d1", "s1", "n_d", "rise", 0, "rise")
        L += self.edge_meas("d2", "s2", "n_d", "fall", up1, "fall")
        L += [f"meas tran q1 integ i(vd) from={_n(up0)}n to={_n(up1)}n",
              f"meas tran q2 integ i(vd) from={_n(up1)}n to={_n(tstop)}n"]
        L += bench.energy_meas("e1", up0, up1, self.vdd) + bench.energy_meas("e2", up1, tstop, self.vdd)
        L += [f"meas tran x1 find v(n_q) at={_n(up1)}n", f"meas tran x2 find v(n_q) at={_n(tstop)}n",
              f"echo RES dq_{i}_{j} $&d1 $&s1 $&d2 $&s2 $&q1 $&q2 $&e1 $&e2 $&x1 $&x2"]
        return L

    def en_to_q(self, i, slew, j, load):
        """Closed, D set, then the enable opens: Q rises, then the same for Q falling.
        RES eq_i_j: delay/slew Q rise, delay/slew Q fall, charge of the first closing and opening
        enable edges, energy of the two opening edges, Q at the two ends."""
        ramp, hold, _ = bench.held_point(slew, load)
        en, d = Wave(self.act), Wave(0.0)
        t = bench.START + ramp / 2
        marks = {}
        for k, new in enumerate((self.vdd, 0.0), 1):
            marks[f"close{k}"] = t
            en.edge(t, self.inact, ramp)
            t += ramp / 2 + OPEN_NS / 2 + FAST_NS / 2
            d.edge(t, new, FAST_NS)
            t += FAST_NS / 2 + OPEN_NS / 2 + ramp / 2
            marks[f"open{k}"] = t
            en.edge(t, self.act, ramp)
            t += ramp / 2 + hold + ramp / 2
        tstop = t - ramp / 2
        op = self.latch.opening
        w = lambda name: marks[name] - ramp / 2  # noqa: E731  (start of that edge's ramp)
        L = self.waves(d, en, load) + [bench.tran(tstop, ramp)]
        L += self.edge_meas("d1", "s1", "n_en", op, w("open1"), "rise")
        L += self.edge_meas("d2", "s2", "n_en", op, w("open2"), "fall")
        # the first closing edge until the D edge starts, and the first opening edge and its hold
        L += [f"meas tran q1 integ i(ven) from={_n(w('close1'))}n to={_n(w('close1') + ramp + OPEN_NS / 2)}n",
              f"meas tran q2 integ i(ven) from={_n(w('open1'))}n to={_n(w('close2'))}n"]
        L += (bench.energy_meas("e1", w("open1"), w("close2"), self.vdd)
              + bench.energy_meas("e2", w("open2"), tstop, self.vdd))
        L += [f"meas tran x1 find v(n_q) at={_n(w('close2'))}n", f"meas tran x2 find v(n_q) at={_n(tstop)}n",
              f"echo RES eq_{i}_{j} $&d1 $&s1 $&d2 $&s2 $&q1 $&q2 $&e1 $&e2 $&x1 $&x2"]
        return L

    def input_power(self, i, slew):
        """Energy of the D edges with the latch closed (Q = 0), and of the enable edges with D = Q,
        both values.  RES ip_i: D rise, D fall, enable close/open with D=Q=0, close/open with D=Q=1.
        Each measured edge starts after the last one has settled and its window ends before the next."""
        ramp, hold, _ = bench.held_point(slew, CON_LOAD)
        span = ramp + hold
        en, d = Wave(self.act), Wave(0.0)
        win = {}
        t = bench.START

        def measured(wave, name, level):
            nonlocal t
            wave.edge(t + ramp / 2, level, ramp)
            win[name] = (t, t + span)
            t += span

        def unmeasured(wave, level):
            nonlocal t
            wave.edge(t + FAST_NS / 2, level, FAST_NS)
            t += FAST_NS + OPEN_NS

        unmeasured(en, self.inact)  # closed on Q = 0
        measured(d, "d_rise", self.vdd)
        measured(d, "d_fall", 0.0)
        measured(en, "open0", self.act)  # D = Q = 0: only the clock phases move
        measured(en, "close0", self.inact)
        unmeasured(en, self.act)  # D = Q = 1
        unmeasured(d, self.vdd)
        measured(en, "close1", self.inact)
        measured(en, "open1", self.act)
        L = self.waves(d, en, CON_LOAD) + [bench.tran(t, POWER_TMAX_NS * 20)]
        names = ["d_rise", "d_fall", "close0", "open0", "close1", "open1"]
        for k, name in enumerate(names):
            L += bench.energy_meas(f"p{k}", *win[name], self.vdd)
        L += [f"echo RES ip_{i} " + " ".join(f"$&p{k}" for k in range(len(names)))]
        return L

    # -- constraints -----------------------------------------------------------------------------
    def d_ref(self, i, slew):
        """Transparent D->Q delays at CON_LOAD, the reference of the setup criterion: tref{i}r/f (ns)."""
        ramp, hold, tstop = bench.held_point(slew, CON_LOAD)
        t1 = bench.START + ramp / 2
        t2 = t1 + ramp + hold
        d = Wave(0.0).edge(t1, self.vdd, ramp).edge(t2, 0.0, ramp)
        mid = 0.5 * self.vdd
        L = self.waves(d, Wave(self.act), CON_LOAD) + [bench.tran(tstop, ramp)]
        L += [f"meas tran tr{i} trig v(n_d) val={mid} rise=1 targ v(n_q) val={mid} rise=1",
              f"meas tran tf{i} trig v(n_d) val={mid} fall=1 targ v(n_q) val={mid} fall=1",
              # kept as control variables (set): a vector of this run's plot is gone after the next tran
              f"let tr{i}ns = tr{i} * 1e9", f"set tref{i}r = \"$&tr{i}ns\"",
              f"let tf{i}ns = tf{i} * 1e9", f"set tref{i}f = \"$&tf{i}ns\"",
              f"echo RES tref_{i} $tref{i}r $tref{i}f"]
        return L

    def constraint(self, kind, i, dslew, j, eslew, d_edge):
        """Bisection of a setup or hold value; RES <kind>_<r|f>_i_j: passing bound, failing bound, window."""
        rd, re_ = bench.ramp_ns(dslew), bench.ramp_ns(eslew)
        old, new = (0.0, self.vdd) if d_edge == "rise" else (self.vdd, 0.0)
        # windows (ns): wide enough for any edge overlap at these ramps, checked after the run
        if kind == "setup":
            lo, hi = -re_ / 2 - WINDOW_NS / 2, (rd + re_) / 2 + WINDOW_NS
        else:
            lo, hi = -(rd + re_) / 2 - WINDOW_NS, re_ / 2 + WINDOW_NS / 2
        sign = -1 if kind == "setup" else 1  # setup: D before the closing edge by x; hold: after it by x
        tag = f"{kind}_{d_edge[0]}_{i}_{j}"
        L = [f"alter cq {CON_LOAD}p"] + bench.bisect_head(lo, hi)
        L += bench.placed_edges(sign, rd / 2, re_ / 2, max(-lo, hi) + rd / 2 + re_ / 2)
        L += [f"  alter @ven[pwl] = [ 0 {_n(self.act)} $&fa {_n(self.act)} $&fb {_n(self.inact)} ]",
              f"  alter @vd[pwl] = [ 0 {old} $&ta {old} $&tb {new} ]",
              bench.tran_to_te()]
        rise = new > old
        vdd = self.vdd
        if kind == "setup":
            ref = f"$tref{i}{d_edge[0]}"
            L += [f"  let tx = ($tc - $xs + {DEGRADE} * {ref}) * 1e-9",
                  "  meas tran qx find v(n_q) at=$&tx",
                  "  meas tran qe find v(n_q) at=$te"]
            if rise:
                L.append(f"  let ok = (qe ge {_n((1 - RAIL) * vdd)}) and (qx ge {_n(0.5 * vdd)})")
            else:
                L.append(f"  let ok = (qe le {_n(RAIL * vdd)}) and (qx le {_n(0.5 * vdd)})")
        else:
            t_from = bench.START + OPEN_NS / 2
            if rise:  # Q must stay low
                L += [f"  meas tran qm max v(n_q) from={_n(t_from)}n to=$te",
                      f"  let ok = qm le {_n(RAIL * vdd)}"]
            else:
                L += [f"  meas tran qm min v(n_q) from={_n(t_from)}n to=$te",
                      f"  let ok = qm ge {_n((1 - RAIL) * vdd)}"]
        return L + bench.bisect_tail(tag, lo, hi)

    def mpw(self, new):
        """Bisection of the enable pulse that writes `new` (Q starts at the other value)."""
        r = bench.ramp_ns(MPW_SLEW)
        old = self.vdd - new
        t_close = bench.START + OPEN_NS
        t_d = t_close + OPEN_NS
        t_open = t_d + OPEN_NS
        d = Wave(old).edge(t_d, new, FAST_NS)
        pre = Wave(self.act).edge(t_close, self.inact, r)
        a0, a1 = t_open - r / 2, t_open + r / 2
        base = pre.text() + f" {_n(a0)}n {_n(self.inact)} {_n(a1)}n {_n(self.act)}"
        tag = f"mpw_{int(bool(new))}"
        L = [f"alter @vd[pwl] = [ {d.text()} ]", f"alter cq {CON_LOAD}p"]
        ok = f"qe ge {_n((1 - RAIL) * self.vdd)}" if new else f"qe le {_n(RAIL * self.vdd)}"
        return L + bench.pulse_bisection(tag, "ven", base, self.act, self.inact, t_open, r,
                                         lambda tstop: [f"  meas tran qe find v(n_q) at={_n(tstop)}n",
                                                        f"  let ok = {ok}"])

    # -- leakage ---------------------------------------------------------------------------------
    def states(self):
        """(D, enable, Q) of each leakage state, in the order the leakage run visits them."""
        a, i = self.latch.active, 1 - self.latch.active
        return [(0, a, 0), (1, a, 1), (1, i, 1), (0, i, 1), (0, a, 0), (0, i, 0), (1, i, 0)]

    def leakage(self):
        seq = self.states()
        step = LEAK_SETTLE_NS + LEAK_AVG_NS
        d, en = Wave(float(seq[0][0]) * self.vdd), Wave(seq[0][1] * self.vdd)
        t = 0.0
        for dv, ev, _ in seq[1:]:
            t += step
            # the enable closes before D moves, and opens after: the state is set, not raced
            if ev * self.vdd != en.level and ev == self.latch.active:
                d.edge(t - FAST_NS, dv * self.vdd, FAST_NS / 2)
                en.edge(t, ev * self.vdd, FAST_NS / 2)
            else:
                en.edge(t - FAST_NS, ev * self.vdd, FAST_NS / 2)
                d.edge(t, dv * self.vdd, FAST_NS / 2)
        return self.leak_run({self.d: d, self.en: en}, [{self.d: s[0], self.en: s[1]} for s in seq], step)


def deck(cell, corner_name, netlist, slews, loads, con_slews, subckt=None, power=True):
    dk = LatchDeck(cell, corner_name, netlist, subckt)
    L = dk.lines
    for (i, s), (j, c) in itertools.product(enumerate(slews), enumerate(loads)):
        L += dk.d_to_q(i, s, j, c)
        L += dk.en_to_q(i, s, j, c)
    if power:
        for i, s in enumerate(slews):
            L += dk.input_power(i, s)
    for i, s in enumerate(con_slews):
        L += dk.d_ref(i, s)
    for kind, edge in itertools.product(("setup", "hold"), ("rise", "fall")):
        for (i, ds), (j, es) in itertools.product(enumerate(con_slews), enumerate(con_slews)):
            L += dk.constraint(kind, i, ds, j, es, edge)
    L += dk.mpw(dk.vdd) + dk.mpw(0.0)
    if power:
        L += dk.leakage()
    L += ["quit", ".endc"]
    return dk, L


def from_results(dk, res, slews, loads, con_slews, power=True):
    """The measured dict (see measure) from the RES lines of one session."""
    cell, vdd = dk.cell, dk.vdd
    where = f"{cell.name} {dk.corner}"
    d, en, q = dk.d, dk.en, dk.q
    tables = {k: {n: [[None] * len(loads) for _ in slews] for n in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition")} for k in (d, en)}
    energy = {k: {n: [[None] * len(loads) for _ in slews] for n in ("rise_power", "fall_power")} for k in (d, en)}
    caps = {d: {"rise": [], "fall": []}, en: {"rise": [], "fall": []}}
    for (i, s), (j, c) in itertools.product(enumerate(slews), enumerate(loads)):
        for rel, key in ((d, f"dq_{i}_{j}"), (en, f"eq_{i}_{j}")):
            d1, s1, d2, s2, q1, q2, e1, e2, x1, x2 = bench.get(res, key, 10, where)
            if abs(x1 - vdd) > bench.RAIL_MARGIN * vdd or abs(x2) > bench.RAIL_MARGIN * vdd:
                raise ObtraceError(f"{where} {key}: Q not settled ({x1:.3f} V, {x2:.3f} V)")
            t = tables[rel]
            t["cell_rise"][i][j], t["rise_transition"][i][j] = d1 * 1e9, s1 * 1e9
            t["cell_fall"][i][j], t["fall_transition"][i][j] = d2 * 1e9, s2 * 1e9
            # internal energy, pJ: the rising output's energy less what its load keeps and later dumps
            energy[rel]["rise_power"][i][j] = (e1 - c * 1e-12 * vdd ** 2) * 1e12
            energy[rel]["fall_power"][i][j] = e2 * 1e12
            if (i, j) == bench.REF and (slews, loads) == (bench.SLEWS, bench.LOADS):
                # charge in pC / V = pF; the source's current is negative while it charges the pin
                if rel == d:
                    caps[d]["rise"].append(-q1 / vdd * 1e12)
                    caps[d]["fall"].append(q2 / vdd * 1e12)
                else:  # q1: the first closing edge, q2: the first opening edge
                    closing_rises = dk.latch.closing == "rise"
                    c_close = (-q1 if closing_rises else q1) / vdd * 1e12
                    c_open = (q2 if closing_rises else -q2) / vdd * 1e12
                    caps[en]["rise" if closing_rises else "fall"].append(c_close)
                    caps[en]["fall" if closing_rises else "rise"].append(c_open)
    data = {"timing": {}, "constraints": {}, "caps": caps if caps[d]["rise"] else {}, "power": {},
            "leakage": [], "mpw": None}
    data["timing"][(d, q)] = (Arc(related=d, pin=q, sense="positive_unate"), tables[d])
    edge_type = "rising_edge" if dk.latch.opening == "rise" else "falling_edge"
    data["timing"][(en, q)] = (Arc(related=en, pin=q, sense="non_unate", kind=edge_type), tables[en])
    if power:
        data["power"][(q, d, None)] = energy[d]
        data["power"][(q, en, None)] = energy[en]
        ins = {n: [None] * len(slews) for n in ("d_rise", "d_fall", "close0", "open0", "close1", "open1")}
        for i in range(len(slews)):
            for n, v in zip(ins, bench.get(res, f"ip_{i}", 6, where)):
                ins[n][i] = v * 1e12
        closing_rises = dk.latch.closing == "rise"
        inactive = f"{en}" if closing_rises else f"!{en}"
        data["power"][(d, None, inactive)] = {"rise_power": ins["d_rise"], "fall_power": ins["d_fall"]}
        for k, when in ((0, f"!{d}&!{q}"), (1, f"{d}&{q}")):
            rise, fall = (ins[f"close{k}"], ins[f"open{k}"]) if closing_rises else (ins[f"open{k}"], ins[f"close{k}"])
            data["power"][(en, None, when)] = {"rise_power": rise, "fall_power": fall}
    closing = dk.latch.closing
    for kind in ("setup", "hold"):
        tt = f"{kind}_{'falling' if closing == 'fall' else 'rising'}"
        group = {}
        for edge in ("rise", "fall"):
            group[f"{edge}_constraint"] = [[bench.bisected(res, f"{kind}_{edge[0]}_{i}_{j}", where)
                                            for j in range(len(con_slews))] for i in range(len(con_slews))]
        data["constraints"][(d, en, tt)] = group
    w1 = bench.bisected(res, "mpw_1", where)
    w0 = bench.bisected(res, "mpw_0", where)
    data["mpw"] = {"pin": en, "edge": "rise" if dk.latch.active else "fall", "value": max(w1, w0),
                   "values": (w0, w1)}
    if power:
        leak = bench.get(res, "leak", 2 * len(dk.states()), where)
        seen = {}
        for k, (dv, ev, qv) in enumerate(dk.states()):
            p, vq = leak[2 * k], leak[2 * k + 1]
            if abs(vq - qv * vdd) > bench.RAIL_MARGIN * vdd:
                raise ObtraceError(f"{where}: leakage state {k} has Q at {vq:.3f} V, not {qv}")
            when = "&".join(n if v else f"!{n}" for n, v in ((d, dv), (en, ev), (q, qv)))
            seen.setdefault(when, p * 1e9)  # W -> nW; a state visited twice keeps its first value
        data["leakage"] = list(seen.items())
    return data


def measure(cell, corner_name, netlist, run_dir, slews=None, loads=None, con_slews=None, subckt=None,
            power=True):
    """Measured dict of one latch on one netlist at one corner (one ngspice session):
    {"timing": {(related, pin): (Arc, {cell_rise, cell_fall, rise_transition, fall_transition})},
     "constraints": {(pin, related, timing_type): {rise_constraint, fall_constraint}},
     "mpw": {"pin", "edge", "value", "values"}, "caps": {pin: {"rise": [pF], "fall": [pF]}},
     "power": {(pin, related or None, when or None): {rise_power, fall_power}}, "leakage": [(when, nW)]}
    Tables are [slew][load] in ns, constraints [D slew][enable slew]; energies in pJ."""
    slews = list(slews or bench.SLEWS)
    loads = list(loads or bench.LOADS)
    con_slews = list(con_slews or CON_SLEWS)
    netlists.check_floating(netlist)
    dk, lines = deck(cell, corner_name, Path(netlist), slews, loads, con_slews, subckt, power)
    res = spice.run_deck(Path(run_dir), f"{subckt or cell.name}.sp", lines)
    return from_results(dk, res, slews, loads, con_slews, power)
