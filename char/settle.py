"""What keeps a characterisation run short, shown at the slowest corner to move no value.

    python -m char.settle [--corner ss_n40C_1v60] [--run build/char/settle]

Each choice that shortens a run is set once as the characteriser has it and once the long way,
on one point per kind of run, and the values compared: each within 0.1 ps (a time) or 0.1 % of
the long way's (LIMIT_PS, LIMIT_REL), else the check fails.

- search stop: a search run ends SEARCH_SETTLE_NS after its last edge or deadline; the long way,
  SETTLE_LONG_NS.  Kinds: a latch's setup and hold
  (D rising and falling, the fastest and the slowest slews), its pulse width; a clock gate's setup
  and hold (the enable rising and falling: passed and blocked edges, the fastest and the slowest
  slews), its high and low pulse.
- search start: a search run's first ramp starts at SEARCH_START; the long way, OPEN_NS later.
  The same kinds.
- table step: a table run's maximum step follows the output's transition where that is longer
  than the input's ramp (bench.tran); the long way, the input's ramp alone.  Kinds: a latch's D->Q
  and enable->Q runs and a gate's CLK->GCLK run, at the largest load and the fastest and slowest
  slews, every value that reaches the Liberty (delays, transitions, energies); and the input-power
  runs, whose step follows a slow ramp (bench.power_tran; the long way, POWER_TMAX_NS throughout),
  at the same slews, every energy.
- table settling: a table run holds each level HOLD_NS + SETTLE_NS_PER_FF per fF after its ramp;
  the long way, twice that.  The same kinds and points.

The report (--out, default <run>/settle.md; the committed copy lib/obtrace_sc/settle.md, made by
`make update-settle` and read by tests/test_char_settle.py) lists each comparison.  A value that is
missing stops the check."""

import argparse
import sys
from contextlib import contextmanager
from pathlib import Path

from char import bench, cellspec, gatechar, latchchar, netlists, search, spice
from obtrace.errors import ObtraceError

REPO = netlists.REPO
CORNER = "ss_n40C_1v60"  # the slowest: the longest deadlines and settling
LATCH, GATE = "ob_dlxtp_1", "ob_dlclkp_1"
LIMIT_PS, LIMIT_REL = 0.1, 0.001
SETTLE_LONG_NS = 3.0


def agree(short, long, time):
    """Within LIMIT_PS (a time, ns) or LIMIT_REL of the long way's value."""
    diff = abs(short - long)
    if time and diff * 1e3 <= LIMIT_PS:
        return True
    return diff <= LIMIT_REL * abs(long)


@contextmanager
def setting(module, **values):
    """The characteriser with some of its settings changed, for the long way."""
    old = {k: getattr(module, k) for k in values}
    for k, v in values.items():
        setattr(module, k, v)
    try:
        yield
    finally:
        for k, v in old.items():
            setattr(module, k, v)


# -- the searches of one point per kind -------------------------------------------------------------
def latch_searches(dk, s):
    """{kind: ns} of ob_dlxtp_1: setup and hold of D rising at the fastest and at the slowest slews
    (where Q follows D's ramp longest), the pulse width."""
    out = {}
    for i in (0, len(bench.CON_SLEWS) - 1):
        r = bench.ramp_ns(bench.CON_SLEWS[i])
        tref = dk.ref_delays(s, dk.d_ref(i, bench.CON_SLEWS[i]), i, 2)
        if i == 0:
            tref0 = tref  # the pulse width's, as the characteriser has it
        for edge, k in (("rise", 0), ("fall", 1)):
            pair = search.Pair(lambda d: dk.data_run(s, edge, r, r, tref[k], d), dk.windows(r, r),
                               f"{dk.name} D {edge}")
            at = f"D {edge}, slew {bench.CON_SLEWS[i]:g} ns"
            out[f"latch setup, {at}"] = pair.find("setup", 0.0).value
            out[f"latch hold, {at}"] = pair.find("hold", -out[f"latch setup, {at}"] + search.FIRST_STEP_NS).value
    regen = bench.Regen(min(tref0))
    m = bench.ramp_ns(bench.MPW_SLEW)
    found, _ = search.widest({1: lambda w: dk.mpw_run(s, dk.vdd, w, regen),
                              0: lambda w: dk.mpw_run(s, 0.0, w, regen)},
                             m + search.RESOLUTION_NS, m + bench.MPW_WINDOW_NS, {1: 0.2, 0: 0.3},
                             line_ends=False, where=f"{dk.name} enable pulse")
    out["latch pulse width"] = found.value
    return out


