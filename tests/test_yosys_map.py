"""Yosys maps the generic latches of a small RTL (tests/cases/latches.v) to our cells with the
committed tt Liberty: `read_verilog; proc; simplemap; dfflibmap -liberty` turns $_DLATCH_P_ into
ob_dlxtp_1 and $_DLATCH_N_ into ob_dlxtn_1, each on the right nets; the same flow with a copy of the
Liberty without the two latches maps nothing and stops.  Yosys also reads the committed Verilog
models (read_verilog -lib) without a warning.  (`simplemap` turns proc's word-level $dlatch into
the one-bit $_DLATCH_*_ cells dfflibmap maps.)  Needs Yosys only, not the kit."""

import re
import subprocess

import pytest

from conftest import REPO
from char import charlib, libfile
from char.cellspec import ORDER

RTL = REPO / "tests" / "cases" / "latches.v"
LIB = charlib.lib_path(REPO / "lib" / "obtrace_sc", "tt_025C_1v80")
MODEL = REPO / "lib" / "obtrace_sc" / "obtrace_sc.v"
RUN = REPO / "build" / "tests" / "model_yosys"
LATCHES = ("ob_dlxtp_1", "ob_dlxtn_1")


def _yosys(script, log):
    proc = subprocess.run(["yosys", "-q", "-l", log, "-p", script], capture_output=True, text=True)
    return proc, log.read_text() if log.exists() else ""


def _map(lib, out):
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "mapped.v"
    script = (f"read_verilog {RTL}; proc; simplemap; dfflibmap -liberty {lib}; opt_clean; "
              f"tee -o {out / 'stat.txt'} stat; write_verilog -noattr {netlist}")
    proc, log = _yosys(script, out / "yosys.log")
    return proc, log, netlist


def _without_latches(src, dst):
    """The Liberty with the two latch cell groups cut out (each closes with its line '  }')."""
    text = src.read_text()
    for name in LATCHES:
        start = text.index(f"  cell ({name}) {{")
        end = text.index("\n  }\n", start) + len("\n  }\n")
        text = text[:start] + text[end:].lstrip("\n")
    dst.write_text(text)
    cells = [g.args[0] for g in libfile.read(dst).groups("cell")]
    assert cells == [c for c in ORDER if c not in LATCHES], cells
    return dst


@pytest.fixture(scope="module")
def mapped():
    return _map(LIB, RUN / "ours")


def test_dfflibmap_maps_both_latches(mapped):
    proc, log, netlist = mapped
    assert proc.returncode == 0, proc.stderr + log
    assert re.search(r"ob_dlxtp_1 .*is a direct match for cell type \$_DLATCH_P_", log), log
    assert re.search(r"ob_dlxtn_1 .*is a direct match for cell type \$_DLATCH_N_", log), log
    stat = (RUN / "ours" / "stat.txt").read_text()
    cells = dict((n, int(c)) for c, n in re.findall(r"^\s+(\d+)\s+(\S+)$", stat, re.M) if not n.startswith("$"))
    assert cells.get("ob_dlxtp_1") == 1 and cells.get("ob_dlxtn_1") == 1, stat
    assert "$_DLATCH" not in stat and "$dlatch" not in stat, stat


def test_mapped_latches_sit_on_the_right_nets(mapped):
    _, _, netlist = mapped
    text = netlist.read_text()
    inst = {m[1]: dict(re.findall(r"\.(\w+)\((\w+)\)", m[2]))
            for m in re.finditer(r"^\s*(ob_dlxt[pn]_1) \S+ \((.*?)\);", text, re.M | re.S)}
    assert inst["ob_dlxtp_1"] == {"D": "d", "GATE": "g", "Q": "qp"}, text
    assert inst["ob_dlxtn_1"] == {"D": "d", "GATE_N": "gn", "Q": "qn"}, text


def test_liberty_without_latches_maps_nothing(tmp_path):
    lib = _without_latches(LIB, tmp_path / "no_latches.lib")
    proc, log, netlist = _map(lib, tmp_path / "map")
    assert proc.returncode != 0, log
    assert "D latches are not supported" in log, log
    assert not netlist.exists()
    assert "is a direct match for cell type $_DLATCH" not in log


def test_yosys_reads_the_models_clean(tmp_path):
    for defines in ("", "-DUSE_POWER_PINS "):
        proc, log = _yosys(f"read_verilog -lib {defines}{MODEL}", tmp_path / f"read{len(defines)}.log")
        assert proc.returncode == 0, proc.stderr + log
        assert not re.search(r"warning|error", log, re.I), log
        modules = re.findall(r"Generating RTLIL representation for module `\\(\w+)'", log)
        assert modules == ORDER, log
