"""The synthesiser on netlists it has never seen: every test case of tests/cases is built and signed off
like a library cell (Magic and both KLayout decks at zero between taps, in a mirrored array that mixes
the cases with the inverter, tap and fill, and between the kit's hs cells in shared rows; strict LVS
against its CDL; XOR against every kit cell), built twice byte-identical, its pins reachable by the
block router, its in-cell met1 within spec T2's aim, and its width reported in widths.md.  A case
that does not route or sign off stays in tests/cases/ with a row of tests/unmet.toml (tests/unmet_cases.py
reads them): it is not signed off, and its build is held here as an expected failure, so that the row
goes once it routes."""

import shutil
import subprocess
import sys

import pytest

from conftest import REPO, SPINE, assert_drc_zero, assert_region_zero, batch_drc, drc_totals, signoff
from met1_share import met1_verdict, params
from obtrace import gds, kit, lef, rules, widths
from obtrace.cell import build
from obtrace.geom import Rect
from obtrace.route import RouteError, _gap
from obtrace.rules import T
from unmet_cases import missed

CASES_DIR = REPO / "tests" / "cases"
ALL_CASES = sorted(p.stem for p in CASES_DIR.glob("ob_*.cdl"))
MISSED = sorted(missed())  # named by tests/unmet.toml: not built, not signed off
CASES = [c for c in ALL_CASES if c not in MISSED]
# the functions the synthesiser must draw at least; the sequential ones of spec T2's class (20-28
# devices: clock gates with a NOR or an OR into the latch or a 4x output, a latch with reset and Q/Q_N,
# flip-flops with Q_N and with a scan mux) were written before the router was changed for them
REQUIRED = {"ob_nand2_case", "ob_nor2_case", "ob_nand3_case", "ob_aoi21_case", "ob_oai22_case",
            "ob_mux2_case", "ob_c2mos_latch_case", "ob_dff_case", "ob_and2_4_case",
            "ob_sdlclkp_case", "ob_dlclkn_case", "ob_dlclkp4_case", "ob_dlrbp_case", "ob_dfbbp_case",
            "ob_sdff_case"}
OBTRACE = [sys.executable, "-m", "obtrace.cli"]


