"""Print tests/unmet.toml as a Markdown table (called by .ci/run at its end), with a count of the brief
items met (tests/brief_met.toml).  Exits 1 if either file breaks the rules below.

The rules, checked here and by tests/test_brief.py (which also shows each one catching a bad file):
- every id of the brief (tests/cases/brief_ids.txt) has exactly one row across the two files: an
  [[unmet]] row naming it (`brief = "C15"`) or a [[met]] row naming it; no other id is used;
- an [[unmet]] row has figure, target, measured and reason, none empty, and `brief` (an id, or "" for
  a figure an issue sets that is no brief item, which then names its `issue`);
- a [[met]] row names, in `tests`, the pytest tests that show the item in CI (tests/test_*.py::name,
  a parametrised test by its function name), each defined in its file and not skipped or xfailed,
  and says in `shows` what they show.
Standard library only: .ci/run runs it with the machine's python3."""

import ast
import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
IDS = HERE / "cases" / "brief_ids.txt"
UNMET = HERE / "unmet.toml"
MET = HERE / "brief_met.toml"

FIELDS = ("figure", "target", "measured", "reason")
UNMET_KEYS = {"brief", "issue", *FIELDS}
MET_KEYS = {"brief", "tests", "shows"}
COLUMNS = ("brief", "issue", *FIELDS)
ID = re.compile(r"[A-Z][0-9]+")
ISSUE = re.compile(r"[0-9]+(, [0-9]+)*")  # "16" or "16, 19"
NODE = re.compile(r"(tests/(?:[\w-]+/)*test_\w+\.py)::(?:(Test\w*)::)?(test\w*)")
SKIP_MARKS = {"skip", "skipif", "xfail"}
SKIP_CALLS = {"pytest.skip", "pytest.xfail", "pytest.importorskip"}


def brief_ids(path=IDS):
    """The ids of the brief in their order: the first word of each line that is not blank or '#'."""
    ids = []
    for line in Path(path).read_text().splitlines():
        word = line.split("#", 1)[0].split()
        if word:
            ids.append(word[0])
    return ids


def _rows(path, table):
    """The [[table]] rows of path; anything else at its top level (a misspelt table) stops it."""
    data = tomllib.loads(Path(path).read_text())
    extra = sorted(set(data) - {table})
    if extra:
        raise SystemExit(f"{Path(path).name}: unknown top-level key(s) {', '.join(extra)}; rows are [[{table}]]")
    return data.get(table, [])


def load_unmet(path=UNMET):
    return _rows(path, "unmet")


def load_met(path=MET):
    return _rows(path, "met")


def _is_pytest_attr(node, names):
    """pytest.<name> or pytest.mark.<name> (any depth of attribute ending in one of names)."""
    while isinstance(node, ast.Call):
        node = node.func
    return isinstance(node, ast.Attribute) and node.attr in names and "pytest" in ast.unparse(node)


def _skipped(func, module):
    """Why a test function would not run as a plain test in CI, or ''."""
    for dec in func.decorator_list:  # also a pytest.param(..., marks=pytest.mark.xfail) inside one
        if any(_is_pytest_attr(n, SKIP_MARKS) for n in ast.walk(dec)):
            return f"decorated {ast.unparse(dec)}"
    for node in ast.walk(func):
        if isinstance(node, ast.Call) and ast.unparse(node.func) in SKIP_CALLS:
            return f"calls {ast.unparse(node.func)}"
    for node in ast.walk(module):  # a fixture or helper of the file that skips
        if isinstance(node, ast.Call) and ast.unparse(node.func) in SKIP_CALLS:
            return f"its file calls {ast.unparse(node.func)} (line {node.lineno})"
    for node in module.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == "pytestmark" for t in node.targets):
            if any(_is_pytest_attr(n, SKIP_MARKS) for n in ast.walk(node.value)):
                return "its module sets pytestmark to skip or xfail"
    return ""


def node_problem(node_id, repo=REPO, _cache={}):
    """'' if node_id names a test function CI runs, else what is wrong with it."""
    m = NODE.fullmatch(node_id)
    if not m:
        return f"{node_id}: not tests/test_<name>.py::test_<name> (or ::Test<name>::test_<name>)"
    rel, cls, name = m.groups()
    path = Path(repo) / rel
    if not path.is_file():
        return f"{node_id}: no file {rel}"
    key = (str(path), path.stat().st_mtime_ns)
    if key not in _cache:
        _cache[key] = ast.parse(path.read_text(), filename=str(path))
    module = _cache[key]
    body = module.body
    if cls:
        found = [n for n in body if isinstance(n, ast.ClassDef) and n.name == cls]
        if not found:
            return f"{node_id}: no class {cls} in {rel}"
        body = found[0].body
    funcs = [n for n in body if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)) and n.name == name]
    if not funcs:
        return f"{node_id}: no test {name} in {rel}"
    why = _skipped(funcs[-1], module)
    return f"{node_id}: {why}" if why else ""


