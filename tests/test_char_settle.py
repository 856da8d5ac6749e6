"""What keeps a characterisation run short, shown at ss -40 C (char/settle.py): the committed report
lib/obtrace_sc/settle.md, made by `make update-settle` (about 15 minutes: not run in CI), holds every
comparison it must, each within its limit as its own numbers say; a report with a row missing, a
verdict its numbers do not bear out, or a line that does not parse fails; the limit holds just
inside and fails just past, for a time and for any value."""

import re

import pytest

from conftest import REPO
from char import settle

REPORT = REPO / "lib" / "obtrace_sc" / "settle.md"
SLOWS = (0.01, 1.5)  # the fastest and the slowest constraint slews, ns
SEARCHES = ([f"latch {k}, D {e}, slew {s:g} ns" for k in ("setup", "hold") for e in ("rise", "fall") for s in SLOWS]
            + [f"gate {'blocked' if (k == 'setup') == (e == 'fall') else 'passed'} {k}, GATE {e}, slew {s:g} ns"
               for k in ("setup", "hold") for e in ("rise", "fall") for s in SLOWS]
            + ["latch pulse width", "gate high pulse", "gate low pulse"])
ROW = re.compile(r"^\| (search stop|search start|table step|table settling) \| (.+?) \| (\S+) \| (\S+) \| (yes|NO) \|$")


def parsed(text):
    """{(choice, value name): (short, long, agrees)}; any other table row stops it."""
    out = {}
    for line in text.splitlines():
        if not line.startswith("| ") or line.startswith("| choice") or set(line) <= set("|- "):
            continue
        m = ROW.match(line)
        assert m, f"settle.md: cannot read {line!r}"
        out[(m[1], m[2])] = (float(m[3]), float(m[4]), m[5] == "yes")
    return out


def expected_keys():
    keys = {(c, name) for c in ("search stop", "search start") for name in SEARCHES}
    for kind in settle.TABLE_RUNS:
        for slew in (settle.bench.SLEWS[0], settle.bench.SLEWS[-1]):
            for value in filter(None, settle.TABLE_NAMES):
                keys |= {(c, f"{kind} slew {slew:g} ns {value}") for c in ("table step", "table settling")}
    for edges in settle.POWER_NAMES.values():
        for slew in (settle.bench.SLEWS[0], settle.bench.SLEWS[-1]):
            keys |= {("table step", f"input power slew {slew:g} ns {edge}") for edge in edges}
    return keys


def check(text):
    assert f"at {settle.CORNER}" in text.splitlines()[0]
    rows = parsed(text)
    missing = expected_keys() - set(rows)
    assert not missing, f"settle.md lacks {sorted(missing)[:3]}"
    for (choice, name), (short, long, says) in rows.items():
        time = choice.startswith("search") or not ("energy" in name or name.startswith("input power"))
        assert says == settle.agree(short, long, time), (choice, name)
        assert says, f"{choice} moves {name}: {short} against {long}"


def test_committed_report_shows_every_choice_moves_nothing():
    check(REPORT.read_text())


@pytest.mark.parametrize("damage", ["row", "verdict", "garble"])
def test_damaged_report_fails(damage):
    lines = REPORT.read_text().splitlines()
    k = next(n for n, l in enumerate(lines) if l.startswith("| table step"))
    if damage == "row":
        del lines[k]
    elif damage == "verdict":  # a value moved past the limit, still marked as agreeing
        cells = lines[k].split("|")
        cells[4] = f" {float(cells[4]) * 1.01:.6g} "
        lines[k] = "|".join(cells)
    else:
        lines[k] = lines[k].replace("|", ";", 2)
    with pytest.raises(AssertionError):
        check("\n".join(lines) + "\n")


@pytest.mark.parametrize("diff_ps, agrees", [(0.0999, True), (0.1001, False)])
def test_time_limit_just_inside_and_past(diff_ps, agrees):
    # off a 10 ps value the relative limit is 0.01 ps: the time limit decides
    assert settle.agree(0.01 + diff_ps * 1e-3, 0.01, time=True) is agrees


@pytest.mark.parametrize("rel, agrees", [(0.000999, True), (0.001001, False)])
def test_relative_limit_just_inside_and_past(rel, agrees):
    assert settle.agree(4e-13 * (1 + rel), 4e-13, time=False) is agrees
    assert settle.agree(400.0 * (1 + rel), 400.0, time=True) is agrees  # 0.4 ns off a 400 ns time
