"""A mixed flow reads our views beside the kit's hs views without a warning (issue 15 part 4).

- OpenSTA reads our Liberty at tt_025C_1v80 and ss_125C_1v60 (lib/obtrace_sc) beside hs's
  ($FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib, read where it lies), one scene
  per corner, links tests/cases/mixed_read.v (hs cells and ours side by side) and times it: no warning,
  three libraries, and each scene reads our arcs at its own corner (the P/V/T report_dcalc prints).
  Two corners under one library name would warn 'Warning 1140: ... library obtrace_sc already exists'.
- OpenROAD reads hs's tech LEF and cell LEF and our lib/obtrace_sc/obtrace_sc.lef, the three Liberty
  files, links the same netlist, places ours and hs's abutting in two rows on hs's SITE, connects
  VPWR/VPB and VGND/VNB, builds a follow-pin grid and checks that every power pin reaches it
  (check_power_grid), and writes the DEF: no warning.  A power pin without a PORT in the LEF gives
  '[WARNING ODB-0034] Can not find physical location of iterm u_ob_lat/VPB'.
- The one warning hs's cell LEF gives by itself (NAMESCASESENSITIVE, obsolete since LEF 5.6: ODB-0220)
  is muted while that file is read; read alone, the file says nothing else.
- Our max_capacitance at both corners reaches hs's for the cell of the same function and drive
  (inv_1 0.164 pF, dlxtp_1 0.150, dlxtn_1 0.167): a load hs drives, ours drive within their tables.
Needs the kit and the flow: without $PDK_ROOT or $FLOW_HOME, 'nokit'."""

import re
from pathlib import Path

import pytest

from obtrace import kit
from obtrace.errors import NoKit
from obtrace.tools import run

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
RUN = REPO / "build" / "tests" / "mixed_read"
LIBDIR = REPO / "lib" / "obtrace_sc"
NETLIST = CASES / "mixed_read.v"
HS = kit.HS_PLATFORM  # under $FLOW_HOME
HS_LIB = "sky130_fd_sc_hs__tt_025C_1v80"
OUR_CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_125C_1v60"}  # scene -> our Liberty's corner
OUR_INSTANCES = ("u_ob_lat", "u_ob_inv", "u_ob_latn")
PROBLEM = re.compile(r"\bwarning\b|\berror\b", re.I)


def flow_env(libdir=LIBDIR):
    """Environment of the scripts in tests/cases; 'nokit' without the kit or the flow."""
    kit.pdk_root()
    flow = kit.flow_home()
    return {"FLOW_HOME": str(flow), "OBTRACE_LIBDIR": str(Path(libdir).resolve()), "MIXED_NETLIST": str(NETLIST)}


def problems(text):
    """Warning and error lines of a log, with the repository and flow folders left out of their paths."""
    flow = str(kit.flow_home())
    return [l.strip().replace(f"{REPO}/", "").replace(flow, "$FLOW_HOME")
            for l in text.splitlines() if PROBLEM.search(l)]


def run_script(tool, script, run_dir, libdir=LIBDIR):
    """(exit status, log text) of sta or openroad running tests/cases/<script> in run_dir."""
    env = flow_env(libdir)
    run_dir.mkdir(parents=True, exist_ok=True)
    argv = [tool, "-no_init", "-no_splash", "-exit", CASES / script]
    proc = run(argv, cwd=run_dir, env=env, log=run_dir / f"{tool}.log", check=False)
    return proc.returncode, proc.stdout + proc.stderr


def sta_read(run_dir, libdir=LIBDIR):
    return run_script("sta", "mixed_read_sta.tcl", run_dir, libdir)


def openroad_read(run_dir, libdir=LIBDIR):
    return run_script("openroad", "mixed_read_openroad.tcl", run_dir, libdir)


def operating_points(text):
    """{scene: [(P, V, T) of each report_dcalc]} from the STA log, in the order the script asks."""
    out, scene = {}, None
    for line in text.splitlines():
        m = re.match(r"^SCENE (\w+)$", line)
        if m:
            scene = m.group(1)
            continue
        m = re.match(r"^P = ([\d.]+) V = ([\d.]+) T = (-?[\d.]+)$", line.strip())
        if m and scene:
            out.setdefault(scene, []).append(tuple(float(x) for x in m.groups()))
    return out


