"""The synthesiser's test cases signed off like library cells, as `make cases` built them in this `make
test` (build/cells; tests/test_cases_build.py finds them byte-identical to a second build): Magic and
both KLayout decks at zero between taps and in a mirrored array that mixes the cases with the inverter,
tap and fill; strict LVS against the case's CDL; and `make lvs` / `make drc` taking a case from a cell
folder.  Between the kit's hs cells and against every kit cell: tests/test_cases_mixed.py.  A case the
unmet list names as not built is not signed off (tests/unmet_cases.py)."""

import shutil
import subprocess
import sys

import pytest

from conftest import (CASES_DIR, REPO, SPINE, assert_drc_zero, assert_region_zero, batch_drc, built_cases,
                      drc_totals, signoff)

CASES = built_cases()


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
