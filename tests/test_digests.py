"""The same layouts, as a test: tests/cases/digests.md (make digests) holds a row per library cell and
built test case, the sha256 of its GDS and LEF and figures read from them (obtrace/digests.py), and
equals the digests of the cells `make lef cases` built in this `make test` (build/cells; another
folder through the environment variable DIGESTS_BUILT).  A change that moves a layout fails here,
naming each cell and figure that moved, until `make digests` is run and the file committed with it.
A damaged file, a damaged digest file, a missing one, a missing or an extra row are each caught."""

import os
import shutil
from pathlib import Path

import pytest

from conftest import CELLS_DIR, REPO, built_cases
from obtrace import digests, gds, rules
from obtrace.cell import build
from obtrace.digests import DigestError
from obtrace.rules import T

FILE = REPO / "tests" / "cases" / "digests.md"
BUILT = REPO / os.environ.get("DIGESTS_BUILT", CELLS_DIR)  # an absolute value replaces REPO
# the library cells (cells/*.cdl) and the cases `make cases` builds (tests/unmet.toml names the others)
CDLS = [*(REPO / "cells").glob("*.cdl"), *(REPO / "tests" / "cases" / f"{c}.cdl" for c in built_cases())]
NAMES = digests.names(CDLS)


def _rows(folder):
    return {n: digests.digest(n, folder) for n in NAMES}


@pytest.fixture(scope="module")
def built():
    """{cell: Row} of the built cells; a cell not built fails here (`make lef cases` builds them)."""
    return _rows(BUILT)


@pytest.fixture
def copy(tmp_path):
    """A copy of the built GDS and LEF of every cell, bytes unchanged."""
    out = tmp_path / "built"
    out.mkdir()
    for n in NAMES:
        for ext in ("gds", "lef"):
            shutil.copyfile(BUILT / f"{n}.{ext}", out / f"{n}.{ext}")
    return out


def test_the_committed_digests_are_those_of_the_built_cells(built):
    faults = digests.compare(digests.parse(FILE), built)
    assert faults == [], "\n".join(faults) + "\nrun `make digests` and commit tests/cases/digests.md"
    assert digests.text(built.values()) == FILE.read_text(), \
        "run `make digests` and commit tests/cases/digests.md (same rows, other text or order)"


def test_a_copy_with_the_same_bytes_passes(copy):
    assert digests.compare(digests.parse(FILE), _rows(copy)) == []


@pytest.mark.parametrize("cell, ext, figure", [("ob_dlxtp_1", "gds", "GDS sha256"),
                                               ("ob_nand2_case", "gds", "GDS sha256"),
                                               ("ob_inv_1", "lef", "LEF sha256")])
@pytest.mark.parametrize("where", [0.5, 0.9])
def test_a_built_file_with_one_byte_changed_fails_naming_cell_and_figure(copy, cell, ext, figure, where):
    path = copy / f"{cell}.{ext}"
    data = bytearray(path.read_bytes())
    data[int(len(data) * where)] ^= 1
    path.write_bytes(bytes(data))
    faults = digests.compare(digests.parse(FILE), _rows(copy))
    assert faults and all(f.startswith(f"{cell}: ") for f in faults), faults
    assert any(f.startswith(f"{cell}: {figure} committed ") for f in faults), faults


def test_a_built_cell_missing_fails(copy):
    (copy / "ob_inv_1.gds").unlink()
    with pytest.raises(DigestError, match=r"ob_inv_1: not built: .*ob_inv_1\.gds missing"):
        _rows(copy)


def test_a_missing_digest_file_fails(tmp_path, built):
    with pytest.raises(DigestError, match="no digest file: run `make digests`"):
        digests.compare(digests.parse(tmp_path / "digests.md"), built)