def _build(out):
    cdls = [str(REPO / "cells" / f"{c}.cdl") for c in SPINE] + [str(CASES_DIR / f"{c}.cdl") for c in CASES]
    r = subprocess.run(OBTRACE + ["build", *cdls, "--out", str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out


@pytest.fixture(scope="module")
def built():
    """Each case and spine cell built once, in this process: read by every test of the module."""
    return {c: build(REPO / "cells" / f"{c}.cdl") for c in SPINE} | {c: build(CASES_DIR / f"{c}.cdl") for c in CASES}


@pytest.fixture(scope="module")
def case_cells(built, tmp_path_factory):
    """Their GDS and LEF, written as `obtrace build` writes them (test_two_builds_are_byte_identical
    builds them again with the command and finds the same bytes)."""
    out = tmp_path_factory.mktemp("case_cells")
    for cell in built.values():
        gds.write(cell, out)
        lef.write(cell, out)
    return out


def test_the_required_cases_are_there():
    assert REQUIRED <= set(ALL_CASES), REQUIRED - set(ALL_CASES)
    assert max(len(_devices(c)) for c in ALL_CASES) <= 28
    assert set(MISSED) <= set(ALL_CASES), "a row of tests/unmet.toml names a case that is not there"


@pytest.mark.parametrize("case", [pytest.param(c, marks=pytest.mark.xfail(
    strict=True, raises=RouteError, reason="tests/unmet.toml: test case does not route")) for c in MISSED]
    or [None])
def test_a_case_the_unmet_list_names_still_fails(case):
    if case is None:
        return  # the unmet list names no case
    build(CASES_DIR / f"{case}.cdl")


@pytest.mark.parametrize("case", params(CASES))
def test_in_cell_met1_within_the_aim(built, case):
    share = widths.met1_share(gds.to_library(built[case]).cells[0], T.rail_width / 2)
    assert met1_verdict(share), f"{case}: in-cell met1 {100 * share:.1f} %"


@pytest.mark.parametrize("case", CASES)
def test_no_kit_cell_equals_the_case(case_cells, tmp_path, case):
    md = tmp_path / f"{case}_xor.md"
    r = signoff("xor_vs_kit.py", case_cells / f"{case}.gds", case, "--md", md)
    assert r.returncode == 0, r.stdout + r.stderr
    text = md.read_text()
    assert "| kit cell | library | orientation | score |" in text and "Verdict: **PASS**" in text


@pytest.fixture(scope="module")
def mixed_cases(case_cells, tmp_path_factory):
    """Every case between the kit's hs cells in shared rows (signoff/mixed.py), and the hs-only
    baseline of the same array."""
    kit.pdk_root()
    kit.flow_home()
    out = tmp_path_factory.mktemp("mixed_cases")
    r = signoff("mixed.py", case_cells, "--out", out, "--cells", *CASES, "--name", "mixed_cases")
    assert r.returncode == 0 and "mixed: PASS" in r.stdout, r.stdout + r.stderr
    return out


@pytest.mark.parametrize("top", ["mixed_cases_hs", "mixed_cases"])
def test_drc_zero_beside_hs_cells(mixed_cases, tmp_path, top):
    # the baseline first: if it fails, a kit cell (or the arrangement) is to blame, not a case
    assert_drc_zero(mixed_cases / f"{top}.gds", top, tmp_path / "drc")


def _devices(case):
    from obtrace import cdl
    return cdl.parse(CASES_DIR / f"{case}.cdl").devices


def test_two_builds_are_byte_identical(case_cells, tmp_path):
    again = _build(tmp_path / "again")
    for case in (*SPINE, *CASES):
        for ext in ("gds", "lef"):
            a, b = case_cells / f"{case}.{ext}", again / f"{case}.{ext}"
            assert a.read_bytes() == b.read_bytes(), f"{case}.{ext} differs between two builds"


@pytest.fixture(scope="module")
def arrays(case_cells, tmp_path_factory):
    out = tmp_path_factory.mktemp("case_arrays")
    r = signoff("arrays.py", case_cells, "--tap", "ob_tapvpwrvgnd_1", "--out", out,
                "--cells", *SPINE, *CASES, "--array", "ob_case_array", "--batch", "ob_case_tapped")
    assert r.returncode == 0 and "arrays: PASS" in r.stdout, r.stdout + r.stderr
    return out


@pytest.fixture(scope="module")
def tapped_drc(arrays, tmp_path_factory):
    """One run of each tool over every cell between taps (arrays.py --batch): each cell's verdict is its
    region's row (tests/test_signoff_drc.py shows one faulty cell failing alone)."""
    return batch_drc(arrays, "ob_case_tapped", tmp_path_factory.mktemp("tapped_drc"))


@pytest.mark.parametrize("top", [f"{c}_tapped" for c in CASES] + ["ob_case_array"])
def test_drc_zero_in_magic_and_both_klayout_decks(arrays, tapped_drc, tmp_path, top):
    if top == "ob_case_array":
        assert_drc_zero(arrays / f"{top}.gds", top, tmp_path / "drc")
        return
    assert_region_zero(tapped_drc, top.removesuffix("_tapped"))


@pytest.mark.parametrize("case", CASES)
def test_lvs_matches_the_case_cdl(case_cells, tmp_path, case):
    r = signoff("lvs.py", case, "--gds", case_cells / f"{case}.gds", "--cdl", CASES_DIR / f"{case}.cdl",
                "--run", tmp_path / "lvs")
    md = (tmp_path / "lvs" / "lvs.md").read_text()
    assert r.returncode == 0 and "Verdict: **PASS**" in md, r.stdout + r.stderr


# ---------------------------------------------------------------------------------------------
# Pin access: the block router lands an mcon and a minimal met1 on every signal pin at the spot the
# cell names, on a li1 track x met1 track crossing, clear of every met1 of the cell (rails included)

def landing(x, y):
    """mcon plus met1 enclosing it by m1.5 all round (0.29 um square, over m1.6's area)."""
    h = rules.mcon_size / 2 + rules.met1_enclose_mcon_one_dir
    return Rect("met1", x - h, y - h, x + h, y + h)


def access_faults(cell):
    """Reasons a signal pin of `cell` has no usable access spot (empty: all good)."""
    why = []
    met1 = [r for r in cell.shapes if r.layer == "met1"]
    for pin in cell.pins:
        if pin.use != "SIGNAL":
            continue
        if not pin.access:
            why.append(f"{pin.name}: no access spot")
            continue
        x, y = pin.access
        kx = (x - T.li_track_offset) / T.site_width
        ky = (y - T.met1_track_offset) / T.met1_pitch
        if abs(kx - round(kx)) > 1e-6 or abs(ky - round(ky)) > 1e-6:
            why.append(f"{pin.name}: ({x}, {y}) is not a li1 x met1 track crossing")
        h = rules.mcon_size / 2
        mcon = Rect("li1", x - h, y - h, x + h, y + h)
        if not any(s.contains(mcon) for s in pin.shapes):
            why.append(f"{pin.name}: the mcon at ({x}, {y}) is not on the pin's li1")
        land = landing(x, y)
        if land.width * land.height < rules.met1_area_min - 1e-9:
            why.append(f"{pin.name}: landing under m1.6")
        close = [m for m in met1 if _gap(land, m) < rules.met1_space - 1e-9]
        if close:
            why.append(f"{pin.name}: landing at ({x}, {y}) within m1.2 of met1 {close[0]}")
    return why


@pytest.mark.parametrize("case", CASES)
def test_every_signal_pin_has_a_landing_spot(built, case):
    cell = built[case]
    signal = [p.name for p in cell.pins if p.use == "SIGNAL"]
    assert signal, "the check saw no signal pin"
    assert access_faults(cell) == []


def test_a_met1_beside_the_spot_is_caught():
    cell = build(CASES_DIR / "ob_nand2_case.cdl")
    pin = next(p for p in cell.pins if p.use == "SIGNAL")
    x, y = pin.access
    land = landing(x, y)
    # a met1 wire one grid closer than m1.2 to the landing, above it
    gap = rules.met1_space - rules.grid
    cell.shapes.append(Rect("met1", land.x0, land.y1 + gap, land.x1, land.y1 + gap + rules.met1_width))
    assert any(f"{pin.name}: landing" in w for w in access_faults(cell))
    cell.shapes[-1] = Rect("met1", land.x0, land.y1 + rules.met1_space, land.x1,
                           land.y1 + rules.met1_space + rules.met1_width)
    assert access_faults(cell) == []


# ---------------------------------------------------------------------------------------------

def test_widths_report_is_current(built):
    from obtrace import widths

    now = widths.text([CASES_DIR / f"{c}.cdl" for c in ALL_CASES], built, MISSED)
    committed = (CASES_DIR / "widths.md").read_text()
    assert now == committed, "run `make widths` and commit tests/cases/widths.md"


def test_make_lvs_and_drc_take_a_case_from_the_cell_folder(case_cells, tmp_path):
    # a cell folder as make cases leaves it (the spine and one case: make drc arrays all it finds)
    case = "ob_aoi21_case"
    folder = tmp_path / "cells"
    folder.mkdir()
    for c in (*SPINE, case):
        for ext in ("gds", "lef"):
            shutil.copy(case_cells / f"{c}.{ext}", folder)
    for target in ("lvs", "drc"):
        r = subprocess.run(["make", "--no-print-directory", target, f"CELL={case}",
                            f"SIGNOFF_CELLS={folder}", f"SIGNOFF_OUT={tmp_path}",
                            f"SIGNOFF_PY={sys.executable}"],
                           cwd=REPO, capture_output=True, text=True)
        assert r.returncode == 0, target + "\n" + r.stdout[-3000:] + r.stderr[-3000:]
    assert "Verdict: **PASS**" in (tmp_path / "lvs" / case / "lvs.md").read_text()
    assert drc_totals(tmp_path / "drc" / f"{case}_tapped" / "drc.md") == {"magic": 0, "mr": 0, "lydrc": 0}