def test_sta_reads_two_corners_of_ours_beside_hs():
    rc, text = sta_read(RUN / "sta")
    assert problems(text) == [], "\n".join(problems(text))
    assert rc == 0 and "DONE" in text, text[-2000:]
    libs = re.findall(r"^LIB (\S+)$", text, re.M)
    assert sorted(libs) == sorted([HS_LIB] + [f"obtrace_sc__{c}" for c in OUR_CORNERS.values()]), libs
    points = operating_points(text)
    # each arc reported twice (rise and fall): ours at the scene's corner, hs's at tt in both scenes
    assert points["tt"] == [(1.0, 1.8, 25.0)] * 4, points
    assert points["ss"] == [(1.0, 1.6, 125.0)] * 2 + [(1.0, 1.8, 25.0)] * 2, points
    # each scene times the path from our latch through our inverter into the hs latch
    sections = dict(re.findall(r"^SCENE (\w+)\n(.*?)(?=^SCENE|\Z)", text, re.M | re.S))
    for scene in OUR_CORNERS:
        assert re.search(r"^u_hs_lat/D \(sky130_fd_sc_hs__dlxtn_1\)", sections[scene], re.M), sections[scene]


def test_openroad_places_and_connects_ours_beside_hs():
    run_dir = RUN / "openroad"
    def_file = run_dir / "mixed_read.def"
    def_file.unlink(missing_ok=True)
    rc, text = openroad_read(run_dir)
    assert problems(text) == [], "\n".join(problems(text))
    assert rc == 0 and "DONE" in text, text[-2000:]
    defs = def_file.read_text()
    insts = OUR_INSTANCES + ("u_hs_inv", "u_hs_lat", "u_hs_inv2")
    for inst in insts:
        assert re.search(rf"^\s*- {inst} \S+ \+ PLACED", defs, re.M), inst
    # every instance's four power pins on their nets (global_connect), ours as hs's
    pg = {(i, p): n for i, p, n in re.findall(r"^PG (\S+) (\S+) (\S+)$", text, re.M)}
    want = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
    assert pg == {(i, p): n for i in insts for p, n in want.items()}, pg


def test_hs_cell_lef_alone_says_only_namescasesensitive():
    # what the scripts mute while hs's cell LEF is read: this one kit warning and nothing else
    run_dir = RUN / "hs_lef"
    run_dir.mkdir(parents=True, exist_ok=True)
    hs = kit.flow_home() / HS
    (run_dir / "read.tcl").write_text(f"read_lef {hs}/lef/sky130_fd_sc_hs.tlef\n"
                                      f"read_lef {hs}/lef/sky130_fd_sc_hs_merged.lef\n")
    proc = run(["openroad", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=run_dir,
               log=run_dir / "openroad.log", check=False)
    found = problems(proc.stdout + proc.stderr)
    # one message over three lines: the warning, 'The LEF parser will ignore this statement.', and
    # 'To avoid this warning in the future, ... See file <the hs cell LEF> at line 18.'
    assert proc.returncode == 0 and len(found) == 2, found
    assert re.match(r"\[WARNING ODB-0220\] WARNING \(LEFPARS-2007\): NAMESCASESENSITIVE statement is obsolete",
                    found[0]), found
    assert found[1].startswith("To avoid this warning in the future") and \
        found[1].endswith(f"See file $FLOW_HOME/{HS}/lef/sky130_fd_sc_hs_merged.lef at line 18."), found
    assert "created 390 library cells" in proc.stdout


@pytest.mark.parametrize("var", ["PDK_ROOT", "FLOW_HOME"])
def test_nokit_is_reported(monkeypatch, var):
    monkeypatch.delenv(var, raising=False)
    with pytest.raises(NoKit, match="nokit"):
        sta_read(RUN / "nokit")


HS_SAME = {"ob_inv_1": "sky130_fd_sc_hs__inv_1", "ob_dlxtp_1": "sky130_fd_sc_hs__dlxtp_1",
           "ob_dlxtn_1": "sky130_fd_sc_hs__dlxtn_1"}  # the hs cell of the same function and drive


def _max_caps(lib, cells):
    """{cell: max_capacitance of its one output pin} of a parsed Liberty."""
    out = {}
    for c in lib.groups("cell"):
        if c.args[0] in cells:
            caps = [float(p.attr("max_capacitance")) for p in c.groups("pin") if p.attr("direction") == "output"]
            assert len(caps) == 1, (c.args, caps)
            out[c.args[0]] = caps[0]
    return out


@pytest.mark.parametrize("corner", OUR_CORNERS.values())
def test_our_max_capacitance_reaches_hs(corner):
    # a load hs lets its cell drive is one ours may drive too, read from our tables, not past their end
    from char import charlib, datasheet

    flow_env()
    hs = datasheet.read_liberty(kit.flow_home() / HS / "lib" / f"{HS_LIB}.lib", cells=list(HS_SAME.values()))
    theirs = _max_caps(hs, HS_SAME.values())
    ours = _max_caps(datasheet.read_liberty(charlib.lib_path(LIBDIR, corner)), HS_SAME)
    assert set(theirs) == set(HS_SAME.values()) and set(ours) == set(HS_SAME), (theirs, ours)
    for cell, same in HS_SAME.items():
        assert ours[cell] >= theirs[same], (cell, ours[cell], same, theirs[same])
