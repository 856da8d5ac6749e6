"""char/crosscheck.py, the bench independent of the characteriser, on the committed Liberty of both
CI corners (every logic cell; one ngspice session per cell and corner, measured once per test run):

- the committed files pass;
- damaged copies fail, each naming the damaged entry: a value halved, a value doubled, cell_rise and
  cell_fall swapped, rise_constraint and fall_constraint swapped (setup and hold; a latch's at each
  of its two enable slews where the pair lies apart, and every pair apart at one), positive and
  negative unate swapped, setup in place of hold (the two timing_types exchanged), min_pulse_width
  written as the smaller of the two data values (min taken for max); halving and doubling are also
  swept over every compared number, each alone;
- the clock gate ob_dlclkp_1 as well: its four constraints halved, setup and hold exchanged, rise and
  fall swapped in its constraints and in its CLK->GCLK delays and transitions, the CLK pulse widths
  high and low swapped (caught where the two lie apart past the bound) or halved, the low one written as the smaller of its two enable values, the
  CLK->GCLK arc made negative_unate or an edge arc, its constraints made falling-edge ones, and its
  kind and latch (clock_gating_integrated_cell, statetable) changed;
- the gates: an entry moved from the bench value by 1.1 x its bound either way fails, by 0.9 x
  passes; timing on a value large enough for the 5 % bound and on one small enough for the 2 ps
  bound; capacitance, internal power and leakage on their 10 % bound;
- the command line exits 1 on a damaged copy (from the kept bench values, no new session) and 3
  without the kit.
Needs the kit: without it, 'nokit'."""

import ast
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import fresh_run

from char import crosscheck, libfile

REPO = Path(__file__).resolve().parents[1]
RUN = REPO / "build" / "tests" / "crosscheck"
LIBS = {c: REPO / "lib" / "obtrace_sc" / f"obtrace_sc__{c}.lib" for c in crosscheck.CI_CORNERS}
LATCHES = ("ob_dlxtp_1", "ob_dlxtn_1")
GATE = "ob_dlclkp_1"  # the clock gate
GATE_STEPS = (1.1, -1.1, 0.9, -0.9)  # x the bound: past it either way (fails), inside (passes)


# ---- Liberty copies: the parsed tree written back (a test tool; the project's writer is not used)

def _q(v):
    return v if re.fullmatch(r"[\w.+-]+", v) else f'"{v}"'


def dump(group, depth=0):
    pad, out = "  " * depth, []
    for it in group.items:
        if isinstance(it, libfile.Group):
            out.append(f"{pad}{it.name} ({', '.join(_q(a) for a in it.args)}) {{")
            out += dump(it, depth + 1)
            out.append(pad + "}")
        elif it[0] == "simple":
            out.append(f"{pad}{it[1]} : {_q(it[2])};")
        else:
            out.append(f"{pad}{it[1]} ({', '.join(_q(a) for a in it[2])});")
    return out


def write_copy(lib, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"library ({lib.args[0]}) {{"] + dump(lib, 1) + ["}"]) + "\n")
    return path


def poke(at, fn):
    """Set the number a Row points at to fn(number); returns the old item (unpoke restores it)."""
    group, k, r, c = at
    old = group.items[k]
    if old[0] == "simple":
        group.items[k] = ("simple", old[1], repr(fn(float(old[2]))))
    else:
        rows = list(old[2])
        nums = libfile.numbers([rows[r]])
        nums[c] = fn(nums[c])
        rows[r] = ", ".join(repr(x) for x in nums)
        group.items[k] = ("complex", old[1], rows)
    return old


def unpoke(at, old):
    at[0].items[at[1]] = old


def timing_groups(lib):
    """(cell, pin, group) of every timing group of the logic cells."""
    for c in lib.groups("cell"):
        for p in c.groups("pin"):
            for t in p.groups("timing"):
                yield c.args[0], p.args[0], t


def set_simple(group, name, value):
    for k, it in enumerate(group.items):
        if not isinstance(it, libfile.Group) and it[1] == name:
            group.items[k] = ("simple", name, value)
            return
    raise KeyError(name)


# ---- the bench, once per test run

@pytest.fixture(scope="module")
def run_dir():
    return fresh_run(RUN)


