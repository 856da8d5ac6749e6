"""DRC sign-off: a 0.10 x 0.10 um met1 square fails Magic and the mr deck; the clean arrangement passes;
a KLayout deck that stops half-way, or that runs to its end without checking, is a failed check, not 0.

Kit cells are copied into tmp at test time (never committed).  Without the kit the tests fail with
'nokit' (obtrace.kit).
"""

import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from obtrace import kit
from obtrace.errors import InputError, ObtraceError

REPO = Path(__file__).resolve().parents[1]
from signoff import arrays, drc, klayout_drc

HD = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
INV = "sky130_fd_sc_hd__inv_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def script(name, *args, cwd=None):
    return subprocess.run([sys.executable, "-m", "signoff." + name.removesuffix(".py"), *map(str, args)],
                          capture_output=True, text=True, cwd=cwd)


def totals(md: Path):
    """{tool: total} from the first table of drc.md ('not counted' for a run that does not count)."""
    return {t: (int(n) if n.isdigit() else n)
            for t, n in re.findall(r"^\| (magic|mr|lydrc) \| (\d+|not counted) \|$", md.read_text(), re.M)}


def tapped_inv(tmp_path):
    lib = kit.kit_file(HD)
    r = script("kit_cells.py", lib, tmp_path / "cells", INV, TAP)
    assert r.returncode == 0, r.stderr
    r = script("arrays.py", tmp_path / "cells", "--tap", TAP, "--out", tmp_path / "arr", "--array", "hd_array")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "arrays: PASS" in r.stdout
    return tmp_path / "arr" / f"{INV}_tapped.gds"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """The tapped kit inverter and its DRC run folder (every tool clean)."""
    tmp = tmp_path_factory.mktemp("clean")
    gds = tapped_inv(tmp)
    r = script("drc.py", gds, f"{INV}_tapped", "--run", tmp / "run")
    return gds, tmp / "run", r


def test_clean_tapped_cell_passes_both_tools(clean):
    gds, run, r = clean
    assert r.returncode == 0, r.stdout + r.stderr
    assert totals(run / "drc.md") == {"magic": 0, "mr": 0, "lydrc": 0}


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


def test_kit_decks_have_the_sections_the_switches_turn_on():
    # both decks: FEOL in two blocks, BEOL, OFFGRID; each block writes rules outside nested switches
    for deck, rel in klayout_drc.KIT_DECKS.items():
        text = kit.kit_file(rel).read_text()
        if deck == "lydrc":
            text, on = klayout_drc.lydrc_switches(text)
            assert on == {"FEOL", "BEOL", "OFFGRID"}
        else:
            text, n = klayout_drc.flat_mode(text)
            assert n == 1
        modes = re.findall(r"(?m)^(deep|flat)\s*$", text)
        assert modes == ["flat"], (deck, modes)
        blocks = klayout_drc.section_blocks(text)
        assert [b.section for b in blocks] == ["FEOL", "BEOL", "FEOL", "OFFGRID"], deck
        assert all(len(b.rules) > 3 for b in blocks), [(b.section, len(b.rules)) for b in blocks]
        assert "difftap.3" in blocks[0].rules and "m1.1" in blocks[1].rules


@pytest.mark.parametrize("line", ["FEOL    = false", "threads(4)", "deep"])
def test_lydrc_without_a_switch_line_is_refused(line):
    """A kit deck whose FEOL, threads or deep line has moved is not run with the kit's setting."""
    text = kit.kit_file(klayout_drc.KIT_DECKS["lydrc"]).read_text()
    bad = re.sub(rf"(?m)^{re.escape(line)}.*$", "", text, count=1)
    assert bad != text, line
    with pytest.raises(ObtraceError, match="lines not found"):
        klayout_drc.lydrc_switches(bad)


def test_mr_without_its_deep_line_is_refused(tmp_path):
    text = kit.kit_file(klayout_drc.KIT_DECKS["mr"]).read_text()
    bad = tmp_path / "no_deep.drc"
    bad.write_text(re.sub(r"(?m)^deep\s*$", "", text, count=1))
    with pytest.raises(ObtraceError, match="mr: deep line not found"):
        klayout_drc.prepare("mr", bad, tmp_path)


def damaged_deck(tmp_path, deck, old, new, name):
    text = kit.kit_file(klayout_drc.KIT_DECKS[deck]).read_text()
    bad = text.replace(old, new)
    assert bad != text, f"the damage did not apply to {deck}"
    path = tmp_path / name
    path.write_text(bad)
    return path


