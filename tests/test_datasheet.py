"""The datasheet pages (char/datasheet.py, docs/datasheet/): regenerated into build/ they agree with the
committed pages (every figure within 1 % or its unit's bound, all text identical); a committed copy with
one of our figures doubled, or one hd figure changed, fails; each bound holds just inside its limit and
not just past it, relative and absolute, up and down; the hd figures stand beside ours on every timing
row (the kit Liberty's one gap, dlclkp_1's high-pulse min_pulse_width, shown empty and said so); the
clock gate's page states its latch and lists every leakage state of the kit cell; every picture exists,
names its cell and stays small; table lookup is bilinear as STA's, honours each template's variable
order and extrapolates past the ends.  The latch and clock-gate pages hold the second bench's worst
setup and delay of ours and of the hd cell at the four corners in order (ob_inv_1's none); the worst
is the larger edge whichever edge that is; doubling one of those figures fails the comparison; each of
ours is at most the hd cell's, or tests/unmet.toml holds a row naming the cell, figure and corner with
both values (and no row where ours is not over).  Needs the kit: without it, 'nokit'."""

import re
import tomllib
from pathlib import Path

import pytest

from conftest import fresh_run

from char import cellspec, datasheet, libfile
from obtrace import kit

REPO = Path(__file__).resolve().parents[1]
RUN = REPO / "build" / "tests" / "datasheet"
DOCS = REPO / "docs" / "datasheet"
CELLS = datasheet.CELLS
COLUMNS = ("ours, Liberty", "ours, bench", "hd, Liberty", "hd, bench")
# delay, transition and constraint rows of each page: an inverter 1 arc x 4 tables x 2 loads; a latch
# 2 arcs (16), setup and hold x D rising / falling (4) and the enable's pulse width; the clock gate 1
# arc (8), setup and hold x GATE rising / falling (4), the clock's high and low pulse widths (2)
TIMING_ROWS = {"ob_inv_1": 8, "ob_dlxtp_1": 16 + 5, "ob_dlxtn_1": 16 + 5, "ob_dlclkp_1": 8 + 4 + 2}
# rows the kit Liberty has no table for: its dlclkp_1 states only the low pulse of CLK (fall_constraint)
KIT_GAPS = {"ob_dlclkp_1": {("CLK (min_pulse_width)", "rise_constraint", "high pulse")}}
# the pages with the second bench's table at every corner; its figure columns (index in a row's cells)
TIMED = [c for c in CELLS if cellspec.CELLS[c].latch or cellspec.CELLS[c].clock_gate]
CORNER_FIGURES = {"ours worst setup": 2, "hd worst setup": 3, "ours worst delay": 4, "hd worst delay": 5}


@pytest.fixture(scope="module")
def regen():
    """Every page regenerated once (one bench session per cell and netlist; for a latch or the clock
    gate also the second bench's, one per corner and netlist)."""
    run = fresh_run(RUN)
    datasheet.generate(CELLS, run / "pages", run / "run")
    return run / "pages"


def figure_rows(text):
    """{(arc, quantity, condition): [4 column texts]} of the figures tables of a page."""
    rows = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[3] in datasheet.UNITS:
            rows[tuple(cells[:3])] = cells[4:]
    return rows


def damaged(text, row_key, column, how):
    """The page with the figure at (row, column) replaced by how(value); also returns the line."""
    lines = text.splitlines()
    for n, line in enumerate(lines):
        cells = line.split("|")
        if [c.strip() for c in cells[1:4]] == list(row_key):
            k = 5 + COLUMNS.index(column)
            old = cells[k].strip()
            cells[k] = f" {how(float(old))} "
            lines[n] = "|".join(cells)
            return "\n".join(lines) + "\n", lines[n]
    raise AssertionError(f"no row {row_key}")


