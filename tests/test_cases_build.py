"""The synthesiser on netlists it has never seen, built: every test case of tests/cases built in this
process and found byte-identical to what `obtrace build` wrote for `make cases` in this `make test`
(build/cells), its pins reachable by the block router, its in-cell met1 within spec T2's aim (or held
as an expected failure, tests/met1_share.py), and its width reported in widths.md.  A case that does
not route or sign off stays in tests/cases/ with a row of tests/unmet.toml (tests/unmet_cases.py reads
them): `make cases` leaves it out, and its build is held here as an expected failure, so that the row
goes once it routes.  Their sign-off: tests/test_cases_signoff.py and tests/test_cases_mixed.py."""

import pytest

from conftest import ALL_CASES, CASES_DIR, REPO, SPINE, built_cases, differing, missed_cases
from met1_share import met1_verdict, params
from obtrace import gds, lef, rules, widths
from obtrace.cell import build
from obtrace.geom import Rect
from obtrace.errors import RouteError
from obtrace.route.shapes import sq_gap
from obtrace.rules import T

MISSED = missed_cases()  # named by tests/unmet.toml: not built, not signed off
CASES = built_cases()
# the functions the synthesiser must draw at least; the sequential ones of spec T2's class (20-28
# devices: clock gates with a NOR or an OR into the latch or a 4x output, a latch with reset and Q/Q_N,
# flip-flops with Q_N and with a scan mux) were written before the router was changed for them
REQUIRED = {"ob_nand2_case", "ob_nor2_case", "ob_nand3_case", "ob_aoi21_case", "ob_oai22_case",
            "ob_mux2_case", "ob_c2mos_latch_case", "ob_dff_case", "ob_and2_4_case",
            "ob_sdlclkp_case", "ob_dlclkn_case", "ob_dlclkp4_case", "ob_dlrbp_case", "ob_dfbbp_case",
            "ob_sdff_case"}


@pytest.fixture(scope="module")
def built():
    """Each case and spine cell built once, in this process: read by every test of the module."""
    return {c: build(REPO / "cells" / f"{c}.cdl") for c in SPINE} | {c: build(CASES_DIR / f"{c}.cdl") for c in CASES}


def test_two_builds_are_byte_identical(built, case_cells, tmp_path):
    """What this process built, written as `obtrace build` writes it, is what make cases wrote."""
    for cell in built.values():
        gds.write(cell, tmp_path)
        lef.write(cell, tmp_path)
    assert len(list(tmp_path.iterdir())) == 2 * len((*SPINE, *CASES))
    assert differing(tmp_path, case_cells) == []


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
    share = widths.built_met1_share(built[case])
    assert met1_verdict(share), f"{case}: in-cell met1 {100 * share:.1f} %"


def _devices(case):
    from obtrace import cdl
    return cdl.parse(CASES_DIR / f"{case}.cdl").devices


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
        close = [m for m in met1 if sq_gap(land, m) < rules.met1_space - 1e-9]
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