@pytest.fixture(scope="module")
def bench(run_dir):
    """The committed Liberty of both CI corners against the bench: (ok, report, {corner: {cell: m}})."""
    return crosscheck.check([LIBS[c] for c in crosscheck.CI_CORNERS], run_root=run_dir / "bench")


def fresh(corner):
    return libfile.read(LIBS[corner])


def missed(lib, bench, corner):
    return [r.entry for r in crosscheck.misses(crosscheck.compare(lib, bench[2][corner]))]


def caught(got, expect, bench, corner):
    """The damage fails exactly where expected: every expected entry misses, and nothing else misses
    that the undamaged file does not (a miss of the committed file is test_committed_liberty_passes's)."""
    base = set(missed(fresh(corner), bench, corner))
    return set(expect) <= set(got) and set(got) - set(expect) <= base


def rows_of(bench, corner):
    return crosscheck.compare(fresh(corner), bench[2][corner])


# ---- the committed Liberty

def test_committed_liberty_passes(bench):
    ok, report, measured = bench
    assert ok, "\n".join(report)
    for corner in crosscheck.CI_CORNERS:
        cells = {v.name for v in crosscheck.logic_cells(fresh(corner))}
        assert set(measured[corner]) == cells and "ob_inv_1" in cells
        assert set(LATCHES) <= cells, f"{corner}: the committed Liberty has no latches yet"
        assert GATE in cells, f"{corner}: the committed Liberty has no clock gate yet"


def test_every_entry_type_is_compared(bench):
    """Per latch and corner: 8 delay/transition tables, 2 senses, 2 edge types, 4 constraints at each
    of two enable slews, 1 pulse width, 6 capacitances, 10 internal-power values (Q from D and from the
    enable, D closed, the enable in two states), 6 leakage states and the cell leakage."""
    for corner in crosscheck.CI_CORNERS:
        rows = rows_of(bench, corner)
        for cell in LATCHES:
            mine = [r for r in rows if r.entry.startswith(cell + " ") and r.ok is not None]
            count = lambda pat: sum(bool(re.search(pat, r.entry)) for r in mine)
            assert count(r"<-\S+ (cell|rise_transition|fall_transition)") == 8
            assert count(r"timing_sense$") == 2 and count(r"<-\S+ timing_type$") == 2
            assert count(r" (setup|hold)_\w+ (rise|fall)_constraint ns$") == 4
            assert count(r" (setup|hold)_\w+ (rise|fall)_constraint ns at \w+ slew 0.01$") == 4
            assert count(r"min_pulse_width") == 1
            assert count(r"capacitance pF") == 6
            assert count(r"internal.* (rise|fall)_power") == 10
            assert count(r"leakage when") == 6 and count(r"cell_leakage_power") == 1
            assert count(r"latch enable") == 1


def test_every_entry_type_of_the_gate_is_compared(bench):
    """Per corner: kind, statetable and state_function; the CLK->GCLK arc's 4 delay/transition tables,
    sense and type; 4 constraints and their 2 types; the 2 CLK pulse widths; 6 capacitances; 8
    internal-power values (GCLK from CLK, CLK while disabled, GATE with CLK low and high); 6 leakage
    states and the cell leakage."""
    for corner in crosscheck.CI_CORNERS:
        mine = [r for r in rows_of(bench, corner) if r.entry.startswith(GATE + " ") and r.ok is not None]
        count = lambda pat: sum(bool(re.search(pat, r.entry)) for r in mine)
        assert count(r"clock_gating_integrated_cell$") == 1 and count(r" statetable ") == 1
        assert count(r"GCLK state_function$") == 1
        assert count(r"GCLK<-CLK (cell|rise_transition|fall_transition)") == 4
        assert count(r"GCLK<-CLK timing_sense$") == 1 and count(r"GCLK<-CLK timing_type$") == 1
        assert count(r"GATE (setup|hold)_rising (rise|fall)_constraint ns") == 4
        assert count(r"GATE (setup|hold)_rising timing_type$") == 2
        assert count(r"CLK min_pulse_width (rise|fall)_constraint ns") == 2
        assert count(r"capacitance pF") == 6
        assert count(r"GCLK<-CLK internal (rise|fall)_power") == 2
        assert count(r"CLK internal when !GATE (rise|fall)_power") == 2
        assert count(r"GATE internal when (!CLK|CLK) (rise|fall)_power") == 4
        assert count(r"leakage when") == 6 and count(r"cell_leakage_power") == 1
        assert len(mine) == 3 + 6 + 6 + 2 + 6 + 8 + 7


