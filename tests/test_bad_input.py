"""Bad input stops with an error naming file and line, and writes nothing."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OBTRACE = [sys.executable, "-m", "obtrace.cli"]


@pytest.mark.parametrize("case, line, words", [
    ("bad_malformed", 3, "needs 'M<name> d g s b model'"),
    ("bad_unknown_model", 4, "unknown device model 'pfet_01v8_lvt'"),
    ("bad_narrow", 4, "W=0.3 is below 0.36"),
])
def test_bad_cdl_names_file_and_line_and_writes_nothing(tmp_path, case, line, words):
    out = tmp_path / "out"
    out.mkdir()
    good = ROOT / "cells" / "ob_inv_1.cdl"
    subprocess.run(OBTRACE + ["build", str(good), "--out", str(out)], check=True, capture_output=True)
    before = {p.name: p.read_bytes() for p in out.iterdir()}
    proc = subprocess.run(OBTRACE + ["build", str(good), str(CASES / f"{case}.cdl"), "--out", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode == 2
    assert f"{case}.cdl:{line}: " in proc.stderr and words in proc.stderr, proc.stderr
    # the good cell built earlier is untouched, and nothing of the bad run was written
    assert {p.name: p.read_bytes() for p in out.iterdir()} == before


def test_missing_file_is_named(tmp_path):
    proc = subprocess.run(OBTRACE + ["build", str(tmp_path / "nope.cdl"), "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert proc.returncode == 2 and "nope.cdl: no such CDL file" in proc.stderr
