"""The latch characteriser (char/latchchar.py) and the physics of the latch Liberty it wrote.

Units without ngspice: the deck connects by pin name, edges may not overlap, a search run starts at
its own first edge, a Q that did not settle is refused (the searches themselves:
tests/test_char_search.py; their verdicts: tests/test_char_verdicts.py).  On the committed Liberty of
every corner: the setup/hold window of each point is open (setup + hold > 0), delays grow with load
and slew, the enable->Q arc is non_unate on the opening edge, leakage is highest at ss 125 C."""

import itertools
from pathlib import Path

import pytest

from char import bench, cellspec, charlib, latchchar, libfile, spice
from obtrace.errors import ObtraceError

REPO = Path(__file__).resolve().parents[1]
LIBDIR = REPO / "lib" / "obtrace_sc"
LATCHES = ["ob_dlxtp_1", "ob_dlxtn_1"]
CORNERS = list(spice.CORNERS)


def lib_of(corner):
    return libfile.read(charlib.lib_path(LIBDIR, corner))


def cell_group(lib, name):
    return [g for g in lib.groups("cell") if g.args == [name]][0]


def pin_group(cell, name):
    return [g for g in cell.groups("pin") if g.args == [name]][0]


def values(group):
    for it in group.items:
        if not isinstance(it, libfile.Group) and it[1] == "values":
            return [libfile.numbers([row]) for row in it[2]]
    raise KeyError(group)


def timing(pin, related, ttype):
    found = [t for t in pin.groups("timing")
             if t.attr("related_pin") == related and t.attr("timing_type") == ttype]
    assert len(found) == 1, (pin, related, ttype)
    return found[0]


def test_deck_connects_by_name_and_refuses_other_pins(tmp_path):
    # Magic's pin order differs from the CDL's: the instance line follows the netlist's .subckt
    net = tmp_path / "x.spice"
    net.write_text(".subckt ob_dlxtp_1 VGND Q D VPB GATE VNB VPWR\n.ends\n")
    dk = latchchar.LatchDeck(cellspec.CELLS["ob_dlxtp_1"], "tt_025C_1v80", net)
    assert "Xdut 0 n_q n_d vpb n_en 0 vpwr ob_dlxtp_1" in dk.lines
    net.write_text(".subckt ob_dlxtp_1 VGND Q D VPB CLK VNB VPWR\n.ends\n")
    with pytest.raises(ObtraceError, match="are not"):
        latchchar.LatchDeck(cellspec.CELLS["ob_dlxtp_1"], "tt_025C_1v80", net)


def test_overlapping_edges_are_refused():
    w = latchchar.Wave(0.0).edge(1.0, 1.8, 0.2)
    with pytest.raises(ObtraceError, match="overlaps"):
        w.edge(1.05, 0.0, 0.2)
    assert w.text() == "0n 0 0.9n 0 1.1n 1.8"


def test_unsettled_q_is_refused():
    dk = latchchar.LatchDeck.__new__(latchchar.LatchDeck)
    dk.cell, dk.latch, dk.corner, dk.vdd = cellspec.CELLS["ob_dlxtp_1"], cellspec.CELLS["ob_dlxtp_1"].latch, "tt", 1.8
    dk.d, dk.en, dk.q = "D", "GATE", "Q"
    res = {"dq_0_0": [1e-10] * 8 + [1.8, 0.0], "eq_0_0": [1e-10] * 8 + [1.2, 0.0]}
    with pytest.raises(ObtraceError, match="eq_0_0: Q not settled"):
        latchchar.from_results(dk, res, [0.01], [0.0005], [0.01], power=False)


@pytest.mark.parametrize("corner, name", itertools.product(CORNERS, LATCHES))
def test_latch_liberty_physics(corner, name):
    lib = lib_of(corner)
    cell = cell_group(lib, name)
    lt = cellspec.CELLS[name].latch
    latch = cell.groups("latch")[0]
    assert latch.args == ["IQ", "IQ_N"] and latch.attr("enable") == lt.enable_function
    assert pin_group(cell, lt.enable).attr("clock") == "true"
    d, q = pin_group(cell, "D"), pin_group(cell, "Q")
    closing = "falling" if lt.closing == "fall" else "rising"
    for edge in ("rise", "fall"):
        setup = values(timing(d, lt.enable, f"setup_{closing}").groups(f"{edge}_constraint")[0])
        hold = values(timing(d, lt.enable, f"hold_{closing}").groups(f"{edge}_constraint")[0])
        for i, j in itertools.product(range(3), range(3)):
            # D must be still for setup + hold around the edge: that window cannot be shut
            assert setup[i][j] + hold[i][j] > 0, (edge, i, j, setup[i][j], hold[i][j])
    opening = "rising_edge" if lt.opening == "rise" else "falling_edge"
    assert timing(q, lt.enable, opening).attr("timing_sense") == "non_unate"
    assert timing(q, "D", "combinational").attr("timing_sense") == "positive_unate"
    for arc in (timing(q, "D", "combinational"), timing(q, lt.enable, opening)):
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            t = values(arc.groups(key)[0])
            for row in t:  # more load, more delay
                assert all(b > a for a, b in zip(row, row[1:])), (key, row)
            if key.startswith("cell_"):  # slower input, later output (Q's own edge is buffered: not its slope)
                assert all(t[-1][j] > t[0][j] for j in range(len(t[0]))), key
    mpw = values(timing(pin_group(cell, lt.enable), lt.enable, "min_pulse_width").groups()[0])[0][0]
    assert 0.02 < mpw < 1.0, mpw  # a pulse of a few gate delays


@pytest.mark.parametrize("name", LATCHES)
def test_leakage_rises_with_temperature(name):
    tt = float(cell_group(lib_of("tt_025C_1v80"), name).attr("cell_leakage_power"))
    ss = float(cell_group(lib_of("ss_125C_1v60"), name).attr("cell_leakage_power"))
    assert ss > 5 * tt, (tt, ss)  # subthreshold leakage grows by about a decade per 100 C


def test_constraint_tables_index_the_slews_the_deck_used():
    tt = lib_of("tt_025C_1v80")
    name = libfile.template_name("con", latchchar.CON_SLEWS, latchchar.CON_SLEWS)
    tpl = [g for g in tt.groups("lu_table_template") if g.args == [name]][0]
    assert [libfile.numbers(it[2]) for it in tpl.items if it[1] in ("index_1", "index_2")] == \
        [latchchar.CON_SLEWS, latchchar.CON_SLEWS]
    assert charlib.SLEWS[0] == latchchar.MPW_SLEW


@pytest.mark.parametrize("delta", [-3.2, -1.0, 0.0, 0.4, 2.9])
def test_search_run_starts_at_its_first_edge(delta):
    """bench.placed: whatever the trial, the earlier of the two ramps starts at SEARCH_START (the
    operating point before it is idle time) and the moving edge's 50 % point is delta past the
    fixed one's."""
    half_move, half_fixed = 1.25, 0.0083
    t_fixed, t_move = bench.placed(delta, half_move, half_fixed)
    assert min(t_fixed - half_fixed, t_move - half_move) == pytest.approx(bench.SEARCH_START)
    assert t_move - t_fixed == pytest.approx(delta)
