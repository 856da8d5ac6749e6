"""The synthesiser stages on the spine cells and on small cases."""

import json
import subprocess
import sys
from pathlib import Path

from conftest import SPINE
from obtrace import cdl, fold, order, rules
from obtrace.cell import build

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OBTRACE = [sys.executable, "-m", "obtrace.cli"]


def run_order(path):
    out = subprocess.run(OBTRACE + ["order", str(path)], capture_output=True, text=True, check=True)
    return json.loads(out.stdout)


def test_order_inverter():
    assert run_order(ROOT / "cells/ob_inv_1.cdl") == {
        "P": {"order": ["MMP0"], "breaks": 0}, "N": {"order": ["MMN0"], "breaks": 0}}


def test_order_nand2_shares_diffusion():
    got = run_order(CASES / "ob_nand2_case.cdl")
    assert got["N"]["breaks"] == 0 and got["P"]["breaks"] == 0
    assert sorted(got["N"]["order"]) == ["MMN0", "MMN1"]


def test_shared_rail_is_no_break():
    got = run_order(CASES / "ob_two_inv_case.cdl")
    assert got["N"]["breaks"] == 0 and got["P"]["breaks"] == 0


def test_order_counts_breaks():
    got = run_order(CASES / "ob_break_case.cdl")
    assert got["N"]["breaks"] == 1 and got["P"]["breaks"] == 1


def test_break_definition_matches_output():
    """A break is two neighbours of a row that share no diffusion net."""
    sub = cdl.parse(CASES / "ob_break_case.cdl")
    stacks = order.order(fold.fold(sub))
    for stack in stacks.values():
        nets = [{p.finger.drain, p.finger.source} for p in stack.items]
        assert stack.breaks == sum(1 for a, b in zip(nets, nets[1:]) if not a & b)


def test_fold_to_template_height():
    sub = cdl.parse(CASES / "ob_wide_case.cdl")
    fingers = fold.fold(sub)
    n = [f for f in fingers if f.kind == "N"]
    p = [f for f in fingers if f.kind == "P"]
    assert len(n) == 2 and all(f.w <= rules.nfet_fold_width for f in n)
    assert len(p) == 2 and all(f.w <= rules.pfet_fold_width for f in p)
    assert abs(sum(f.w for f in n) - 1.08) < 1e-9 and abs(sum(f.w for f in p) - 2.24) < 1e-9


def test_cells_on_the_site_grid():
    for name in ("ob_inv_1", "ob_tapvpwrvgnd_1", "ob_fill_1"):
        cell = build(ROOT / "cells" / f"{name}.cdl")
        sites = cell.width / rules.T.site_width
        assert abs(sites - round(sites)) < 1e-9, name
        stdc = [r for r in cell.shapes if r.layer == "stdc"]
        assert len(stdc) == 1 and (stdc[0].x1, stdc[0].y1) == (cell.width, rules.T.height)


def test_signal_pins_on_track_crossings():
    cell = build(ROOT / "cells/ob_inv_1.cdl")
    checked = []
    for pin in cell.pins:
        if pin.use != "SIGNAL":
            continue
        x, y = pin.access
        kx = (x - rules.T.li_track_offset) / rules.T.site_width
        ky = (y - rules.T.met1_track_offset) / rules.T.met1_pitch
        assert abs(kx - round(kx)) < 1e-9 and abs(ky - round(ky)) < 1e-9, pin.name
        checked.append(pin.name)
    assert sorted(checked) == ["A", "Y"]  # the check saw every signal pin of the inverter


def test_cases_build(tmp_path):
    for case in ("ob_wide_case",):
        cell = build(CASES / f"{case}.cdl")
        assert cell.width > 0


def test_two_builds_are_byte_identical(tmp_path):
    cdls = [str(ROOT / "cells" / f"{c}.cdl") for c in SPINE]
    for d in ("a", "b"):
        subprocess.run(OBTRACE + ["build", *cdls, "--out", str(tmp_path / d)], check=True,
                       capture_output=True)
    built = sorted(f.name for f in (tmp_path / "a").iterdir())
    assert built == sorted(f"{c}.{ext}" for c in SPINE for ext in ("gds", "lef")), built
    for name in built:
        assert (tmp_path / "a" / name).read_bytes() == (tmp_path / "b" / name).read_bytes(), name


def test_committed_library_lef_is_regenerated(tmp_path):
    cdls = [str(ROOT / "cells" / f"{c}.cdl") for c in ("ob_inv_1", "ob_tapvpwrvgnd_1", "ob_fill_1")]
    out = tmp_path / "obtrace_sc.lef"
    subprocess.run(OBTRACE + ["lef", *cdls, "--out", str(out)], check=True, capture_output=True)
    committed = ROOT / "lib/obtrace_sc/obtrace_sc.lef"
    assert out.read_text() == committed.read_text(), "run `make lef` and commit lib/obtrace_sc/"