def corner_rows(text):
    """Cells of each row of the second bench's corner table (none if the page has no such section)."""
    lines = text.splitlines()
    title = f"### {datasheet.CORNER_TITLE}"
    if title not in lines:
        return []
    rows = []
    for line in lines[lines.index(title) + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|") and not line.startswith("|---"):
            rows.append([c.strip() for c in line.strip().strip("|").split("|")])
    return rows[1:]  # past the header


@pytest.mark.parametrize("cell", CELLS)
def test_regenerated_page_agrees_with_committed(regen, cell):
    committed = DOCS / f"{cell}.md"
    assert committed.exists(), f"no committed page {committed.name}: run 'make datasheet'"
    misses = datasheet.compare(committed.read_text(), (regen / f"{cell}.md").read_text())
    assert not misses, "\n".join(misses[:20])


@pytest.mark.parametrize("cell", CELLS)
def test_hd_figures_stand_beside_ours(cell):
    # every delay, transition and constraint row has all four figures; the others their Liberty ones
    text = (DOCS / f"{cell}.md").read_text()
    rows = figure_rows(text)
    timing = [k for k in rows if k[1] in datasheet.TIMING_TABLES or k[1].endswith("_constraint")]
    assert len(timing) == TIMING_ROWS[cell], sorted(rows)
    gaps = KIT_GAPS.get(cell, set())
    assert gaps <= set(timing)
    for key in timing:
        want = [v for i, v in enumerate(rows[key]) if not (key in gaps and COLUMNS[i] == "hd, Liberty")]
        assert all(datasheet.NUMBER.fullmatch(v) for v in want), (key, rows[key])
    for key, vals in rows.items():
        if key in gaps:  # shown empty, and the page says why
            assert vals[2] == datasheet.MISSING, (key, vals)
            assert f"states no {key[0]} {key[1]} ({key[2]}): {datasheet.MISSING} in its column" in text
            continue
        assert datasheet.NUMBER.fullmatch(vals[2]), (key, vals)  # the kit Liberty has every figure
        if not (cell == "ob_inv_1" and key[1].endswith("_power")):  # charlib writes no internal power
            assert datasheet.NUMBER.fullmatch(vals[0]), (key, vals)
    assert f"Corner **{datasheet.CORNER}**" in text and datasheet.NEAREST[cell] in text


def test_kit_gap_is_the_kit_s():
    # the one empty hd Liberty figure is a table the kit cell lacks, not one the page failed to read:
    # the kit's dlclkp_1 has CLK's min_pulse_width low pulse and setup/hold, but no high pulse
    hd = datasheet.NEAREST["ob_dlclkp_1"]
    src = datasheet.LibertySource(datasheet.read_liberty(kit.kit_file(datasheet.KIT_LIB), [hd]), hd)
    assert src.value(("mpw", "CLK", "rise_constraint")) is None
    assert src.value(("mpw", "CLK", "fall_constraint")) == pytest.approx(0.1328031)  # at 0.01 ns
    assert src.value(("constraint", "GATE", "CLK", "setup_rising", "rise_constraint")) is not None


def test_clock_gate_page_states_latch_and_leakage_states():
    # function from each Liberty (the kit names its latch M0, ours M), and a row per leakage state:
    # exactly the kit's states and ours, every one with its four figures
    cell = cellspec.CELLS["ob_dlclkp_1"]
    hd = datasheet.NEAREST[cell.name]
    text = (DOCS / f"{cell.name}.md").read_text()
    cg = cell.clock_gate
    assert f"| statetable | {cg.clock} {cg.enable} ; {cg.state}: " in text
    assert f"| {cg.out} | {cg.function} | (CLK*M0) |" in text
    assert "| clock_gating_integrated_cell | latch_posedge | latch_posedge |" in text
    rows = figure_rows(text)
    states = {k[2].removeprefix("when "): v for k, v in rows.items() if k[1] == "leakage_power"}
    kit_cell = datasheet._child_by_arg(datasheet.read_liberty(kit.kit_file(datasheet.KIT_LIB), [hd]),
                                       ("cell",), hd)
    kit_states = {g.attr("when") for g in kit_cell.groups("leakage_power")}
    assert set(states) == kit_states == set(datasheet.leakage_states(cell)), (sorted(states), sorted(kit_states))
    for when, vals in states.items():
        assert all(datasheet.NUMBER.fullmatch(v) for v in vals), (when, vals)
    mean = rows[("cell", "cell_leakage_power", "mean of the states")]
    for col in (0, 1, 3):  # ours and the hd bench: the mean is that of the states shown
        assert float(mean[col]) == pytest.approx(sum(float(v[col]) for v in states.values()) / len(states),
                                                 abs=1e-3)


def test_bench_pulse_width_of_a_latch_and_of_a_clock_gate():
    # latchchar gives one pulse at the enable's active level; gatechar the clock's high and low pulses
    latch = datasheet.BenchSource({"mpw": {"pin": "GATE", "edge": "rise", "value": 0.2, "values": ()}})
    assert latch.value(("mpw", "GATE", "rise_constraint")) == 0.2
    assert latch.value(("mpw", "GATE", "fall_constraint")) is None
    gate = datasheet.BenchSource({"mpw": {"pin": "CLK", "rise": 0.17, "fall": 0.2, "values": ()}})
    assert gate.value(("mpw", "CLK", "rise_constraint")) == 0.17
    assert gate.value(("mpw", "CLK", "fall_constraint")) == 0.2
    assert gate.value(("mpw", "GATE", "fall_constraint")) is None


@pytest.mark.parametrize("column, how", [
    ("ours, Liberty", lambda v: f"{2 * v:.1f}"),  # one of our figures doubled
    ("ours, bench", lambda v: f"{2 * v:.1f}"),
    ("hd, Liberty", lambda v: f"{v * 1.05:.1f}"),  # an hd figure changed by 5 %
    ("hd, bench", lambda v: f"{v * 1.05:.1f}"),
])
@pytest.mark.parametrize("cell", CELLS)
def test_damaged_committed_copy_fails(regen, cell, column, how):
    text = (DOCS / f"{cell}.md").read_text()
    key = next(k for k in figure_rows(text) if k[1] == "cell_rise")
    bad, line = damaged(text, key, column, how)
    misses = datasheet.compare(bad, (regen / f"{cell}.md").read_text())
    assert len(misses) == 1 and line in misses[0], misses


def test_worst_is_the_larger_edge_in_both_orders():
    # unequal rise and fall, each order: the larger and its edge, never the smaller
    assert datasheet.worst({"rise": 0.010, "fall": 0.200}) == ("fall", 0.200)
    assert datasheet.worst({"rise": 0.200, "fall": 0.010}) == ("rise", 0.200)
    assert datasheet.worst({"rise": -0.030, "fall": -0.020}) == ("fall", -0.020)  # a negative setup
    # and the table shows it so, for each figure
    cell, hd = cellspec.CELLS["ob_dlxtp_1"], datasheet.NEAREST["ob_dlxtp_1"]
    for flip in (False, True):
        def pair(small, big):
            return {"rise": big, "fall": small} if flip else {"rise": small, "fall": big}

        ours = {"cell": cell.name, "arc": ["D", "Q"], "setup": pair(0.010, 0.200), "delay": pair(0.100, 0.300)}
        theirs = {"cell": hd, "arc": ["D", "Q"], "setup": pair(0.020, 0.150), "delay": pair(0.050, 0.250)}
        rows = corner_rows("\n".join(datasheet.corner_lines(cell, hd, [("tt_025C_1v80", ours, theirs)])))
        assert rows == [["tt_025C_1v80", "ps", "200.0", "150.0", "300.0", "250.0"]], (flip, rows)


@pytest.mark.parametrize("cell", CELLS)
def test_corner_table_has_every_corner_in_order(cell):
    # latch and clock-gate pages: the four corners in order, the four figures on each row, in ps;
    # ob_inv_1's page: no such section and no such row
    text = (DOCS / f"{cell}.md").read_text()
    rows = corner_rows(text)
    if cell not in TIMED:
        assert rows == [] and datasheet.CORNER_TITLE not in text
        assert not any(f"| {c} |" in text for c in datasheet.CORNERS)
        return
    assert [r[0] for r in rows] == list(datasheet.CORNERS), rows
    for r in rows:
        assert len(r) == 6 and r[1] == "ps", r
        for k in CORNER_FIGURES.values():
            assert datasheet.NUMBER.fullmatch(r[k]), r
    assert "second bench (char/crosscheck.py)" in text and "same Magic RC extractions" in text


@pytest.mark.parametrize("column, corner", zip(CORNER_FIGURES, datasheet.CORNERS))
@pytest.mark.parametrize("cell", TIMED)
def test_damaged_corner_figure_fails(regen, cell, column, corner):
    # one figure of the corner table doubled in a committed copy: exactly that line fails
    text = (DOCS / f"{cell}.md").read_text()
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if line.startswith(f"| {corner} | ps |")]
    assert len(found) == 1, f"{cell}.md: {len(found)} rows of {corner} in the corner table"
    n = found[0]
    cells = lines[n].split("|")
    k = CORNER_FIGURES[column] + 1  # split keeps the empty text before the first bar
    cells[k] = f" {2 * float(cells[k]):.1f} "
    lines[n] = "|".join(cells)
    misses = datasheet.compare("\n".join(lines) + "\n", (regen / f"{cell}.md").read_text())
    assert len(misses) == 1 and lines[n] in misses[0], misses


