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


def _inverter(tmp_path, w):
    path = tmp_path / f"inv_n{round(w * 1000)}.cdl"
    path.write_text(f"* an inverter whose nfet is {w} wide\n.SUBCKT inv_n A Y VGND VNB VPB VPWR\n"
                    f"MMN0 Y A VGND VNB nfet_01v8 W={w} L=0.15\nMMP0 Y A VPWR VPB pfet_01v8_hvt W=1.00 L=0.15\n"
                    ".ENDS\n")
    return path


@pytest.mark.parametrize("w, fingers", [(0.75, "0.375"), (0.835, "0.415")])
def test_nfet_folded_below_the_narrow_device_width_is_refused(tmp_path, w, fingers):
    """Just past either end of the widths whose fingers would fall below difftap.2's 0.42 (one grid
    step above the fold width, one below twice 0.42): refused with the line, nothing written; Magic
    would extract the fingers as special_nfet_01v8, which the CDL's nfet_01v8 does not match."""
    out = tmp_path / "out"
    proc = subprocess.run(OBTRACE + ["build", str(_inverter(tmp_path, w)), "--out", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert f":3: MMN0 W={w} folds into fingers of {fingers}" in proc.stderr and "special_nfet_01v8" in proc.stderr
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("w", [0.745, 0.84])
def test_nfet_at_the_ends_of_the_fold_is_drawn(tmp_path, w):
    """Just inside: one finger of 0.745 (the fold width), two of 0.42."""
    out = tmp_path / "out"
    proc = subprocess.run(OBTRACE + ["build", str(_inverter(tmp_path, w)), "--out", str(out)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    assert (out / "inv_n.gds").is_file()
