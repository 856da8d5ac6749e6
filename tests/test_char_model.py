"""model_vs_spice on ob_inv_1: the committed Verilog gives the RC-extracted netlist's logic value on
every vector at tt and ss, and the standalone bench of A->Y at the reference point lies within 5 % or
2 ps of the Liberty; a model with the wrong function and a Liberty with halved delays each fail.
Needs the kit: without it, 'nokit'."""

import re
import sys
from pathlib import Path

import pytest

from conftest import fresh_run


REPO = Path(__file__).resolve().parents[1]
from char import model_vs_spice

RUN = REPO / "build" / "tests" / "char" / "model"
LIBDIR = REPO / "lib" / "obtrace_sc"
MODEL = LIBDIR / "obtrace_sc.v"


@pytest.fixture(scope="module")
def run_dir():
    return fresh_run(RUN)


@pytest.fixture(scope="module")
def committed(run_dir):
    return model_vs_spice.check("ob_inv_1", MODEL, LIBDIR, "pex", run_dir / "committed")


@pytest.fixture(scope="module")
def damaged(run_dir):
    # wrong function in the model, and every cell_rise / cell_fall value halved in both corners
    model = run_dir / "wrong.v"
    text = MODEL.read_text()
    assert "assign Y = ~A;" in text
    model.write_text(text.replace("assign Y = ~A;", "assign Y = A;"))
    libdir = run_dir / "halved_libs"
    libdir.mkdir()
    for corner in model_vs_spice.CORNERS:
        name = f"obtrace_sc__{corner}.lib"
        lib = (LIBDIR / name).read_text()

        def halve(m):
            rows = re.sub(r"-?\d+\.\d+", lambda v: f"{float(v.group(0)) / 2:.6f}", m.group(2))
            return m.group(1) + rows

        lib = re.sub(r"(cell_(?:rise|fall) \(\w+\) \{.*?values )(\(.*?\);)", halve, lib, flags=re.S)
        (libdir / name).write_text(lib)
    return model_vs_spice.check("ob_inv_1", model, libdir, "pex", run_dir / "damaged")


def test_vectors_agree_with_model(committed):
    ok, report = committed
    assert ok["vectors"], "\n".join(report)
    assert sum("| ok |" in r for r in report if "| A=" in r) == 4  # 2 vectors x 2 corners


def test_arc_within_tolerance_of_liberty(committed):
    ok, report = committed
    assert ok["arc"], "\n".join(report)


def test_wrong_function_model_fails(damaged):
    ok, report = damaged
    assert not ok["vectors"]
    assert sum("MISMATCH" in r for r in report) == 4, "\n".join(report)


def test_halved_liberty_fails_arc_check(damaged):
    ok, report = damaged
    assert not ok["arc"]
    assert sum("| OFF |" in r for r in report) == 4, "\n".join(report)


def test_nokit_is_reported(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert model_vs_spice.main(["ob_inv_1", "--run", str(RUN / "nokit")]) == 3
    assert "nokit" in capsys.readouterr().err
