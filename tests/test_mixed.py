"""The register file as users build it (block/regfile.sv, `--design regfile` of block/run_block.py):
our latches and clock gates with the kit's hs cells for the write decoder and the read multiplexers,
on rows of both sites, hs buffers repairing loads and building the gated clocks' trees.

The flow runs once per session into build/test_mixed, on the test worker that runs this module
(tests/schedule.py).  The hs platform here has Liberty at tt only: the ss corner is not timed, and
tests/unmet.toml says so.
"""

import functools
import re
import shutil
import subprocess
import sys
import tomllib

from block import flow as block_flow, run_block, spec as block_spec
from block_support import SPEC, figure, just_past_gating, script_mismatches, sdc_mismatches
from conftest import REPO
from obtrace import kit

RUN = REPO / "build" / "test_mixed"
TOP = "regfile"
HS = "sky130_fd_sc_hs__"


@functools.lru_cache(maxsize=None)
def _flow():
    proc = subprocess.run([sys.executable, "-m", "block.run_block", "--design", "regfile", "--run", RUN],
                          cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    rc, out = proc.returncode, proc.stdout
    report = RUN / "report.md"
    assert report.exists(), f"no report; run_block said: {out[-1500:]}"
    return rc, report.read_text()


def flow():
    kit.pdk_root()  # fails with 'nokit: ...' without the kit
    kit.flow_home()
    return _flow()


def test_mixed_report_figures():
    rc, text = flow()
    for item in ("Magic DRC drc(full)", "KLayout sky130A_mr.drc feol+beol+offgrid",
                 "KLayout sky130A.lydrc FEOL on", "detailed-route DRC (DRT-0199, final)",
                 "ODB warnings naming our cells"):
        assert figure(text, item) == "0", f"{item}: {figure(text, item)}"
    assert figure(text, "LVS netgen final result") == "Circuits match uniquely."
    assert figure(text, "LVS verdict (strict)") == "PASS"
    assert "mux4_1" in figure(text, "LVS black boxes")
    assert figure(text, "planted fault") == "FAIL (as required)"
    assert figure(text, "cells that must be used, unused") == "none"
    assert figure(text, "latches and gates not ours") == "none"
    assert figure(text, "timing (every check and limit") == "MET"
    corners = tomllib.loads(SPEC.read_text())["corner"]
    assert figure(text, "corners not timed") == (
        ", ".join(c["name"] for c in corners if not c["hs_liberty"]) or "none")
    layers = dict(re.findall(r"^\| (li1|met\d) \| (\d+) \|$", text, re.M))
    assert set(layers) == {"li1", "met1", "met2", "met3", "met4", "met5"} and int(layers["met2"]) > 0
    assert "Verdict: **PASS**" in text and rc == 0
    assert "/work/" not in text and "/opt/" not in text


def test_cells_by_library_every_latch_and_gate_ours(tmp_path):
    """The routed netlist's cells counted by library, with the Liberty of each saying which hold
    state: every latch and clock gate ours, the logic hs's; a copy with one latch swapped for hs's is
    caught."""
    flow()
    sp = block_spec.load(SPEC)
    _, words, bits = sp.size(block_spec.DESIGNS["regfile"])
    c = sp.corners[0]
    sequential = (block_flow.sequential_cells(c.liberty_path())
                  | block_flow.sequential_cells(c.hs_liberty_path()))
    text = (RUN / f"{TOP}.v").read_text()
    masters = {}
    for m in re.findall(r"^\s*(\w+)\s+\S+\s*\(", text, re.M):
        if m != "module":
            masters[m] = masters.get(m, 0) + 1
    assert masters.get("ob_dlxtp_1") == words * bits and masters.get("ob_dlclkp_1") == words, masters
    logic = {m: n for m, n in masters.items() if m.startswith(HS) and "fill" not in m}
    assert sum(logic.values()) > words * bits // 2, logic  # the read multiplexers at least
    assert run_block.storage_not_of(masters, "ours", sequential) == []
    assert not [m for m in masters if not m.startswith(("ob_", HS))], masters
    swapped = dict(masters, ob_dlxtp_1=masters["ob_dlxtp_1"] - 1, **{f"{HS}dlxtp_1": 1})
    assert run_block.storage_not_of(swapped, "ours", sequential) == [f"{HS}dlxtp_1"]


def test_rows_of_both_sites_share_lines():
    """Every line of the core holds a row of our site and one of hs's, and cells of both sit in one line."""
    flow()
    text = (RUN / f"{TOP}.def").read_text()
    rows = re.findall(r"^ROW \S+ (\w+) (\d+) (\d+) ", text, re.M)
    lines = {}
    for site, x, y in rows:
        lines.setdefault((x, y), set()).add(site)
    assert lines and all(s == {"obcore", "unit"} for s in lines.values()), lines
    placed = re.findall(r"^\s*- \S+ (\w+) .*?\+ (?:PLACED|FIXED) \( \d+ (\d+) \)", text, re.M)
    ours = {y for m, y in placed if m.startswith("ob_dl")}
    theirs = {y for m, y in placed if m.startswith(HS) and "fill" not in m}
    assert ours & theirs, "no line holds both our latches and hs logic"


def test_spec_against_sdc_and_corners():
    """The register file's SDC (phi2 virtual) and its STA scripts (each corner's hs Liberty before
    ours; none at a corner without one) against block/spec.toml."""
    flow()
    spec = tomllib.loads(SPEC.read_text())
    sdc = (RUN / f"{TOP}.sdc").read_text()
    assert sdc_mismatches(spec, sdc, "regfile") == []
    assert sdc_mismatches(spec, sdc, "bank"), "the bank's ports passed for the register file's SDC"
    assert script_mismatches(spec, RUN, TOP, hs=True) == []
    assert script_mismatches(spec, RUN, TOP, hs=False), "scripts without the hs Liberty passed"


def test_mixed_sdc_just_past_gating_slack_violates(tmp_path):
    """At tt (the corner the hs platform has), setup and hold: just past the worst gating slack is a
    violation, just inside is met."""
    flow()
    for check in ("setup", "hold"):
        (tmp_path / check).mkdir()
        just_past_gating(tmp_path / check, RUN, "tt_025C_1v80", check, design="regfile", hs=True)


def test_mixed_lvs_planted_fault_fails(tmp_path):
    flow()
    steps = block_flow.Steps(tmp_path)
    lvs = RUN / "lvs"
    for f in ("layout.spice", "cells.spice"):
        shutil.copy(lvs / f, tmp_path / f)
    ok, why = block_flow.netgen(steps, "netgen", tmp_path, "layout.spice", "cells.spice",
                                str(RUN / f"{TOP}_lvs.v"), tmp_path / "lvs.rpt", TOP)
    assert ok, why
    desc = block_flow.plant_fault(RUN / f"{TOP}_lvs.v", tmp_path / "fault.v")
    assert ".D moved from" in desc, desc
    ok, why = block_flow.netgen(steps, "netgen fault", tmp_path, "layout.spice", "cells.spice",
                                str(tmp_path / "fault.v"), tmp_path / "lvs_fault.rpt", TOP)
    assert not ok and why, desc
    # the hs cells are black boxes matched by their pins (no schematic of theirs here)
    assert re.search(rf"cell {HS}\w+ is a black box", (tmp_path / "lvs.rpt").read_text())
