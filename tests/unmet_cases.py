"""The synthesiser's test cases that tests/unmet.toml names as not built: a row whose figure begins
"test case <name>" (a case that does not route or sign off stays in tests/cases/ and gets such a row,
with the message it stops with).  `make cases` leaves them out and says why; the tests of the cases
sign off the others, and tests/test_cases_build.py holds these as expected failures.

    python3 tests/unmet_cases.py [tests/unmet.toml]      prints "<name>: <measured>" per case

Standard library only (the Makefile runs it with the machine's python3)."""

import re
import sys
import tomllib
from pathlib import Path

UNMET = Path(__file__).resolve().parent / "unmet.toml"
FIGURE = re.compile(r"test case (ob_\w+)\b")
# a netlist of the Euler ordering's set (tests/cases/euler/) whose order is off its minimum
EULER = re.compile(r"Euler netlist (euler_\d+)\b")


def missed(path=UNMET, figure=FIGURE):
    """{case name: what the row measured}, in the file's order."""
    rows = tomllib.loads(Path(path).read_text()).get("unmet", [])
    out = {}
    for row in rows:
        m = figure.match(row.get("figure", ""))
        if m:
            out[m.group(1)] = row.get("measured", "")
    return out


def off_minimum(path=UNMET):
    """{netlist name: what the row measured} for the rows "Euler netlist <name>": held by
    tests/test_euler_property.py as expected failures."""
    return missed(path, EULER)


if __name__ == "__main__":
    for name, measured in missed(*sys.argv[1:]).items():
        print(f"{name}: {measured}")
