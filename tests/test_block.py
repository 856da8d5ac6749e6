"""The routed block, the register bank (block/run_block.py): report figures, the timing spec against
the files written from it, and checks shown failing on damaged input.

The flow runs once per session into build/test_block, on the test worker that runs this module
(tests/schedule.py).  It needs our cells (build/cells, `make cells`) and their Liberty
(lib/obtrace_sc).
"""

import functools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from obtrace import kit
from obtrace.errors import InputError, ObtraceError

REPO = Path(__file__).resolve().parent.parent
from block import flow as block_flow, run_block, spec as block_spec
from block_support import figure, just_past_gating, script_mismatches, sdc_mismatches
from signoff import lvs

RUN = REPO / "build" / "test_block"
SPEC = REPO / "block" / "spec.toml"
TOP = "regbank"
# every cell of the library: the names in the committed tt Liberty, read there, not listed here
LIB = REPO / "lib" / "obtrace_sc" / "obtrace_sc__tt_025C_1v80.lib"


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


def library_cells():
    return re.findall(r"^\s*cell \((\w+)\)", LIB.read_text(), re.M)


# ------------------------------------------------------------------------------------------------
# the report


def test_report_figures():
    rc, text = flow()
    for item in ("Magic DRC drc(full)", "KLayout sky130A_mr.drc feol+beol+offgrid",
                 "KLayout sky130A.lydrc FEOL on", "detailed-route DRC (DRT-0199, final)"):
        assert figure(text, item) == "0", f"{item}: {figure(text, item)}"
    assert figure(text, "LVS netgen final result") == "Circuits match uniquely."
    assert figure(text, "LVS verdict (strict)") == "PASS"
    assert figure(text, "LVS black boxes") == "none"
    assert figure(text, "planted fault") == "FAIL (as required)"
    assert figure(text, "cells that must be used, unused") == "none"
    assert figure(text, "latches and gates not ours") == "none"
    assert figure(text, "timing (every check and limit") == "MET"
    assert figure(text, "corners not timed") == "none"
    assert re.search(r"^\| die \| [\d.]+ x [\d.]+ um \|$", text, re.M)
    util = float(figure(text, "utilisation (logic cells / core)").rstrip(" %"))
    assert 30 < util < 60, util
    assert int(figure(text, "antenna nets (check_antennas)")) >= 0
    for step in ("yosys", "openroad", "klayout merge", "drc", "magic extract", "netgen"):
        assert re.search(rf"^\| {step} \| [\d.]+ \| \d+ \|$", text, re.M), step
    assert "Verdict: **PASS**" in text and rc == 0
    assert "/work/" not in text and "/opt/" not in text  # no machine paths


def test_slack_table_every_check_corner_and_stage():
    """The report's slack table: every check at every corner before and after route, all >= 0."""
    _, text = flow()
    corners = [c["name"] for c in tomllib.loads(SPEC.read_text())["corner"]]
    head = re.search(r"^\| check \| (.*) \|$", text, re.M).group(1).split(" | ")
    assert head == [f"{c} {s}" for c in corners for s in ("before route", "after route")], head
    rows = dict(re.findall(r"^\| ((?:gating|latch|output|limit) [^|]*?) \| (.*) \|$", text, re.M))
    want = ["gating clock gates setup", "gating clock gates hold",
            "latch ob_dlxtp_1 setup", "latch ob_dlxtp_1 hold",
            "latch ob_dlxtn_1 setup", "latch ob_dlxtn_1 hold",
            "output outputs setup", "output outputs hold",
            "limit max_transition limit", "limit max_capacitance limit"]
    assert sorted(rows) == sorted(want), rows
    for name, cells in rows.items():
        vals = [float(v) for v in cells.split(" | ")]
        assert len(vals) == len(head) and min(vals) >= 0, (name, vals)