# ---- damaged copies, each written to a file and read back

def damaged(run_dir, corner, name, edit):
    """A copy of the committed Liberty with `edit` applied (it returns the entries that must miss),
    written to a file and read back: (those entries, the copy)."""
    lib = fresh(corner)
    expect = edit(lib)
    path = write_copy(lib, run_dir / "damaged" / corner / f"{name}.lib")
    return expect, libfile.read(path)


def _row(bench, corner, pattern):
    found = [r for r in rows_of(bench, corner) if re.fullmatch(pattern, r.entry)]
    assert len(found) == 1, (pattern, [r.entry for r in found])
    return found[0]


@pytest.mark.parametrize("corner", crosscheck.CI_CORNERS)
@pytest.mark.parametrize("factor", (0.5, 2.0))
def test_value_halved_or_doubled_fails_naming_it(bench, run_dir, corner, factor):
    for pattern in (r"ob_dlxtp_1 Q<-D cell_rise ns", r"ob_inv_1 Y<-A cell_fall ns",
                    r"ob_dlxtn_1 D setup_rising fall_constraint ns"):
        target = _row(bench, corner, pattern)

        def edit(lib):
            at = [r.at for r in crosscheck.compare(lib, bench[2][corner]) if r.entry == target.entry][0]
            poke(at, lambda v: v * factor)
            return [target.entry]
        expect, lib = damaged(run_dir, corner, f"x{factor}_{pattern.split()[0]}", edit)
        got = missed(lib, bench, corner)
        assert caught(got, expect, bench, corner), (expect, got)


def test_every_number_halved_or_doubled_alone(bench):
    """Each compared number halved, then doubled, alone: only that entry fails -- unless the bench value
    is so near zero that half of it is inside the 2 ps bound (listed; none may be anything else)."""
    spared = []
    for corner in crosscheck.CI_CORNERS:
        lib = fresh(corner)
        base = set(missed(lib, bench, corner))
        rows = [r for r in crosscheck.compare(lib, bench[2][corner]) if r.at is not None]
        for r in rows:
            for factor in (0.5, 2.0):
                old = poke(r.at, lambda v: v * factor)
                got = set(missed(lib, bench, corner))
                unpoke(r.at, old)
                lib_v, bench_v = r.values
                if abs(lib_v * factor - bench_v) > crosscheck.bound(r.kind, bench_v):
                    assert r.entry in got and got - {r.entry} <= base, (factor, r.entry, got)
                else:
                    assert got <= base and r.kind == "time" and abs(bench_v) < 2 * crosscheck.TIME_ABS
                    spared.append(f"{corner} {r.entry} {bench_v * 1e3:+.2f} ps x{factor}")
    print("inside the bound when halved/doubled:", spared)
    assert len(spared) <= 4


def _apart(bench, corner, entry, other):
    """The bench values of two entries (a rise and a fall) lie apart past the bound of either."""
    rows = {r.entry: r for r in rows_of(bench, corner)}
    a, b = rows[entry].values[1], rows[other].values[1]
    return abs(a - b) > max(crosscheck.bound("time", a), crosscheck.bound("time", b))


