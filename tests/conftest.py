"""Shared fixtures.  CI order (DEVELOPERS.md): central cells first, then the routed block, then
sequential arcs, then other cells; pytest_collection_modifyitems keeps that order."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SPINE = ("ob_inv_1", "ob_tapvpwrvgnd_1", "ob_fill_1")
# the central cells drawn so far, in the order of the Makefile's CELLS (and of the library LEF)
CENTRAL = ("ob_inv_1", "ob_dlxtp_1", "ob_dlxtn_1", "ob_dlclkp_1", "ob_tapvpwrvgnd_1", "ob_fill_1")
ORDER = ["test_rules_only", "test_brief", "test_hs_edges", "test_synth", "test_order_columns", "test_bad_input", "test_spine_signoff",
         "test_mixed_abutment", "test_faults", "test_signoff_", "test_block", "test_mixed_read", "test_char_", "test_yosys_map", "test_icg_tools",
         "test_datasheet", "test_kit", "test_cases_", "test_drc_limits", "test_lvs_limits"]


# Long checks started in the background when the session starts, so that they run on the second core
# while the tests go on one at a time on the first; the tests that need the result wait for it.
# name -> (the test functions or test files that read it, command)
BACKGROUND = {"lib_regen": (("test_regenerated_libs_agree_with_committed", "test_char_cost.py"),
                            [sys.executable, "-m", "char.lib_vs_regen", "--jobs", "1"]),
              "mixed_flow": (("test_mixed.py",),
                             [sys.executable, "-m", "block.run_block", "--design", "regfile",
                              "--run", str(REPO / "build" / "test_mixed")])}


def _waits_for(item, waits):
    return item.name in waits or item.originalname in waits or Path(str(item.fspath)).name in waits
_started = {}
_finished = {}


def background(name):
    """(returncode, output) of the background check `name`, started now if it was not yet; its
    result is kept for every test that reads it."""
    if name not in _finished:
        proc = _started.pop(name, None) or _start(name)
        out, _ = proc.communicate()
        _finished[name] = (proc.returncode, out)
    return _finished[name]


def _start(name):
    return subprocess.Popen(BACKGROUND[name][1], cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)


@pytest.fixture(scope="session", autouse=True)
def _background_checks(request):
    wanted = {item.name for item in request.session.items}
    wanted |= {Path(str(item.fspath)).name for item in request.session.items}
    for name, (tests, _) in BACKGROUND.items():
        if wanted & set(tests):
            _started[name] = _start(name)
    yield
    for proc in _started.values():  # a check whose test never ran
        proc.kill()
        proc.wait()


def pytest_collection_modifyitems(items):
    def rank(item):
        name = Path(str(item.fspath)).stem
        for i, prefix in enumerate(ORDER):
            if name.startswith(prefix):
                return i
        return len(ORDER)
    waits = {test for tests, _ in BACKGROUND.values() for test in tests}
    # stable: keeps file order inside a group; a test that waits for a background check comes last,
    # so that the tests before it run beside the check
    items.sort(key=lambda item: (_waits_for(item, waits), rank(item)))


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


def assert_drc_zero(gds, top, run):
    """signoff/drc.py on one top cell: every tool ran to its end and reports zero."""
    r = signoff("drc.py", gds, top, "--run", run)
    assert drc_totals(Path(run) / "drc.md") == {"magic": 0, "mr": 0, "lydrc": 0}, r.stdout + r.stderr
    assert r.returncode == 0


def signoff(script, *args, env=None):
    return subprocess.run([sys.executable, "-m", "signoff." + script.removesuffix(".py"), *map(str, args)],
                          capture_output=True, text=True, env=env)


@pytest.fixture(scope="session")
def spine_cells(tmp_path_factory):
    """The central cells built fresh from their CDL into a test folder."""
    out = tmp_path_factory.mktemp("cells")
    cdls = [str(REPO / "cells" / f"{c}.cdl") for c in CENTRAL]
    subprocess.run([sys.executable, "-m", "obtrace.cli", "build", *cdls, "--out", str(out)],
                   check=True, capture_output=True)
    return out
