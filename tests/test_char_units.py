"""Characterisation helpers that need no kit: cell descriptions, CDL conversion, pin-by-name hookup,
the Liberty reader and the comparison tolerances; the Liberty writer names each library after its corner
and states max_transition and max_capacitance at its tables' ends, and read_lib_check.limits_check
catches each departure from that."""

from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
from char import cellspec, charlib, libfile, netlists, spice

RUN = REPO / "build" / "tests" / "char" / "units"


def test_functions_evaluate():
    assert [cellspec.evaluate("!A", {"A": a}) for a in (0, 1)] == [1, 0]
    assert cellspec.evaluate("(A&B)|!C", {"A": 1, "B": 1, "C": 1}) == 1
    assert cellspec.evaluate("(A&B)|!C", {"A": 1, "B": 0, "C": 1}) == 0
    assert cellspec.to_verilog("!A") == "~A"


def test_every_logic_cell_has_arcs_for_its_outputs():
    for name in cellspec.ORDER:
        cell = cellspec.CELLS[name]
        if cell.physical_only:
            assert not cell.inputs and not cell.outputs and not cell.arcs
            continue
        if cell.latch:  # its arcs come from the Latch description (char/latchchar.py)
            lt = cell.latch
            assert set(cell.inputs) == {lt.data, lt.enable} and cell.outputs == {"Q": "IQ"}
            continue
        if cell.clock_gate:  # its arcs come from the ClockGate description (char/gatechar.py)
            cg = cell.clock_gate
            assert set(cell.inputs) == {cg.clock, cg.enable} and cell.outputs == {cg.out: cg.function}
            assert not cell.arcs
            continue
        assert {a.pin for a in cell.arcs} == set(cell.outputs)
        assert {a.related for a in cell.arcs} <= set(cell.inputs)


def test_instance_connects_by_pin_name(monkeypatch):
    # Magic's pin order differs from the CDL's: the instance line must follow the .subckt line.
    RUN.mkdir(parents=True, exist_ok=True)
    net = RUN / "shuffled.spice"
    net.write_text(".subckt ob_inv_1 Y VNB A VPWR\n+ VGND VPB\n.ends\n")
    monkeypatch.setattr(spice, "header", lambda corner, netlist: [])
    lines, _ = charlib.cell_deck(cellspec.CELLS["ob_inv_1"], "tt_025C_1v80", net)
    assert "Xdut n_y vnb n_a vpwr vgnd vpb ob_inv_1" in lines
    net.write_text(".subckt ob_inv_1 Y VNB A VPWR VGND\n.ends\n")  # VPB missing: refused
    with pytest.raises(Exception, match="do not match"):
        charlib.cell_deck(cellspec.CELLS["ob_inv_1"], "tt_025C_1v80", net)


LIB = """library (x) { time_unit : "1ns";
  cell (c) { area : 1.5; pin (Y) { capacitance : 0.002; timing () { related_pin : "A";
    cell_rise (t) { index_1 ("0.01, 0.1"); values ("0.100, 0.200", \\
      "0.300, 0.400"); } } } } }"""


def test_reader_and_tolerances():
    ref = libfile.parse(LIB)
    assert libfile.table(ref, "c", "Y", "A", "cell_rise") == [[0.1, 0.2], [0.3, 0.4]]
    assert libfile.compare(ref, libfile.parse(LIB)) == []
    # 0.4 ps off a 100 ps value: inside 0.5 ps (and inside 1 %) -> passes
    assert libfile.compare(ref, libfile.parse(LIB.replace("0.100,", "0.1004,"))) == []
    # 1.5 % and 6 ps off 0.4 ns: outside both -> fails
    assert libfile.compare(ref, libfile.parse(LIB.replace("0.400", "0.406")))
    # 0.9 % of 0.4 ns (3.6 ps): inside 1 % -> passes
    assert libfile.compare(ref, libfile.parse(LIB.replace("0.400", "0.4036"))) == []
    # capacitance: 0.015 fF off 2 fF (0.75 %) passes; 0.05 fF (2.5 %) fails
    assert libfile.compare(ref, libfile.parse(LIB.replace("0.002;", "0.002015;"))) == []
    assert libfile.compare(ref, libfile.parse(LIB.replace("0.002;", "0.00205;")))
    # everything else exact: an index or an area
    assert libfile.compare(ref, libfile.parse(LIB.replace('"0.01, 0.1"', '"0.01, 0.11"')))
    assert libfile.compare(ref, libfile.parse(LIB.replace("1.5;", "1.6;")))


