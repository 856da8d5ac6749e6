"""DRC sign-off: a 0.10 x 0.10 um met1 square fails Magic and the mr deck; the clean arrangement passes.

Kit cells are copied into tmp at test time (never committed).  Without the kit the tests fail with
'nokit' (obtrace.kit).
"""

import re
import subprocess
import sys
from pathlib import Path

import gdstk

from obtrace import kit

REPO = Path(__file__).resolve().parents[1]
SIGNOFF = REPO / "signoff"
sys.path.insert(0, str(SIGNOFF))
import arrays  # noqa: E402

HD = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
INV = "sky130_fd_sc_hd__inv_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def script(name, *args, cwd=None):
    return subprocess.run([sys.executable, str(SIGNOFF / name), *map(str, args)],
                          capture_output=True, text=True, cwd=cwd)


def totals(md: Path):
    """{tool: total} from the first table of drc.md."""
    return {t: int(n) for t, n in re.findall(r"^\| (magic|mr|lydrc) \| (\d+) \|$", md.read_text(), re.M)}


def tapped_inv(tmp_path):
    lib = kit.kit_file(HD)
    r = script("kit_cells.py", lib, tmp_path / "cells", INV, TAP)
    assert r.returncode == 0, r.stderr
    r = script("arrays.py", tmp_path / "cells", "--tap", TAP, "--out", tmp_path / "arr", "--array", "hd_array")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "arrays: PASS" in r.stdout
    return tmp_path / "arr" / f"{INV}_tapped.gds"


def test_clean_tapped_cell_passes_both_tools(tmp_path):
    gds = tapped_inv(tmp_path)
    r = script("drc.py", gds, f"{INV}_tapped", "--run", tmp_path / "run")
    assert r.returncode == 0, r.stdout + r.stderr
    assert totals(tmp_path / "run" / "drc.md") == {"magic": 0, "mr": 0, "lydrc": 0}


def test_small_met1_square_fails_magic_and_mr(tmp_path):
    gds = tapped_inv(tmp_path)
    lib = gdstk.read_gds(str(gds))
    top = [c for c in lib.cells if c.name == f"{INV}_tapped"][0]
    # 0.10 x 0.10 um met1 in the middle of the row, away from the rails: under m1.1 (0.14) and m1.6
    top.add(gdstk.rectangle((1.0, 1.3), (1.1, 1.4), layer=68, datatype=20))
    bad = tmp_path / "bad.gds"
    lib.write_gds(str(bad), timestamp=arrays.STAMP)
    r = script("drc.py", bad, f"{INV}_tapped", "--run", tmp_path / "run_bad")
    assert r.returncode == 1, r.stdout + r.stderr
    t = totals(tmp_path / "run_bad" / "drc.md")
    assert t["magic"] > 0 and t["mr"] > 0, t
    md = (tmp_path / "run_bad" / "drc.md").read_text()
    assert "(met1.1)" in md and "| mr | m1.1 |" in md


def test_lone_cell_fails_latchup_in_magic_full_style(tmp_path):
    # without taps the full style must report nwell.4 / LU rules (the fast style would say 0)
    lib = kit.kit_file(HD)
    script("kit_cells.py", lib, tmp_path / "cells", INV)
    r = script("drc.py", tmp_path / "cells" / f"{INV}.gds", INV, "--run", tmp_path / "run")
    assert r.returncode == 1
    assert totals(tmp_path / "run" / "drc.md")["magic"] > 0
    assert "(LU.2)" in (tmp_path / "run" / "drc.md").read_text()


def test_array_row_covers_every_pair_and_check_catches_a_gap():
    names = ["t", "a", "b", "c"]
    width = {"t": 0.48, "a": 5.0, "b": 9.0, "c": 0.48}.get
    seq = arrays.row_sequence(names, "t", width, 14.0)
    missing, worst, ends = arrays.check_row(seq, names, "t", width, 14.0)
    assert not missing and worst <= 14.0 and ends
    # damaged rows: a dropped cell loses a pair; a row without its end tap is flagged; a long run is too far
    i = next(k for k in range(1, len(seq) - 1) if seq[k] != "t")
    assert arrays.check_row(seq[:i] + seq[i + 1:], names, "t", width, 14.0)[0]
    assert not arrays.check_row(seq[:-1], names, "t", width, 14.0)[2]
    assert arrays.check_row(["t"] + ["b"] * 4 + ["t"], names, "t", width, 14.0)[1] > 14.0
