"""Characterise a latch at one corner: one ngspice session per cell and corner, models loaded once.

Every table point is a transient of the RC-extracted cell with PWL sources re-`alter`ed between runs,
in one session driven from Python (char/session.py), each run's vectors discarded once read.  Setup,
hold and min_pulse_width are searches (char/search.py): each run judged by its criterion, its margin
choosing the next; setup and hold of one table point and D edge share their runs (one axis: D's
offset from the closing edge), and each starts where the points found before it point.

Conventions (the Liberty header repeats them; char/bench.py holds the shared ones: 20-80 % slews of
linear ramps, 50 % delays, SLEWS x LOADS tables):
- D->Q (combinational, positive_unate): enable held active, D ramps up then down.
- enable->Q (rising_edge for a latch transparent while the enable is high, falling_edge otherwise,
  non_unate): D set while the latch is closed, then the enable opens at the table slew.
- setup = t50(closing edge) - t50(D), hold = t50(D) - t50(closing edge), at Q load CON_LOAD;
  rise_constraint for D rising.  Setup passes when Q reaches the new value (within RAIL of its rail at
  the end) and crosses 50 % no later than DEGRADE x the transparent D->Q delay after D's 50 %; hold
  passes when Q never leaves the old rail by more than RAIL of VDD.  The boundary is written, to
  search.RESOLUTION_NS.  Windows are checked: a search that never passes or never fails is an error.
- min_pulse_width: the narrowest enable pulse (50 % to 50 %, at slew MPW_SLEW) after which Q holds the
  new value DECIDE_NS after it, for both data values: the larger is written (the value whose setup
  is the longer searched, the other run once at its answer).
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

from char import bench, netlists, search, spice
from char.bench import (CON_LOAD, CON_SLEWS, DEGRADE, FAST_NS, LEAK_AVG_NS, LEAK_SETTLE_NS,  # noqa: F401
                        MPW_SLEW, MPW_WINDOW_NS, OPEN_NS, POWER_TMAX_NS, RAIL, WINDOW_NS,
                        Wave, _n)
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
    def d_to_q(self, i, slew, j, load, out_slew=None):
        """Transparent: D up then down.  RES dq_i_j: delay/slew rise, delay/slew fall, charge up/down, energy up/down."""
        ramp, hold, tstop = bench.held_point(slew, load)
        t1 = bench.START + ramp / 2
        t2 = t1 + ramp / 2 + hold + ramp / 2
        d = Wave(0.0).edge(t1, self.vdd, ramp).edge(t2, 0.0, ramp)
        en = Wave(self.act)
        up0, up1 = t1 - ramp / 2, t2 - ramp / 2
        L = self.waves(d, en, load) + [bench.tran(tstop, ramp, out_slew)]
        L += self.edge_meas("d1", "s1", "n_d", "rise", 0, "rise")
        L += self.edge_meas("d2", "s2", "n_d", "fall", up1, "fall")
        L += [f"meas tran q1 integ i(vd) from={_n(up0)}n to={_n(up1)}n",
              f"meas tran q2 integ i(vd) from={_n(up1)}n to={_n(tstop)}n"]
        L += bench.energy_meas("e1", up0, up1, self.vdd) + bench.energy_meas("e2", up1, tstop, self.vdd)
        L += [f"meas tran x1 find v(n_q) at={_n(up1)}n", f"meas tran x2 find v(n_q) at={_n(tstop)}n",
              f"echo RES dq_{i}_{j} $&d1 $&s1 $&d2 $&s2 $&q1 $&q2 $&e1 $&e2 $&x1 $&x2"]
        return L

    def en_to_q(self, i, slew, j, load, out_slew=None):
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
        L = self.waves(d, en, load) + [bench.tran(tstop, ramp, out_slew)]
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
        L = self.waves(d, en, CON_LOAD) + [bench.power_tran(t, ramp)]
        names = ["d_rise", "d_fall", "close0", "open0", "close1", "open1"]
        for k, name in enumerate(names):
            L += bench.energy_meas(f"p{k}", *win[name], self.vdd)
        L += [f"echo RES ip_{i} " + " ".join(f"$&p{k}" for k in range(len(names)))]
        return L

    # -- constraints -----------------------------------------------------------------------------
    def d_ref(self, i, slew):
        """Transparent D->Q delays at CON_LOAD (the setup criterion's reference) where the tables do
        not hold them (RES tref_i: rise, fall, s); the tables' run at that slew and load is the same."""
        ramp, hold, tstop = bench.held_point(slew, CON_LOAD)
        t1 = bench.START + ramp / 2
        t2 = t1 + ramp + hold
        d = Wave(0.0).edge(t1, self.vdd, ramp).edge(t2, 0.0, ramp)
        mid = 0.5 * self.vdd
        L = self.waves(d, Wave(self.act), CON_LOAD) + [bench.tran(tstop, ramp)]
        L += [f"meas tran tr{i} trig v(n_d) val={mid} rise=1 targ v(n_q) val={mid} rise=1",
              f"meas tran tf{i} trig v(n_d) val={mid} fall=1 targ v(n_q) val={mid} fall=1",
              f"echo RES tref_{i} $&tr{i} $&tf{i}"]
        return L

    def windows(self, rd, re_):
        """{kind: (lo, hi)} ns where setup and hold may lie at D ramp rd and enable ramp re_: wide
        enough for any edge overlap at these ramps, checked by the search."""
        return {"setup": (-re_ / 2 - WINDOW_NS / 2, (rd + re_) / 2 + WINDOW_NS),
                "hold": (-(rd + re_) / 2 - WINDOW_NS, re_ / 2 + WINDOW_NS / 2)}

    def data_run(self, s, d_edge, rd, re_, tref, delta):
        """One run of session s: D makes d_edge (ramp rd) delta ns after the closing edge's 50 %
        (ramp re_).  Both verdicts with their margins, on Q's fraction of the way to D's new value:
        setup, Q past 50 % at D's 50 % + DEGRADE x tref (ns) and within RAIL of the new value at
        the end (bench.arrived); hold, Q's excursion within RAIL (bench.stayed)."""
        old, new = (0.0, self.vdd) if d_edge == "rise" else (self.vdd, 0.0)
        tc, td = bench.placed(delta, rd / 2, re_ / 2)
        tx = td + DEGRADE * tref
        te = max(tc + re_ / 2, td + rd / 2, tx) + bench.SEARCH_SETTLE_NS
        en = Wave(self.act).edge(tc, self.inact, re_)
        d = Wave(old).edge(td, new, rd)
        t, q = self.search_run(s, self.waves(d, en, CON_LOAD), te)
        y = [(v - old) / (new - old) for v in q]
        verdicts = {"setup": bench.arrived(t, y, tx, te, td, tref), "hold": bench.stayed(t, y, te)}
        s.note(f"D {d_edge} {delta:+.6f} ns from the closing edge: "
               + ", ".join(f"{k} {'pass' if ok else 'fail'} (margin {m})" for k, (ok, m) in verdicts.items()))
        return verdicts

    def mpw_run(self, s, new, w, regen):
        """One run: the latch closed on the old value, D moved to `new`, then an enable pulse w ns wide
        (50-50 %, slew MPW_SLEW).  Pass: Q within RAIL of the new value DECIDE_NS after the pulse's
        closing ramp.  Q gets there later the nearer the pulse is to the narrowest that writes:
        regen's margin (bench.Regen) of the time it did, a write.  The run stops there: the latch
        has decided."""
        r = bench.ramp_ns(MPW_SLEW)
        old = self.vdd - new
        t_close = bench.SEARCH_START + r / 2
        t_d = t_close + OPEN_NS
        t_open = t_d + OPEN_NS
        t_shut = t_open + w
        t_end = t_shut + r / 2 + bench.DECIDE_NS
        d = Wave(old).edge(t_d, new, FAST_NS)
        en = Wave(self.act).edge(t_close, self.inact, r).edge(t_open, self.act, r).edge(t_shut, self.inact, r)
        # Q past RAIL of the new value: the latch has decided, and written it
        past = f"v(n_q) > {_n((1 - RAIL) * self.vdd)}" if new else f"v(n_q) < {_n(RAIL * self.vdd)}"
        stop = f"stop when time > {t_open * 1e-9:.9e} when {past}"
        t, q = self.search_run(s, self.waves(d, en, CON_LOAD), t_end + bench.LOOK_PAST_NS, stop)
        y = [(v - old) / (new - old) for v in q]
        ok = t[-1] < t_end or bench.value_at(t, y, t_end) >= 1 - RAIL  # stopped before the end: written
        margin = regen.margin(bench.crossing(t, y, 1 - RAIL, t_open - r / 2), t_end, writes=True)
        s.note(f"enable pulse {w:.6f} ns writing {int(bool(new))}: {'pass' if ok else 'fail'} (margin {margin})")
        return ok, margin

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


def run_session(dk, run_dir, slews, loads, con_slews, power=True, max_runs=None):
    """Every run of one latch at one corner in one session: the tables and input power (RES lines),
    the transparent delays the setup criterion refers to, the constraint searches, the pulse widths,
    the leakage.  Returns (res, searched, cost): searched {"constraints": {(kind, edge): [[Found]]},
    "mpw": (Found, {value: passed at it})}; cost {"runs", "sim_ns"}."""
    with dk.session(run_dir, max_runs) as s:
        for (i, sl), (j, c) in itertools.product(enumerate(slews), enumerate(loads)):
            dk.point(s, dk.d_to_q(i, sl, j, c, bench.out_slew(s, f"dq_{i}_{j - 1}", j)))
            dk.point(s, dk.en_to_q(i, sl, j, c, bench.out_slew(s, f"eq_{i}_{j - 1}", j)))
        if power:
            for i, sl in enumerate(slews):
                dk.point(s, dk.input_power(i, sl))
        # (rise, fall) the transparent D->Q delays at each constraint slew
        trefs = dk.con_load_delays(s, slews, loads, con_slews, "dq", (0, 2), dk.d_ref)
        searched = {"constraints": {}, "mpw": {}}
        where = f"{dk.name} {dk.corner}"
        n = len(con_slews)
        for edge, k in (("rise", 0), ("fall", 1)):
            def pair_at(i, j, edge=edge, k=k):
                rd, re_ = bench.ramp_ns(con_slews[i]), bench.ramp_ns(con_slews[j])
                return search.Pair(lambda delta: dk.data_run(s, edge, rd, re_, trefs[i][k], delta),
                                   dk.windows(rd, re_), f"{where} D {edge} [{i}][{j}]")
            # a slower D reaches the latch later by as much as it reaches Q later (the tables' delays)
            step = lambda i, k=k: trefs[i][k] - trefs[i - 1][k]  # noqa: E731
            # the other edge's first setup, later by as much as its transparent delay is longer
            first = searched["constraints"].get(("setup", "rise"))
            start = first[0][0].value + trefs[0][k] - trefs[0][0] if first else None
            for kind, table in search.tables(pair_at, n, step, start=start).items():
                searched["constraints"][(kind, edge)] = table
        # the narrowest pulse that writes either value: writing a value in a pulse takes about as
        # long as D must lead the closing edge, so the value whose setup is longer is searched first
        regen = bench.Regen(min(trefs[0]))  # the storage loop's decision, seen at Q
        runs = {1: lambda w: dk.mpw_run(s, dk.vdd, w, regen), 0: lambda w: dk.mpw_run(s, 0.0, w, regen)}
        guesses = {1: searched["constraints"][("setup", "rise")][0][0].value,
                   0: searched["constraints"][("setup", "fall")][0][0].value}
        r = bench.ramp_ns(MPW_SLEW)
        searched["mpw"] = search.widest(runs, r + search.RESOLUTION_NS, r + MPW_WINDOW_NS, guesses,
                                        line_ends=False, where=f"{where} enable pulse writing")
        timed = s.sim_ns  # the leakage run's settling milliseconds apart
        if power:
            dk.point(s, dk.leakage())
        return s.results(), searched, {"runs": s.runs, "sim_ns": timed, "points": s.points}


def from_results(dk, res, slews, loads, con_slews, power=True, searched=None):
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
    if searched is None:
        raise ObtraceError(f"{where}: no constraint searches")
    closing = dk.latch.closing
    for kind in ("setup", "hold"):
        tt = f"{kind}_{'falling' if closing == 'fall' else 'rising'}"
        group = {f"{edge}_constraint": [[f.value for f in row] for row in searched["constraints"][(kind, edge)]]
                 for edge in ("rise", "fall")}
        data["constraints"][(d, en, tt)] = group
    found, checked = searched["mpw"]
    data["mpw"] = {"pin": en, "edge": "rise" if dk.latch.active else "fall", "value": found.value,
                   "values": checked}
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
            power=True, max_runs=None):
    """Measured dict of one latch on one netlist at one corner (one ngspice session):
    {"timing": {(related, pin): (Arc, {cell_rise, cell_fall, rise_transition, fall_transition})},
     "constraints": {(pin, related, timing_type): {rise_constraint, fall_constraint}},
     "mpw": {"pin", "edge", "value", "values"}, "caps": {pin: {"rise": [pF], "fall": [pF]}},
     "power": {(pin, related or None, when or None): {rise_power, fall_power}}, "leakage": [(when, nW)]}
    Tables are [slew][load] in ns, constraints [D slew][enable slew]; energies in pJ.  "cost": the
    session's transient runs and the time they simulated (ns).  max_runs: refuse to run more."""
    slews = list(slews or bench.SLEWS)
    loads = list(loads or bench.LOADS)
    con_slews = list(con_slews or CON_SLEWS)
    netlists.check_floating(netlist)
    dk = LatchDeck(cell, corner_name, Path(netlist), subckt)
    res, searched, cost = run_session(dk, Path(run_dir), slews, loads, con_slews, power, max_runs)
    data = from_results(dk, res, slews, loads, con_slews, power, searched)
    data["cost"] = cost
    return data
