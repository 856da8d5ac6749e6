"""The routed block (block/run_block.py): report figures, and checks shown failing on damaged input.

The flow runs once per session into build/test_block (about 30 s).  It needs our cells
(build/cells, `make cells`) and their Liberty (lib/obtrace_sc).
"""

import functools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from obtrace import kit
from obtrace.errors import InputError, ObtraceError

REPO = Path(__file__).resolve().parent.parent
from signoff import lvs
from block import run_block

RUN = REPO / "build" / "test_block"
CELLS = ["ob_inv_1", "ob_tapvpwrvgnd_1", "ob_fill_1"]


@functools.lru_cache(maxsize=None)
def _flow():
    proc = subprocess.run([sys.executable, "-m", "block.run_block", "--run", RUN],
                          cwd=REPO, capture_output=True, text=True)
    report = RUN / "report.md"
    assert report.exists(), f"no report; run_block said: {proc.stderr[-800:]}"
    return proc.returncode, report.read_text()


def flow():
    kit.pdk_root()  # fails with 'nokit: ...' without the kit
    kit.flow_home()
    return _flow()


def figure(text, item):
    m = re.search(rf"^\| {re.escape(item)}[^|]* \| (.*?) \|$", text, re.M)
    assert m, f"report has no row '{item}'"
    return m.group(1)


def test_report_figures():
    rc, text = flow()
    for item in ("Magic DRC drc(full)", "KLayout sky130A_mr.drc feol+beol+offgrid",
                 "KLayout sky130A.lydrc FEOL on", "detailed-route DRC (DRT-0199, final)"):
        assert figure(text, item) == "0", f"{item}: {figure(text, item)}"
    assert figure(text, "LVS netgen final result") == "Circuits match uniquely."
    assert figure(text, "LVS verdict (strict)") == "PASS"
    assert figure(text, "planted fault") == "FAIL (as required)"
    for cell in CELLS:
        assert int(figure(text, cell)) > 0, f"{cell} not used"
    assert re.search(r"^\| die \| [\d.]+ x [\d.]+ um \|$", text, re.M)
    assert re.search(r"^\| openroad \| [\d.]+ \| \d+ \|$", text, re.M)
    assert "Verdict: **PASS**" in text and rc == 0
    assert "/work/" not in text and "/opt/" not in text  # no machine paths


def _netgen(tmp_path, verilog, cells="cells.spice"):
    steps = run_block.Steps(tmp_path)
    return run_block.netgen(steps, "netgen", tmp_path, str(RUN / "lvs" / "layout.spice"),
                            str(RUN / "lvs" / cells), str(verilog), tmp_path / "lvs.rpt")


def test_lvs_planted_fault_fails(tmp_path):
    flow()
    ok, why = _netgen(tmp_path, RUN / "ob_chain_lvs.v")
    assert ok, why  # the untouched netlist passes here too
    desc = run_block.plant_fault(RUN / "ob_chain_lvs.v", tmp_path / "fault.v")
    assert ".A moved from" in desc
    ok, why = _netgen(tmp_path, tmp_path / "fault.v")
    assert not ok and why, "a rewired inverter input passed LVS"


def test_lvs_property_error_fails(tmp_path):
    # 'Circuits match uniquely.' with a device width changed: the strict verdict must still fail
    flow()
    spice = (RUN / "lvs" / "cells.spice").read_text()
    bad, n = re.subn(r"(sky130_fd_pr__nfet_01v8 )w=([\d.]+)", r"\1w=9.99", spice, count=1)
    assert n == 1
    (RUN / "lvs" / "cells_bad_w.spice").write_text(bad)
    ok, why = _netgen(tmp_path, RUN / "ob_chain_lvs.v", "cells_bad_w.spice")
    text = (tmp_path / "lvs.rpt").read_text()
    assert not ok and any("propert" in w for w in why), why
    assert re.findall(r"^Final result:\s*(.*)$", text, re.M)[-1].strip() == "Circuits match uniquely."


def test_lvs_verdict_needs_report(tmp_path):
    why = lvs.netgen_verdict(tmp_path / "none.rpt", tmp_path / "none.json", "ob_chain")
    assert "no 'Final result' line" in why


