"""Gates just past their limit, DRC: a test case regenerated from a rule table with one value one
grid (0.005 um) under its kit rule must fail in Magic, sky130A_mr.drc and the FEOL lydrc alike, each
tool naming the rule; the same case from the true table passes (tests/test_cases_signoff.py).
  spacing    licon_space 0.17 -> 0.165       licon.2 (the diffusion contact stacks)
  width      licon_size 0.17 -> 0.165        licon.1 (the exact size of every licon; mr: licon.3)
  enclosure  met1_enclose_mcon 0.03 -> 0.025 m1.4 (the router's vias to met1)
ob_aoi21_case has all three: stacked licons on its pfets, licons everywhere, and met1 with mcons.
(li1 at 0.165 cannot be planted: no mcon fits on it, so the generator refuses the pins before DRC.)"""

import re

import pytest

from conftest import REPO, SPINE, damaged_build, signoff
from obtrace import rules

CASE = "ob_aoi21_case"
G = rules.grid
# rule table name, damaged value, and the rule each tool must name (Magic in its message's brackets)
FAULTS = {
    "spacing": ("licon_space", round(rules.licon_space - G, 3), {"magic": "licon.2", "mr": "licon.2", "lydrc": "licon.2"}),
    # sky130A_mr.drc files the licon width under licon.3 ("min. licon width")
    "width": ("licon_size", round(rules.licon_size - G, 3), {"magic": "licon.1", "mr": "licon.3", "lydrc": "licon.1"}),
    "enclosure": ("met1_enclose_mcon", round(rules.met1_enclose_mcon - G, 3),
                  {"magic": "met1.4", "mr": "_m1.4", "lydrc": "m1.4"}),
}


@pytest.mark.parametrize("kind", FAULTS)
def test_one_grid_past_the_rule_fails_in_every_drc_tool(tmp_path, kind):
    rule, value, names = FAULTS[kind]
    cells = damaged_build(tmp_path, rule, value,
                          [REPO / "cells" / f"{c}.cdl" for c in SPINE] + [REPO / "tests" / "cases" / f"{CASE}.cdl"],
                          tmp_path / "cells")
    r = signoff("arrays.py", cells, "--tap", "ob_tapvpwrvgnd_1", "--out", tmp_path / "arr",
                "--cells", CASE, "--array", "one")
    assert r.returncode == 0, r.stdout + r.stderr
    top = f"{CASE}_tapped"
    r = signoff("drc.py", tmp_path / "arr" / f"{top}.gds", top, "--run", tmp_path / "drc")
    md = (tmp_path / "drc" / "drc.md").read_text()
    assert r.returncode == 1, md
    for tool, name in names.items():
        assert re.search(rf"^\| {tool} \| [^|]*{re.escape(name)}[^|]* \| [1-9]", md, re.M), (tool, name, md)
