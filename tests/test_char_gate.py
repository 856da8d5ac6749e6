"""The clock-gate characteriser (char/gatechar.py) and the physics of the clock-gate Liberty it wrote.

Units without ngspice: the deck connects by pin name, an unsettled GCLK is refused, the pass criterion
of each constraint follows the value the gate must take at the edge.  On the committed Liberty of every
corner: the ICG attributes and the statetable as OpenSTA and Yosys expect them (no related power or
ground pin on the internal pin: google/skywater-pdk#183), the setup/hold window of each point is open,
CLK->GCLK is positive_unate and grows with load and slew, the high and low pulses are a few gate
delays, leakage is highest at ss 125 C and every state is a reachable one."""

import itertools
import re
from pathlib import Path

import pytest

from char import cellspec, charlib, gatechar, libfile, spice
from obtrace.errors import ObtraceError

REPO = Path(__file__).resolve().parents[1]
LIBDIR = REPO / "lib" / "obtrace_sc"
GATES = [n for n in cellspec.ORDER if cellspec.CELLS[n].clock_gate]
CORNERS = list(spice.CORNERS)


def lib_of(corner):
    return libfile.read(charlib.lib_path(LIBDIR, corner))


def group(parent, kind, name):
    found = [g for g in parent.groups(kind) if g.args == [name]]
    assert len(found) == 1, (parent, kind, name)
    return found[0]


def values(g):
    for it in g.items:
        if not isinstance(it, libfile.Group) and it[1] == "values":
            return [libfile.numbers([row]) for row in it[2]]
    raise KeyError(g)


def timing(pin, related, ttype):
    found = [t for t in pin.groups("timing")
             if t.attr("related_pin") == related and t.attr("timing_type") == ttype]
    assert len(found) == 1, (pin, related, ttype)
    return found[0]


def test_the_library_has_its_clock_gate():
    assert GATES == ["ob_dlclkp_1"]