def test_every_gate_checked_at_every_corner():
    """A gating check, setup and hold, for every ob_dlclkp_1 of the netlist, in every STA run."""
    flow()
    gates = re.findall(r"^\s*ob_dlclkp_1\s+(\S+)\s*\(", (RUN / f"{TOP}_syn.v").read_text(), re.M)
    assert len(gates) == tomllib.loads(SPEC.read_text())["design"]["gates"], gates
    gates = {g.lstrip("\\") for g in gates}
    logs = sorted(RUN.glob("sta_*/sta_*.log"))
    assert len(logs) == 2 * len(tomllib.loads(SPEC.read_text())["corner"]), logs
    for log in logs:
        checks = block_flow.parse_sta(log.read_text())
        for check in ("setup", "hold"):
            seen = {n for k, n, c, s, _ in checks if k == "gating" and c == check and s is not None}
            assert seen == gates, (log.name, check, seen ^ gates)
    # the report's row for each gate: setup / hold at every corner and stage, all met
    _, text = flow()
    rows = re.findall(r"^\| (g_word\S+) \| (.*) \|$", text, re.M)
    assert sorted(g for g, _ in rows) == sorted(gates), rows
    for gate, cells in rows:
        pairs = [tuple(map(float, c.split(" / "))) for c in cells.split(" | ")]
        assert len(pairs) == len(logs) and min(min(p) for p in pairs) >= 0, (gate, pairs)


# ------------------------------------------------------------------------------------------------
# every library cell in the routed netlist


def unused_cells(netlist_text, cells):
    used = set(re.findall(r"^\s*(\w+)\s+\S+\s*\(", netlist_text, re.M))
    return [c for c in cells if c not in used]


def test_routed_netlist_uses_every_library_cell(tmp_path):
    flow()
    cells = library_cells()
    assert set(cells) >= set(run_block.CELLS) and len(cells) >= 6, cells
    text = (RUN / f"{TOP}.v").read_text()
    assert unused_cells(text, cells) == []
    # the check sees a cell that is missing: the netlist without its clock gates
    cut = re.sub(r"^\s*ob_dlclkp_1\s+\S+\s*\(.*?\);\n", "", text, flags=re.M | re.S)
    assert cut != text and unused_cells(cut, cells) == ["ob_dlclkp_1"]


# ------------------------------------------------------------------------------------------------
# the timing spec against the SDC, the STA scripts and the extraction scripts (read here, not by
# block/spec.py's writer)


def test_spec_against_sdc_derates_limits_and_corners(tmp_path):
    """The SDC the flow read, its derates and limits, and each corner's Liberty / RC-rule pair in
    the STA and extraction scripts, against block/spec.toml; then damaged copies are caught."""
    flow()
    spec = tomllib.loads(SPEC.read_text())
    sdc = (RUN / f"{TOP}.sdc").read_text()
    assert sdc_mismatches(spec, sdc) == []
    assert script_mismatches(spec, RUN) == []
    # the tt and ss pairs are the kit's nominal and maximum OpenRCX rules, as block/spec.toml names them
    pairs = {c["name"]: Path(c["rcx_rules"]).name for c in spec["corner"]}
    assert pairs == {"tt_025C_1v80": "rules.openrcx.sky130A.nom.calibre",
                     "ss_125C_1v60": "rules.openrcx.sky130A.max.calibre"}, pairs
    # each kind of damage is seen: a derate, a limit, an uncertainty, a phase, an extra line
    for old, new in [("set_timing_derate -late 1.05", "set_timing_derate -late 1.04"),
                     ("set_timing_derate -early 0.95", "set_timing_derate -early 1.05"),
                     ("set_max_transition 0.75", "set_max_transition 1.5"),
                     ("set_max_capacitance 0.1 ", "set_max_capacitance 0.2 "),
                     ("set_clock_uncertainty -hold 0.05", "set_clock_uncertainty -hold 0.5"),
                     ("-waveform {5 9}", "-waveform {4.5 9}"),
                     ("set_load 0.005", "set_load 0.005\nset_false_path -from [all_inputs]\n#")]:
        assert old in sdc, old
        assert sdc_mismatches(spec, sdc.replace(old, new)), f"{old} -> {new} not caught"
    # the corners swapped in a copy of the scripts: both pairs are caught
    bad_run = tmp_path / "run"
    shutil.copytree(RUN, bad_run, ignore=shutil.ignore_patterns("*.gds", "*.def", "*.odb", "drc", "lvs"))
    for f in list(bad_run.glob("sta_*/*.tcl")) + list(bad_run.glob("rcx_*.tcl")):
        f.write_text(f.read_text().replace(str(RUN), str(bad_run)))
    tt, ss = (bad_run / "sta_post" / f"sta_{c}.tcl" for c in ("tt_025C_1v80", "ss_125C_1v60"))
    t, s = tt.read_text(), ss.read_text()
    tt.write_text(t.replace("tt_025C_1v80.lib", "ss_125C_1v60.lib"))
    ss.write_text(s.replace("ss_125C_1v60.lib", "tt_025C_1v80.lib"))
    rcx = bad_run / "rcx_ss_125C_1v60.tcl"
    rcx.write_text(rcx.read_text().replace("max.calibre", "nom.calibre"))
    bad = script_mismatches(spec, bad_run)
    assert len(bad) == 3 and "rcx_ss_125C_1v60.tcl" in bad[-1], bad


