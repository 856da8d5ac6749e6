"""Planted faults on damaged copies of our own cells, each beside the check that must catch it.
(The LEF pin fault is in test_signoff_lef.py, the Liberty delay fault in test_char_*.py.)"""

import re
import shutil
import subprocess
import sys

import gdstk

from conftest import REPO, SPINE, signoff
from obtrace import rules


def test_rule_table_spacing_cut_is_caught_by_both_drc_tools(tmp_path):
    # a damaged copy of the package whose diffusion spacing is cut below difftap.3
    pkg = tmp_path / "pkg"
    shutil.copytree(REPO / "obtrace", pkg / "obtrace")
    table = pkg / "obtrace" / "rules.py"
    text = table.read_text()
    cut = re.sub(r"^diff_space = 0\.27 ", "diff_space = 0.17 ", text, flags=re.M)
    assert cut != text, "the planted fault did not apply"
    table.write_text(cut)
    cells = tmp_path / "cells"
    code = ("import sys; sys.path.insert(0, sys.argv[1]); import obtrace.cli, obtrace.rules as r; "
            "assert r.__file__.startswith(sys.argv[1]), r.__file__; assert r.diff_space == 0.17; "
            "sys.exit(obtrace.cli.main(sys.argv[2:]))")
    subprocess.run([sys.executable, "-c", code, str(pkg), "build",
                    *[str(REPO / "cells" / f"{c}.cdl") for c in SPINE], "--out", str(cells)],
                   check=True, capture_output=True)
    r = signoff("arrays.py", cells, "--tap", "ob_tapvpwrvgnd_1", "--out", tmp_path / "arr",
                "--cells", *SPINE, "--array", "ob_array")
    assert r.returncode == 0, r.stderr
    r = signoff("drc.py", tmp_path / "arr" / "ob_array.gds", "ob_array", "--run", tmp_path / "drc")
    md = (tmp_path / "drc" / "drc.md").read_text()
    totals = {t: int(n) for t, n in re.findall(r"^\| (magic|mr|lydrc) \| (\d+) \|$", md, re.M)}
    assert r.returncode == 1
    assert totals["magic"] > 0 and totals["mr"] > 0 and totals["lydrc"] > 0, md
    assert "diff/tap.3" in md and "difftap.3" in md


def _without_only_contact(src, dst, x, y):
    """Copy of a cell GDS with the licon at (x, y) removed."""
    lib = gdstk.read_gds(str(src))
    cell = lib.top_level()[0]
    licon = rules.LAYER["licon"]
    hit = [p for p in cell.polygons if (p.layer, p.datatype) == licon
           and abs(sum(p.bounding_box()[0][0:1] + p.bounding_box()[1][0:1]) / 2 - x) < rules.grid
           and abs((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2 - y) < rules.grid]
    assert len(hit) == 1, f"expected one licon at ({x}, {y}), found {len(hit)}"
    cell.remove(*hit)
    lib.write_gds(str(dst))


def test_only_contact_of_a_node_removed_is_caught_by_lvs(spine_cells, tmp_path):
    from obtrace.cell import build

    cell = build(REPO / "cells" / "ob_inv_1.cdl")
    # the N drain of Y has one licon: without it the nfet drain floats
    y_licons = [r for r in cell.shapes if r.layer == "licon" and r.net == "Y"
                and r.y1 < rules.T.gate_contact_y]
    assert len(y_licons) == 1
    c = y_licons[0]
    bad = tmp_path / "ob_inv_1.gds"
    _without_only_contact(spine_cells / "ob_inv_1.gds", bad, (c.x0 + c.x1) / 2, (c.y0 + c.y1) / 2)
    good = signoff("lvs.py", "ob_inv_1", "--gds", spine_cells / "ob_inv_1.gds", "--cdl",
                   REPO / "cells/ob_inv_1.cdl", "--run", tmp_path / "good")
    assert good.returncode == 0, good.stdout
    r = signoff("lvs.py", "ob_inv_1", "--gds", bad, "--cdl", REPO / "cells/ob_inv_1.cdl",
                "--run", tmp_path / "bad")
    assert r.returncode == 1, r.stdout + r.stderr
    assert "FAIL" in (tmp_path / "bad" / "lvs.md").read_text()