def test_changed_text_fails():
    text = (DOCS / "ob_inv_1.md").read_text()
    assert "| A | INPUT |" in text
    misses = datasheet.compare(text.replace("| A | INPUT |", "| A | OUTPUT |"), text)
    assert len(misses) == 1 and "text differs" in misses[0], misses
    assert datasheet.compare(text, text) == []


def _row(unit, value):
    return f"| D -> Q (combinational) | cell_rise | 5 fF | {unit} | {value} | - | - | - |"


@pytest.mark.parametrize("unit, big", [("ps", "100.0"), ("fF", "2.500"), ("pW", "5.0000"), ("fJ", "30.00")])
@pytest.mark.parametrize("bound, x, agrees", [
    ("rel", 1.011, False), ("rel", 0.989, False), ("rel", 1.009, True), ("rel", 0.991, True),
    ("abs", 1.1, False), ("abs", -1.1, False), ("abs", 0.9, True), ("abs", -0.9, True),
])
def test_each_bound_at_its_limits(unit, big, bound, x, agrees):
    # rel: a committed figure large enough that 1 % exceeds the unit's bound, times x;
    # abs: a committed 0 (no relative room) against x times the unit's bound
    tol = datasheet.UNITS[unit][2]
    if bound == "rel":
        assert datasheet.REL * float(big) > tol
        committed, regen = big, f"{float(big) * x:.6f}"
    else:
        committed, regen = "0.0", f"{x * tol:.6f}"
    misses = datasheet.compare(_row(unit, committed), _row(unit, regen))
    assert (misses == []) == agrees, misses