# ------------------------------------------------------------------------------------------------
# a copy of the SDC just past the reported gating slack is reported as a violation


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_125C_1v60"])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_sdc_just_past_gating_slack_violates(tmp_path, corner, check):
    """Before layout, at tt and ss: an SDC just past the worst gating slack reports the violation,
    just inside meets it (block_support.just_past_gating)."""
    flow()
    just_past_gating(tmp_path, RUN, corner, check)


def test_check_setup_problems():
    """Only the routed netlist's supply ports may be unconstrained endpoints."""
    ok = ("STA_CHECK_SETUP_BEGIN\nWarning: There are 2 unconstrained endpoints.\n  VDD\n  VSS\n"
          "STA_CHECK_SETUP_END\n")
    assert block_flow.check_setup_problems(ok) == []
    assert block_flow.check_setup_problems("STA_CHECK_SETUP_BEGIN\nSTA_CHECK_SETUP_END\n") == []
    for bad in (ok.replace("  VSS", "  q[3]"), ok.replace("2 unc", "3 unc").replace("  VSS\n", "  VSS\n  q[3]\n"),
                "STA_CHECK_SETUP_BEGIN\nWarning: There is 1 unclocked register/latch pin.\n  _030_/GATE\n"
                "STA_CHECK_SETUP_END\n"):
        assert block_flow.check_setup_problems(bad), bad
    with pytest.raises(ObtraceError):
        block_flow.check_setup_problems("no section")
    with pytest.raises(ObtraceError, match="did not finish"):
        block_flow.parse_sta("STA gating x setup 1.0 x/GATE\n")


@pytest.mark.parametrize("edit, message", [
    (("phi2 = [5.0, 9.0]", "phi2 = [3.0, 9.0]"), "not two pulses"),
    (("non_overlap = 1.0", "non_overlap = 0.5"), "is not the gaps"),
    (('input_clock = "phi2"', 'input_clock = "clk"'), "is not phi1 or phi2"),
    (("late = 1.05", "late = \"1.05\""), "late"),
    (("max_capacitance = 0.10\n", "\n"), "no max_capacitance"),
])
def test_spec_errors_name_the_file(tmp_path, edit, message):
    text = SPEC.read_text()
    assert edit[0] in text, edit
    bad = tmp_path / "spec.toml"
    bad.write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(InputError, match=message) as err:
        block_spec.load(bad)
    assert str(bad) in str(err.value)


# ------------------------------------------------------------------------------------------------
# LVS, DRC, merge, floorplan checks on damaged input


def _netgen(tmp_path, verilog, cells="cells.spice"):
    steps = block_flow.Steps(tmp_path)
    return block_flow.netgen(steps, "netgen", tmp_path, str(RUN / "lvs" / "layout.spice"),
                            str(RUN / "lvs" / cells), str(verilog), tmp_path / "lvs.rpt", TOP)