def test_deck_connects_by_name_and_refuses_other_pins(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(".subckt ob_dlclkp_1 VGND GCLK GATE VPB CLK VNB VPWR\n.ends\n")
    dk = gatechar.GateDeck(cellspec.CELLS["ob_dlclkp_1"], "tt_025C_1v80", net)
    assert "Xdut 0 n_q n_en vpb n_clk 0 vpwr ob_dlclkp_1" in dk.lines
    net.write_text(".subckt ob_dlclkp_1 VGND GCLK D VPB CLK VNB VPWR\n.ends\n")
    with pytest.raises(ObtraceError, match="are not"):
        gatechar.GateDeck(cellspec.CELLS["ob_dlclkp_1"], "tt_025C_1v80", net)


def test_unsettled_gclk_is_refused():
    dk = gatechar.GateDeck.__new__(gatechar.GateDeck)
    dk.cell, dk.cg, dk.corner, dk.vdd = (cellspec.CELLS["ob_dlclkp_1"], cellspec.CELLS["ob_dlclkp_1"].clock_gate,
                                         "tt", 1.8)
    res = {"ck_0_0": [1e-10] * 8 + [1.2, 0.0]}
    with pytest.raises(ObtraceError, match="ck_0_0: GCLK not settled"):
        gatechar.from_results(dk, res, [0.01], [0.0005], [0.01], power=False)


@pytest.mark.parametrize("kind, edge, enabled", [
    ("setup", "rise", True),  # the enable arrives in time: the edge must pass
    ("setup", "fall", False),  # the disable arrives in time: the edge must be blocked
    ("hold", "rise", False),  # the enable comes after the edge: the old 0 holds, blocked
    ("hold", "fall", True),  # the disable comes after the edge: the old 1 holds, passes
])
def test_each_constraint_judges_the_value_the_gate_must_take(kind, edge, enabled):
    assert gatechar.enabled_after(kind, edge) is enabled


@pytest.mark.parametrize("corner, name", itertools.product(CORNERS, GATES))
def test_clock_gate_liberty_attributes(corner, name):
    cg = cellspec.CELLS[name].clock_gate
    cell = group(lib_of(corner), "cell", name)
    assert cell.attr("clock_gating_integrated_cell") == "latch_posedge"
    ck, en, out = group(cell, "pin", cg.clock), group(cell, "pin", cg.enable), group(cell, "pin", cg.out)
    assert ck.attr("clock_gate_clock_pin") == "true" and ck.attr("clock") == "true"
    assert en.attr("clock_gate_enable_pin") == "true"
    assert out.attr("clock_gate_out_pin") == "true"
    assert out.attr("state_function") == f"{cg.clock} & {cg.state}" and out.attr("function") is None
    table = cell.groups("statetable")
    assert len(table) == 1 and table[0].args == [f"{cg.clock} {cg.enable}", cg.state]
    assert table[0].attr("table") == "L L : - : L, L H : - : H, H - : - : N"
    internal = group(cell, "pin", cg.state)
    # only direction and the node: a related power/ground pin there is the kit's modelling error
    assert [it[1] for it in internal.items] == ["direction", "internal_node"], internal.items
    assert internal.attr("direction") == "internal" and internal.attr("internal_node") == cg.state
    for ttype in ("setup_rising", "hold_rising"):
        t = timing(en, cg.clock, ttype)
        assert {g.name for g in t.groups()} == {"rise_constraint", "fall_constraint"}
    mpw = timing(ck, cg.clock, "min_pulse_width")
    assert {g.name for g in mpw.groups()} == {"rise_constraint", "fall_constraint"}
    arc = timing(out, cg.clock, "combinational")
    assert arc.attr("timing_sense") == "positive_unate"
    whens = {g.attr("when") for g in ck.groups("internal_power")} | {g.attr("when") for g in en.groups("internal_power")}
    assert whens == {f"!{cg.enable}", cg.clock, f"!{cg.clock}"}, whens
    assert [g.attr("related_pin") for g in out.groups("internal_power")] == [cg.clock]


@pytest.mark.parametrize("corner, name", itertools.product(CORNERS, GATES))
def test_clock_gate_liberty_physics(corner, name):
    cg = cellspec.CELLS[name].clock_gate
    cell = group(lib_of(corner), "cell", name)
    ck, en, out = group(cell, "pin", cg.clock), group(cell, "pin", cg.enable), group(cell, "pin", cg.out)
    for edge in ("rise", "fall"):
        setup = values(timing(en, cg.clock, "setup_rising").groups(f"{edge}_constraint")[0])
        hold = values(timing(en, cg.clock, "hold_rising").groups(f"{edge}_constraint")[0])
        for i, j in itertools.product(range(3), range(3)):
            # GATE must be still for setup + hold around the CLK edge: that window cannot be shut
            assert setup[i][j] + hold[i][j] > 0, (edge, i, j, setup[i][j], hold[i][j])
    arc = timing(out, cg.clock, "combinational")
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        t = values(arc.groups(key)[0])
        for row in t:  # more load, more delay
            assert all(b > a for a, b in zip(row, row[1:])), (key, row)
        if key.startswith("cell_"):  # a slower clock, a later GCLK
            assert all(t[-1][j] > t[0][j] for j in range(len(t[0]))), key
    mpw = {g.name: values(g)[0][0] for g in timing(ck, cg.clock, "min_pulse_width").groups()}
    for v in mpw.values():
        assert 0.02 < v < 1.0, mpw  # a pulse of a few gate delays
    whens = [g.attr("when") for g in cell.groups("leakage_power")]
    # six states: the output is low while the clock is; while it is high it tells the latched enable
    assert len(whens) == len(set(whens)) == 6, whens
    for w in whens:
        lv = {n.lstrip("!"): not n.startswith("!") for n in w.split("&")}
        assert not (lv[cg.out] and not lv[cg.clock]), w


@pytest.mark.parametrize("name", GATES)
def test_leakage_rises_with_temperature(name):
    tt = float(group(lib_of("tt_025C_1v80"), "cell", name).attr("cell_leakage_power"))
    ss = float(group(lib_of("ss_125C_1v60"), "cell", name).attr("cell_leakage_power"))
    assert ss > 5 * tt, (tt, ss)


def test_liberty_header_states_the_pass_criterion():
    text = charlib.lib_path(LIBDIR, "tt_025C_1v80").read_text()
    head = text[:text.index("library (")]
    assert re.search(r"Clock gates \(char/gatechar.py\)", head)
    assert "crosses 50 % within 1.1 x the CLK->GCLK delay" in head
    assert "stays within 10 % of VDD of 0 V" in head