# Each damaged copy of a deck, run on a clean tapped cell, must make the DRC fail with the reason in
# drc.md (before, a deck that raised half-way or checked nothing was read as '0').
DAMAGED = [
    ("mr", 'log("START: 65/20 (diff)")', 'log("START: 65/20 (diff)")\nraise "planted: stops half-way"',
     "raise.drc", ["klayout exited 1", "planted: stops half-way", "FEOL: 0 of 2 blocks", "last line"]),
    ("lydrc", 'info("BEOL section")', 'info("BEOL section")\nraise "planted: stops half-way"',
     "raise.lydrc", ["klayout exited 1", "planted: stops half-way", "BEOL: 0 of 1 blocks"]),
    # switches spelt in a way the copy does not understand: every section off, an empty report, exit 0
    ("mr", '$feol  == "1"        || $feol == "true"', '$feol == "on"', "feol_ignored.drc",
     ["FEOL: 0 of 2 blocks ran to their end"]),
    ("mr", '$offgrid == "1"      || $offgrid == "true"', '$offgrid == "on"', "offgrid_ignored.drc",
     ["OFFGRID: 0 of 1 blocks ran to their end"]),
]


@pytest.mark.parametrize("deck, old, new, name, says", DAMAGED, ids=[d[3] for d in DAMAGED])
def test_damaged_deck_is_a_failed_check(clean, tmp_path, deck, old, new, name, says):
    gds = clean[0]
    bad = damaged_deck(tmp_path, deck, old, new, name)
    run = tmp_path / "run"
    r = script("drc.py", gds, f"{INV}_tapped", "--run", run, "--deck", f"{deck}={bad}")
    assert r.returncode == 1, r.stdout + r.stderr
    md = (run / "drc.md").read_text()
    t = totals(run / "drc.md")
    other = "lydrc" if deck == "mr" else "mr"
    assert t == {"magic": 0, deck: "not counted", other: 0}, md
    for text in says:
        assert text in md, md
    assert "**FAIL**" in md


def test_deck_that_writes_an_empty_report_is_a_failed_check(clean, tmp_path):
    # a copy whose rule lines are gone: it runs to its end and writes a report with nothing in it
    text = kit.kit_file(klayout_drc.KIT_DECKS["mr"]).read_text()
    bad = tmp_path / "no_rules.drc"
    bad.write_text("\n".join(s for s in text.splitlines() if ".output(" not in s) + "\n")
    gds = clean[0]
    r = script("drc.py", gds, f"{INV}_tapped", "--run", tmp_path / "run", "--deck", f"mr={bad}")
    assert r.returncode == 1, r.stdout + r.stderr
    md = (tmp_path / "run" / "drc.md").read_text()
    assert totals(tmp_path / "run" / "drc.md")["mr"] == "not counted", md
    assert "block of" in md and "writes no rule" in md


def test_report_missing_a_rule_is_a_failed_check(clean):
    # the verdict alone, on the clean run: it counts; with one rule's category gone from its report, or
    # without the deck's last marker in its log, it does not
    gds, run, r = clean
    report = run / f"{INV}_tapped_mr.lyrdb"
    blocks = klayout_drc.section_blocks(kit.kit_file(klayout_drc.KIT_DECKS["mr"]).read_text())
    log = (run / "klayout_mr.log").read_text()
    done = subprocess.CompletedProcess([], 0)
    assert klayout_drc.verdict(done, log, blocks, report) == ([], {})
    cut = report.read_text().replace("<name>difftap.3</name>", "<name>renamed</name>", 1)
    assert "renamed" in cut
    (run / "cut.lyrdb").write_text(cut)
    why = klayout_drc.verdict(done, log, blocks, run / "cut.lyrdb")[0]
    assert len(why) == 1 and "missing from the report (first difftap.3)" in why[0], why
    why = klayout_drc.verdict(done, log.replace("OBTRACE_END DECK", ""), blocks, report)[0]
    assert why == ["the deck did not reach its last line"], why
    why = klayout_drc.verdict(subprocess.CompletedProcess([], 1), log, blocks, report)[0]
    assert why == ["klayout exited 1"], why
    why = klayout_drc.verdict(done, log + "ERROR: something\n", blocks, report)[0]
    assert why == ["log: ERROR: something"], why


# -- several tapped cells in one run of each tool (signoff/arrays.py --batch, drc.py --regions) ---------