def test_lvs_planted_fault_fails(tmp_path):
    flow()
    ok, why = _netgen(tmp_path, RUN / f"{TOP}_lvs.v")
    assert ok, why  # the untouched netlist passes here too
    desc = block_flow.plant_fault(RUN / f"{TOP}_lvs.v", tmp_path / "fault.v")
    assert ".D moved from" in desc
    assert (tmp_path / "fault.v").read_text() != (RUN / f"{TOP}_lvs.v").read_text()
    ok, why = _netgen(tmp_path, tmp_path / "fault.v")
    assert not ok and why, "a latch input moved to another net passed LVS"


def test_lvs_property_error_fails(tmp_path):
    # 'Circuits match uniquely.' with a device width changed: the strict verdict must still fail
    flow()
    spice = (RUN / "lvs" / "cells.spice").read_text()
    bad, n = re.subn(r"(sky130_fd_pr__nfet_01v8 )w=([\d.]+)", r"\1w=9.99", spice, count=1)
    assert n == 1
    (tmp_path / "cells_bad_w.spice").write_text(bad)
    shutil.copy(tmp_path / "cells_bad_w.spice", RUN / "lvs" / "cells_bad_w.spice")
    ok, why = _netgen(tmp_path, RUN / f"{TOP}_lvs.v", "cells_bad_w.spice")
    text = (tmp_path / "lvs.rpt").read_text()
    assert not ok and any("propert" in w for w in why), why
    assert re.findall(r"^Final result:\s*(.*)$", text, re.M)[-1].strip() == "Circuits match uniquely."


def test_lvs_verdict_needs_report(tmp_path):
    why = lvs.netgen_verdict(tmp_path / "none.rpt", tmp_path / "none.json", TOP)
    assert "no 'Final result' line" in why


def test_drc_injected_met1(tmp_path):
    """signoff/drc.py on a corner of the block GDS (25 x 25 um: pins, routing, taps, fills and
    latches; the whole block is clean, test_report_figures)
    with a 0.1 x 0.1 um met1 square added in the die's margin: every tool counts more than on the same
    corner without it (the cut at the corner's edge draws errors of its own in both)."""
    flow()
    script = tmp_path / "clip.py"
    script.write_text(
        "import klayout.db as db\n"
        f"l = db.Layout(); l.read({str(RUN / (TOP + '.gds'))!r}); top = l.cell({TOP!r})\n"
        "clip = l.cell(l.clip(top.cell_index(), db.DBox(0, 0, 25, 25)))\n"
        "masters = sorted({l.cell(i.cell_index).name for i in clip.each_inst()})\n"
        "print('MASTERS', ' '.join(masters))\n"
        "clip.name = 'clip'\n"
        "keep = clip.cell_index()\n"
        "for c in list(l.each_cell()):\n"
        "    if c.cell_index() != keep and c.parent_cells() == 0:\n"
        "        l.delete_cell_rec(c.cell_index())\n"
        "clip.name = " + repr(TOP) + "\n"
        f"l.write({str(tmp_path / 'clean.gds')!r})\n"
        "clip.shapes(l.layer(68, 20)).insert(db.DBox(1.0, 1.0, 1.1, 1.1))\n"
        f"l.write({str(tmp_path / 'bad.gds')!r})\n")
    proc = subprocess.run(["klayout", "-b", "-r", script], check=True, capture_output=True, text=True)
    masters = re.search(r"MASTERS (.*)", proc.stdout).group(1).split()
    assert {"ob_dlxtp_1", "ob_tapvpwrvgnd_1", "ob_fill_1"} <= set(masters), masters
    totals = {}
    for name in ("clean", "bad"):
        subprocess.run([sys.executable, "-m", "signoff.drc", tmp_path / f"{name}.gds", TOP,
                        "--run", tmp_path / f"drc_{name}"], cwd=REPO, capture_output=True)
        totals[name] = block_flow.drc_totals(tmp_path / f"drc_{name}" / "drc.md")
    assert all(totals["bad"][t] > totals["clean"][t] for t in totals["bad"]), totals
    with pytest.raises(ObtraceError):
        block_flow.drc_totals(tmp_path / "missing.md")