def gate_searches(dk, s):
    """{kind: ns} of ob_dlclkp_1: the passed and blocked edge (enable rising and falling) at the
    fastest and the slowest slews, the high and low CLK pulses."""
    out = {}
    for i in (0, len(bench.CON_SLEWS) - 1):
        r = bench.ramp_ns(bench.CON_SLEWS[i])
        (tref,) = dk.ref_delays(s, dk.clk_ref(i, bench.CON_SLEWS[i]), i, 1)
        regen = bench.Regen(tref)
        if i == 0:
            tref0, regen0 = tref, regen  # the pulses', as the characteriser has them
        for edge in ("rise", "fall"):
            blocked = [k for k in ("setup", "hold") if not gatechar.enabled_after(k, edge)]
            pair = search.Pair(lambda d: dk.enable_run(s, edge, r, r, tref, d, regen), dk.windows(r, r),
                               f"{dk.name} GATE {edge}", decided=blocked)
            at = f"GATE {edge}, slew {bench.CON_SLEWS[i]:g} ns"
            setup = pair.find("setup", 0.0).value
            out[f"gate {'blocked' if 'setup' in blocked else 'passed'} setup, {at}"] = setup
            out[f"gate {'blocked' if 'hold' in blocked else 'passed'} hold, {at}"] = \
                pair.find("hold", -setup + search.FIRST_STEP_NS).value
    m = bench.ramp_ns(bench.MPW_SLEW)
    lo, hi = m + search.RESOLUTION_NS, m + bench.MPW_WINDOW_NS
    out["gate high pulse"] = search.find(lambda w: dk.high_run(s, w), lo, hi, tref0,
                                         where=f"{dk.name} high pulse").value
    found, _ = search.widest({1: lambda w: dk.low_run(s, dk.vdd, w, regen0),
                              0: lambda w: dk.low_run(s, 0.0, w, regen0)}, lo, hi, {1: 0.3, 0: 0.4},
                             line_ends=False, where=f"{dk.name} low pulse")
    out["gate low pulse"] = found.value
    return out


# -- the table runs at the largest load, fastest and slowest slews -------------------------------------
TABLE_RUNS = {"D->Q": ("d_to_q", "dq"), "enable->Q": ("en_to_q", "eq"), "CLK->GCLK": ("clk_to_out", "ck")}
TABLE_NAMES = ("delay rise", "transition rise", "delay fall", "transition fall", None, None,
               "energy rise", "energy fall")  # RES values 5-6 (charges) reach the Liberty at REF only


def table_values(dk, s, kind, adaptive=True):
    """{(kind, slew, value name): value} of the table runs of `kind` at the largest load."""
    method, key = TABLE_RUNS[kind]
    run = getattr(dk, method)
    out = {}
    j = len(bench.LOADS) - 1
    for i in (0, len(bench.SLEWS) - 1):
        slew = None
        if adaptive:  # the output's transition at the next smaller load, as the characteriser takes it
            dk.point(s, run(i, bench.SLEWS[i], j - 1, bench.LOADS[j - 1]))
            slew = bench.out_slew(s, f"{key}_{i}_{j - 1}", j)
        dk.point(s, run(i, bench.SLEWS[i], j, bench.LOADS[j], slew))
        vals = bench.get(s.results(), f"{key}_{i}_{j}", 10, dk.name)
        for name, v in zip(TABLE_NAMES, vals):
            if name:  # times in ns, energies in J
                out[(kind, bench.SLEWS[i], name)] = v if name.startswith("energy") else v * 1e9
    return out


POWER_NAMES = {LATCH: ("D rise", "D fall", "enable close, D = Q = 0", "enable open, D = Q = 0",
                       "enable close, D = Q = 1", "enable open, D = Q = 1"),
               GATE: ("CLK rise, disabled", "CLK fall, disabled", "GATE rise, open", "GATE fall, open",
                      "GATE fall, closed", "GATE rise, closed")}