@pytest.mark.parametrize("corner", crosscheck.CI_CORNERS)
def test_rise_and_fall_swapped_fail(bench, run_dir, corner):
    """cell_rise <-> cell_fall in every output timing group; rise_constraint <-> fall_constraint in
    every setup and hold group.  Each swapped pair fails on both its entries at every point where the
    bench's two values lie apart past the bound, and every pair lies apart at one point at least (a
    latch's constraints are benched at two enable slews, as a pair may meet at one)."""
    pairs = []

    def edit(lib):
        expect = []
        for cell, pin, t in timing_groups(lib):
            ttype = t.attr("timing_type") or "combinational"
            if ttype == "min_pulse_width":
                continue
            pair = ("cell_rise", "cell_fall") if t.groups("cell_rise") else ("rise_constraint", "fall_constraint")
            a, b = t.groups(pair[0])[0], t.groups(pair[1])[0]
            a.name, b.name = pair[1], pair[0]
            where = f"{cell} {pin}<-{t.attr('related_pin')}" if pair[0] == "cell_rise" else f"{cell} {pin} {ttype}"
            points = [""]
            if cell in LATCHES and pair[0] == "rise_constraint":
                points.append(f" at {t.attr('related_pin')} slew {crosscheck.CON_EN_SLEW_2:g}")
            apart = []
            for at in points:
                e = [f"{where} {pair[0]} ns{at}", f"{where} {pair[1]} ns{at}"]
                if _apart(bench, corner, *e):
                    expect += e
                    apart.append(at)
            pairs.append((where, apart))
        return sorted(expect)
    expect, lib = damaged(run_dir, corner, "rise_fall_swapped", edit)
    got = missed(lib, bench, corner)
    assert caught(got, expect, bench, corner), (expect, got)
    # inverter arc; 2 arcs and setup + hold per latch; the gate's arc, setup and hold
    assert len(pairs) == 1 + 2 * 2 + 2 * 2 + 3
    assert all(apart for _, apart in pairs), [w for w, apart in pairs if not apart]


@pytest.mark.parametrize("corner", crosscheck.CI_CORNERS)
def test_unate_swapped_fails(bench, run_dir, corner):
    swap = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}

    def edit(lib):
        expect = []
        for cell, pin, t in timing_groups(lib):
            if t.attr("timing_sense") in swap:
                set_simple(t, "timing_sense", swap[t.attr("timing_sense")])
                expect.append(f"{cell} {pin}<-{t.attr('related_pin')} timing_sense")
        return sorted(expect)
    expect, lib = damaged(run_dir, corner, "unate_swapped", edit)
    got = missed(lib, bench, corner)
    assert caught(got, expect, bench, corner), (expect, got)
    assert len(expect) == 4  # ob_inv_1 A->Y, D->Q of each latch, the gate's CLK->GCLK


@pytest.mark.parametrize("corner", crosscheck.CI_CORNERS)
def test_setup_in_place_of_hold_fails(bench, run_dir, corner):
    def edit(lib):
        expect = []
        for cell in LATCHES + (GATE,):
            groups = [(pin, t) for c, pin, t in timing_groups(lib) if c == cell
                      and re.match(r"(setup|hold)_", t.attr("timing_type") or "")]
            assert len(groups) == 2
            (pin, a), (_, b) = groups
            ta, tb = a.attr("timing_type"), b.attr("timing_type")
            set_simple(a, "timing_type", tb)
            set_simple(b, "timing_type", ta)
            points = [""] + ([f" at {a.attr('related_pin')} slew {crosscheck.CON_EN_SLEW_2:g}"]
                             if cell in LATCHES else [])
            expect += [f"{cell} {pin} {t} {c}_constraint ns{at}" for t in (ta, tb) for c in ("rise", "fall")
                       for at in points]
        return sorted(expect)
    expect, lib = damaged(run_dir, corner, "setup_for_hold", edit)
    got = missed(lib, bench, corner)
    assert caught(got, expect, bench, corner), (expect, got)


@pytest.mark.parametrize("corner", crosscheck.CI_CORNERS)
def test_min_taken_for_max_pulse_width_fails(bench, run_dir, corner):
    """min_pulse_width written as the smaller of the bench's two data values: caught wherever the two
    differ by more than the bound (the bench knows both; the figures are in the assertion text)."""
    found = []
    for cell in LATCHES:
        mpw = bench[2][corner][cell]["min_pulse_width"]
        narrow = min(mpw["new_1"], mpw["new_0"])
        (table, wide), = mpw["tables"].items()
        assert wide == max(mpw["new_1"], mpw["new_0"])
        target = _row(bench, corner, rf"{cell} \S+ min_pulse_width {table} ns")

        def edit(lib):
            at = [r.at for r in crosscheck.compare(lib, bench[2][corner]) if r.entry == target.entry][0]
            poke(at, lambda v: narrow)
            return [target.entry]
        expect, lib = damaged(run_dir, corner, f"mpw_min_{cell}", edit)
        got = missed(lib, bench, corner)
        apart = abs(wide - narrow) > crosscheck.bound("time", wide)
        assert caught(got, expect if apart else [], bench, corner), (cell, mpw, got)
        if not apart:
            assert expect[0] not in got
        found.append(apart)
    assert found[0], f"ob_dlxtp_1 at {corner}: its two data values do not differ past the bound"


