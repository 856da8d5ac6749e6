"""Sequential test netlists checked on their schematic: each case of tests/cases/ with an ngspice bench
tests/cases/sim/<case>.spice (the benches were committed and run before the layouts were drawn) simulated on its schematic by
tests/cases/sim/casesim.py at tt 25 C 1.80 V (`make casesim` adds ss 125 C 1.60 V and ff -40 C 1.95 V).

- the corpus: at least the six cases of NAMED, each read by the synthesiser's CDL parser,
  18-28 devices as its header says, the supply pins, a bench with checks and planted faults;
- every check of every bench passes at tt (outputs within 10 % of their rails);
- every planted fault a bench names (a copy of the CDL with a pull-down, a reset or set device, a
  select device, a keeper or a feedback gate removed, or the latch's phases swapped), run at the
  corner it names, fails the bench at the check meant to catch it: the feedback faults at ss 125 C,
  where the leakage of the off input gate moves a floating node within the bench's 3 ms hold;
- a check that cannot run fails: no ngspice, no model file, a measurement ngspice refuses, a result
  line missing or not a finite number; and the bench reader refuses what it cannot take.
Nothing here draws a layout: `make cases` builds these netlists with every tests/cases/ob_*.cdl and the
case tests sign them off."""

import math
import os
import subprocess
import sys

import pytest

from conftest import ALL_CASES, CASES_DIR, REPO
from obtrace import cdl
from obtrace.errors import InputError, ObtraceError, ToolMissing

SIM = CASES_DIR / "sim"
sys.path.insert(0, str(SIM))
import casesim  # noqa: E402

NAMED = {"ob_dfrtp_case", "ob_dfsbp_case", "ob_dlrtn_case", "ob_sdlxtp_case", "ob_sdlclkp_post_case",
         "ob_muxlat_case"}
CASES = casesim.cases()
FAULTS = [(c, f) for c in CASES for f in casesim.faults_of(c)]


def test_the_corpus():
    assert NAMED <= set(CASES), NAMED - set(CASES)
    assert set(CASES) <= set(ALL_CASES), "a bench whose netlist is not a case of tests/cases"
    assert sorted(p.stem for p in SIM.glob("*.spice")) == CASES, "a bench without its netlist"
    for case in CASES:
        sub = cdl.parse(CASES_DIR / f"{case}.cdl")
        assert sub.name == case
        assert {"VGND", "VNB", "VPB", "VPWR"} <= set(sub.pins), sub.pins
        assert 18 <= len(sub.devices) <= 28, (case, len(sub.devices))
        first = (CASES_DIR / f"{case}.cdl").read_text().splitlines()[0]
        assert first.endswith(f"({len(sub.devices)} devices)"), first
        bench = casesim.read_bench(SIM / f"{case}.spice")
        assert bench.checks and bench.faults
        assert any(f.corner == casesim.CI_CORNER for f in bench.faults), case


@pytest.mark.parametrize("case", CASES)
def test_bench_passes_at_tt(case, tmp_path):
    r = casesim.simulate(case, casesim.CI_CORNER, tmp_path)
    assert len(r.checks) == len(casesim.read_bench(SIM / f"{case}.spice").checks)
    assert r.passed, "\n".join(f"{c.label}: {v:.3f} V" for c, v in r.failed)


@pytest.mark.parametrize("case,fault", FAULTS, ids=[f"{c}-{f.name}" for c, f in FAULTS])
def test_planted_fault_fails_the_bench(case, fault, tmp_path, monkeypatch):
    monkeypatch.setattr(casesim, "RUN", tmp_path)
    r = casesim.run_fault(case, fault)
    assert (tmp_path / "faults" / f"{case}_{fault.name}" / "broken" / f"{case}.cdl").is_file()
    assert not r.passed, f"{case} {fault.name}: every check passed on the broken copy"
    assert casesim.caught(r, fault), (f"{case} {fault.name}: no check of the rows '{fault.expect}' failed; "
                                      f"others did: {[c.label for c, _ in r.failed]}")


