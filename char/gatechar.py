"""Characterise an integrated clock gate at one corner: one ngspice session per cell and corner.

The gate (cellspec.ClockGate, latch_posedge): out = clock & M, M the enable latched while the clock
is high.  Every table point is a transient of the RC-extracted cell with PWL sources re-`alter`ed
between runs, in one session driven from Python; setup, hold and the pulse widths are searches
(char/search.py), as for the latches (char/latchchar.py).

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
             above 0 through the edge and a high phase of DECIDE_NS after it (the enable latch's
             decision, which near the boundary it takes later and later).
  The boundary is written, to search.RESOLUTION_NS; a window that never passes or never fails is
  an error.
- min_pulse_width of CLK: high (rise_constraint), the narrowest CLK high pulse (50-50 %, MPW_SLEW)
  after which GCLK of an enabled gate reached within RAIL of VDD; low (fall_constraint), the
  narrowest low pulse after which the latch holds a new enable DECIDE_NS after CLK's return (both
  values, the larger written: one searched, the other run once at its answer).
- internal power: CLK->GCLK energy per edge (output rising less C_load * VDD^2); CLK with the gate
  disabled (GCLK still), GATE with the latch closed (CLK high) and transparent (CLK low).
- leakage per state (CLK, GATE, GCLK), each reached by a transient and averaged while settled, as
  for the latches (an operating point cannot tell which state a closed latch holds).
"""

import itertools
from pathlib import Path

