"""Characterisation helpers that need no kit: cell descriptions, CDL conversion, pin-by-name hookup,
the Liberty reader and the comparison tolerances."""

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