def test_batch_gives_each_cell_its_own_verdict(spine_cells, tmp_path):
    """ob_inv_1, ob_fill_1 (with a 0.10 um met1 square planted in it, under m1.1) and the tap, each
    between taps, in one column: the fill's region fails in Magic and mr, every other region and the
    space outside them stay at zero in every tool; a square planted beside the column, in no region,
    is counted outside."""
    cells = tmp_path / "cells"
    cells.mkdir()
    for c in ("ob_inv_1", "ob_fill_1", "ob_tapvpwrvgnd_1"):
        (cells / f"{c}.gds").write_bytes((spine_cells / f"{c}.gds").read_bytes())
    lib = gdstk.read_gds(str(cells / "ob_fill_1.gds"))
    fill = next(c for c in lib.cells if c.name == "ob_fill_1")
    fill.add(gdstk.rectangle((0.19, 1.3), (0.29, 1.4), layer=68, datatype=20))
    lib.write_gds(str(cells / "ob_fill_1.gds"), timestamp=arrays.STAMP)
    r = script("arrays.py", cells, "--tap", "ob_tapvpwrvgnd_1", "--out", tmp_path / "arr",
               "--cells", "ob_inv_1", "ob_fill_1", "ob_tapvpwrvgnd_1", "--batch", "ob_tapped")
    assert r.returncode == 0, r.stdout + r.stderr
    gds, regions = tmp_path / "arr" / "ob_tapped.gds", tmp_path / "arr" / "ob_tapped.json"
    r = script("drc.py", gds, "ob_tapped", "--run", tmp_path / "run", "--regions", regions)
    assert r.returncode == 1, r.stdout + r.stderr
    rows = drc.region_totals((tmp_path / "run" / "drc.md").read_text())
    assert list(rows) == ["ob_inv_1", "ob_fill_1", "ob_tapvpwrvgnd_1", drc.OUTSIDE], rows
    assert rows["ob_fill_1"]["magic"] > 0 and rows["ob_fill_1"]["mr"] > 0, rows
    for name in ("ob_inv_1", "ob_tapvpwrvgnd_1", drc.OUTSIDE):
        assert rows[name] == {"magic": 0, "mr": 0, "lydrc": 0}, (name, rows)
    # the same square beside the column: in no region
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == "ob_tapped")
    top.add(gdstk.rectangle((60.0, 1.3), (60.1, 1.4), layer=68, datatype=20))
    lib.write_gds(str(tmp_path / "beside.gds"), timestamp=arrays.STAMP)
    script("drc.py", tmp_path / "beside.gds", "ob_tapped", "--run", tmp_path / "run2", "--regions", regions)
    rows = drc.region_totals((tmp_path / "run2" / "drc.md").read_text())
    assert rows[drc.OUTSIDE]["magic"] > 0 and rows[drc.OUTSIDE]["mr"] > 0, rows
    assert rows["ob_inv_1"] == {"magic": 0, "mr": 0, "lydrc": 0}, rows


@pytest.mark.parametrize("text", ['{"a": [0, 0, 1]}', '{"a": [1, 0, 0, 1]}', "[1, 2]", "{}", "not json"])
def test_garbled_regions_file_is_refused(tmp_path, text):
    bad = tmp_path / "regions.json"
    bad.write_text(text)
    with pytest.raises(InputError, match="regions.json"):
        drc.read_regions(bad)
    with pytest.raises(InputError, match="regions.json"):
        drc.read_regions(tmp_path / "missing" / "regions.json")


def test_region_edges_each_tool_and_a_run_that_does_not_count():
    """A point on a region's edge is in it, one 0.001 um past is not (outside, or in the next region);
    a point with no coordinate is outside; a tool whose run does not count says so in every row."""
    DeckRun = klayout_drc.DeckRun
    regions = {"a": (0.0, 0.0, 10.0, 5.0), "b": (0.0, 5.001, 10.0, 9.0)}
    res = {"magic": DeckRun(points=[(10.0, 5.0), (10.001, 2.0), (0.0, 5.001)]),
           "mr": DeckRun(points=[(-0.001, 0.0), None]),
           "lydrc": DeckRun(failed=["klayout exited 1"], points=[(1.0, 1.0)])}
    rows = drc.per_region(res, regions)
    assert rows == {"a": {"magic": 1, "mr": 0, "lydrc": "not counted"},
                    "b": {"magic": 1, "mr": 0, "lydrc": "not counted"},
                    drc.OUTSIDE: {"magic": 1, "mr": 2, "lydrc": "not counted"}}, rows
    # the table written and read back gives the same rows
    assert drc.region_totals("x\n" + drc.region_table(rows) + "\n\nVerdict: **FAIL**\n") == rows
