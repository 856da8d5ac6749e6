"""Shared fixtures.  CI order (DEVELOPERS.md): central cells first, then the routed block, then
sequential arcs, then other cells; pytest_collection_modifyitems keeps that order."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CELLS_DIR = REPO / "build" / "cells"  # where `make cells` writes <cell>.gds and <cell>.lef
SPINE = ("ob_inv_1", "ob_tapvpwrvgnd_1", "ob_fill_1")
# the central cells drawn so far, in the order of the Makefile's CELLS (and of the library LEF)
CENTRAL = ("ob_inv_1", "ob_dlxtp_1", "ob_dlxtn_1", "ob_dlclkp_1", "ob_tapvpwrvgnd_1", "ob_fill_1")
# the synthesiser's test cases: every tests/cases/ob_*.cdl, but for those tests/unmet.toml names as not
# built (tests/unmet_cases.py), which are held as expected failures instead
CASES_DIR = REPO / "tests" / "cases"
ALL_CASES = tuple(sorted(p.stem for p in CASES_DIR.glob("ob_*.cdl")))
ORDER = ["test_rules_only", "test_brief", "test_hs_edges", "test_synth", "test_order_columns", "test_place", "test_route", "test_euler_property", "test_bad_input", "test_spine_signoff",
         "test_mixed_abutment", "test_faults", "test_signoff_", "test_block", "test_mixed", "test_mixed_read", "test_char_", "test_yosys_map", "test_icg_tools",
         "test_datasheet", "test_kit", "test_cases_sim", "test_cases_", "test_digests", "test_drc_limits", "test_lvs_limits"]


pytest_plugins = ["timing", "schedule"]  # each test's cost (build/tests/durations); units on the workers


# Long results read by several tests: each is made once, by a session fixture, on the worker that runs
# the tests asking for it; those tests form one xdist group (one unit of tests/schedule.py), so no
# other worker makes it again.
@pytest.fixture(scope="session")
def lib_regen():
    """(returncode, output) of char.lib_vs_regen at the CI corners (one session at a time: the other
    core runs other tests)."""
    from obtrace import kit

    kit.pdk_root()  # 'nokit: ...' without the kit
    proc = subprocess.run([sys.executable, "-m", "char.lib_vs_regen", "--jobs", "1"], cwd=REPO,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return proc.returncode, proc.stdout


def pytest_collection_modifyitems(items):
    def rank(item):
        name = Path(str(item.fspath)).stem
        for i, prefix in enumerate(ORDER):
            if name.startswith(prefix):
                return i
        return len(ORDER)
    items.sort(key=rank)  # stable: keeps the file order inside a step


def fresh_run(path: Path) -> Path:
    """An emptied run folder under build/tests, once the kit is known to be there."""
    from obtrace import kit

    kit.pdk_root()  # raises 'nokit: ...' without the kit
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def damaged_build(tmp, rule, value, cdls, out):
    """Build `cdls` into `out` with a copy of the package whose rule table sets `rule` to `value`
    (a planted fault: the generator draws what the damaged table says).  Returns out."""
    import os
    import re

    pkg = tmp / f"pkg_{rule}"
    shutil.copytree(REPO / "obtrace", pkg / "obtrace")
    table = pkg / "obtrace" / "rules.py"
    text = table.read_text()
    cut = re.sub(rf"^{rule} = [0-9.]+ ", f"{rule} = {value} ", text, flags=re.M)
    assert cut != text, f"the planted fault {rule} = {value} did not apply"
    table.write_text(cut)
    code = ("import sys, obtrace.cli, obtrace.rules as r; "
            "assert r.__file__.startswith(sys.argv[1]), r.__file__; "
            f"assert r.{rule} == {value}, r.{rule}; "
            "sys.exit(obtrace.cli.main(sys.argv[2:]))")
    subprocess.run([sys.executable, "-c", code, str(pkg), "build", *map(str, cdls), "--out", str(out)],
                   check=True, capture_output=True, cwd=tmp, env=dict(os.environ, PYTHONPATH=str(pkg)))
    return out


def drc_totals(md):
    """Totals per tool from a drc.md written by signoff/drc.py."""
    import re

    return {t: int(n) for t, n in re.findall(r"^\| (magic|mr|lydrc) \| (\d+) \|$", md.read_text(), re.M)}


def differing(a, b):
    """Names of the files of folder a whose bytes differ from, or are missing in, folder b."""
    return sorted(f.name for f in a.iterdir() if not (b / f.name).is_file()
                  or (b / f.name).read_bytes() != f.read_bytes())


def assert_no_kit_cell_equal(gds, cell, md):
    """signoff/xor_vs_kit.py on one cell: its report written and its verdict PASS (no kit cell of hd or
    hs, in any orientation, within the XOR threshold)."""
    r = signoff("xor_vs_kit.py", gds, cell, "--md", md)
    assert r.returncode == 0, r.stdout + r.stderr
    text = md.read_text()
    assert "| kit cell | library | orientation | score |" in text and "Verdict: **PASS**" in text


def assert_drc_zero(gds, top, run):
    """signoff/drc.py on one top cell: every tool ran to its end and reports zero."""
    r = signoff("drc.py", gds, top, "--run", run)
    assert drc_totals(Path(run) / "drc.md") == {"magic": 0, "mr": 0, "lydrc": 0}, r.stdout + r.stderr
    assert r.returncode == 0


def batch_drc(folder, name, run):
    """signoff/drc.py once over NAME.gds of `signoff.arrays --batch NAME` (every cell between taps in
    one column): ({region: {tool: violations}}, the drc.md text)."""
    from signoff import drc

    signoff("drc.py", Path(folder) / f"{name}.gds", name, "--run", run, "--regions", Path(folder) / f"{name}.json")
    md = (Path(run) / "drc.md").read_text()
    return drc.region_totals(md), md


def assert_region_zero(batch, cell):
    """The cell's region of a batch_drc run, and the space outside every region, at zero in each tool
    (a run that does not count says 'not counted' there)."""
    from signoff import drc

    rows, md = batch
    zero = {"magic": 0, "mr": 0, "lydrc": 0}
    assert rows.get(cell) == zero and rows.get(drc.OUTSIDE) == zero, md


def signoff(script, *args, env=None):
    return subprocess.run([sys.executable, "-m", "signoff." + script.removesuffix(".py"), *map(str, args)],
                          capture_output=True, text=True, env=env)


def missed_cases():
    from unmet_cases import missed

    return tuple(sorted(missed()))


def built_cases():
    return tuple(c for c in ALL_CASES if c not in missed_cases())


@pytest.fixture(scope="session")
def case_cells():
    """The test cases and the spine as `make cases` built them with `obtrace build` in this `make test`
    (build/cells), read by the sign-off tests, never written; tests/test_cases_build.py builds them
    once more in its process and finds the same bytes."""
    names = (*SPINE, *built_cases())
    missing = [f"{c}.{ext}" for c in names for ext in ("gds", "lef") if not (CELLS_DIR / f"{c}.{ext}").is_file()]
    assert not missing, f"build/cells lacks {missing}: run `make cases` (make test does)"
    return CELLS_DIR


@pytest.fixture(scope="session")
def spine_cells():
    """The central cells as `make cells` built them from their CDL in this `make test` (build/cells):
    built once and read by every test, never written.  test_synth.py builds them once more and finds
    the same bytes, so they are the current synthesiser's."""
    missing = [f"{c}.{ext}" for c in CENTRAL for ext in ("gds", "lef") if not (CELLS_DIR / f"{c}.{ext}").is_file()]
    assert not missing, f"build/cells lacks {missing}: run `make cells` (make test does)"
    return CELLS_DIR
