"""The committed Liberty files: regenerated from ngspice they agree with lib/ (a copy with one delay
halved does not; each tolerance of the comparison holds just inside its limits and not just past them,
relative and absolute, for timing, capacitance and leakage); OpenSTA and Yosys read them clean (a syntax
error, an unknown attribute or a bad value does not pass), each library is named after its corner and
its limits are its tables' ends (a library named obtrace_sc, an output without max_transition, or a
max_capacitance short of the last load does not pass); a hold too short for the output to settle
stops the characterisation.  Needs the kit: without it, 'nokit'."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import fresh_run


REPO = Path(__file__).resolve().parents[1]
from char import charlib, latchchar, libfile, read_lib_check

RUN = REPO / "build" / "tests" / "char" / "lib"
LIBDIR = REPO / "lib" / "obtrace_sc"
TT = charlib.lib_path(LIBDIR, "tt_025C_1v80")
SS = charlib.lib_path(LIBDIR, "ss_125C_1v60")
# template names carry the table sizes (libfile.template_name); a table's values are read row by row
DEL = libfile.template_name("del", charlib.SLEWS, charlib.LOADS)
PWR = libfile.template_name("pwr", charlib.SLEWS, charlib.LOADS)
CON = libfile.template_name("con", latchchar.CON_SLEWS, latchchar.CON_SLEWS)
LAST = len(charlib.SLEWS) * len(charlib.LOADS) - 1  # the slowest slew and the largest load
AT_REF = charlib.REF[0] * len(charlib.LOADS) + charlib.REF[1]  # the reference point
MAX_CAP = f"max_capacitance : {libfile._n(charlib.LOADS[-1], 7)};"  # as every output pin states them
MAX_TR = f"max_transition : {libfile._n(charlib.SLEWS[-1])};"


@pytest.fixture(scope="module")
def run_dir():
    return fresh_run(RUN)


def script(name, *args):
    return subprocess.run([sys.executable, "-m", "char." + name.removesuffix(".py"), *map(str, args)], capture_output=True, text=True,
                          cwd=REPO)


def planted(run_dir, name, old, new, count=1):
    text = TT.read_text()
    assert old in text, old
    out = run_dir / name
    out.write_text(text.replace(old, new, count))
    return out


@pytest.mark.xdist_group("lib_regen")
def test_regenerated_libs_agree_with_committed(lib_regen):
    """char.lib_vs_regen at the CI corners, one session at a time (conftest.lib_regen)."""
    code, out = lib_regen
    assert code == 0, out
    assert out.count("PASS") == 3  # two corners and the Verilog


def test_one_halved_delay_fails(run_dir):
    lib = libfile.read(TT)
    ref = charlib.REF
    value = libfile.table(lib, "ob_inv_1", "Y", "A", "cell_fall")[ref[0]][ref[1]]
    text = TT.read_text()
    block = text[text.index("cell_fall ("):]
    row = re.findall(r'"([^"]*)"', block[block.index("values"):])[ref[0]]
    cells = row.split(", ")
    assert float(cells[ref[1]]) == value
    cells[ref[1]] = libfile._n(value / 2)
    bad = run_dir / "halved.lib"
    bad.write_text(text[:len(text) - len(block)] + block.replace(row, ", ".join(cells), 1))
    r = script("lib_vs_regen.py", "--committed", TT, "--regen", bad)
    assert r.returncode == 1, r.stdout
    assert "FAIL" in r.stdout and "cell_fall" in r.stdout and "1 value(s) off" in r.stdout
    same = script("lib_vs_regen.py", "--committed", TT, "--regen", TT)
    assert same.returncode == 0, same.stdout


# One toleranced value of each kind in the TT file: anchors found in turn, then the k-th number after the
# last.  Each committed value is large enough that its 1 % exceeds the absolute bound of its kind.
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")
SPOTS = {  # kind: (anchors, k, absolute bound, where the miss is reported)
    # ob_inv_1 A->Y, slowest slew and largest load, ~2 ns
    "time": (("cell_rise (", "values ("), LAST, libfile.ABS_TIME, f"/cell_rise({DEL})/values[{LAST}]"),
    "cap": (("pin (A)", "rise_capacitance : "), 0, libfile.ABS_CAP, "/pin(A)/rise_capacitance[0]"),  # ~2.5 fF
    # ob_inv_1 "!A", the smallest committed leakage, ~0.13 pW
    "leak": (('when : "!A"', "value : "), 0, libfile.ABS_LEAK, "/leakage_power()/value[0]"),
    "cell_leak": (("cell (ob_inv_1)", "cell_leakage_power : "), 0, libfile.ABS_LEAK,
                  "/cell(ob_inv_1)/cell_leakage_power[0]"),
    # ob_dlxtp_1: setup of D falling at the slowest D and enable slews (~0.45 ns), the internal energy
    # of Q rising from D at the reference point (~0.02 pJ), and min_pulse_width of GATE (~0.23 ns)
    "setup": (("cell (ob_dlxtp_1)", "timing_type : setup_falling;", "fall_constraint (", "values ("), 8,
              libfile.ABS_TIME, f"/fall_constraint({CON})/values[8]"),
    "power": (("cell (ob_dlxtp_1)", "pin (Q)", "rise_power (", "values ("), AT_REF, libfile.ABS_ENERGY,
              f"/rise_power({PWR})/values[{AT_REF}]"),
    "mpw": (("cell (ob_dlxtp_1)", "timing_type : min_pulse_width;", "values ("), 0, libfile.ABS_TIME,
            "/rise_constraint(scalar)/values[0]"),
}


def spot(kind):
    """TT text and the match of the number at SPOTS[kind]."""
    anchors, k = SPOTS[kind][:2]
    text = TT.read_text()
    pos = 0
    for a in anchors:
        pos = text.index(a, pos) + len(a)
    return text, list(NUMBER.finditer(text, pos))[k]


def committed_value(kind):
    return float(spot(kind)[1].group())


def set_number(run_dir, name, kind, value):
    """A copy of TT in run_dir with the number at SPOTS[kind] set to value."""
    text, m = spot(kind)
    out = run_dir / name
    out.write_text(text[:m.start()] + repr(value) + text[m.end():])
    return out


@pytest.mark.parametrize("kind", SPOTS)
@pytest.mark.parametrize("bound, x, agrees", [
    ("rel", 1.011, False), ("rel", 0.989, False), ("rel", 1.009, True), ("rel", 0.991, True),
    ("abs", 1.1, False), ("abs", -1.1, False), ("abs", 0.9, True), ("abs", -0.9, True),
])
def test_each_tolerance_at_its_limits(run_dir, kind, bound, x, agrees):
    # rel: the committed value times x; abs: a committed 0 (no relative room) against x times the bound
    tol = SPOTS[kind][2]
    tag = f"{kind}_{bound}_{x}"
    if bound == "rel":
        committed, old = TT, committed_value(kind)
        assert libfile.REL * old > tol, (kind, old)  # so the relative bound is the one being tested
        regen = set_number(run_dir, f"{tag}.lib", kind, old * x)
    else:
        committed = set_number(run_dir, f"{tag}_committed.lib", kind, 0.0)
        regen = set_number(run_dir, f"{tag}.lib", kind, x * tol)
    misses = libfile.compare(libfile.read(committed), libfile.read(regen))
    if agrees:
        assert misses == [], misses
    else:
        assert len(misses) == 1 and SPOTS[kind][3] + ":" in misses[0], misses


def test_leakage_times_7_7_fails(run_dir):
    # passed under the old 1 pW leakage bound, which was larger than the value itself
    bad = set_number(run_dir, "leak_x7.7.lib", "leak", committed_value("leak") * 7.7)
    r = script("lib_vs_regen.py", "--committed", TT, "--regen", bad)
    assert r.returncode == 1, r.stdout
    assert "leakage_power" in r.stdout and "1 value(s) off" in r.stdout, r.stdout


def test_leakage_printed_and_bounded_finely():
    # for every committed leakage, 1 % is the bound (the floor is far below it) and the printed step
    # (10**-LEAK_DIGITS nW) is far below 1 %
    seen = 0
    for lib_path in (TT, SS):
        lib = libfile.read(lib_path)
        for c in lib.groups("cell"):
            leaks = [g.attr("value") for g in c.groups("leakage_power")] + [c.attr("cell_leakage_power")]
            for v in (float(x) for x in leaks if x is not None):
                assert libfile.ABS_LEAK <= libfile.REL * v / 10, (lib_path.name, c.args, v)
                assert 10 ** -libfile.LEAK_DIGITS <= libfile.REL * v / 100, (lib_path.name, c.args, v)
                seen += 1
    assert seen >= 2 * (3 + 2 * 7)  # per corner: ob_inv_1's two states and the cell value, each latch's 6 + 1


def test_committed_libs_read_clean(run_dir):
    # the two CI corners and the two of make temp (committed, regenerated by hand)
    libs = [charlib.lib_path(LIBDIR, c) for c in charlib.spice.CORNERS]
    r = script("read_lib_check.py", *libs, "--run", run_dir / "clean")
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.count("PASS") == 4


@pytest.mark.parametrize("tag, old, new, says", [
    ("syntax", "area : ", "area  ", "syntax error"),
    ("unknown_attr", "    area : ", "    bogus_attr : 7;\n    area : ", "unknown attribute bogus_attr"),
    ("bad_sense", "timing_sense : negative_unate", "timing_sense : negative_unatx", "Warning"),
    ("bad_related", 'related_pin : "A"', 'related_pin : "B"', "Warning"),
    # the library named after its family only, as before: two corners would load as one name
    ("family_name", "library (obtrace_sc__tt_025C_1v80)", "library (obtrace_sc)", "not named after its corner"),
    # ob_inv_1's Y without its max_transition, and with max_capacitance at the last load but one
    ("no_max_transition", f"function : \"!A\";\n      {MAX_CAP}\n      {MAX_TR}",
     f"function : \"!A\";\n      {MAX_CAP}", "ob_inv_1/Y: max_transition None"),
    ("max_cap_short", MAX_CAP, f"max_capacitance : {libfile._n(charlib.LOADS[-2], 7)};",
     f"is not max_capacitance {libfile._n(charlib.LOADS[-2], 7)}"),
])
def test_damaged_lib_fails_read_check(run_dir, tag, old, new, says):
    bad = planted(run_dir, f"{tag}.lib", old, new)
    r = script("read_lib_check.py", bad, "--run", run_dir / tag)
    assert r.returncode == 1, r.stdout + r.stderr
    assert says in r.stdout, r.stdout


def test_names_check_alone_catches_unknown_attribute(run_dir):
    # OpenSTA and Yosys both ignore it (measured): only our name list stops it
    bad = planted(run_dir, "unknown_only.lib", "    area : ", "    bogus_attr : 7;\n    area : ")
    problems = read_lib_check.check(bad, run_dir / "unknown_only")
    assert problems and all(p.startswith("unknown_only.lib: unknown attribute") for p in problems), problems


def test_unsettled_or_missing_point_is_refused():
    # results as one session echoes them: a0_<slew>_<load> = d1 s1 d2 s2 q1 q2 e1 e2 p1 p2, leak<k>
    cell = charlib.cellspec.CELLS["ob_inv_1"]
    states = [(0,), (1,)]
    good = {f"a0_{i}_{j}": [2e-11, 3e-11, 4e-11, 5e-11, -3.6e-15, 3.6e-15, 0.0, 1.8, 1e-15, 2e-15]
            for i in range(len(charlib.SLEWS)) for j in range(len(charlib.LOADS))}
    good.update(leak0=[1e-12], leak1=[2e-12])
    data = charlib.from_results(cell, "tt_025C_1v80", good, states)
    assert data["timing"][("A", "Y")][1]["cell_fall"][0][0] == pytest.approx(0.02)
    assert data["caps"]["A"]["rise"] == [pytest.approx(0.002)]
    # Y rises while A falls (the second half): its energy less what 0.5 fF keeps, 2 fJ - 1.62 fJ
    power = data["power"][("Y", "A", None)]
    assert power["rise_power"][0][0] == pytest.approx(0.002 - 0.0005 * 1.8 ** 2)
    assert power["fall_power"][0][0] == pytest.approx(0.001)
    # Y still at 0.5 V when A falls again at the slowest slew and the largest load: the hold was too short
    last = f"a0_{len(charlib.SLEWS) - 1}_{len(charlib.LOADS) - 1}"
    unsettled = dict(good, **{last: [2e-11, 3e-11, 4e-11, 5e-11, -3.6e-15, 3.6e-15, 0.5, 1.8, 1e-15, 2e-15]})
    with pytest.raises(Exception, match=f"{last}: output not settled"):
        charlib.from_results(cell, "tt_025C_1v80", unsettled, states)
    missing = {k: v for k, v in good.items() if k != "a0_2_3"}
    with pytest.raises(Exception, match="no result for a0_2_3"):
        charlib.from_results(cell, "tt_025C_1v80", missing, states)


def test_nokit_is_reported(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert charlib.main(["tt_025C_1v80", "--out", str(RUN / "nokit"), "--run", str(RUN / "nokit_run")]) == 3
    assert "nokit" in capsys.readouterr().err
