"""Widths that follow the sizes: one device of two test cases swept up one grid step (rules.grid) at a
time, each netlist built; the cell may grow by at most one site per step.  A size one grid wider must
never cost the cell several sites (before the rows were ordered together and the router shrank what it
had widened, a 0.54/0.84 NAND in the clock gate drew it six sites wider than the 0.42/0.64 one).
The check itself is shown at its limit on made-up width sequences."""

import re

import pytest

from conftest import REPO
from obtrace import rules
from obtrace.cell import build

CASES = REPO / "tests" / "cases"
# case -> (device swept, steps): a latch's output pfet, and the NOR input nfet of the OR-type gate
SWEEPS = {"ob_c2mos_latch_case": ("MMP5", 4), "ob_dlclkn_case": ("MMN7", 4)}


def growth_faults(widths):
    """The steps at which the width grew by more than one site: [(step, before, after)]."""
    return [(k, a, b) for k, (a, b) in enumerate(zip(widths, widths[1:]), 1) if b - a > 1]


def swept(case, device, steps, folder):
    """The drawn width in sites of the case with `device` W + k grid steps, k = 0..steps."""
    text = (CASES / f"{case}.cdl").read_text()
    line = re.compile(rf"^({device} .* W=)([\d.]+)", re.M)
    w0 = float(line.search(text).group(2))
    widths = []
    for k in range(steps + 1):
        w = rules.snap(w0 + k * rules.grid)
        path = folder / f"{case}_{k}.cdl"
        path.write_text(line.sub(lambda m: f"{m.group(1)}{w:g}", text))
        widths.append(round(build(path).width / rules.T.site_width))
    return widths


@pytest.mark.parametrize("case", SWEEPS)
def test_width_grows_at_most_a_site_per_grid_step(case, tmp_path):
    device, steps = SWEEPS[case]
    widths = swept(case, device, steps, tmp_path)
    assert len(widths) == steps + 1
    assert growth_faults(widths) == [], widths


@pytest.mark.parametrize("widths, faults", [
    ([12, 13, 14, 14], []),             # one site a step: within
    ([12, 12, 11, 12], []),             # narrower is no fault
    ([12, 14, 14], [(1, 12, 14)]),      # two sites in one step: past it
    ([12, 13, 15, 14], [(2, 13, 15)]),  # one step past among good ones
])
def test_growth_check_at_its_limit(widths, faults):
    assert growth_faults(widths) == faults


def test_a_sweep_of_a_device_that_is_not_there_fails(tmp_path):
    with pytest.raises(AttributeError):
        swept("ob_c2mos_latch_case", "MMP99", 1, tmp_path)
