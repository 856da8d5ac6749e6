"""Shared fixtures.  CI order (DEVELOPERS.md): central cells first, then the routed block, then
sequential arcs, then other cells; pytest_collection_modifyitems keeps that order."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SPINE = ("ob_inv_1", "ob_tapvpwrvgnd_1", "ob_fill_1")
ORDER = ["test_rules_only", "test_synth", "test_bad_input", "test_spine_signoff", "test_faults",
         "test_signoff_", "test_block", "test_char_", "test_kit"]


def pytest_collection_modifyitems(items):
    def rank(item):
        name = Path(str(item.fspath)).stem
        for i, prefix in enumerate(ORDER):
            if name.startswith(prefix):
                return i
        return len(ORDER)
    items.sort(key=rank)  # stable: keeps file order inside a group


def fresh_run(path: Path) -> Path:
    """An emptied run folder under build/tests, once the kit is known to be there."""
    from obtrace import kit

    kit.pdk_root()  # raises 'nokit: ...' without the kit
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def signoff(script, *args, env=None):
    return subprocess.run([sys.executable, str(REPO / "signoff" / script), *map(str, args)],
                          capture_output=True, text=True, env=env)


@pytest.fixture(scope="session")
def spine_cells(tmp_path_factory):
    """The spine cells built fresh from their CDL into a test folder."""
    out = tmp_path_factory.mktemp("cells")
    cdls = [str(REPO / "cells" / f"{c}.cdl") for c in SPINE]
    subprocess.run([sys.executable, "-m", "obtrace.cli", "build", *cdls, "--out", str(out)],
                   check=True, capture_output=True)
    return out
