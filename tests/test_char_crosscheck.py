"""char/crosscheck.py, the bench independent of the characteriser, on the committed Liberty of both
CI corners (every logic cell; one ngspice session per cell and corner, measured once per test run):

- the committed files pass;
- damaged copies fail, each naming the damaged entry: a value halved, a value doubled, cell_rise and
  cell_fall swapped, rise_constraint and fall_constraint swapped (setup and hold), positive and
  negative unate swapped, setup in place of hold (the two timing_types exchanged), min_pulse_width
  written as the smaller of the two data values (min taken for max); halving and doubling are also
  swept over every compared number, each alone;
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


def test_every_entry_type_is_compared(bench):
    """Per latch and corner: 8 delay/transition tables, 2 senses, 2 edge types, 4 constraints, 1 pulse
    width, 6 capacitances, 10 internal-power values (Q from D and from the enable, D closed, the
    enable in two states), 6 leakage states and the cell leakage."""
    for corner in crosscheck.CI_CORNERS:
        rows = rows_of(bench, corner)
        for cell in LATCHES:
            mine = [r for r in rows if r.entry.startswith(cell + " ") and r.ok is not None]
            count = lambda pat: sum(bool(re.search(pat, r.entry)) for r in mine)
            assert count(r"<-\S+ (cell|rise_transition|fall_transition)") == 8
            assert count(r"timing_sense$") == 2 and count(r"<-\S+ timing_type$") == 2
            assert count(r" (setup|hold)_\w+ (rise|fall)_constraint") == 4
            assert count(r"min_pulse_width") == 1
            assert count(r"capacitance pF") == 6
            assert count(r"internal.* (rise|fall)_power") == 10
            assert count(r"leakage when") == 6 and count(r"cell_leakage_power") == 1
            assert count(r"latch enable") == 1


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


@pytest.mark.parametrize("corner", crosscheck.CI_CORNERS)
def test_rise_and_fall_swapped_fail(bench, run_dir, corner):
    """cell_rise <-> cell_fall in every output timing group; rise_constraint <-> fall_constraint in
    every setup and hold group.  Each swapped pair fails on both its entries."""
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
            expect += [f"{where} {pair[0]} ns", f"{where} {pair[1]} ns"]
        return sorted(expect)
    expect, lib = damaged(run_dir, corner, "rise_fall_swapped", edit)
    got = missed(lib, bench, corner)
    assert caught(got, expect, bench, corner), (expect, got)
    assert len(expect) == 2 * (1 + 2 * 2 + 2 * 2)  # inverter arc; 2 arcs and setup + hold per latch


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
    assert len(expect) == 3  # ob_inv_1 A->Y, and D->Q of each latch


@pytest.mark.parametrize("corner", crosscheck.CI_CORNERS)
def test_setup_in_place_of_hold_fails(bench, run_dir, corner):
    def edit(lib):
        expect = []
        for cell in LATCHES:
            groups = [(pin, t) for c, pin, t in timing_groups(lib) if c == cell
                      and re.match(r"(setup|hold)_", t.attr("timing_type") or "")]
            assert len(groups) == 2
            (pin, a), (_, b) = groups
            ta, tb = a.attr("timing_type"), b.attr("timing_type")
            set_simple(a, "timing_type", tb)
            set_simple(b, "timing_type", ta)
            expect += [f"{cell} {pin} {t} {c}_constraint ns" for t in (ta, tb) for c in ("rise", "fall")]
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
        target = _row(bench, corner, rf"{cell} \S+ min_pulse_width \w+ ns")

        def edit(lib):
            at = [r.at for r in crosscheck.compare(lib, bench[2][corner]) if r.entry == target.entry][0]
            poke(at, lambda v: narrow)
            return [target.entry]
        expect, lib = damaged(run_dir, corner, f"mpw_min_{cell}", edit)
        got = missed(lib, bench, corner)
        apart = abs(mpw["value"] - narrow) > crosscheck.bound("time", mpw["value"])
        assert caught(got, expect if apart else [], bench, corner), (cell, mpw, got)
        if not apart:
            assert expect[0] not in got
        found.append(apart)
    assert found[0], f"ob_dlxtp_1 at {corner}: its two data values do not differ past the bound"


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
    """No import of the characteriser or its runner; of char.libfile only the reader."""
    tree = ast.parse((REPO / "char" / "crosscheck.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            names |= {f"{node.module}.{a.name}" for a in node.names}
        elif isinstance(node, ast.Import):
            names |= {a.name for a in node.names}
    forbidden = {"char.charlib", "char.latchchar", "char.spice", "char.model_vs_spice", "char.cellspec"}
    assert not names & forbidden
    used = set(re.findall(r"libfile\.(\w+)", (REPO / "char" / "crosscheck.py").read_text()))
    assert used <= {"read", "parse", "numbers", "Group"}, used
    code = ("import sys, char.crosscheck; "
            "print(' '.join(m for m in ('char.charlib', 'char.latchchar', 'char.model_vs_spice') if m in sys.modules))")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=REPO)
    assert out.returncode == 0 and out.stdout.strip() == "", out.stdout + out.stderr