def test_drc_injected_met1(tmp_path):
    """signoff/drc.py on the block GDS with a 0.1 x 0.1 um met1 square added: every tool counts it."""
    flow()
    bad = tmp_path / "bad.gds"
    inject = ("import klayout.db as db, sys\n"
              "l = db.Layout(); l.read(sys.argv[1]); t = l.cell('ob_chain')\n"
              "t.shapes(l.layer(68, 20)).insert(db.DBox(1.0, 1.0, 1.1, 1.1))\n"
              "l.write(sys.argv[2])\n")
    script = tmp_path / "inject.py"
    script.write_text(inject.replace("sys.argv[1]", repr(str(RUN / "ob_chain.gds")))
                      .replace("sys.argv[2]", repr(str(bad))))
    subprocess.run(["klayout", "-b", "-r", script], check=True, capture_output=True)
    subprocess.run([sys.executable, "-m", "signoff.drc", bad, "ob_chain",
                    "--run", tmp_path / "drc"], cwd=REPO, capture_output=True)
    totals = run_block.drc_totals(tmp_path / "drc" / "drc.md")
    assert all(n > 0 for n in totals.values()), totals
    with pytest.raises(ObtraceError):
        run_block.drc_totals(tmp_path / "missing.md")


def test_def2gds_missing_cell_gds(tmp_path):
    """The merge must stop when a placed cell has no GDS (it would be an empty cell)."""
    flow()
    cells = [c for c in CELLS if c != "ob_fill_1"]
    proc = subprocess.run(
        ["klayout", "-b", "-r", REPO / "block" / "def2gds.py",
         "-rd", f"src_lyt={RUN / 'sky130hd.lyt'}", "-rd", f"lyt={tmp_path / 'x.lyt'}",
         "-rd", f"lefs={RUN / 'sky130_fd_sc_hs.tlef'} {RUN / 'obtrace_sc.lef'}",
         "-rd", f"def={RUN / 'ob_chain.def'}", "-rd", "top=ob_chain",
         "-rd", "gds=" + " ".join(str(REPO / "build" / "cells" / f"{c}.gds") for c in cells),
         "-rd", f"out={tmp_path / 'x.gds'}"], capture_output=True, text=True)
    assert proc.returncode == 1
    assert "DEF2GDS_ERROR cell ob_fill_1 is empty" in proc.stdout


@pytest.mark.parametrize("rail, refused", [("0.475", True), ("0.48", False)])
def test_pnr_rejects_a_rail_narrower_than_the_followpins(tmp_path, rail, refused):
    """pnr.tcl stops when pdn.tcl's followpins (0.48 um) are wider than our rails: one grid narrower
    is refused, as wide is routed (the block itself routes on the 0.49 um rails, test_report_figures)."""
    flow()
    for f in ("make_tracks.tcl", "setRC.tcl", "pdn.tcl", "sky130_fd_sc_hs.tlef", "obtrace_sc.lef",
              "ob_chain_syn.v"):
        shutil.copy(RUN / f, tmp_path / f)
    lib = REPO / "lib" / "obtrace_sc" / "obtrace_sc__tt_025C_1v80.lib"
    env = dict(os.environ, TECH_LEF="sky130_fd_sc_hs.tlef", SC_LEF="obtrace_sc.lef",
               LIB=str(lib), NETLIST="ob_chain_syn.v", OR_SEED="1", RAIL_WIDTH=rail)
    proc = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1",
                           REPO / "block" / "pnr.tcl"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    said = f"followpins width 0.48 is wider than the cell rail width {rail}" in proc.stdout + proc.stderr
    assert said == refused, proc.stdout[-2000:] + proc.stderr[-2000:]
    assert (tmp_path / "ob_chain.def").exists() != refused


def test_cell_lef_site_checked(tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text("SITE obcore\n  CLASS CORE ;\n  SIZE 0.46 BY 2.72 ;\nEND obcore\n"
                   "MACRO ob_inv_1\n  SITE obcore ;\nEND ob_inv_1\n")
    with pytest.raises(InputError, match="is not obcore"):
        run_block.merged_cell_lef([lef], tmp_path / "out.lef")


def test_assign_rejected(tmp_path):
    v = tmp_path / "n.v"
    v.write_text("module m(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n")
    with pytest.raises(ObtraceError, match="assign"):
        run_block.check_no_assign(v)
