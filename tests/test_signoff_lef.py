"""LEF against GDS: a hand-made cell and LEF written at test time pass; a LEF pin moved off its shape,
a pin put on a shape labelled with another pin, a wrong SIZE, a missing SITE and a GDS label without
a LEF pin each fail with a message naming the pin or field."""

import subprocess
import sys
from pathlib import Path

import gdstk

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "signoff" / "lef_vs_gds.py"

CELL = "t_lefcell"


def make_gds(path, extra_label=None):
    c = gdstk.Cell(CELL)
    c.add(gdstk.rectangle((0, 0), (0.96, 3.33), layer=81, datatype=4))
    c.add(gdstk.rectangle((0, -0.24), (0.96, 0.24), layer=68, datatype=20))
    c.add(gdstk.rectangle((0, 3.09), (0.96, 3.57), layer=68, datatype=20))
    c.add(gdstk.Label("VGND", (0.48, 0.0), layer=68, texttype=5))
    c.add(gdstk.Label("VPWR", (0.48, 3.33), layer=68, texttype=5))
    # A on li1 (drawing plus pin shape), Y on a separate li1 strip
    c.add(gdstk.rectangle((0.155, 0.8), (0.325, 2.5), layer=67, datatype=20))
    c.add(gdstk.rectangle((0.155, 0.8), (0.325, 2.5), layer=67, datatype=16))
    c.add(gdstk.Label("A", (0.24, 1.665), layer=67, texttype=16))
    c.add(gdstk.rectangle((0.635, 0.8), (0.805, 2.5), layer=67, datatype=20))
    c.add(gdstk.Label("Y", (0.72, 1.665), layer=67, texttype=5))
    if extra_label:
        c.add(gdstk.Label(extra_label, (0.72, 1.0), layer=67, texttype=5))
    lib = gdstk.Library()
    lib.add(c)
    lib.write_gds(str(path))


def lef_text(a_rect="0.155 0.800 0.325 2.500", size="0.960 BY 3.330", site="  SITE obcore ;\n",
             vpb_rect="0.000 3.090 0.240 3.330"):
    pins = {
        "A": ("li1", a_rect),
        "Y": ("li1", "0.635 0.800 0.805 2.500"),
        "VGND": ("met1", "0.000 -0.240 0.960 0.240"),
        "VPWR": ("met1", "0.000 3.090 0.960 3.570"),
        # a body pin's abstract on the rail of the supply the taps tie it to (obtrace/rails.py)
        "VPB": ("met1", vpb_rect),
    }
    s = f"VERSION 5.7 ;\nMACRO {CELL}\n  CLASS CORE ;\n  ORIGIN 0.000 0.000 ;\n  SIZE {size} ;\n{site}"
    for p, (layer, rect) in pins.items():
        s += (f"  PIN {p}\n    DIRECTION INOUT ;\n    PORT\n      LAYER {layer} ;\n        RECT {rect} ;\n"
              f"    END\n  END {p}\n")
    s += f"  OBS\n      LAYER li1 ;\n        RECT 0.0 0.0 0.1 0.1 ;\n  END\nEND {CELL}\nEND LIBRARY\n"
    return s


def drop_port(lef, pin):
    """The LEF with PIN pin's PORT ... END removed."""
    head, rest = lef.split(f"  PIN {pin}\n", 1)
    body, tail = rest.split(f"  END {pin}\n", 1)
    body = body.split("    PORT\n")[0]
    return head + f"  PIN {pin}\n" + body + f"  END {pin}\n" + tail


def check(tmp_path, lef, extra_label=None):
    gds = tmp_path / "c.gds"
    make_gds(gds, extra_label)
    (tmp_path / "c.lef").write_text(lef)
    r = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "c.lef"), str(gds)],
                       capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def test_matching_lef_passes(tmp_path):
    rc, out = check(tmp_path, lef_text())
    assert rc == 0, out
    assert "PASS" in out


def test_pin_moved_off_its_shape_fails(tmp_path):
    rc, out = check(tmp_path, lef_text(a_rect="0.455 0.800 0.625 2.500"))
    assert rc == 1
    assert "PIN A li1 0.455 0.8 0.625 2.5" in out and "outside" in out


def test_pin_partly_off_its_shape_fails(tmp_path):
    rc, out = check(tmp_path, lef_text(a_rect="0.155 0.800 0.330 2.500"))
    assert rc == 1 and "PIN A" in out


def test_pin_on_a_shape_of_another_pin_fails(tmp_path):
    rc, out = check(tmp_path, lef_text(a_rect="0.635 0.800 0.805 2.500"))
    assert rc == 1 and "PIN A" in out


def test_wrong_size_fails(tmp_path):
    rc, out = check(tmp_path, lef_text(size="1.440 BY 3.330"))
    assert rc == 1 and "SIZE 1.44 BY 3.33 differs" in out


def test_missing_site_fails(tmp_path):
    rc, out = check(tmp_path, lef_text(site=""))
    assert rc == 1 and "SITE missing" in out


def test_gds_label_without_lef_pin_fails(tmp_path):
    rc, out = check(tmp_path, lef_text(), extra_label="B")
    assert rc == 1 and "GDS pin label B has no LEF PIN" in out


def test_signal_pin_without_port_fails(tmp_path):
    rc, out = check(tmp_path, drop_port(lef_text(), "A"))
    assert rc == 1 and "PIN A: no PORT shape" in out


def test_body_pin_off_its_supply_rail_fails(tmp_path):
    # VPB's square moved from the VPWR rail onto VGND's: it is then off every shape labelled VPB or VPWR
    rc, out = check(tmp_path, lef_text(vpb_rect="0.000 0.000 0.240 0.240"))
    assert rc == 1 and "PIN VPB met1 0 0 0.24 0.24" in out and "outside the met1 shapes labelled VPB" in out, out


def test_body_pin_without_port_fails(tmp_path):
    # OpenROAD warns ODB-0034 for every instance of a pin without geometry, body pins included
    rc, out = check(tmp_path, drop_port(lef_text(), "VPB"))
    assert rc == 1 and "PIN VPB: no PORT shape" in out, out


def test_macro_without_pins_fails(tmp_path):
    # nothing to compare must not read as agreement
    lef = lef_text()
    head, rest = lef.split("  PIN A\n", 1)
    no_pins = head + "  OBS" + rest.split("  OBS", 1)[1]
    assert "PIN" not in no_pins
    rc, out = check(tmp_path, no_pins)
    assert rc == 1 and f"MACRO {CELL} has no PIN" in out, out
