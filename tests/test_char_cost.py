"""What a sequential cell's characterisation costs, counted in transient runs (not seconds): each
cell's count at each CI corner, from the report of the Liberty regeneration (conftest.lib_regen,
build/char/regen/<corner>/report.md), against e2dabc2's.

e2dabc2 ran, per sequential cell and corner, 60 table runs for a latch (D->Q and enable->Q, 5 slews
x 6 loads) or 30 for the clock gate (CLK->GCLK), 5 input-power runs, 3 reference-delay runs, a
12-step bisection for each of the 36 setup and hold entries and of the 2 (latch) or 3 (gate) pulse
widths, and 1 leakage run: 525 and 507, the number of transients its logs printed ("No. of Data
Rows").  The specification's aim (the characterisation at the size of the whole library) is a
third of that; the count this commit reaches is bounded so that it cannot grow back, and a copy of
the characteriser with the old bisection restored (tests/cases/old_bisection.patch, a deliberate
test bug) is stopped by that bound."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO
from char import spice

E2DABC2 = {"ob_dlxtp_1": 525, "ob_dlxtn_1": 525, "ob_dlclkp_1": 507}
# The most runs this commit took at either CI corner (tt, ss 125 C: 200, 210, 288) and 5 % more,
# rounded up to ten (a cell extracted afresh by Magic lists its parasitics in another order, and a
# count moved by up to 2 % between two extractions): the bound a change may not pass without saying
# why (tests/unmet.toml gives the figures).
REACHED = {"ob_dlxtp_1": 210, "ob_dlxtn_1": 230, "ob_dlclkp_1": 310}
# Over a third of e2dabc2's count: tests/unmet.toml, "transient runs per sequential cell".
THIRD_NOT_MET = ("ob_dlxtp_1", "ob_dlxtn_1", "ob_dlclkp_1")
PATCH = REPO / "tests" / "cases" / "old_bisection.patch"


def counts(corner):
    """{cell: transient runs} of a characterisation report (charlib.write_report)."""
    path = REPO / "build" / "char" / "regen" / corner / "report.md"
    assert path.exists(), f"{path.relative_to(REPO)}: no report (the regeneration did not run)"
    rows = [l for l in path.read_text().splitlines() if l.startswith("| ")]
    head = [c.strip() for c in rows[0].strip("|").split("|")]
    col = head.index("transient runs")
    out = {}
    for row in rows[1:]:
        cells = [c.strip() for c in row.strip("|").split("|")]
        if cells[0] in E2DABC2:
            out[cells[0]] = int(cells[col])
    assert set(out) == set(E2DABC2), f"{path.name}: counts for {sorted(out)} only"
    return out


@pytest.fixture(scope="module")
def regenerated(lib_regen):
    code, out = lib_regen  # the reports are written whatever the comparison found
    return {c: counts(c) for c in spice.CI_CORNERS}


@pytest.mark.xdist_group("lib_regen")
@pytest.mark.parametrize("cell", [pytest.param(c, marks=pytest.mark.xfail(
    strict=True, reason="tests/unmet.toml: transient runs per sequential cell")) if c in THIRD_NOT_MET else c
    for c in E2DABC2])
def test_count_is_a_third_of_e2dabc2(regenerated, cell):
    for corner, runs in regenerated.items():
        assert runs[cell] * 3 <= E2DABC2[cell], (corner, runs[cell], E2DABC2[cell])


@pytest.mark.xdist_group("lib_regen")
@pytest.mark.parametrize("cell", list(E2DABC2))
def test_count_does_not_grow_back(regenerated, cell):
    for corner, runs in regenerated.items():
        assert runs[cell] <= REACHED[cell], (corner, runs[cell], REACHED[cell])


def test_bound_reader_refuses_a_report_without_the_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "REPO", tmp_path)
    report = tmp_path / "build" / "char" / "regen" / "tt_025C_1v80" / "report.md"
    report.parent.mkdir(parents=True)
    report.write_text("| cell | transient runs |\n|---|---|\n| ob_dlxtp_1 | 100 |\n")
    with pytest.raises(AssertionError, match="counts for"):
        counts("tt_025C_1v80")
    report.unlink()
    with pytest.raises(AssertionError, match="no report"):
        counts("tt_025C_1v80")


def test_old_bisection_is_stopped_by_the_bound(tmp_path):
    """The deliberate test bug applied to a copy of the packages: ob_dlxtp_1 at tt runs past the
    count this commit reached (the session refuses its next run), where the product stays inside
    it (test_count_does_not_grow_back)."""
    pkg = tmp_path / "pkg"
    for name in ("char", "obtrace", "signoff"):
        shutil.copytree(REPO / name, pkg / name, ignore=shutil.ignore_patterns("__pycache__"))
    assert PATCH.read_text().startswith("DELIBERATE TEST BUG")
    r = subprocess.run(["patch", "-p1", "-d", str(pkg), "-i", str(PATCH)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "DELIBERATE TEST BUG" in (pkg / "char" / "search.py").read_text()
    bound = REACHED["ob_dlxtp_1"]
    code = ("import sys; from pathlib import Path; import char.search as s; "
            "assert s.__file__.startswith(sys.argv[1]), s.__file__; "
            "from char import cellspec, latchchar, netlists; "
            "run = Path(sys.argv[2]); "
            "net, _ = netlists.netlist_for('ob_dlxtp_1', 'RC', run, 'pex', sys.argv[3]); "
            "latchchar.measure(cellspec.CELLS['ob_dlxtp_1'], 'tt_025C_1v80', net, run, max_runs=int(sys.argv[4]))")
    r = subprocess.run([sys.executable, "-c", code, str(pkg), str(tmp_path / "run"), str(REPO / "build" / "cells"),
                        str(bound)], capture_output=True, text=True, cwd=tmp_path,
                       env=dict(os.environ, PYTHONPATH=str(pkg)))
    assert r.returncode != 0
    assert re.search(rf"more than {bound} transient runs", r.stdout + r.stderr), r.stdout + r.stderr