from char import bench, netlists, search
from char.bench import (CON_LOAD, CON_SLEWS, DEGRADE, FAST_NS, LEAK_AVG_NS, LEAK_SETTLE_NS,
                        MPW_SLEW, MPW_WINDOW_NS, OPEN_NS, PINNED, RAIL,
                        WINDOW_NS, Wave, _n)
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
    def clk_to_out(self, i, slew, j, load, out_slew=None):
        """Enabled: CLK up then down.  RES ck_i_j: delay/slew rise, delay/slew fall, CLK charge of
        the two edges, energy of the two edges, GCLK at the end of each hold."""
        ramp, hold, tstop = bench.held_point(slew, load)
        t1 = bench.START + ramp / 2
        t2 = t1 + ramp / 2 + hold + ramp / 2
        clk = Wave(0.0).edge(t1, self.vdd, ramp).edge(t2, 0.0, ramp)
        up0, up1 = t1 - ramp / 2, t2 - ramp / 2
        L = self.waves(clk, Wave(self.vdd), load) + [bench.tran(tstop, ramp, out_slew)]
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
        L = self.waves(clk, en, CON_LOAD) + [bench.power_tran(t, ramp)]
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
        """CLK->GCLK rising delay at CON_LOAD, the enabled gate (the setup and hold criterion's
        reference) where the tables do not hold it: RES tref_j (s); the tables' run is the same."""
        ramp, hold, tstop = bench.held_point(slew, CON_LOAD)
        clk = Wave(0.0).edge(bench.START + ramp / 2, self.vdd, ramp)
        mid = 0.5 * self.vdd
        L = self.waves(clk, Wave(self.vdd), CON_LOAD) + [bench.tran(tstop, ramp)]
        return L + [f"meas tran tr{j} trig v(n_clk) val={mid} rise=1 targ v(n_q) val={mid} rise=1",
                    f"echo RES tref_{j} $&tr{j}"]

    def windows(self, re_, rc):
        """{kind: (lo, hi)} ns where setup and hold may lie at enable ramp re_ and CLK ramp rc."""
        return {"setup": (-rc / 2 - WINDOW_NS / 2, (re_ + rc) / 2 + WINDOW_NS),
                "hold": (-(re_ + rc) / 2 - WINDOW_NS, rc / 2 + WINDOW_NS / 2)}

    def enable_run(self, s, edge, re_, rc, tref, delta, regen):
        """One run of session s: the enable makes `edge` (ramp re_) delta ns after CLK's rising 50 %
        (ramp rc).  Both verdicts with their margins, each judging the value the gate must take
        (enabled_after): passing the edge, GCLK past 50 % by CLK's 50 % + DEGRADE x tref, never
        back through it, and within RAIL of VDD at the end (bench.arrived); blocking it, GCLK
        within RAIL of 0 V through a high phase DECIDE_NS past both ramps (bench.stayed), a
        decision of the enable latch with regen's margin (bench.Regen).  The run stops where GCLK
        passes RAIL after the passed edge's verdict: the blocked one then fails whatever follows."""
        old, new = (0.0, self.vdd) if edge == "rise" else (self.vdd, 0.0)
        tc, te_ = bench.placed(delta, re_ / 2, rc / 2)
        tx = tc + DEGRADE * tref
        t_pass = max(tc + rc / 2, te_ + re_ / 2, tx) + bench.SEARCH_SETTLE_NS  # the enabled verdict's end
        t_block = max(tc + rc / 2, te_ + re_ / 2) + bench.DECIDE_NS  # the blocked verdict's window
        tend = max(t_pass, t_block + bench.LOOK_PAST_NS)
        clk = Wave(0.0).edge(tc, self.vdd, rc)
        en = Wave(old).edge(te_, new, re_)
        # once the passed edge is judged, GCLK past RAIL has judged the blocked one too: stop there
        stop = f"stop when time > {t_pass * 1e-9:.9e} when v(n_q) > {_n(RAIL * self.vdd)}"
        t, q = self.search_run(s, self.waves(clk, en, CON_LOAD), tend, stop)
        y = [v / self.vdd for v in q]
        verdicts = {}
        for kind in ("setup", "hold"):
            if enabled_after(kind, edge):
                verdicts[kind] = bench.arrived(t, y, tx, t_pass, tc, tref, stays=True)
            else:
                verdicts[kind] = bench.stayed(t, y, t_block, regen)
        s.note(f"{self.cg.enable} {edge} {delta:+.6f} ns from {self.cg.clock} rising: "
               + ", ".join(f"{k} {'pass' if ok else 'fail'} (margin {m})" for k, (ok, m) in verdicts.items()))
        return verdicts

    def high_run(self, s, w):
        """One run: the gate enabled, a CLK high pulse w ns wide (50-50 %, slew MPW_SLEW).  Pass:
        GCLK reached within RAIL of VDD.  Margin: GCLK's peak fraction of VDD less 1 - RAIL;
        none where it is pinned at a rail (within PINNED x RAIL of it)."""
        r = bench.ramp_ns(MPW_SLEW)
        t_rise = bench.SEARCH_START + r / 2
        tend = t_rise + w + r / 2 + bench.SEARCH_SETTLE_NS
        clk = Wave(0.0).edge(t_rise, self.vdd, r).edge(t_rise + w, 0.0, r)
        t, q = self.search_run(s, self.waves(clk, Wave(self.vdd), CON_LOAD), tend)
        peak = bench.extreme(t, [v / self.vdd for v in q], 0.0, tend, max)
        ok = peak >= 1 - RAIL
        pinned = peak <= PINNED * RAIL or peak >= 1 - PINNED * RAIL
        s.note(f"{self.cg.clock} high {w:.6f} ns: {'pass' if ok else 'fail'} (GCLK peak {peak:.4f} of VDD)")
        return ok, None if pinned else peak - (1 - RAIL)

    def low_run(self, s, new, w, regen):
        """One run: the latch closed (CLK high) on the old enable, the enable moved to `new`, then a
        CLK low pulse w ns wide (50-50 %, slew MPW_SLEW) and CLK high for good.  Pass: GCLK, DECIDE_NS
        after CLK's return, tells the new value (within RAIL of VDD for 1, of 0 V for 0).  GCLK rises
        after the return where the latch holds 1: regen's margin (bench.Regen) of the time it rose
        through that level, a write for 1 and a blocked edge for 0.  The run stops once GCLK is at
        full height: the latch has decided for 1."""
        r = bench.ramp_ns(MPW_SLEW)
        old = self.vdd - new
        t_close = bench.SEARCH_START + r / 2
        t_en = t_close + OPEN_NS
        t_fall = t_en + OPEN_NS
        t_back = t_fall + w
        t_end = t_back + r / 2 + bench.DECIDE_NS
        en = Wave(old).edge(t_en, new, FAST_NS)
        clk = Wave(0.0).edge(t_close, self.vdd, r).edge(t_fall, 0.0, r).edge(t_back, self.vdd, r)
        # GCLK at full height after CLK's return: the latch has decided for 1 (GCLK = CLK & M)
        stop = f"stop when time > {t_back * 1e-9:.9e} when v(n_q) > {_n((1 - RAIL) * self.vdd)}"
        t, q = self.search_run(s, self.waves(clk, en, CON_LOAD), t_end + bench.LOOK_PAST_NS, stop)
        y = [v / self.vdd for v in q]
        level = 1 - RAIL if new else RAIL
        if t[-1] < t_end:  # stopped: the latch holds 1
            end, ok = y[-1], bool(new)
        else:
            end = bench.value_at(t, y, t_end)
            ok = end >= level if new else end <= level
        # GCLK was high before CLK fell (the old 1 held): only a rise after CLK's return counts
        rose = bench.crossing(t, y, level, t_back - r / 2)
        margin = regen.margin(rose, t_end, writes=bool(new))
        s.note(f"{self.cg.clock} low {w:.6f} ns writing {int(bool(new))}: {'pass' if ok else 'fail'} "
               f"(GCLK {end:.4f} of VDD at the window's end, margin {margin})")
        return ok, margin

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