def test_def2gds_missing_cell_gds(tmp_path):
    """The merge must stop when a placed cell has no GDS (it would be an empty cell)."""
    flow()
    cells = [c for c in run_block.CELLS if c != "ob_fill_1"]
    proc = subprocess.run(
        ["klayout", "-b", "-r", REPO / "block" / "def2gds.py",
         "-rd", f"src_lyt={RUN / 'sky130hd.lyt'}", "-rd", f"lyt={tmp_path / 'x.lyt'}",
         "-rd", f"lefs={RUN / 'sky130_fd_sc_hs.tlef'} {RUN / 'obtrace_sc.lef'}",
         "-rd", f"def={RUN / (TOP + '.def')}", "-rd", f"top={TOP}",
         "-rd", "gds=" + " ".join(str(REPO / "build" / "cells" / f"{c}.gds") for c in cells),
         "-rd", f"out={tmp_path / 'x.gds'}"], capture_output=True, text=True)
    assert proc.returncode == 1
    assert "DEF2GDS_ERROR cell ob_fill_1 is empty" in proc.stdout


@pytest.mark.parametrize("rail, refused", [("0.475", True), ("0.48", False)])
def test_pnr_rejects_a_rail_narrower_than_the_followpins(tmp_path, rail, refused):
    """pnr.tcl stops when pdn.tcl's followpins (0.48 um) are wider than our rails: one grid narrower
    is refused, as wide is accepted and the grid drawn (the block itself routes on the 0.49 um rails,
    test_report_figures)."""
    flow()
    for f in ("make_tracks.tcl", "setRC.tcl", "pdn.tcl", "sky130_fd_sc_hs.tlef", "obtrace_sc.lef",
              f"{TOP}_syn.v", f"{TOP}.sdc"):
        shutil.copy(RUN / f, tmp_path / f)
    sp = block_spec.load(SPEC)
    env = dict(os.environ, **run_block.pnr_env(sp, run_block.VARIANTS["bank"], tmp_path / f"{TOP}_syn.v",
                                               tmp_path / f"{TOP}.sdc", [LIB], ["obtrace_sc.lef"]))
    env.update(RAIL_WIDTH=rail, PNR_STOP="pdn")
    proc = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1",
                           REPO / "block" / "pnr.tcl"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    said = f"followpins width 0.48 is wider than the cell rail width {rail}" in proc.stdout + proc.stderr
    assert said == refused, proc.stdout[-2000:] + proc.stderr[-2000:]
    assert (tmp_path / f"{TOP}_pdn.def").exists() != refused
    if not refused:
        assert "PNR stopped after pdn" in proc.stdout
        assert "ob_tapvpwrvgnd_1" in (tmp_path / f"{TOP}_pdn.def").read_text()