# ---- the clock gate: damaged copies, each failing on exactly the entries it names

def _gate_group(lib, pin, ttype=None):
    """The gate's pin group, or that pin's timing group of timing_type ttype."""
    cell = [c for c in lib.groups("cell") if c.args == [GATE]][0]
    p = [x for x in cell.groups("pin") if x.args == [pin]][0]
    if ttype is None:
        return p
    found = [t for t in p.groups("timing") if (t.attr("timing_type") or "combinational") == ttype]
    assert len(found) == 1, (pin, ttype)
    return found[0]


def _scale(table, factor):
    """Every number of a table multiplied by factor."""
    for k, it in enumerate(table.items):
        if not isinstance(it, libfile.Group) and it[0] == "complex" and it[1] == "values":
            rows = [", ".join(repr(x * factor) for x in libfile.numbers([r])) for r in it[2]]
            table.items[k] = ("complex", "values", rows)


def _swap(group, a, b):
    ga, gb = group.groups(a)[0], group.groups(b)[0]
    ga.name, gb.name = b, a


def _constraints_halved(lib, m):
    out = []
    for kind in ("setup", "hold"):
        t = _gate_group(lib, "GATE", f"{kind}_rising")
        for c in ("rise", "fall"):
            _scale(t.groups(f"{c}_constraint")[0], 0.5)
            out.append(f"{GATE} GATE {kind}_rising {c}_constraint ns")
    return out


def _setup_hold_exchanged(lib, m):
    a, b = _gate_group(lib, "GATE", "setup_rising"), _gate_group(lib, "GATE", "hold_rising")
    set_simple(a, "timing_type", "hold_rising")
    set_simple(b, "timing_type", "setup_rising")
    return [f"{GATE} GATE {k}_rising {c}_constraint ns" for k in ("setup", "hold") for c in ("rise", "fall")]


def _constraint_rise_fall_swapped(lib, m):
    out = []
    for kind in ("setup", "hold"):
        _swap(_gate_group(lib, "GATE", f"{kind}_rising"), "rise_constraint", "fall_constraint")
        out += [f"{GATE} GATE {kind}_rising {c}_constraint ns" for c in ("rise", "fall")]
    return out


def _delay_rise_fall_swapped(lib, m):
    t = _gate_group(lib, "GCLK", "combinational")
    _swap(t, "cell_rise", "cell_fall")
    _swap(t, "rise_transition", "fall_transition")
    return [f"{GATE} GCLK<-CLK {n} ns" for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]


def _mpw_high_low_swapped(lib, m):
    """Caught where the bench's high and low pulses lie apart past the bound; where they do not, the
    swapped file is as right as the committed one at the only point a scalar has, and nothing may
    miss (ob_dlclkp_1 since its GATE buffer was sized: high 143.8 / low 144.9 ps at tt, 225.2 / 215.9
    at ss 125 C; before, 153 / 188 and 241 / 295)."""
    _swap(_gate_group(lib, "CLK", "min_pulse_width"), "rise_constraint", "fall_constraint")
    high, low = m["min_pulse_width"]["tables"]["rise_constraint"], m["min_pulse_width"]["tables"]["fall_constraint"]
    if abs(high - low) <= max(crosscheck.bound("time", high), crosscheck.bound("time", low)):
        return []
    return [f"{GATE} CLK min_pulse_width {c}_constraint ns" for c in ("rise", "fall")]


def _mpw_halved(lib, m):
    t = _gate_group(lib, "CLK", "min_pulse_width")
    for c in ("rise", "fall"):
        _scale(t.groups(f"{c}_constraint")[0], 0.5)
    return [f"{GATE} CLK min_pulse_width {c}_constraint ns" for c in ("rise", "fall")]


def _mpw_low_min_for_max(lib, m):
    """The low pulse written as the narrower of the two enable values the bench found."""
    mpw = m["min_pulse_width"]
    narrow = min(mpw["low_1"], mpw["low_0"])
    assert mpw["tables"]["fall_constraint"] - narrow > crosscheck.bound("time", mpw["tables"]["fall_constraint"])
    t = _gate_group(lib, "CLK", "min_pulse_width").groups("fall_constraint")[0]
    for k, it in enumerate(t.items):
        if not isinstance(it, libfile.Group) and it[1] == "values":
            t.items[k] = ("complex", "values", [repr(narrow)])
    return [f"{GATE} CLK min_pulse_width fall_constraint ns"]


