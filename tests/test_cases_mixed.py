"""The synthesiser's test cases, as `make cases` built them (build/cells), beside the kit: none equal to
any hd or hs kit cell in any orientation (XOR); and the sequential cases of spec T2's class (18 devices
or more: the clock gates, latches and flip-flops) between the kit's hs cells in rows sharing their
rails (signoff/mixed.py; Magic and both KLayout decks at zero on the mixed array and on its hs-only
baseline), as the library cells are in tests/test_mixed_abutment.py.  Needs $PDK_ROOT and $FLOW_HOME:
without either, 'nokit'."""

import pytest

from conftest import CASES_DIR, assert_drc_zero, assert_no_kit_cell_equal, built_cases, signoff
from obtrace import cdl, kit

CASES = built_cases()
SEQUENTIAL = [c for c in CASES if len(cdl.parse(CASES_DIR / f"{c}.cdl").devices) >= 18]


def test_the_sequential_cases_are_the_class():
    assert {"ob_sdlclkp_case", "ob_dlclkn_case", "ob_dlclkp4_case", "ob_dlrbp_case", "ob_dfbbp_case",
            "ob_dff_case"} <= set(SEQUENTIAL), SEQUENTIAL


@pytest.mark.parametrize("case", CASES)
def test_no_kit_cell_equals_the_case(case_cells, tmp_path, case):
    assert_no_kit_cell_equal(case_cells / f"{case}.gds", case, tmp_path / f"{case}_xor.md")


@pytest.fixture(scope="module")
def mixed_cases(case_cells, tmp_path_factory):
    """The sequential cases between the kit's hs cells in shared rows (signoff/mixed.py), and the
    hs-only baseline of the same array."""
    kit.pdk_root()
    kit.flow_home()
    out = tmp_path_factory.mktemp("mixed_cases")
    r = signoff("mixed.py", case_cells, "--out", out, "--cells", *SEQUENTIAL, "--name", "mixed_cases")
    assert r.returncode == 0 and "mixed: PASS" in r.stdout, r.stdout + r.stderr
    return out


@pytest.mark.parametrize("top", ["mixed_cases_hs", "mixed_cases"])
def test_drc_zero_beside_hs_cells(mixed_cases, tmp_path, top):
    # the baseline first: if it fails, a kit cell (or the arrangement) is to blame, not a case
    assert_drc_zero(mixed_cases / f"{top}.gds", top, tmp_path / "drc")
