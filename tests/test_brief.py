"""The brief's bookkeeping: every item of the product brief (ids in tests/cases/brief_ids.txt) has
exactly one row, in tests/unmet.toml while it is not met or in tests/brief_met.toml, naming the CI tests
that show it, once it is; no row uses an id the brief does not have; every test a met row names is
defined in its file and not skipped; every unmet row has its fields filled.  Each check is also shown
catching a bad file written here.  .ci/run ends by printing the list (tests/print_unmet.py, the same
checks).  Reads files only: no tool, no kit, no network."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

import print_unmet as pu

REPO = Path(__file__).resolve().parents[1]
IDS = pu.brief_ids()


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def _unmet_row(brief, issue="1", figure="f", target="t", measured="m", reason="r"):
    return (f'[[unmet]]\nbrief = "{brief}"\nissue = "{issue}"\nfigure = "{figure}"\ntarget = "{target}"\n'
            f'measured = "{measured}"\nreason = "{reason}"\n\n')


def _met_row(brief, tests, shows="s"):
    names = ", ".join(f'"{t}"' for t in tests)
    return f'[[met]]\nbrief = "{brief}"\ntests = [{names}]\nshows = "{shows}"\n\n'


@pytest.fixture
def toy(tmp_path):
    """A small repository: three brief ids, three test files, and a checker of files written into it."""
    ids = ["A1", "A2", "B1"]
    _write(tmp_path / "tests" / "test_toy.py",
           "import pytest\n\n\ndef test_real():\n    pass\n\n\n"
           "@pytest.mark.parametrize('x', [1, 2])\ndef test_param(x):\n    pass\n\n\n"
           "@pytest.mark.skip(reason='later')\ndef test_skipped():\n    pass\n\n\n"
           "@pytest.mark.parametrize('x', [pytest.param(1, marks=pytest.mark.xfail)])\n"
           "def test_one_xfail(x):\n    pass\n\n\n"
           "class TestGroup:\n    def test_method(self):\n        pass\n")
    _write(tmp_path / "tests" / "test_toy_skip.py",
           "import pytest\n\n\n@pytest.fixture\ndef kit():\n    pytest.skip('no kit')\n\n\n"
           "def test_needs_kit(kit):\n    pass\n\n\n"
           "def test_skips_inside():\n    pytest.xfail('not yet')\n")
    _write(tmp_path / "tests" / "test_toy_mark.py",
           "import pytest\n\npytestmark = pytest.mark.skip(reason='later')\n\n\ndef test_marked():\n    pass\n")

    def check(unmet_text, met_text):
        unmet = _write(tmp_path / "tests" / "unmet.toml", unmet_text)
        met = _write(tmp_path / "tests" / "brief_met.toml", met_text)
        return pu.problems(ids, pu.load_unmet(unmet), pu.load_met(met), tmp_path)
    return check


GOOD_MET = _met_row("A1", ["tests/test_toy.py::test_real", "tests/test_toy.py::test_param",
                          "tests/test_toy.py::TestGroup::test_method"])


# ---- the committed files

def test_id_list_is_the_brief():
    """57 ids in the brief's order: T1-T5, C1-C20, P1-P3, V1-V6, S1-S6, M1-M3, B1-B4, F1-F5, R1-R5."""
    want = [f"{g}{n}" for g, k in (("T", 5), ("C", 20), ("P", 3), ("V", 6), ("S", 6), ("M", 3), ("B", 4),
                                    ("F", 5), ("R", 5)) for n in range(1, k + 1)]
    assert IDS == want


def test_committed_files_keep_the_rules():
    bad = pu.problems(IDS, pu.load_unmet(), pu.load_met(), REPO)
    assert bad == [], "\n".join(bad)


def test_every_id_exactly_once_across_the_two_files():
    unmet = [r["brief"] for r in pu.load_unmet() if r.get("brief")]
    met = [r["brief"] for r in pu.load_met()]
    assert sorted(unmet + met) == sorted(IDS)
    assert len(unmet) + len(met) == len(IDS) == 57


def test_issue_rows_name_their_issue():
    rows = [r for r in pu.load_unmet() if not r.get("brief")]
    assert rows, "the 2 s build aim of issue 6 at least is an issue figure"
    assert all(re.fullmatch(r"\d+(, \d+)*", r["issue"]) for r in rows), rows