def _damaged(tmp_path, change):
    """The committed digest file with its first row's line changed by `change` (a function of the
    line's columns), written to tmp_path."""
    lines = FILE.read_text().splitlines()
    at = next(i for i, line in enumerate(lines) if line.startswith(f"| {NAMES[0]} |"))
    cols = lines[at].strip("| ").split(" | ")
    lines[at] = "| " + " | ".join(change(cols)) + " |"
    path = tmp_path / "digests.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_row_with_a_column_missing_fails(tmp_path):
    path = _damaged(tmp_path, lambda cols: cols[:3] + cols[4:])
    with pytest.raises(DigestError, match=r"digests\.md:\d+: 6 columns, expected 7 \(cell, GDS sha256"):
        digests.parse(path)


@pytest.mark.parametrize("sha, ok", [("g" + "0" * 63, False), ("0" * 63, False), ("A" * 64, False),
                                     ("0" * 64, True)])
def test_a_sha_that_is_not_64_hex_digits_fails(tmp_path, sha, ok):
    path = _damaged(tmp_path, lambda cols: [cols[0], sha] + cols[2:])
    if ok:  # just inside: a well-formed sha that is not the file's reads, and the comparison names it
        assert digests.parse(path)[NAMES[0]].gds == sha
        return
    with pytest.raises(DigestError, match=rf"{NAMES[0]}: GDS sha256 '{sha}' is not a sha256"):
        digests.parse(path)


@pytest.mark.parametrize("col, value, why", [(3, "12.5", "sites '12.5' is not a whole number"),
                                             (4, "12 %", "in-cell met1 '12 %' is not a share"),
                                             (6, "-1", "nets on met1 '-1' is not a whole number")])
def test_a_figure_that_does_not_read_fails(tmp_path, col, value, why):
    path = _damaged(tmp_path, lambda cols: cols[:col] + [value] + cols[col + 1:])
    with pytest.raises(DigestError, match=why):
        digests.parse(path)


def test_a_missing_row_fails(tmp_path, built):
    lines = [line for line in FILE.read_text().splitlines() if not line.startswith("| ob_nand3_case |")]
    path = tmp_path / "digests.md"
    path.write_text("\n".join(lines) + "\n")
    assert digests.compare(digests.parse(path), built) == [
        "ob_nand3_case: built, but the digest file has no row for it"]


def test_an_extra_row_fails(tmp_path, built):
    text = FILE.read_text()
    row = next(line for line in text.splitlines() if line.startswith("| ob_nand3_case |"))
    path = tmp_path / "digests.md"
    path.write_text(text + row.replace("ob_nand3_case", "ob_gone_case") + "\n")
    assert digests.compare(digests.parse(path), built) == [
        "ob_gone_case: a row of the digest file, but no such cell is built"]


def test_a_cell_with_two_rows_fails(tmp_path):
    text = FILE.read_text()
    row = next(line for line in text.splitlines() if line.startswith("| ob_nand3_case |"))
    path = tmp_path / "digests.md"
    path.write_text(text + row + "\n")
    with pytest.raises(DigestError, match=r"ob_nand3_case has a second row \(the first at line \d+\)"):
        digests.parse(path)


# ---------------------------------------------------------------------------------------------
# The figures read from the GDS

def _li1_cell(*boxes):
    import gdstk

    c = gdstk.Cell("li1_case")
    for x0, y0, x1, y1 in boxes:
        c.add(gdstk.rectangle((x0, y0), (x1, y1), *rules.LAYER["li1"]))
    return c


LO, HI, W, G = T.ndiff_top_max, T.pdiff_bottom_min, rules.li_width, rules.grid