def test_the_intact_netlist_passes_where_its_faults_are_run(tmp_path):
    """The feedback faults run at ss 125 C: the intact netlists pass there (so the fault, not the corner,
    fails them)."""
    corners = {f.corner for _, f in FAULTS} - {casesim.CI_CORNER}
    for corner in sorted(corners):
        for case in sorted({c for c, f in FAULTS if f.corner == corner}):
            r = casesim.simulate(case, corner, tmp_path / corner / case)
            assert r.passed, (corner, [c.label for c, _ in r.failed])


def _cli(tmp_path, env):
    return subprocess.run([sys.executable, str(SIM / "casesim.py"), "ob_dlrtn_case", "--corners",
                           casesim.CI_CORNER], cwd=REPO, capture_output=True, text=True,
                          env=dict(os.environ, **env))


def test_no_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("OBTRACE_NGSPICE", str(tmp_path / "no-ngspice"))
    with pytest.raises(ToolMissing):
        casesim.simulate("ob_dlrtn_case", casesim.CI_CORNER, tmp_path)
    r = _cli(tmp_path, {"OBTRACE_NGSPICE": str(tmp_path / "no-ngspice")})
    assert r.returncode == 1 and "**ERROR**" in r.stdout and "tool not found: ngspice" in r.stdout, r.stdout


def test_no_model_file_fails(tmp_path):
    """A kit without its combined model library: the driver, in a fresh process (the model cut is
    cached per process), reports the error and exits 1."""
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    r = _cli(tmp_path, {"PDK_ROOT": str(tmp_path)})
    assert r.returncode == 1 and "**ERROR**" in r.stdout and "nokit" in r.stdout, r.stdout + r.stderr


def test_a_measurement_ngspice_refuses_fails(tmp_path, monkeypatch):
    deck = casesim.deck

    def bad(*args):
        return [line.replace("v(q)", "v(nowhere)", 1) if line.startswith("meas tran k0 ") else line
                for line in deck(*args)]

    monkeypatch.setattr(casesim, "deck", bad)
    with pytest.raises(ObtraceError, match="failed"):
        casesim.simulate("ob_dlrtn_case", casesim.CI_CORNER, tmp_path)


@pytest.mark.parametrize("got", [{}, {"k0": []}, {"k0": [math.nan]}, {"k0": [math.inf]}],
                         ids=["missing", "empty", "nan", "inf"])
def test_an_unreadable_result_fails(got, tmp_path, monkeypatch):
    monkeypatch.setattr(casesim.spice, "run_deck", lambda *a: dict(got))
    with pytest.raises(ObtraceError, match="measured nothing readable"):
        casesim.simulate("ob_dlrtn_case", casesim.CI_CORNER, tmp_path)


@pytest.mark.parametrize("lines,why", [
    (["*@inputs A", "*@slew 0.1n", "*@row 5n 0 | Q=0"], "is no signal pin"),
    (["*@inputs S GATE A0 A1", "*@slew 0.1n", "*@row 5n 0 1 0 1 | Q=0", "*@row 5n 1 1 1 1 | Q=1"],
     "more than one input moves"),
    (["*@inputs S GATE A0 A1", "*@slew 0.1n", "*@row 5n 0 1 0 | Q=0"], "a row is a time and 4 values"),
    (["*@inputs S GATE A0 A1", "*@slew 0.1n", "*@row 5n 0 1 0 1 | Q>0"], "cannot read the check"),
    (["*@inputs S GATE A0 A1", "*@slew 0.1n", "*@row 5n 0 1 0 1 | Q=0",
      "*@fault gone tt_025C_1v80 MMN99 # no such device"], "not found"),
])
def test_the_bench_reader_refuses(lines, why, tmp_path):
    bench = tmp_path / "ob_muxlat_case.spice"
    bench.write_text("\n".join(["Xdut A0 A1 GATE S VGND VNB VPB VPWR Q ob_muxlat_case", *lines]) + "\n")
    with pytest.raises(InputError, match=why):
        b = casesim.read_bench(bench)
        for f in b.faults:
            casesim.broken_copy(CASES_DIR / "ob_muxlat_case.cdl", f.edits, tmp_path / "broken.cdl", f.note)
        casesim.simulate("ob_muxlat_case", casesim.CI_CORNER, tmp_path, bench=bench)
