"""Every sign-off step on the central cells drawn so far (the spine and the two latches), as built
from their CDL: DRC in both tools on each cell between taps and in one mirrored abutment array of them
all, LVS against the hand CDL, LEF against GDS, XOR against every hd and hs kit cell."""

import re

import pytest

from conftest import CENTRAL, assert_drc_zero, assert_no_kit_cell_equal, assert_region_zero, batch_drc, signoff


@pytest.fixture(scope="module")
def arrays(spine_cells, tmp_path_factory):
    out = tmp_path_factory.mktemp("arrays")
    r = signoff("arrays.py", spine_cells, "--tap", "ob_tapvpwrvgnd_1", "--out", out,
                "--cells", *CENTRAL, "--array", "ob_array", "--batch", "ob_tapped")
    assert r.returncode == 0 and "arrays: PASS" in r.stdout, r.stdout + r.stderr
    return out


@pytest.fixture(scope="module")
def tapped_drc(arrays, tmp_path_factory):
    """One run of each tool over every cell between taps (arrays.py --batch): each cell's verdict is its
    region's row (tests/test_signoff_drc.py shows one faulty cell failing alone)."""
    return batch_drc(arrays, "ob_tapped", tmp_path_factory.mktemp("tapped_drc"))


@pytest.mark.parametrize("top", [f"{c}_tapped" for c in CENTRAL if "tap" not in c] + ["ob_array"])
def test_drc_zero_in_magic_and_both_klayout_decks(arrays, tapped_drc, tmp_path, top):
    if top == "ob_array":
        assert_drc_zero(arrays / f"{top}.gds", top, tmp_path / "drc")
        return
    assert_region_zero(tapped_drc, top.removesuffix("_tapped"))


# the probe checks each cell must show passed (signoff/probes.py): rails, wells, and for the cells
# without devices the nodes
PROBES = {"ob_inv_1": ["probe_nwell on VPB", "probe_sub on VNB"],
          "ob_dlxtp_1": ["probe_nwell on VPB", "probe_sub on VNB"],
          "ob_dlxtn_1": ["probe_nwell on VPB", "probe_sub on VNB"],
          "ob_dlclkp_1": ["probe_nwell on VPB", "probe_sub on VNB"],
          "ob_tapvpwrvgnd_1": ["probe_nwell on VPWR", "probe_sub on VGND", "every node holds one port"],
          "ob_fill_1": ["probe_nwell on VPB", "probe_sub on VNB", "every node holds one port"]}


@pytest.mark.parametrize("cell", CENTRAL)
def test_lvs_matches_hand_cdl(spine_cells, tmp_path, cell):
    r = signoff("lvs.py", cell, "--gds", spine_cells / f"{cell}.gds", "--cdl",
                f"cells/{cell}.cdl", "--run", tmp_path / "lvs")
    md = (tmp_path / "lvs" / "lvs.md").read_text()
    assert r.returncode == 0 and "Verdict: **PASS**" in md, r.stdout + r.stderr
    rows = re.findall(r"^\| ([^|]+) \| (ok|FAIL) \|", md, re.M)
    want = ["rail VGND edge to edge", "rail VPWR edge to edge"] + PROBES[cell]
    assert sorted(rows) == sorted((w, "ok") for w in want), md


@pytest.mark.parametrize("cell", CENTRAL)
def test_lef_pins_on_their_gds_shapes(spine_cells, cell):
    r = signoff("lef_vs_gds.py", spine_cells / f"{cell}.lef", spine_cells / f"{cell}.gds")
    assert r.returncode == 0, r.stdout + r.stderr


@pytest.mark.parametrize("cell", CENTRAL)
def test_no_kit_cell_equals_ours(spine_cells, tmp_path, cell):
    assert_no_kit_cell_equal(spine_cells / f"{cell}.gds", cell, tmp_path / f"{cell}_xor.md")