def _arc_negative_unate(lib, m):
    set_simple(_gate_group(lib, "GCLK", "combinational"), "timing_sense", "negative_unate")
    return [f"{GATE} GCLK<-CLK timing_sense"]


def _arc_edge(edge):
    def edit(lib, m):
        set_simple(_gate_group(lib, "GCLK", "combinational"), "timing_type", f"{edge}_edge")
        return [f"{GATE} GCLK<-CLK timing_type"]
    return edit


def _constraints_falling(lib, m):
    for kind in ("setup", "hold"):
        set_simple(_gate_group(lib, "GATE", f"{kind}_rising"), "timing_type", f"{kind}_falling")
    return [f"{GATE} GATE {kind}_falling timing_type" for kind in ("setup", "hold")]


def _kind_negedge(lib, m):
    cell = [c for c in lib.groups("cell") if c.args == [GATE]][0]
    set_simple(cell, "clock_gating_integrated_cell", "latch_negedge")
    return [f"{GATE} clock_gating_integrated_cell"]


def _latch_open_while_high(lib, m):
    cell = [c for c in lib.groups("cell") if c.args == [GATE]][0]
    set_simple(cell.groups("statetable")[0], "table", "L - : - : N, H L : - : L, H H : - : H")
    return [f"{GATE} statetable next M per (CLK, GATE)"]


GATE_DAMAGES = {
    "constraints halved": _constraints_halved,
    "setup and hold exchanged": _setup_hold_exchanged,
    "constraint rise and fall swapped": _constraint_rise_fall_swapped,
    "delay and transition rise and fall swapped": _delay_rise_fall_swapped,
    "min_pulse_width high and low swapped": _mpw_high_low_swapped,
    "min_pulse_width halved": _mpw_halved,
    "min_pulse_width low: min taken for max": _mpw_low_min_for_max,
    "CLK->GCLK negative_unate": _arc_negative_unate,
    "CLK->GCLK rising_edge": _arc_edge("rising"),
    "CLK->GCLK falling_edge": _arc_edge("falling"),
    "constraints on the falling edge": _constraints_falling,
    "latch_negedge": _kind_negedge,
    "latch transparent while CLK high": _latch_open_while_high,
}


@pytest.mark.parametrize("corner", crosscheck.CI_CORNERS)
@pytest.mark.parametrize("damage", GATE_DAMAGES)
def test_gate_damage_fails_naming_it(bench, run_dir, corner, damage):
    m = bench[2][corner][GATE]
    name = re.sub(r"\W+", "_", damage)
    expect, lib = damaged(run_dir, corner, f"gate_{name}", lambda lib: GATE_DAMAGES[damage](lib, m))
    got = missed(lib, bench, corner)
    assert caught(got, expect, bench, corner), (damage, expect, got)


# ---- gates just past their limit, on copies with one entry moved relative to the bench value

def _gate_rows(bench, corner):
    """The entries the gates are tried on: the largest timing value (5 % bound), the timing value
    nearest zero (2 ps bound) if one is below 20 ps, and one capacitance, internal power and leakage
    (10 % bound)."""
    rows = [r for r in rows_of(bench, corner) if r.at is not None]
    timing = sorted((r for r in rows if r.kind == "time"), key=lambda r: abs(r.values[1]))
    picks = {"time, 5 %": timing[-1]}
    if abs(timing[0].values[1]) < 0.02:
        picks["time, 2 ps"] = timing[0]
    for kind in ("cap", "power", "leak"):
        picks[f"{kind}, 10 %"] = max((r for r in rows if r.kind == kind), key=lambda r: abs(r.values[1]))
    big = picks["time, 5 %"].values[1]
    assert crosscheck.TIME_REL * abs(big) > 2 * crosscheck.TIME_ABS  # the relative bound rules there
    if "time, 2 ps" in picks:
        assert crosscheck.TIME_REL * abs(picks["time, 2 ps"].values[1]) < 0.5 * crosscheck.TIME_ABS
    return picks