def problems(ids, unmet, met, repo=REPO):
    """Every breach of the rules, as lines naming the file, the row and the id."""
    out = []
    valid = set(ids)
    seen_ids = set()
    for i in ids:
        if not ID.fullmatch(i):
            out.append(f"brief_ids.txt: '{i}' is not an id (a capital letter and a number)")
        if i in seen_ids:
            out.append(f"brief_ids.txt: {i} listed twice")
        seen_ids.add(i)
    where = {}  # id -> the rows naming it
    for n, row in enumerate(unmet, 1):
        at = f"unmet.toml row {n}"
        for key in sorted(set(row) - UNMET_KEYS):
            out.append(f"{at}: unknown key '{key}'")
        missing = [f for f in FIELDS if not str(row.get(f, "")).strip()]
        if missing:
            out.append(f"{at}: empty or missing {', '.join(missing)}")
        if "brief" not in row:
            out.append(f"{at}: no brief key (an id, or \"\" for an issue figure)")
        bid = str(row.get("brief", "")).strip()
        issue = str(row.get("issue", "")).strip()
        if issue and not ISSUE.fullmatch(issue):
            out.append(f"{at}: issue '{issue}' is not an issue number or a list of them ('16, 19')")
        if not bid:
            if not issue:
                out.append(f"{at}: brief = \"\" needs the issue that sets the figure")
            continue
        if bid not in valid:
            out.append(f"{at}: unknown brief id '{bid}'")
            continue
        where.setdefault(bid, []).append(at)
    for n, row in enumerate(met, 1):
        at = f"brief_met.toml row {n}"
        for key in sorted(set(row) - MET_KEYS):
            out.append(f"{at}: unknown key '{key}'")
        bid = str(row.get("brief", "")).strip()
        tests = row.get("tests", [])
        if not str(row.get("shows", "")).strip():
            out.append(f"{at} ({bid}): empty or missing shows")
        if not isinstance(tests, list) or not tests:
            out.append(f"{at} ({bid}): no tests")
            tests = []
        for t in tests:
            why = node_problem(str(t), repo)
            if why:
                out.append(f"{at} ({bid}): {why}")
        if bid not in valid:
            out.append(f"{at}: unknown brief id '{bid}'")
            continue
        where.setdefault(bid, []).append(at)
    for i in ids:
        rows = where.get(i, [])
        if not rows:
            out.append(f"{i}: in neither unmet.toml nor brief_met.toml")
        elif len(rows) > 1:
            out.append(f"{i}: {len(rows)} rows ({'; '.join(rows)})")
    return out


def load(path):
    """The [[unmet]] rows of path; stops naming the row if one lacks a field."""
    rows = load_unmet(path)
    for i, row in enumerate(rows, 1):
        missing = [f for f in FIELDS if not str(row.get(f, "")).strip()]
        if missing:
            raise SystemExit(f"{path}: row {i} lacks {', '.join(missing)}")
    return rows


def _cell(value):
    return str(value).replace("|", "\\|").replace("\n", " ")


def main(path=str(UNMET), met_path=str(MET), ids_path=str(IDS)):
    rows = load(path)
    met = load_met(met_path)
    ids = brief_ids(ids_path)
    print(f"## Figures not yet met ({len(rows)})")
    if not rows:
        print("none")
    else:
        print("| " + " | ".join(COLUMNS) + " |")
        print("|" + "---|" * len(COLUMNS))
        for row in rows:
            print("| " + " | ".join(_cell(row.get(f, "")) for f in COLUMNS) + " |")
    unmet_ids = [r["brief"] for r in rows if str(r.get("brief", "")).strip()]
    print(f"\nBrief items: {len(met)} of {len(ids)} met (tests/brief_met.toml), {len(unmet_ids)} not yet; "
          f"{len(rows) - len(unmet_ids)} further figures set by issues.")
    bad = problems(ids, rows, met, REPO)
    for line in bad:
        print(f"RULE BROKEN: {line}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