def power_values(dk, s, name):
    """{("input power", slew, edge): J} of the input-power runs at the fastest and slowest slews."""
    out = {}
    for i in (0, len(bench.SLEWS) - 1):
        dk.point(s, dk.input_power(i, bench.SLEWS[i]))
        vals = bench.get(s.results(), f"ip_{i}", None, dk.name)
        for edge, v in zip(POWER_NAMES[name], vals):
            out[("input power", bench.SLEWS[i], edge)] = v
    return out


def compare(rows, what, short, long, time_of):
    for key in long:
        if key not in short:
            raise ObtraceError(f"settle: {what}: no value for {key}")
        rows.append((what, key, short[key], long[key], agree(short[key], long[key], time_of(key))))


def check(corner, run_dir, cells_dir=None):
    """Every comparison as rows (what, key, short, long, agrees)."""
    spice.corner(corner)
    rows = []
    decks = {}
    for name, deck in ((LATCH, latchchar.LatchDeck), (GATE, gatechar.GateDeck)):
        netlist, _ = netlists.netlist_for(name, bench.EXTRACT, Path(run_dir) / name, "pex", cells_dir)
        decks[name] = deck(cellspec.CELLS[name], corner, netlist)
    searches = ((LATCH, latch_searches), (GATE, gate_searches))
    for label, long in (("search stop", {"SEARCH_SETTLE_NS": SETTLE_LONG_NS}),
                        ("search start", {"SEARCH_START": bench.SEARCH_START + bench.OPEN_NS})):
        for name, measure in searches:
            dk = decks[name]
            with dk.session(Path(run_dir) / name / label.replace(" ", "_")) as s:
                short_v = measure(dk, s)
                with setting(bench, **long):
                    long_v = measure(dk, s)
            compare(rows, label, short_v, long_v, lambda key: True)
    kinds = ((LATCH, ("D->Q", "enable->Q")), (GATE, ("CLK->GCLK",)))
    for label in ("table step", "table settling"):
        for name, names in kinds:
            dk = decks[name]
            with dk.session(Path(run_dir) / name / label.replace(" ", "_")) as s:
                for kind in names:
                    short_v = table_values(dk, s, kind)
                    if label == "table step":
                        long_v = table_values(dk, s, kind, adaptive=False)
                    else:
                        with setting(bench, HOLD_NS=2 * bench.HOLD_NS, SETTLE_NS_PER_FF=2 * bench.SETTLE_NS_PER_FF):
                            long_v = table_values(dk, s, kind)
                    compare(rows, label, short_v, long_v, lambda key: "energy" not in key[2])
                if label == "table step":
                    short_v = power_values(dk, s, name)
                    with setting(bench, POWER_STEPS=float("inf")):
                        long_v = power_values(dk, s, name)
                    compare(rows, label, short_v, long_v, lambda key: False)
    return rows


def report(rows, corner):
    text = [f"# What keeps a run short, at {corner}", "",
            f"Made by `python -m char.settle --corner {corner}` (char/settle.py).  Each value as the "
            "characteriser has it and the long way;",
            f"agrees: within {LIMIT_PS:g} ps (a time) or {LIMIT_REL * 100:g} %.", "",
            "| choice | value | short | long way | agrees |", "|---|---|---|---|---|"]
    for what, key, a, b, ok in rows:
        name = key if isinstance(key, str) else f"{key[0]} slew {key[1]:g} ns {key[2]}"
        text.append(f"| {what} | {name} | {a:.6g} | {b:.6g} | {'yes' if ok else 'NO'} |")
    return "\n".join(text) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=CORNER, choices=list(spice.CORNERS))
    ap.add_argument("--run", default=str(REPO / "build" / "char" / "settle"))
    ap.add_argument("--cells-dir", default=None)
    ap.add_argument("--out", default=None, help="the report (default <run>/settle.md)")
    args = ap.parse_args(argv)
    try:
        rows = check(args.corner, Path(args.run), args.cells_dir)
    except ObtraceError as err:
        print(f"settle: {err}", file=sys.stderr)
        return err.exit_code
    out = Path(args.out) if args.out else Path(args.run) / "settle.md"
    out.write_text(report(rows, args.corner))
    bad = [r for r in rows if not r[4]]
    for what, key, a, b, _ in bad:
        print(f"settle: {what} {key}: {a:.6g} against {b:.6g} the long way")
    print(f"settle: {len(rows) - len(bad)} of {len(rows)} values agree ({out})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