def test_cell_lef_site_checked(tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text("SITE obcore\n  CLASS CORE ;\n  SIZE 0.46 BY 2.72 ;\nEND obcore\n"
                   "MACRO ob_inv_1\n  SITE obcore ;\nEND ob_inv_1\n")
    with pytest.raises(InputError, match="is not obcore"):
        block_flow.merged_cell_lef([lef], tmp_path / "out.lef")


def test_assign_rejected(tmp_path):
    v = tmp_path / "n.v"
    v.write_text("module m(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n")
    with pytest.raises(ObtraceError, match="assign"):
        block_flow.check_no_assign(v)


def test_taps_removed_fail_latchup(tmp_path):
    """The taps tapcell placed are what keeps the bank's diffusion within LU.2/LU.3's 15 um of a tap
    (Magic full DRC counts the block 0, test_report_figures): the merged GDS without the taps of the
    left 30 um, where the nearest remaining tap is farther than 15 um, gives Magic latch-up errors."""
    from signoff import drc
    flow()
    bad = tmp_path / "no_taps.gds"
    script = tmp_path / "cut.py"
    script.write_text(
        "import klayout.db as db\n"
        f"l = db.Layout(); l.read({str(RUN / (TOP + '.gds'))!r}); top = l.cell({TOP!r})\n"
        "tap = l.cell('ob_tapvpwrvgnd_1').cell_index()\n"
        "cut = [i for i in top.each_inst() if i.cell_index == tap and i.dbbox().left < 30.0]\n"
        "for i in cut: i.delete()\n"
        "print('CUT', len(cut))\n"
        f"l.write({str(bad)!r})\n")
    proc = subprocess.run(["klayout", "-b", "-r", script], check=True, capture_output=True, text=True)
    assert int(re.search(r"CUT (\d+)", proc.stdout).group(1)) > 10, proc.stdout
    (tmp_path / "drc").mkdir()
    res = drc.magic_drc(bad, TOP, tmp_path / "drc")
    assert not res.failed, res.failed
    lu = {rule: n for rule, (n, _) in res.counts.items() if "LU." in rule}
    assert lu and all(n > 0 for n in lu.values()), res.counts


def test_synthesis_keeps_only_library_cells(tmp_path):
    """Our library has one combinational cell, so abc cannot map (block/cells_map.v): any logic
    beyond an inversion must stop synthesis rather than leave a generic gate.  A copy of the RTL with
    the enable of each word's low-half gate ANDed with a data bit fails at synth.tcl's select
    -assert-none, its cell count showing the 8 $_AND_ left; the RTL itself maps (the flow's yosys
    step, test_report_figures)."""
    rtl = (REPO / "block" / "regbank.sv").read_text()
    old = ".en(we[w]), .gclk(gclk_lo)"
    assert rtl.count(old) == 1
    bad = tmp_path / "regbank_and.sv"
    bad.write_text(rtl.replace(old, ".en(we[w] & wdata[0]), .gclk(gclk_lo)"))
    bank = run_block.VARIANTS["bank"]
    env = dict(os.environ, **run_block.synth_env(bank, block_spec.load(SPEC), LIB, tmp_path / "out.v",
                                                 rtl=bad))
    proc = subprocess.run(["yosys", "-q", "-c", REPO / "block" / bank.synth], cwd=tmp_path,
                          env=env, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    assert proc.returncode != 0 and "Assertion failed: selection is not empty" in out, out[-2000:]
    stat = (tmp_path / "out.v.stat").read_text()
    assert re.search(r"^\s+8\s+.*\$_AND_$", stat, re.M), stat
    assert not (tmp_path / "out.v").exists()


def test_timing_verdict_at_its_limit():
    """flow.timing_ok, the verdict on one STA run: each kind of check fails 0.1 ps past its limit
    (slack < 0) and passes at it; limits=False leaves only the limits out; a missing gate's check or
    a missing kind of check fails."""
    base = [("gating", f"g{i}", c, 1.0, f"g{i}/GATE") for i in range(2) for c in ("setup", "hold")]
    base += [("latch", "ob_dlxtp_1", c, 1.0, "l/D") for c in ("setup", "hold")]
    base += [("output", "outputs", c, 1.0, "q") for c in ("setup", "hold")]
    base += [("limit", "max_transition", "limit", 1.0, "p"), ("limit", "max_capacitance", "limit", 1.0, "p")]
    ok = functools.partial(block_flow.timing_ok, gates=2, latches=("ob_dlxtp_1",))
    assert ok(base) == []
    for i, (kind, name, check, _, end) in enumerate(base):
        for slack, fails in ((-1e-4, True), (0.0, False)):
            checks = base[:i] + [(kind, name, check, slack, end)] + base[i + 1:]
            assert bool(ok(checks)) == fails, (kind, name, check, slack)
            assert bool(ok(checks, limits=False)) == (fails and kind != "limit"), (kind, check, slack)
        assert ok(base[:i] + [(kind, name, check, None, end)] + base[i + 1:]), (kind, check, "no path")
    assert ok(base[2:]) and ok([c for c in base if c[0] != "output"])
    assert ok(base, latches=("ob_dlxtp_1", "ob_dlxtn_1"))  # a latch master without its checks