@pytest.mark.parametrize("x, agrees", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_a_figure_without_unit_has_only_the_relative_bound(x, agrees):
    # the area table: 1 % and no absolute bound
    line = "| ob_inv_1 | LEF SIZE, `build/cells/ob_inv_1.lef` | 0.960 | 3.330 | {} |"
    misses = datasheet.compare(line.format("3.1968"), line.format(f"{3.1968 * x:.6f}"))
    assert (misses == []) == agrees, misses
    assert datasheet.compare(line.format("0.0"), line.format("0.0001")) != []


@pytest.mark.parametrize("cell", CELLS)
def test_picture_exists_and_names_the_cell(cell):
    svg = DOCS / f"{cell}.svg"
    assert svg.exists()
    text = svg.read_text()
    assert f"<title>{cell}: layout from build/cells/{cell}.gds" in text and f'<g id="{cell}"' in text
    assert len(text.encode()) <= datasheet.SVG_LIMIT
    assert not re.search(r'id="0x', text)  # no memory address left: the file is the same at every run
    assert f"]({cell}.svg)" in (DOCS / f"{cell}.md").read_text()


# -- table lookup -------------------------------------------------------------------------------------
LIB = """library (t) {
  lu_table_template (del) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("1, 2"); index_2 ("1, 2"); }
  lu_table_template (vio) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition;
    index_1 ("1, 2"); index_2 ("1, 2"); }
  lu_table_template (mpw) { variable_1 : related_pin_transition; index_1 ("1, 2"); }
  cell (c) { pin (Q) { timing () {
    cell_rise (del) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1.0, 2.0", "3.0, 5.0"); }
    rise_constraint (vio) { index_1 ("0.1, 0.3"); index_2 ("0.1, 0.3"); values ("10.0, 20.0", "30.0, 40.0"); }
    fall_constraint (mpw) { index_1 ("0.1, 0.3"); values ("1.0, 3.0"); }
    rise_power (scalar) { values ("0.7"); }
  } } }
}
"""


@pytest.mark.parametrize("table, at, want", [
    ("cell_rise", {"input_net_transition": 0.1, "total_output_net_capacitance": 0.03}, 2.0),  # a grid point
    ("cell_rise", {"input_net_transition": 0.2, "total_output_net_capacitance": 0.02}, 2.75),  # the middle
    ("cell_rise", {"input_net_transition": 0.4, "total_output_net_capacitance": 0.01}, 4.0),  # past the end
    ("cell_rise", {"input_net_transition": 0.0, "total_output_net_capacitance": 0.00}, -0.25),  # before it
    # the kit's constraint template names the related (enable) slew first: 30 is (related 0.3, D 0.1)
    ("rise_constraint", {"related_pin_transition": 0.3, "constrained_pin_transition": 0.1}, 30.0),
    ("fall_constraint", {"related_pin_transition": 0.2}, 2.0),
    ("rise_power", {}, 0.7),
])
def test_lookup_is_bilinear_as_sta(table, at, want):
    lib = libfile.parse(LIB)
    timing = lib.groups("cell")[0].groups("pin")[0].groups("timing")[0]
    assert datasheet.lookup(lib, timing.groups(table)[0], at) == pytest.approx(want)


def test_nokit_is_reported(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert datasheet.main(["ob_inv_1", "--out", str(RUN / "nokit"), "--run", str(RUN / "nokit")]) == 3
    assert "nokit" in capsys.readouterr().err


STA_DIGITS = 5  # report_checks -digits: OpenSTA prints ns to 10 fs, the rounding the lookup must meet


def test_lookup_agrees_with_opensta():
    # our committed tt Liberty, ob_inv_1 driving each datasheet load at the datasheet slew: OpenSTA's
    # delay and slew at Y equal the page's interpolation to OpenSTA's printed digits
    from obtrace.tools import run

    run_dir = RUN / "sta"
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "t.v").write_text("module t (a, y);\n  input a;\n  output y;\n"
                                 "  ob_inv_1 u (.A(a), .Y(y));\nendmodule\n")
    tcl = [f'read_liberty "{datasheet.OUR_LIB}"', "read_verilog t.v", "link_design t",
           "create_clock -name v -period 10", "set_input_delay 0 -clock v [get_ports a]",
           "set_output_delay 0 -clock v [get_ports y]",
           f"set_input_transition {datasheet.SLEW} [get_ports a]"]
    for load in datasheet.LOADS:
        tcl.append(f"set_load {load} [get_ports y]")
        for edge in ("rise", "fall"):
            tcl += [f'puts "POINT {load} {edge}"',
                    f"report_checks -fields {{slew}} -digits {STA_DIGITS} -{edge}_from a -to y"]
    (run_dir / "t.tcl").write_text("\n".join(tcl) + "\nexit\n")
    out = run(["sta", "-no_init", "-no_splash", "-exit", "t.tcl"], cwd=run_dir, log=run_dir / "sta.log").stdout
    src = datasheet.LibertySource(datasheet.read_liberty(datasheet.OUR_LIB), "ob_inv_1")
    seen = 0
    for load, edge, body in re.findall(r"^POINT (\S+) (\w+)\n(.*?)(?=^POINT|\Z)", out, re.M | re.S):
        # the line of u/Y: slew, delay, time; an input rise makes Y fall (negative_unate)
        slew, delay = map(float, re.search(r"^\s+([\d.]+)\s+([\d.]+)\s+[\d.]+ [v^] u/Y", body, re.M).groups())
        out_edge = "fall" if edge == "rise" else "rise"
        key = ("timing", "A", "Y", "combinational")
        for table, sta_value in ((f"cell_{out_edge}", delay), (f"{out_edge}_transition", slew)):
            value = src.value(key + (table, float(load)))
            assert value == pytest.approx(sta_value, abs=0.6 * 10 ** -STA_DIGITS), (table, load)
            seen += 1
    assert seen == 4 * len(datasheet.LOADS)


# the corner table's figures judged against the hd cell's: over it is a row of tests/unmet.toml
OVER_HD = re.compile(r"^(ob_\w+) worst (setup|delay) at (\w+) at most the hd cell's$")


def over_hd(pages):
    """{(cell, 'setup' | 'delay', corner): (ours, hd)} of every corner-table figure of ours over the hd
    cell's, from the pages' text ({cell: text})."""
    out = {}
    for cell, text in pages.items():
        for r in corner_rows(text):
            for what in ("setup", "delay"):
                ours, hd = float(r[CORNER_FIGURES[f"ours worst {what}"]]), float(r[CORNER_FIGURES[f"hd worst {what}"]])
                if ours > hd:
                    out[(cell, what, r[0])] = (r[CORNER_FIGURES[f"ours worst {what}"]],
                                               r[CORNER_FIGURES[f"hd worst {what}"]])
    return out


def unmet_over_hd(text):
    """{(cell, figure, corner): measured} of the unmet rows that name a corner-table figure."""
    rows = tomllib.loads(text).get("unmet", [])
    return {m.groups(): row.get("measured", "") for row in rows
            if (m := OVER_HD.match(row.get("figure", "")))}


def judged(pages, unmet_text):
    """What disagrees between the pages and the unmet list: a figure over hd with no row (or a row
    without both values), a row for a figure that is not over."""
    over, rows = over_hd(pages), unmet_over_hd(unmet_text)
    faults = [f"{k}: ours {v[0]} ps over hd {v[1]} ps and no row in tests/unmet.toml"
              for k, v in over.items() if k not in rows]
    faults += [f"{k}: the row's measured lacks ours {v[0]} or hd {v[1]}" for k, v in over.items()
               if k in rows and not (v[0] in rows[k] and v[1] in rows[k])]
    faults += [f"{k}: a row in tests/unmet.toml, but ours is not over hd" for k in rows if k not in over]
    return faults


UNMET = Path(__file__).resolve().parent / "unmet.toml"


def test_every_figure_over_hd_is_a_row_of_the_unmet_list():
    pages = {c: (DOCS / f"{c}.md").read_text() for c in TIMED}
    assert judged(pages, UNMET.read_text()) == []


@pytest.mark.parametrize("side", ("over", "under"))
def test_one_figure_moved_past_the_hd_figure_is_caught(side):
    # one latch figure moved just past the hd cell's (a row missing) or a gate figure moved just under
    # it (a row left over), the rest as committed
    pages = {c: (DOCS / f"{c}.md").read_text() for c in TIMED}
    cell = "ob_dlxtp_1" if side == "over" else "ob_dlclkp_1"
    lines = pages[cell].splitlines()
    n = next(i for i, line in enumerate(lines) if line.startswith("| ss_n40C_1v60 | ps |"))
    cells = [c.strip() for c in lines[n].strip().strip("|").split("|")]
    hd = float(cells[CORNER_FIGURES["hd worst setup"]])
    cells[CORNER_FIGURES["ours worst setup"]] = f"{hd + 0.1:.1f}" if side == "over" else f"{hd:.1f}"
    lines[n] = "| " + " | ".join(cells) + " |"
    pages[cell] = "\n".join(lines) + "\n"
    faults = judged(pages, UNMET.read_text())
    assert len(faults) == 1 and f"'{cell}', 'setup', 'ss_n40C_1v60'" in faults[0], faults


def test_a_row_without_both_values_is_caught():
    pages = {c: (DOCS / f"{c}.md").read_text() for c in TIMED}
    over = over_hd(pages)
    assert over, "no figure over hd: take a row of this test from another cell"
    (cell, what, corner), (ours, hd) = next(iter(over.items()))
    text = UNMET.read_text().replace(f"ours {ours} ps", "ours ? ps", 1)
    assert any("lacks" in f for f in judged(pages, text))