def run_session(dk, run_dir, slews, loads, con_slews, power=True, max_runs=None):
    """Every run of one clock gate at one corner in one session (latchchar.run_session's order):
    (res, searched, cost), searched {"constraints": {(kind, edge): [[Found]]}, "high": Found,
    "low": (Found, {value: passed at it})}."""
    with dk.session(run_dir, max_runs) as s:
        for (i, sl), (j, c) in itertools.product(enumerate(slews), enumerate(loads)):
            dk.point(s, dk.clk_to_out(i, sl, j, c, bench.out_slew(s, f"ck_{i}_{j - 1}", j)))
        if power:
            for i, sl in enumerate(slews):
                dk.point(s, dk.input_power(i, sl))
        # the CLK->GCLK rising delay at each constraint slew
        trefs = [d for (d,) in dk.con_load_delays(s, slews, loads, con_slews, "ck", (0,), dk.clk_ref)]
        searched = {"constraints": {}}
        where = f"{dk.name} {dk.corner}"
        regen = bench.Regen(trefs[0])  # the enable latch's decisions, seen at GCLK

        def ended(kind, found, trials, edge):
            if not enabled_after(kind, edge):
                regen.fit(found, trials)
        for edge in ("rise", "fall"):
            def pair_at(i, j, edge=edge):
                re_, rc = bench.ramp_ns(con_slews[i]), bench.ramp_ns(con_slews[j])
                return search.Pair(lambda delta: dk.enable_run(s, edge, re_, rc, trefs[j], delta, regen),
                                   dk.windows(re_, rc), f"{where} {dk.cg.enable} {edge} [{i}][{j}]",
                                   decided=[k for k in ("setup", "hold") if not enabled_after(k, edge)])
            first = searched["constraints"].get(("setup", "rise"))  # both edges meet one closing latch
            tabs = search.tables(pair_at, len(con_slews), start=first[0][0].value if first else None,
                                 ended=lambda kind, f, trials, edge=edge: ended(kind, f, trials, edge))
            for kind, table in tabs.items():
                searched["constraints"][(kind, edge)] = table
        r = bench.ramp_ns(MPW_SLEW)
        lo, hi = r + search.RESOLUTION_NS, r + MPW_WINDOW_NS
        # a CLK high pulse passes GCLK once it lasts about the gate's own delay
        searched["high"] = search.find(lambda w: dk.high_run(s, w), lo, hi, trefs[0],
                                       where=f"{where} {dk.cg.clock} high pulse")
        # writing the latch in a low pulse takes about as long as the enable must lead CLK's edge
        runs = {1: lambda w: dk.low_run(s, dk.vdd, w, regen), 0: lambda w: dk.low_run(s, 0.0, w, regen)}
        guesses = {1: searched["constraints"][("setup", "rise")][0][0].value,
                   0: searched["constraints"][("setup", "fall")][0][0].value}
        searched["low"] = search.widest(runs, lo, hi, guesses, line_ends=False,
                                        where=f"{where} {dk.cg.clock} low pulse writing")
        timed = s.sim_ns  # the leakage run's settling milliseconds apart
        if power:
            dk.point(s, dk.leakage())
        return s.results(), searched, {"runs": s.runs, "sim_ns": timed, "points": s.points}


def leak_when(cg, clk, en, state):
    """The Liberty `when` of a leakage state, in the cell's pins (the output tells the state while
    the clock is high, as the kit writes it)."""
    out = clk and state
    return "&".join(n if v else f"!{n}" for n, v in ((cg.clock, clk), (cg.enable, en), (cg.out, out)))


def from_results(dk, res, slews, loads, con_slews, power=True, searched=None):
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
    if searched is None:
        raise ObtraceError(f"{where}: no constraint searches")
    for kind in ("setup", "hold"):
        data["constraints"][(en, ck, f"{kind}_rising")] = {
            f"{edge}_constraint": [[f.value for f in row] for row in searched["constraints"][(kind, edge)]]
            for edge in ("rise", "fall")}
    low, checked = searched["low"]
    data["mpw"] = {"pin": ck, "rise": searched["high"].value, "fall": low.value, "values": checked}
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
            power=True, max_runs=None):
    """Measured dict of one clock gate on one netlist at one corner (one ngspice session), in the
    latches' layout (latchchar.measure): timing {(CLK, GCLK): (Arc, tables)}, constraints
    {(GATE, CLK, setup_rising | hold_rising): {rise_constraint, fall_constraint}} [GATE slew][CLK
    slew], mpw {pin, rise (high pulse), fall (low pulse), values}, caps, power, leakage, cost."""
    slews = list(slews or bench.SLEWS)
    loads = list(loads or bench.LOADS)
    con_slews = list(con_slews or CON_SLEWS)
    netlists.check_floating(netlist)
    dk = GateDeck(cell, corner_name, Path(netlist), subckt)
    res, searched, cost = run_session(dk, Path(run_dir), slews, loads, con_slews, power, max_runs)
    data = from_results(dk, res, slews, loads, con_slews, power, searched)
    data["cost"] = cost
    return data