@pytest.mark.parametrize("corner", crosscheck.CI_CORNERS)
def test_gates_fail_just_past_and_pass_just_inside(bench, run_dir, corner):
    picks = _gate_rows(bench, corner)
    for what, target in picks.items():
        for step in GATE_STEPS:
            bench_v = target.values[1]
            moved = bench_v + step * crosscheck.bound(target.kind, bench_v)

            def edit(lib):
                at = [r.at for r in crosscheck.compare(lib, bench[2][corner]) if r.entry == target.entry][0]
                poke(at, lambda v: moved)
                return [target.entry] if abs(step) > 1 else []
            expect, lib = damaged(run_dir, corner, f"gate_{target.kind}_{step:+.1f}", edit)
            got = missed(lib, bench, corner)
            assert caught(got, expect, bench, corner), (what, step, target.entry, got)
            assert (target.entry in got) is (abs(step) > 1)


def test_timing_gate_absolute_side_on_numbers():
    """The 2 ps side on synthetic numbers as well, at a bench value of 10 ps (5 % of it is 0.5 ps) and
    at 0; and the 5 % side at 1 ns (50 ps); both signs."""
    for bench_v, limit in ((0.010, 0.002), (0.0, 0.002), (-0.010, 0.002), (1.0, 0.05)):
        assert crosscheck.bound("time", bench_v) == pytest.approx(limit)
        for step in GATE_STEPS:
            row = crosscheck.judge("t", "time", bench_v + step * limit, bench_v)
            assert row.ok is (abs(step) < 1), (bench_v, step)
    for kind in ("cap", "power", "leak"):
        for step in GATE_STEPS:
            assert crosscheck.judge("x", kind, 1e-3 * (1 + step * 0.10), 1e-3).ok is (abs(step) < 1)


# ---- the command line and the rules of the bench

def test_command_line_on_a_damaged_copy(bench, run_dir):
    """Exit 1 and the miss named in the printed table; the bench values are reused, not re-simulated."""
    corner = crosscheck.CI_CORNERS[0]
    lib = fresh(corner)
    target = [r for r in crosscheck.compare(lib, bench[2][corner]) if r.entry == "ob_inv_1 Y<-A cell_rise ns"][0]
    poke(target.at, lambda v: v / 2)
    path = write_copy(lib, run_dir / "damaged" / corner / "cli_halved.lib")
    proc = subprocess.run([sys.executable, "-m", "char.crosscheck", "--lib", str(path), "--cells", "ob_inv_1",
                           "--run", str(run_dir / "bench")], capture_output=True, text=True, cwd=REPO)
    assert proc.returncode == 1, proc.stderr
    assert "| ob_inv_1 Y<-A cell_rise ns |" in proc.stdout and "| MISS |" in proc.stdout
    assert sum("| MISS |" in l for l in proc.stdout.splitlines()) == 1
    assert "ob_inv_1 reused" in proc.stdout and proc.stdout.rstrip().endswith("FAIL")


def test_nokit_is_reported(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert crosscheck.main(["--run", str(RUN / "nokit")]) == 3
    assert "nokit" in capsys.readouterr().err


def test_bench_shares_no_code_with_the_characteriser():
    """No import of the characteriser (charlib, latchchar, gatechar), what its benches share (bench,
    cellspec) or its runner (spice); of char.libfile only the reader."""
    tree = ast.parse((REPO / "char" / "crosscheck.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            names |= {f"{node.module}.{a.name}" for a in node.names}
        elif isinstance(node, ast.Import):
            names |= {a.name for a in node.names}
    forbidden = {"char.charlib", "char.latchchar", "char.gatechar", "char.bench", "char.spice",
                 "char.model_vs_spice", "char.cellspec"}
    assert not names & forbidden
    used = set(re.findall(r"libfile\.(\w+)", (REPO / "char" / "crosscheck.py").read_text()))
    assert used <= {"read", "parse", "numbers", "Group"}, used
    # at run time: char.libfile, whose reader the bench uses, loads char.bench, char.spice and char.cellspec
    # for its writer; none of the measuring modules is loaded
    code = ("import sys, char.crosscheck; print(' '.join(m for m in ('char.charlib', 'char.latchchar', "
            "'char.gatechar', 'char.model_vs_spice') if m in sys.modules))")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=REPO)
    assert out.returncode == 0 and out.stdout.strip() == "", out.stdout + out.stderr