@pytest.mark.parametrize("boxes, count", [
    ([(0, LO - W, W, HI + W)], 1),  # a wire from the N to the P row
    ([(0, LO, W, HI)], 1),  # just inside: from one edge of the channel to the other
    ([(0, LO + G, W, HI + W)], 0),  # one grid short at the bottom
    ([(0, LO - W, W, HI - G)], 0),  # ... at the top
    ([(0, T.gate_contact_y - W, W, T.gate_contact_y + W)], 0),  # a gate pad
    ([(0, LO - W, W, LO + W), (0, LO + W, W, HI + W)], 1),  # two boxes of one wire, edge to edge
    ([(0, LO - W, W, (LO + HI) / 2 + W), (0, (LO + HI) / 2, 3 * W, (LO + HI) / 2 + W),
      (2 * W, (LO + HI) / 2, 3 * W, HI + W)], 1),  # a jog inside the channel
    ([(0, LO - W, W, (LO + HI) / 2), (W, (LO + HI) / 2, 2 * W, HI + W)], 0),  # a corner is no joint
    ([(0, LO - W, W, HI + W), (3 * W, LO - W, 4 * W, HI + W), (0, LO - 2 * W, 4 * W, LO - W)], 2),  # a U
])
def test_li1_crossings_count_the_wires_across_the_whole_channel(boxes, count):
    assert digests.li1_crossings(_li1_cell(*boxes)) == count


def test_the_inverter_crosses_the_channel_once_on_li1(built):
    """ob_inv_1's output joins its N and P drains on li1; its input is one poly column."""
    assert (built["ob_inv_1"].crossings, built["ob_inv_1"].nets) == ("1", "0")


@pytest.mark.parametrize("cell", ["cells/ob_tapvpwrvgnd_1.cdl", "cells/ob_fill_1.cdl",
                                  "cells/ob_inv_1.cdl", "tests/cases/ob_break_case.cdl",
                                  "tests/cases/ob_c2mos_latch_case.cdl"])
def test_nets_on_met1_from_the_gds_are_those_of_the_built_cell(cell):
    """The count read from the GDS's connectivity is the built cell object's (its met1 shapes' nets,
    the rails left out); `make digests` checks it on every cell."""
    built_cell = build(REPO / cell)
    top = gds.to_library(built_cell).cells[0]
    assert digests.nets_on_met1(top) == digests.object_nets_on_met1(built_cell)


def test_a_met1_short_between_two_nets_is_one_net_fewer():
    cell = build(REPO / "tests" / "cases" / "ob_break_case.cdl")
    met1 = [r for r in cell.shapes if r.layer == "met1" and r.net not in digests.RAIL_NETS]
    a = met1[0]
    b = next(r for r in met1 if r.net != a.net)
    top = gds.to_library(cell).cells[0]
    before = digests.nets_on_met1(top)
    assert before == digests.object_nets_on_met1(cell) >= 2
    top.add(_bridge(a, b))
    assert digests.nets_on_met1(top) <= before - 1


def _bridge(a, b):
    import gdstk

    return gdstk.rectangle((min(a.x0, b.x0), min(a.y0, b.y0)), (max(a.x1, b.x1), max(a.y1, b.y1)),
                           *rules.LAYER["met1"])


def test_a_gds_record_gdstk_crashes_on_gives_unreadable_figures(copy):
    """One XY record's type turned into ENDEL's (a one-bit change gdstk 1.0.2's reader dies on) is
    read as unreadable, and the comparison names the cell's figures."""
    path = copy / "ob_inv_1.gds"
    data = bytearray(path.read_bytes())
    first = next(at for name, _, at in digests._records(bytes(data), path) if name == "XY")
    data[first + TYPE_BYTE] ^= 1  # 0x10/3 (XY) -> 0x11/3
    path.write_bytes(bytes(data))
    row = digests.digest("ob_inv_1", copy)
    assert row.nets.startswith("unreadable GDS (") and "not one obtrace/gds.py writes" in row.nets, row
    faults = digests.compare({"ob_inv_1": digests.parse(FILE)["ob_inv_1"]}, {"ob_inv_1": row})
    assert [f.split(" committed")[0] for f in faults] == [
        "ob_inv_1: GDS sha256", "ob_inv_1: in-cell met1", "ob_inv_1: li1 crossings", "ob_inv_1: nets on met1"]


TYPE_BYTE = 2  # a record header: its length (2 bytes), its type, its data type