def test_ngspice_failure_is_not_a_result():
    # a measurement that cannot trigger must stop the run, not leave a stale or empty value
    deck = ["* probe", "V1 a 0 pulse(0 1 1n 1n 1n 5n 20n)", "R1 a 0 1k", ".control", "tran 0.1n 10n",
            "meas tran ok trig v(a) val=0.5 rise=1 targ v(a) val=0.5 fall=1",
            "echo RES ok $&ok"]
    res = spice.run_deck(RUN / "deck_ok", "ok.sp", deck + ["quit", ".endc"])
    assert res["ok"][0] == pytest.approx(6e-9, rel=1e-3)
    bad = deck + ["meas tran never trig v(a) val=2 rise=1 targ v(a) val=0.5 fall=1", "quit", ".endc"]
    with pytest.raises(Exception, match="failed"):
        spice.run_deck(RUN / "deck_bad", "bad.sp", bad)


def test_floating_tag_is_refused():
    RUN.mkdir(parents=True, exist_ok=True)
    net = RUN / "floating.spice"
    net.write_text(".subckt x A VNB\nC1 A VNB 0.1f **FLOATING\n.ends\n")
    with pytest.raises(Exception, match="FLOATING"):
        netlists.check_floating(net)


def _written_inv(corner="tt_025C_1v80"):
    """Liberty text of ob_inv_1 alone from made-up measurements over the full tables (no ngspice)."""
    cell = cellspec.CELLS["ob_inv_1"]
    arc = cell.arcs[0]
    tab = [[0.1 + i + j / 10 for j in range(len(charlib.LOADS))] for i in range(len(charlib.SLEWS))]
    tables = {k: tab for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    data = {"area": 1.6, "area_from": "-", "netlist": "-", "timing": {(arc.related, arc.pin): (arc, tables)},
            "caps": {"A": {"rise": [0.002], "fall": [0.002]}},
            "power": {("Y", "A", None): {"rise_power": tab, "fall_power": tab}},
            "leakage": [("!A", 0.1), ("A", 0.2)]}
    return libfile.write(charlib.lib_name(corner), corner, {"ob_inv_1": data}, ["ob_inv_1"])


def test_library_named_after_its_corner_with_limits_at_the_table_ends():
    from char import read_lib_check

    for corner in spice.CORNERS:
        text = _written_inv(corner)
        lib = libfile.parse(text)
        assert lib.args == [f"obtrace_sc__{corner}"]
        assert charlib.lib_path("x", corner).name == f"obtrace_sc__{corner}.lib"
        assert read_lib_check.limits_check(lib, "inv.lib") == []
    size = f"{len(charlib.SLEWS)}x{len(charlib.LOADS)}"
    assert f"lu_table_template (obtrace_del_{size})" in text and f"power_lut_template (obtrace_pwr_{size})" in text
    y = [g for g in lib.groups("cell")[0].groups("pin") if g.args == ["Y"]][0]
    a = [g for g in lib.groups("cell")[0].groups("pin") if g.args == ["A"]][0]
    assert float(y.attr("max_capacitance")) == charlib.LOADS[-1]
    assert float(y.attr("max_transition")) == float(a.attr("max_transition")) == charlib.SLEWS[-1]
    assert float(lib.attr("default_max_transition")) == charlib.SLEWS[-1]


TR, TR_SHORT = libfile._n(charlib.SLEWS[-1]), libfile._n(charlib.SLEWS[-2])
CAP, CAP_SHORT = libfile._n(charlib.LOADS[-1], 7), libfile._n(charlib.LOADS[-2], 7)


@pytest.mark.parametrize("old, new, says", [
    ("library (obtrace_sc__tt_025C_1v80)", "library (obtrace_sc)", "not named after its corner"),
    ("library (obtrace_sc__tt_025C_1v80)", "library (obtrace_sc__ss_125C_1v60)", "not named after its corner"),
    (f"default_max_transition : {TR};", f"default_max_transition : {TR_SHORT};",
     f"not at max_transition {TR_SHORT}"),
    # the output pin (the one with internal power) without its max_transition
    (f"      max_transition : {TR};\n      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n"
     "      internal_power",
     "      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n      internal_power",
     "ob_inv_1/Y: max_transition None"),
    (f"max_capacitance : {CAP};", f"max_capacitance : {CAP_SHORT};",
     f"the last load {CAP} is not max_capacitance {CAP_SHORT}"),
    (f"max_capacitance : {CAP};", "", f"the last load {CAP} is not max_capacitance None"),
])
def test_limits_check_catches_each_fault(old, new, says):
    from char import read_lib_check

    text = _written_inv()
    assert text.count(old) == 1, old
    problems = read_lib_check.limits_check(libfile.parse(text.replace(old, new)), "inv.lib")
    assert problems and any(says in p for p in problems), problems
