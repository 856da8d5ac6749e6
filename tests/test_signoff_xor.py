"""XOR against the kit: an hs kit cell copied, mirrored (left-right or top-bottom) and moved is found
(score < 0.05, exit 1, the right kit cell and orientation named), and so is one whose 81/4 box was
widened by a site; a cell drawn independently passes.

The hs cell is copied into tmp at test time.  Needs $PDK_ROOT (hd) and $FLOW_HOME (hs), and a Python with
klayout.db in $PYTHON_EXE; without the kit the test fails with 'nokit'.
"""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from obtrace import kit

REPO = Path(__file__).resolve().parents[1]
HS = kit.HS_GDS
KITCELL = "sky130_fd_sc_hs__dlxtp_1"
SITE = 0.48  # hs site width
BOUNDARY = [(81, 4), (235, 4), (236, 0)]  # areaid.standardc and the boundary layers a kit cell may carry


def xor(gds, cell, md):
    kit.pdk_root()  # 'nokit' if the kit is missing
    r = subprocess.run([sys.executable, "-m", "signoff.xor_vs_kit", str(gds), cell, "--md", str(md), "--top", "3"],
                       capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def test_mirrored_moved_kit_copy_fails(tmp_path):
    lib = gdstk.read_gds(str(kit.flow_home() / HS))
    src = [c for c in lib.cells if c.name == KITCELL][0]
    # our "cell": the kit latch mirrored left-right (MY) and moved, box and all, under a new name
    ours = gdstk.Cell("ob_copy")
    ours.add(gdstk.Reference(src, (7.31, -2.22), rotation=3.141592653589793, x_reflection=True))
    flat = gdstk.Library()
    flat.add(ours.flatten())
    flat.write_gds(str(tmp_path / "copy.gds"))
    rc, text = xor(tmp_path / "copy.gds", "ob_copy", tmp_path / "copy.md")
    assert rc == 1, text
    md = (tmp_path / "copy.md").read_text()
    row = re.search(rf"^\| {KITCELL} \| sky130_fd_sc_hs.gds \| (\w+) \| ([0-9.]+) \|$", md, re.M)
    assert row, md
    assert row.group(1) == "MY" and float(row.group(2)) < 0.05
    assert "**FAIL**" in md


def test_independent_cell_passes(tmp_path):
    c = gdstk.Cell("ob_own")
    c.add(gdstk.rectangle((0, 0), (1.44, 3.33), layer=81, datatype=4))
    c.add(gdstk.rectangle((0, -0.24), (1.44, 0.24), layer=68, datatype=20))
    c.add(gdstk.rectangle((0, 3.09), (1.44, 3.57), layer=68, datatype=20))
    for k in range(3):  # three diagonal li1 and diff bars: nothing a kit cell has
        x = 0.2 + 0.4 * k
        c.add(gdstk.rectangle((x, 0.5 + 0.6 * k), (x + 0.17, 1.7 + 0.6 * k), layer=67, datatype=20))
        c.add(gdstk.rectangle((x, 2.6 - 0.6 * k), (x + 0.3, 2.9 - 0.6 * k), layer=65, datatype=20))
    lib = gdstk.Library()
    lib.add(c)
    lib.write_gds(str(tmp_path / "own.gds"))
    rc, text = xor(tmp_path / "own.gds", "ob_own", tmp_path / "own.md")
    assert rc == 0, text
    assert "**PASS**" in (tmp_path / "own.md").read_text()


def hs_cell(name):
    lib = gdstk.read_gds(str(kit.flow_home() / HS))
    return [c for c in lib.cells if c.name == name][0]


def write_copy(src, gds, name, **place):
    """src placed once (gdstk.Reference origin, x_reflection) and flattened into cell `name` of gds."""
    ours = gdstk.Cell(name)
    ours.add(gdstk.Reference(src, **place))
    lib = gdstk.Library()
    lib.add(ours.flatten())
    lib.write_gds(str(gds))


def kit_row(md, cell):
    """(orientation, score) of the kit cell's row in the report, or None."""
    row = re.search(rf"^\| {cell} \| sky130_fd_sc_hs.gds \| (\w+) \| ([0-9.]+) \|$", md, re.M)
    return row and (row.group(1), float(row.group(2)))


def test_x_mirrored_moved_kit_copy_fails(tmp_path):
    # a kit cell as it sits in a flipped row: y -> -y (MX), then moved
    write_copy(hs_cell("sky130_fd_sc_hs__a21oi_1"), tmp_path / "mx.gds", "ob_mx",
               origin=(-3.05, 11.1), x_reflection=True)
    rc, text = xor(tmp_path / "mx.gds", "ob_mx", tmp_path / "mx.md")
    assert rc == 1, text
    md = (tmp_path / "mx.md").read_text()
    row = kit_row(md, "sky130_fd_sc_hs__a21oi_1")
    assert row and row[0] == "MX" and row[1] < 0.05, md
    assert "**FAIL**" in md


@pytest.mark.parametrize("orient, place", [("R0", {}),
                                           ("MX", {"origin": (1.3, 4.2), "x_reflection": True})])
def test_kit_copy_with_padded_box_fails(tmp_path, orient, place):
    # the kit latch with its 81/4 box (and boundary) one site wider on the left, nothing else changed.
    # Aligned on the 81/4 box this copy scored 0.33 against the latch (nearest kit cell 0.29) and passed.
    src = hs_cell(KITCELL).copy("ob_padded", deep_copy=True).flatten()
    for p in [p for p in src.polygons if (p.layer, p.datatype) in BOUNDARY]:
        (x0, y0), (x1, y1) = p.bounding_box()
        src.remove(p)
        src.add(gdstk.rectangle((x0 - SITE, y0), (x1, y1), layer=p.layer, datatype=p.datatype))
    stdc = [p.bounding_box() for p in src.polygons if (p.layer, p.datatype) == (81, 4)]
    assert len(stdc) == 1 and abs(stdc[0][1][0] - stdc[0][0][0] - (7.68 + SITE)) < 1e-6, stdc
    write_copy(src, tmp_path / "pad.gds", "ob_padded", **place)
    rc, text = xor(tmp_path / "pad.gds", "ob_padded", tmp_path / "pad.md")
    assert rc == 1, text
    md = (tmp_path / "pad.md").read_text()
    row = kit_row(md, KITCELL)
    assert row and row[0] == orient and row[1] < 0.05, md
    assert "**FAIL**" in md
