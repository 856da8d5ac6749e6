"""LVS and PEX sign-off on a kit cell extracted into tmp: the correct CDL passes; a rewired gate, a
changed W and a renamed pin each fail; a device-less cell with a wrong port fails.

The reference CDL is the kit's own, copied and edited at test time.  Without the kit: 'nokit'.
"""

import json
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from obtrace import kit

REPO = Path(__file__).resolve().parents[1]
from signoff import cdl2spice
from signoff import lvs as lvs_script

HD = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
HD_CDL = "libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def script(name, *args):
    return subprocess.run([sys.executable, "-m", "signoff." + name.removesuffix(".py"), *map(str, args)],
                          capture_output=True, text=True)


def subckt(cell):
    """The kit CDL's subcircuit of cell, as text."""
    text = kit.kit_file(HD_CDL).read_text()
    m = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS.*?$", text, re.M | re.S)
    assert m, cell
    return m.group(0) + "\n"


@pytest.fixture
def cells(tmp_path):
    r = script("kit_cells.py", kit.kit_file(HD), tmp_path / "cells", LATCH, TAP)
    assert r.returncode == 0, r.stderr
    return tmp_path / "cells"


def lvs(tmp_path, cells, cell, cdl_text, tag):
    cdl = tmp_path / f"{tag}.cdl"
    cdl.write_text(cdl_text)
    run = tmp_path / f"run_{tag}"
    r = script("lvs.py", cell, "--gds", cells / f"{cell}.gds", "--cdl", cdl, "--run", run)
    return r, (run / "lvs.md").read_text() if (run / "lvs.md").exists() else ""


def test_latch_matches_kit_cdl(tmp_path, cells):
    r, md = lvs(tmp_path, cells, LATCH, subckt(LATCH), "good")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "**PASS**" in md and "| 18 |" in md


def test_rewired_gate_fails(tmp_path, cells):
    text = subckt(LATCH)
    # MI656 drives m1 from M0; feed its gate from db instead
    bad = re.sub(r"^(MI656 m1) M0 ", r"\1 db ", text, flags=re.M)
    assert bad != text
    r, md = lvs(tmp_path, cells, LATCH, bad, "rewired")
    assert r.returncode == 1
    assert "Final result: Netlists do not match." in md


def test_changed_width_fails_on_properties(tmp_path, cells):
    text = subckt(LATCH)
    bad = re.sub(r"^(MI649 Q m1 VGND VNB nfet_01v8 m=1) w=0.65", r"\1 w=0.75", text, flags=re.M)
    assert bad != text
    r, md = lvs(tmp_path, cells, LATCH, bad, "width")
    assert r.returncode == 1
    # netgen still says 'Circuits match uniquely.' here; the property error must fail the verdict
    assert "property errors" in md
    assert "Final result" not in md


def test_renamed_pin_fails(tmp_path, cells):
    text = subckt(LATCH)
    bad = re.sub(r"\bGATE\b", "G", text)
    r, md = lvs(tmp_path, cells, LATCH, bad, "pin")
    assert r.returncode == 1
    assert "(no matching pin)" in md and "**FAIL**" in md


def test_deviceless_tap_port_check(tmp_path, cells):
    r, md = lvs(tmp_path, cells, TAP, subckt(TAP), "tap")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "netgen does not check" in md
    r, md = lvs(tmp_path, cells, TAP, subckt(TAP).replace("VPWR", "VDD"), "tap_bad")
    assert r.returncode == 1
    assert "ports:" in md


def test_never_falls_back_to_a_kit_mag(tmp_path, cells):
    # the GDS holds no such cell: the run must stop, not extract the kit's .mag of that name
    lib = gdstk.Library()
    lib.add(gdstk.Cell("other"))
    lib.write_gds(str(tmp_path / "other.gds"))
    r = script("lvs.py", LATCH, "--gds", tmp_path / "other.gds", "--cdl", kit.kit_file(HD_CDL),
               "--run", tmp_path / "run")
    assert r.returncode != 0
    assert "extraction" in r.stderr
    assert not (tmp_path / "run" / f"{LATCH}_ext.spice").exists()


def test_cdl2spice_names_narrow_stdcell_nfets(tmp_path):
    cdl = tmp_path / "c.cdl"
    cdl.write_text(".SUBCKT c A Y VGND VNB\nMN0 Y A VGND VNB nfet_01v8 W=0.36 L=0.15\n"
                   "MN1 Y A VGND VNB nfet_01v8 W=0.42 L=0.15\n.ENDS\n")
    text, ports, n = cdl2spice.convert(cdl, "c")
    assert n == 2 and ports == ["A", "Y", "VGND", "VNB"]
    assert "XMN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15" in text
    assert "XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in text
    text, _, _ = cdl2spice.convert(cdl, "c", stdcell=False)
    assert "special" not in text


def test_pex_writes_c_and_rc_without_floating_tags(tmp_path, cells):
    r = script("pex.py", LATCH, "--gds", cells / f"{LATCH}.gds", "--run", tmp_path / "pex")
    assert r.returncode == 0, r.stdout + r.stderr
    for mode in ("C", "RC"):
        text = (tmp_path / "pex" / f"{LATCH}_{mode}.spice").read_text()
        assert "FLOATING" not in text
        assert re.search(r"^C\d+ ", text, re.M)
    assert re.search(r"^R\d+ ", (tmp_path / "pex" / f"{LATCH}_RC.spice").read_text(), re.M)
    # the strip did something: Magic tags substrate caps of this cell
    n = int(re.search(r"MAGIC_PEX_FLOATING_STRIPPED (\d+)",
                      (tmp_path / "pex" / "magic_pex_C.log").read_text()).group(1))
    assert n > 0
    # a GDS without the cell gives no netlist and a failure
    r = script("pex.py", "nosuchcell", "--gds", cells / f"{LATCH}.gds", "--run", tmp_path / "pex2")
    assert r.returncode == 1 and "no netlist" in r.stdout


def test_netgen_verdict_needs_the_pins_compared(tmp_path):
    # a report that says 'match' but compared no pin, or left a schematic port out, is no pass
    out, js = tmp_path / "lvs.out", tmp_path / "lvs.json"
    out.write_text("Final result: Circuits match uniquely.\n")

    def verdict(pins, ports):
        js.write_text(json.dumps([{"name": ["c", "c"], "badnets": [], "badelements": [], "pins": pins}]))
        return lvs_script.netgen_verdict(out, js, "c", ports)

    both = [["A", "Y"], ["A", "Y"]]
    assert verdict(both, ["A", "Y"]) == []
    assert verdict([[], []], ["A", "Y"]) == ["netgen compared no pins", "ports not among netgen's pins: a y"]
    assert verdict(both, ["A", "B", "Y"]) == ["ports not among netgen's pins: b"]