def test_print_lists_every_row_with_its_id(tmp_path):
    """.ci/run's own call: a table with the id and issue columns, one line per row, exit 0."""
    r = subprocess.run([sys.executable, "tests/print_unmet.py", "tests/unmet.toml"], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    rows = pu.load_unmet()
    assert f"## Figures not yet met ({len(rows)})" in r.stdout
    assert "| brief | issue | figure | target | measured | reason |" in r.stdout
    lines = [l for l in r.stdout.splitlines() if l.startswith("| ") and not l.startswith("| brief |")]
    assert len(lines) == len(rows)
    for line, row in zip(lines, rows):
        assert line.startswith(f"| {row['brief']} | {row['issue']} | ")
    assert f"Brief items: {len(pu.load_met())} of 57 met" in r.stdout
    assert "RULE BROKEN" not in r.stdout


def test_ci_run_prints_the_list_after_the_tests():
    lines = [l.strip() for l in (REPO / ".ci" / "run").read_text().splitlines()
             if l.strip() and not l.strip().startswith("#")]
    make = lines.index("make test")
    printing = [i for i, l in enumerate(lines) if "tests/print_unmet.py tests/unmet.toml" in l]
    assert printing and printing[0] > make, lines
    assert "|| status=1" in lines[printing[0]] and lines[-1] == "exit $status", lines


# ---- each check on a bad file

def test_toy_repository_passes(toy):
    assert toy(_unmet_row("A2") + _unmet_row("B1") + _unmet_row("", issue="6"), GOOD_MET) == []


def test_a_missing_id_is_caught(toy):
    assert toy(_unmet_row("A2"), GOOD_MET) == ["B1: in neither unmet.toml nor brief_met.toml"]


def test_an_id_twice_in_unmet_is_caught(toy):
    bad = toy(_unmet_row("A2") + _unmet_row("B1") + _unmet_row("B1"), GOOD_MET)
    assert bad == ["B1: 2 rows (unmet.toml row 2; unmet.toml row 3)"]


def test_an_id_in_both_files_is_caught(toy):
    bad = toy(_unmet_row("A1") + _unmet_row("A2") + _unmet_row("B1"), GOOD_MET)
    assert bad == ["A1: 2 rows (unmet.toml row 1; brief_met.toml row 1)"]


def test_an_unknown_id_is_caught(toy):
    bad = toy(_unmet_row("A2") + _unmet_row("B1") + _unmet_row("C9"), GOOD_MET)
    assert bad == ["unmet.toml row 3: unknown brief id 'C9'"]
    bad = toy(_unmet_row("A2") + _unmet_row("B1"), GOOD_MET + _met_row("Z1", ["tests/test_toy.py::test_real"]))
    assert bad == ["brief_met.toml row 2: unknown brief id 'Z1'"]


@pytest.mark.parametrize("node, says", [
    ("tests/test_toy.py::test_gone", "no test test_gone in tests/test_toy.py"),
    ("tests/test_nofile.py::test_real", "no file tests/test_nofile.py"),
    ("tests/test_toy.py::TestOther::test_method", "no class TestOther in tests/test_toy.py"),
    ("tests/test_toy.py::test_param[1]", "not tests/test_<name>.py::test_<name>"),
    ("test_toy.py::test_real", "not tests/test_<name>.py::test_<name>"),
    ("tests/test_toy.py::test_skipped", "decorated pytest.mark.skip"),
    ("tests/test_toy.py::test_one_xfail", "decorated pytest.mark.parametrize"),
    ("tests/test_toy_skip.py::test_skips_inside", "calls pytest.xfail"),
    ("tests/test_toy_skip.py::test_needs_kit", "its file calls pytest.skip (line 6)"),
    ("tests/test_toy_mark.py::test_marked", "its module sets pytestmark to skip or xfail"),
])
def test_a_met_row_naming_a_test_ci_does_not_run_is_caught(toy, node, says):
    met = _met_row("A1", ["tests/test_toy.py::test_real", node])
    bad = toy(_unmet_row("A2") + _unmet_row("B1"), met)
    assert len(bad) == 1 and bad[0].startswith(f"brief_met.toml row 1 (A1): {node}: ") and says in bad[0], bad


def test_a_met_row_without_tests_or_shows_is_caught(toy):
    bad = toy(_unmet_row("A2") + _unmet_row("B1"), _met_row("A1", [], shows=""))
    assert bad == ["brief_met.toml row 1 (A1): empty or missing shows", "brief_met.toml row 1 (A1): no tests"]


@pytest.mark.parametrize("field", pu.FIELDS)
def test_an_unmet_row_with_an_empty_field_is_caught(toy, field):
    bad = toy(_unmet_row("A2", **{field: " "}) + _unmet_row("B1"), GOOD_MET)
    assert bad == [f"unmet.toml row 1: empty or missing {field}"]


def test_an_issue_figure_without_its_issue_is_caught(toy):
    bad = toy(_unmet_row("A2") + _unmet_row("B1") + _unmet_row("", issue=""), GOOD_MET)
    assert bad == ['unmet.toml row 3: brief = "" needs the issue that sets the figure']


def test_an_issue_that_is_no_number_is_caught(toy):
    assert toy(_unmet_row("A2", issue="16, 19") + _unmet_row("B1"), GOOD_MET) == []
    bad = toy(_unmet_row("A2", issue="#16") + _unmet_row("B1"), GOOD_MET)
    assert bad == ["unmet.toml row 1: issue '#16' is not an issue number or a list of them ('16, 19')"]


def test_a_misspelt_key_is_caught(toy):
    row = _unmet_row("A2").replace("reason =", "raeson =")
    bad = toy(row + _unmet_row("B1"), GOOD_MET)
    assert bad == ["unmet.toml row 1: unknown key 'raeson'", "unmet.toml row 1: empty or missing reason"]


def test_a_misspelt_table_is_caught(toy):
    with pytest.raises(SystemExit, match=r"unmet.toml: unknown top-level key\(s\) umnet; rows are \[\[unmet\]\]"):
        toy(_unmet_row("A2") + _unmet_row("B1").replace("[[unmet]]", "[[umnet]]"), GOOD_MET)


def test_a_bad_id_list_is_caught():
    assert pu.problems(["T1", "T1", "x2"], [], [], REPO)[:2] == [
        "brief_ids.txt: T1 listed twice", "brief_ids.txt: 'x2' is not an id (a capital letter and a number)"]


def test_print_fails_on_a_broken_file(tmp_path):
    unmet = _write(tmp_path / "unmet.toml", _unmet_row("C99"))
    r = subprocess.run([sys.executable, str(REPO / "tests" / "print_unmet.py"), str(unmet)],
                       capture_output=True, text=True)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "RULE BROKEN: unmet.toml row 1: unknown brief id 'C99'" in r.stdout
    assert "RULE BROKEN: T1: in neither unmet.toml nor brief_met.toml" not in r.stdout  # T1 is met
    assert "RULE BROKEN: T2: in neither unmet.toml nor brief_met.toml" in r.stdout
