"""CI's budget (tests/budget.py, `make budget`): every test module has a kind; the sums, the shares per
cell and the projection are what the recorded durations give, on planted numbers; a line that does not
parse, a missing folder or README markers stop it naming what is wrong.  No kit needed."""

import json
import re
from pathlib import Path

import pytest

import budget

HERE = Path(__file__).resolve().parent


def test_every_test_module_has_one_kind():
    units = [u for _, _, us in budget.KINDS.values() for u in us]
    assert len(units) == len(set(units)), units
    modules = {p.stem for p in HERE.glob("test_*.py")}
    assert modules <= set(units), sorted(modules - set(units))
    assert set(units) - modules == {"@lib_regen"}, sorted(set(units) - modules)
    # each fixed entry names tests of its module (a stale one would count nothing as fixed)
    for module, prefixes in budget.FIXED.items():
        defs = re.findall(r"(?m)^def (test_\w+)", (HERE / f"{module}.py").read_text())
        for prefix in prefixes:
            assert any(d.startswith(prefix.split("[")[0]) for d in defs), (module, prefix)


def _line(nodeid, cpu, start=0.0, end=1.0, worker="gw0", setup=0.0):
    return json.dumps({"nodeid": nodeid, "cpu": cpu, "start": start, "end": end, "worker": worker,
                       "cpu_phase": {"setup": setup, "call": cpu - setup, "teardown": 0.0}})


def _write(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gw0.jsonl").write_text("\n".join(lines) + "\n")
    return folder


def test_shares_per_cell_and_projection(tmp_path):
    rows = budget.read(_write(tmp_path / "d", [
        _line("tests/test_char_margins.py::test_hold_every_latch_every_corner", 300.0, 0, 600),  # shared
        _line("tests/test_char_model.py::test_latch_sequence_agrees_with_model[ob_dlxtp_1]", 30.0),
        _line("tests/test_char_model.py::test_inv_vectors_agree_with_model", 12.0),
        # a fixture paid in the setup of a test naming the inverter: shared, its call the inverter's
        _line("tests/test_datasheet.py::test_regenerated_page_agrees_with_committed[ob_inv_1]", 90.0, setup=87.0),
        _line("tests/test_block.py::test_report_figures", 200.0, 0, 600, "gw1"),
        _line("tests/test_char_cost.py::test_count_does_not_grow_back[ob_dlxtp_1]@lib_regen", 90.0),
        _line("tests/test_synth.py::test_two_builds_are_byte_identical", 60.0),
        # a planted fault of a fixed list: a fixed cost of its kind, however many cells
        _line("tests/test_char_model.py::test_swapped_d_and_gate_fail_the_model_check", 25.0)]))
    t = budget.tally(rows)
    # margins checks sequential cells only: its shared 300 s over the 3 of them
    assert budget.per_cell("margins", "sequential", t) == pytest.approx(100.0)
    # a test naming a cell is that cell's; the unnamed one goes to the sequential cells
    assert t["model check"]["class"]["sequential"] == pytest.approx(42.0)
    assert t["model check"]["fixed"] == pytest.approx(25.0) and t["model check"]["cpu"] == pytest.approx(67.0)
    assert budget.per_cell("model check", "logic", t) == 0.0
    assert budget.per_cell("datasheet", "logic", t) == pytest.approx(3.0)
    assert budget.per_cell("datasheet", "sequential", t) == pytest.approx(29.0)
    assert t["characterisation"]["cpu"] == 90.0 and t["blocks"]["cpu"] == 200.0
    # build checks every class and names no cell: its 60 s over the 3 sequential cells, the costly ones
    assert [budget.per_cell("build", c, t) for c in budget.CLASSES] == pytest.approx([0.0, 20.0, 0.0])
    text = budget.table(rows)
    assert "| margins | yes | 300 | 0 | - | 100 | - | 1300 |" in text  # 100 s x 13 sequential cells
    assert "| model check | yes | 67 | 25 | 0 | 14 | - | 207 |" in text  # 25 + 42 / 3 x 13
    assert "| blocks | no | 200 | 200 | - | - | - | 200 |" in text
    # 807 s of CPU on 2 workers in 600 s: 196.5 s more than half the CPU
    assert "(3.3 min more than half the CPU" in text
    # the projection: the table's projected column, halved, plus the same waiting and make cells'
    # builds (build: 20 s per sequential cell x 13 / 2 cores)
    projected = [float(r.split("|")[-2]) for r in text.splitlines() if r.startswith("| ") and "kind" not in r
                 and not r.startswith("| all")]
    total = float(re.search(r"^\| all \|.*\| (\d+) \|$", text, re.M).group(1))
    assert sum(projected) == pytest.approx(total, abs=len(projected))
    m = re.search(r"Projection on 2 cores: ([0-9.]+) min of CPU / 2 \+ the same ([0-9.]+) min of waiting = "
                  r"\*\*([0-9.]+) min\*\*.*: ([0-9.]+) min\): \*\*([0-9.]+) min\*\*", text)
    cpu, wait, tests, builds, whole = map(float, m.groups())
    assert cpu == pytest.approx(total / 60, abs=0.05) and wait == pytest.approx(3.3, abs=0.05)
    assert tests == pytest.approx(cpu / 2 + wait, abs=0.1) and builds == pytest.approx(20 * 13 / 2 / 60, abs=0.05)
    assert whole == pytest.approx(tests + builds, abs=0.1)


def test_cell_named_in_a_test_id():
    assert budget.cell_named("t.py::test_drc[ob_inv_1_tapped]") == "ob_inv_1"
    assert budget.cell_named("t.py::test_x[ob_dlxtp_1-GATE]") == "ob_dlxtp_1"
    assert budget.cell_named("t.py::test_x[ob_inv_10]") is None  # another cell's name
    assert budget.cell_named("t.py::test_x[ob_inv_1-ob_fill_1]") is None  # two cells: neither's


def test_unknown_module_unparsed_line_and_missing_input_stop(tmp_path):
    with pytest.raises(SystemExit, match="test_new has no kind"):
        budget.tally(budget.read(_write(tmp_path / "a", [_line("tests/test_new.py::test_x", 1.0)])))
    bad = _write(tmp_path / "b", [_line("tests/test_synth.py::t", 1.0), "{not json"])
    with pytest.raises(SystemExit, match=r"gw0.jsonl:2: unreadable line"):
        budget.read(bad)
    with pytest.raises(SystemExit, match="no durations"):
        budget.read(tmp_path / "nothing")
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    d = _write(tmp_path / "c", [_line("tests/test_synth.py::t", 1.0)])
    with pytest.raises(SystemExit, match="needs one"):
        budget.main(["--durations", str(d), "--readme", str(readme)])


def test_table_lands_between_the_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{budget.BEGIN}\nold\n{budget.END}\nafter\n")
    d = _write(tmp_path / "c", [_line("tests/test_synth.py::t", 6.0)])
    assert budget.main(["--durations", str(d), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert text.startswith("before\n" + budget.BEGIN + "\n") and text.endswith(budget.END + "\nafter\n")
    assert "old" not in text and "| build | yes | 6 | 0 |" in text
