"""The committed Verilog models against ngspice on the RC-extracted cells (char/model_vs_spice.py).

ob_inv_1: the model gives the netlist's logic value on every vector at tt and ss, and A->Y at the
reference point lies within 5 % or 2 ps of the Liberty; a model with the wrong function and a Liberty
with halved delays each fail.
Latches: the model and the netlist agree on Q after every step of the sequence (transparent follow,
hold while D toggles, opening with D unlike Q, data setup + 20 ps before and hold + 20 ps after the
closing edge, an enable pulse min_pulse_width + 20 ps wide) at tt and ss, and D->Q at the reference
point agrees with the Liberty.  Planted faults, each failing: a model with the enable's polarity
inverted; a model that takes D at the closing edge itself (our windows lie before it); a Liberty
whose D->Q delays are halved; a Liberty whose setup is 100 ps too small (the data then arrives after
the window and the netlist does not take it) and whose min_pulse_width is halved; ob_dlxtp_1 rebuilt
from a CDL with D and GATE exchanged (LVS against that CDL passes, the model check fails).
Clock gate (ob_dlclkp_1): the model and the netlist agree on GCLK after every step of its sequence
(disabled and enabled cycles, GATE followed while CLK is low and blocked while it is high with GCLK
held throughout, GATE setup + 20 ps before and hold + 20 ps after the rising CLK edge, CLK high and
low pulses min_pulse_width + 20 ps wide) at tt and ss, and CLK->GCLK at the reference point agrees
with the Liberty.  Planted faults, each failing: a model with CLK and GATE exchanged; a model whose
latch is transparent while CLK is high; a model that takes GATE at the CLK edge itself; a Liberty
whose CLK->GCLK delays are halved; a Liberty whose setup and min_pulse_width are halved.  The CLK
high pulse is narrower than the CLK->GCLK rise delay at tt and ss (173.4 / 179.1 ps, 261.3 / 264.6
ps): the model carries it (its GCLK fall delayed inside by CQ_FALL, which the path hides), where a
plain AND behind the inertial module path loses it.
The models alone under iverilog (no ngspice) at all four committed corners, parameters from each
corner's Liberty: every step of the latch and clock-gate sequences as meant; the gate model with a
plain AND loses the CLK high pulse at the three corners where it is narrower than CQ_RISE, and only it.
The model file itself: iverilog reads it clean (-gspecify: one 'not supported' note per timing
check, nothing else), its specify numbers are the tt Liberty's, and it is what char/verilog.py
writes from the committed tt Liberty.
Needs the kit (except the pure checks of the limits and the models alone): without it, 'nokit'."""

import re
import subprocess
import sys

import pytest

from conftest import REPO, fresh_run, signoff
from char import charlib, libfile, model_vs_spice, verilog
from char.cellspec import CELLS

RUN = REPO / "build" / "tests" / "model"
LIBDIR = REPO / "lib" / "obtrace_sc"
MODEL = LIBDIR / "obtrace_sc.v"
TT_LIB = charlib.lib_path(LIBDIR, "tt_025C_1v80")
LATCHES = ("ob_dlxtp_1", "ob_dlxtn_1")
GATE = "ob_dlclkp_1"
TT = "tt_025C_1v80"
# the too-small-setup fault: every setup entry of ob_dlxtp_1 less this; it moves the data past the
# end of the window (setup + hold: 46 and 65 ps at tt for D rising and falling) by more than the margin
SETUP_CUT_NS = 0.1


@pytest.fixture(scope="module")
def run_dir():
    return fresh_run(RUN)


@pytest.fixture(scope="module")
def runs():
    """ngspice results of this module by deck text: a damaged model or Liberty that leaves a deck
    unchanged reuses its session instead of simulating it again."""
    return {}


def _damaged_libs(run_dir, name, edit):
    """Copies of the two CI-corner Liberty files with edit(text) applied; returns their folder."""
    libdir = run_dir / name
    libdir.mkdir()
    for corner in model_vs_spice.CORNERS:
        lib = charlib.lib_path(LIBDIR, corner).name
        text = (LIBDIR / lib).read_text()
        cut = edit(text)
        assert cut != text, f"the planted fault {name} changed nothing in {lib}"
        (libdir / lib).write_text(cut)
    return libdir


def _edit_tables(text, keys, fn, cell, timing=None):
    """Every number in the values (...) of the tables named in keys replaced by fn(number), inside
    `cell` only and, when `timing` is given, only in the timing groups whose text holds it."""
    def edit(m):
        rows = re.sub(r"-?\d+\.\d+", lambda v: f"{fn(float(v.group(0))):.6f}", m.group(2))
        return m.group(1) + rows

    table = re.compile(rf"((?:{'|'.join(keys)}) \(\w+\) \{{.*?values )(\(.*?\);)", re.S)
    start = text.index(f"  cell ({cell}) {{")
    end = text.index("\n  }\n", start)
    parts = re.split(r"(      timing \(\) \{.*?\n      \})", text[start:end], flags=re.S)
    body = "".join(table.sub(edit, p) if p.lstrip().startswith("timing ()") and (timing is None or timing in p)
                   else p for p in parts)
    return text[:start] + body + text[end:]


# ------------------------------------------------------------------------------------------------
# ob_inv_1

@pytest.fixture(scope="module")
def inv(run_dir, runs):
    return model_vs_spice.check("ob_inv_1", MODEL, LIBDIR, "pex", run_dir / "inv", runs=runs)


@pytest.fixture(scope="module")
def inv_damaged(run_dir, runs, inv):
    # wrong function in the model, and every cell_rise / cell_fall value halved in both corners; the
    # netlist extracted for `inv` is reused, so every deck is the same and nothing is simulated again
    model = run_dir / "inv_wrong.v"
    text = MODEL.read_text()
    assert "assign Y = ~A;" in text
    model.write_text(text.replace("assign Y = ~A;", "assign Y = A;"))
    libdir = _damaged_libs(run_dir, "inv_halved", lambda t: _edit_tables(t, ("cell_rise", "cell_fall"), lambda v: v / 2, "ob_inv_1"))
    netlist = run_dir / "inv" / "pex" / "ob_inv_1_RC.spice"
    n = len(runs)
    out = model_vs_spice.check("ob_inv_1", model, libdir, netlist, run_dir / "inv_damaged", runs=runs)
    assert len(runs) == n, "the damaged check simulated again"
    return out


def test_inv_vectors_agree_with_model(inv):
    ok, report = inv
    assert ok["vectors"], "\n".join(report)
    assert sum("| ok |" in r for r in report if "| A=" in r) == 4  # 2 vectors x 2 corners


def test_inv_arc_within_tolerance_of_liberty(inv):
    ok, report = inv
    assert ok["arc"], "\n".join(report)


def test_inv_wrong_function_model_fails(inv_damaged):
    ok, report = inv_damaged
    assert not ok["vectors"]
    assert sum("MISMATCH" in r for r in report) == 4, "\n".join(report)


def test_inv_halved_liberty_fails_arc_check(inv_damaged):
    ok, report = inv_damaged
    assert not ok["arc"]
    assert sum("| OFF |" in r for r in report) == 4, "\n".join(report)


# ------------------------------------------------------------------------------------------------
# latches

@pytest.fixture(scope="module")
def latch(run_dir, runs):
    """check(name) on the committed model and Liberty, once per latch in this module."""
    done = {}

    def get(name):
        if name not in done:
            done[name] = model_vs_spice.check(name, MODEL, LIBDIR, "pex", run_dir / name, runs=runs)
        return done[name]
    return get


@pytest.mark.parametrize("name", LATCHES)
def test_latch_sequence_agrees_with_model(latch, name):
    ok, report = latch(name)
    assert ok["sequence"], "\n".join(report)
    steps = [r for r in report if " ns: " in r]
    assert len(steps) == 2 * len(_steps(name)), "\n".join(report)  # every step at tt and ss
    for what in ("Q follows", "Q holds", "unlike Q", "before the closing edge: captured",
                 "after the closing edge: not captured", "min_pulse_width"):
        assert sum(what in r for r in steps) >= 4, what  # both data values at both corners


@pytest.mark.parametrize("name", LATCHES)
def test_latch_d_to_q_within_tolerance_of_liberty(latch, name):
    ok, report = latch(name)
    assert ok["arc"], "\n".join(report)
    assert sum("D->Q cell_" in r and "| ok |" in r for r in report) == 4


@pytest.fixture(scope="module")
def dlxtp_damaged(run_dir, runs, latch):
    """ob_dlxtp_1 against damaged copies of its model and Liberty, on the netlist `latch` extracted."""
    name = "ob_dlxtp_1"
    latch(name)
    netlist = run_dir / name / "pex" / f"{name}_RC.spice"
    text = MODEL.read_text()
    good = "if (EC === 1'b1) IQ = DC;"
    assert good in text
    model = run_dir / "dlxtp_inverted.v"
    model.write_text(text.replace(good, "if (EC === 1'b0) IQ = DC;"))
    n = len(runs)
    inverted = model_vs_spice.check(name, model, LIBDIR, netlist, run_dir / "dlxtp_inverted", runs=runs)
    # a model that takes D at the closing edge itself (no shift into the setup/hold window)
    shift = "localparam real C_RISE = (HOLD_RISE - SETUP_RISE) / 2.0, C_FALL = (HOLD_FALL - SETUP_FALL) / 2.0;"
    assert text.count(shift) == len(LATCHES) + 1  # and the clock gate's
    model = run_dir / "dlxtp_at_edge.v"
    model.write_text(text.replace(shift, "localparam real C_RISE = 0.0, C_FALL = 0.0;"))
    at_edge = model_vs_spice.check(name, model, LIBDIR, netlist, run_dir / "dlxtp_at_edge", runs=runs)
    halved = _damaged_libs(run_dir, "dlxtp_halved", lambda t: _edit_tables(
        t, ("cell_rise", "cell_fall"), lambda v: v / 2, name, 'related_pin : "D";'))
    dq = model_vs_spice.check(name, MODEL, halved, netlist, run_dir / "dlxtp_halved", runs=runs)
    assert len(runs) == n, "a damaged model or D->Q table changed the deck"

    def small(t):  # setup SETUP_CUT_NS too small and min_pulse_width halved, in one tt session
        t = _edit_tables(t, ("rise_constraint", "fall_constraint"), lambda v: v - SETUP_CUT_NS, name,
                         "timing_type : setup_")
        return _edit_tables(t, ("rise_constraint",), lambda v: v / 2, name, "timing_type : min_pulse_width")
    late = _damaged_libs(run_dir, "dlxtp_small_setup", small)
    setup = model_vs_spice.check(name, MODEL, late, netlist, run_dir / "dlxtp_small_setup",
                                 corners=[TT], runs=runs)
    return {"inverted": inverted, "at_edge": at_edge, "halved": dq, "small_setup": setup}


def test_latch_model_with_inverted_enable_fails(dlxtp_damaged):
    ok, report = dlxtp_damaged["inverted"]
    assert not ok["sequence"]
    assert ok["arc"]  # the netlist is the same: only the model is wrong
    assert sum("MISMATCH" in r for r in report) >= 10, "\n".join(report)


def test_latch_liberty_with_halved_d_to_q_fails_arc_check(dlxtp_damaged):
    ok, report = dlxtp_damaged["halved"]
    assert not ok["arc"] and ok["sequence"]
    assert sum("| OFF |" in r for r in report) == 4, "\n".join(report)


def test_latch_model_taking_d_at_the_edge_fails(dlxtp_damaged):
    # the window lies before the closing edge for D falling: data changing at hold + 20 ps, still
    # before the edge, is missed by the cell and taken by such a model
    ok, report = dlxtp_damaged["at_edge"]
    assert not ok["sequence"], "\n".join(report)
    bad = [r for r in report if "MISMATCH" in r]
    assert len(bad) >= 2 and all("after the closing edge: not captured" in r for r in bad), "\n".join(report)


def test_latch_liberty_with_too_small_setup_and_pulse_width_fails_sequence(dlxtp_damaged):
    ok, report = dlxtp_damaged["small_setup"]
    assert not ok["sequence"], "\n".join(report)
    bad = [r for r in report if "MISMATCH" in r]
    # both D edges arrive after the window and are not taken; a pulse of half the width writes nothing
    assert sum("before the closing edge: captured" in r for r in bad) == 2, "\n".join(report)
    assert sum("enable pulse min_pulse_width" in r for r in bad) >= 1, "\n".join(report)
    assert len(bad) == sum(("captured" in r or "pulse" in r or "Q holds" in r) for r in bad), "\n".join(report)


def _swapped_cdl(src, dst):
    """ob_dlxtp_1 with D and GATE exchanged on every device: the pins keep their names."""
    lines, n = [], 0
    for line in src.read_text().splitlines():
        w = line.split()
        if w and w[0][0] in "Mm":
            swapped = [{"D": "GATE", "GATE": "D"}.get(x, x) for x in w[1:5]]
            n += swapped != w[1:5]
            line = " ".join([w[0]] + swapped + w[5:])
        lines.append(line)
    assert n == 4, "expected D on the two buffer gates and GATE on the two clock-inverter gates"
    dst.write_text("\n".join(lines) + "\n")
    return dst


@pytest.fixture(scope="module")
def swapped(run_dir):
    folder = run_dir / "swapped"
    folder.mkdir()
    cdl = _swapped_cdl(REPO / "cells" / "ob_dlxtp_1.cdl", folder / "ob_dlxtp_1.cdl")
    subprocess.run([sys.executable, "-m", "obtrace.cli", "build", cdl, "--out", folder / "cells"],
                   check=True, capture_output=True)
    gds = folder / "cells" / "ob_dlxtp_1.gds"
    lvs = signoff("lvs.py", "ob_dlxtp_1", "--gds", gds, "--cdl", cdl, "--run", folder / "lvs")
    # the command a maintainer runs by hand on a damaged copy: --gds, at tt only
    rc = model_vs_spice.main(["ob_dlxtp_1", "--gds", str(gds), "--corners", TT, "--verilog", str(MODEL),
                              "--libdir", str(LIBDIR), "--run", str(folder / "check")])
    return lvs, rc, (folder / "check" / "report.md").read_text()


def test_swapped_d_and_gate_pass_lvs_against_their_cdl(swapped):
    lvs, _, _ = swapped
    assert lvs.returncode == 0, lvs.stdout + lvs.stderr


def test_swapped_d_and_gate_fail_the_model_check(swapped):
    _, rc, report = swapped
    assert rc == 1, report
    assert "given GDS" in report
    assert report.count("MISMATCH") >= 5, report


# ------------------------------------------------------------------------------------------------
# the clock gate

@pytest.fixture(scope="module")
def gate(run_dir, runs):
    return model_vs_spice.check(GATE, MODEL, LIBDIR, "pex", run_dir / GATE, runs=runs)


def _in_module(text, name, edit):
    """The model text with edit(body) applied to one module's body (after its port list) only."""
    start = text.index(f"module {name} (")
    end = text.index("endmodule", start)
    body = text.index(");\n", start) + 3
    cut = edit(text[body:end])
    assert cut != text[body:end], "the planted fault changed nothing"
    return text[:body] + cut + text[end:]


def test_gate_sequence_agrees_with_model(gate):
    ok, report = gate
    assert ok["sequence"], "\n".join(report)
    steps = [r for r in report if " ns: " in r]
    assert len(steps) == 2 * len(_gate_steps()), "\n".join(report)  # every step at tt and ss
    for what, n in (("disabled cycle", 2), ("enabled cycle", 3), ("followed", 3), ("blocked", 8),
                    ("before CLK rises: taken", 2), ("after CLK rises: not taken", 2),
                    ("CLK high pulse min_pulse_width", 1), ("CLK low pulse min_pulse_width", 2)):
        assert sum(what in r for r in steps) >= 2 * n, what  # at both corners
    # GCLK held through every step that only moves GATE, and through the disabled edges
    assert sum("| GCLK held 1 |" in r for r in steps) >= 8 and sum("| GCLK held 0 |" in r for r in steps) >= 20


def test_gate_clk_to_gclk_within_tolerance_of_liberty(gate):
    ok, report = gate
    assert ok["arc"], "\n".join(report)
    assert sum("CLK->GCLK cell_" in r and "| ok |" in r for r in report) == 4


@pytest.fixture(scope="module")
def gate_damaged(run_dir, runs, gate):
    """ob_dlclkp_1 against damaged copies of its model and Liberty, on the netlist `gate` extracted."""
    netlist = run_dir / GATE / "pex" / f"{GATE}_RC.spice"
    text = MODEL.read_text()
    n = len(runs)
    out = {}

    def swap(body):  # CLK and GATE exchanged in the module's body: the ports keep their names
        return re.sub(r"\b(CLK|GATE)\b", lambda m: {"CLK": "GATE", "GATE": "CLK"}[m.group(1)], body)

    shift = "localparam real C_RISE = (HOLD_RISE - SETUP_RISE) / 2.0, C_FALL = (HOLD_FALL - SETUP_FALL) / 2.0;"
    faults = {
        "swapped": swap,
        # the latch transparent while CLK is high
        "inverted": lambda b: b.replace("if (CC === 1'b0) M = EC;", "if (CC === 1'b1) M = EC;"),
        # GATE taken at the CLK edge itself (no shift into the setup/hold window)
        "at_edge": lambda b: b.replace(shift, "localparam real C_RISE = 0.0, C_FALL = 0.0;"),
    }
    for name, edit in faults.items():
        model = run_dir / f"gate_{name}.v"
        model.write_text(_in_module(text, GATE, edit))
        out[name] = model_vs_spice.check(GATE, model, LIBDIR, netlist, run_dir / f"gate_{name}", runs=runs)
    halved = _damaged_libs(run_dir, "gate_halved", lambda t: _edit_tables(
        t, ("cell_rise", "cell_fall"), lambda v: v / 2, GATE, "timing_type : combinational;"))
    out["halved"] = model_vs_spice.check(GATE, MODEL, halved, netlist, run_dir / "gate_halved", runs=runs)
    assert len(runs) == n, "a damaged model or CLK->GCLK table changed the deck"

    def small(t):  # setup and both min_pulse_widths halved, in one tt session
        t = _edit_tables(t, ("rise_constraint", "fall_constraint"), lambda v: v / 2, GATE, "timing_type : setup_")
        return _edit_tables(t, ("rise_constraint", "fall_constraint"), lambda v: v / 2, GATE,
                            "timing_type : min_pulse_width")
    late = _damaged_libs(run_dir, "gate_small_setup", small)
    out["small_setup"] = model_vs_spice.check(GATE, MODEL, late, netlist, run_dir / "gate_small_setup",
                                              corners=[TT], runs=runs)
    return out


def test_gate_model_with_clk_and_gate_swapped_fails(gate_damaged):
    ok, report = gate_damaged["swapped"]
    assert not ok["sequence"] and ok["arc"], "\n".join(report)  # the netlist is the same
    assert sum("MISMATCH" in r for r in report) >= 10, "\n".join(report)


def test_gate_model_transparent_while_clk_high_fails(gate_damaged):
    ok, report = gate_damaged["inverted"]
    assert not ok["sequence"] and ok["arc"], "\n".join(report)
    bad = [r for r in report if "MISMATCH" in r]
    # GATE moving while CLK is high reaches GCLK: every blocked step fails, at both corners
    assert sum("blocked" in r for r in bad) >= 8, "\n".join(report)


def test_gate_model_taking_gate_at_the_edge_fails(gate_damaged):
    # the window lies before the rising CLK edge: GATE changing at hold + 20 ps, still before the
    # edge, is missed by the cell and taken by such a model
    ok, report = gate_damaged["at_edge"]
    assert not ok["sequence"], "\n".join(report)
    bad = [r for r in report if "MISMATCH" in r]
    # and the falling CLK edge after the one not taken, whose GCLK the model then pulls down
    assert sum("after CLK rises: not taken" in r for r in bad) == 4, "\n".join(report)
    assert all("after CLK rises: not taken" in r or "ns: CLK falls (" in r for r in bad), "\n".join(report)


def test_gate_liberty_with_halved_clk_to_gclk_fails_arc_check(gate_damaged):
    ok, report = gate_damaged["halved"]
    assert not ok["arc"] and ok["sequence"], "\n".join(report)
    assert sum("| OFF |" in r for r in report) == 4, "\n".join(report)


def test_gate_liberty_with_halved_setup_and_pulse_width_fails_sequence(gate_damaged):
    ok, report = gate_damaged["small_setup"]
    assert not ok["sequence"], "\n".join(report)
    bad = [r for r in report if "MISMATCH" in r]
    # GATE arrives inside the window: neither edge is taken as the halved setup says; a high pulse of
    # half the width does not reach the rail
    assert sum("before CLK rises: taken" in r for r in bad) == 2, "\n".join(report)
    assert sum("CLK high pulse min_pulse_width" in r for r in bad) == 1, "\n".join(report)
    # and what follows from them: the CLK edges after a wrong state, GATE blocked on one
    assert all(any(w in r for w in ("taken", "pulse", "blocked", "ns: CLK falls (")) for r in bad), "\n".join(report)


# ------------------------------------------------------------------------------------------------
# the sequence and the limits, without a simulator

LIMITS = {"setup_rise": 0.11, "setup_fall": 0.23, "hold_rise": -0.04, "hold_fall": 0.05,
          "min_pulse_width": 0.17, "dq_rise": 0.2, "dq_fall": 0.3, "eq_rise": 0.2, "eq_fall": 0.3}


def _steps(name):
    return model_vs_spice.latch_sequence(CELLS[name], LIMITS)[1]


GATE_LIMITS = {"setup_rise": 0.22, "setup_fall": 0.31, "hold_rise": -0.12, "hold_fall": -0.28,
               "min_pulse_width_high": 0.17, "min_pulse_width_low": 0.2, "cq_rise": 0.18, "cq_fall": 0.19}


def _gate_steps():
    return model_vs_spice.gate_sequence(CELLS[GATE], GATE_LIMITS)[1]


@pytest.mark.parametrize("name", LATCHES)
def test_near_edge_events_sit_margin_outside_the_window(name):
    lt = CELLS[name].latch
    events, steps = model_vs_spice.latch_sequence(CELLS[name], LIMITS)
    m = model_vs_spice.EDGE_MARGIN_NS
    closing = [t for t, p, v, _ in events if p == lt.enable and v != lt.active]
    seen = set()
    for t, p, v, _ in events:
        if p == lt.data:
            edge = min(closing, key=lambda c: abs(c - t))
            for key, dt in (("setup", edge - t), ("hold", t - edge)):
                if abs(dt - (LIMITS[f"{key}_{'rise' if v else 'fall'}"] + m)) < 1e-9:
                    seen.add((key, v))
    assert seen == {("setup", 0), ("setup", 1), ("hold", 0), ("hold", 1)}, seen
    assert sum(w == 0 for _, _, w, _ in steps) >= 8 and sum(w == 1 for _, _, w, _ in steps) >= 8


def test_gate_near_edge_events_sit_margin_outside_the_window():
    cg = CELLS[GATE].clock_gate
    events, steps = model_vs_spice.gate_sequence(CELLS[GATE], GATE_LIMITS)
    m = model_vs_spice.EDGE_MARGIN_NS
    rising = [t for t, p, v, _ in events if p == cg.clock and v == 1]
    seen = set()
    for t, p, v, _ in events:
        if p == cg.enable:
            edge = min(rising, key=lambda c: abs(c - t))
            for key, dt in (("setup", edge - t), ("hold", t - edge)):
                if abs(dt - (GATE_LIMITS[f"{key}_{'rise' if v else 'fall'}"] + m)) < 1e-9:
                    seen.add((key, v))
    assert seen == {("setup", 0), ("setup", 1), ("hold", 0), ("hold", 1)}, seen
    # the clock pulses at the min_pulse_width slew: min_pulse_width + margin between their 50 % points
    clk = [e for e in events if e[1] == cg.clock]
    pulses = {(a[2], round(b[0] - a[0], 9)) for a, b in zip(clk, clk[1:])
              if a[3] == b[3] == model_vs_spice.MPW_SLEW and b[0] - a[0] < model_vs_spice.STEP_NS}
    assert pulses == {(1, round(GATE_LIMITS["min_pulse_width_high"] + m, 9)),
                      (0, round(GATE_LIMITS["min_pulse_width_low"] + m, 9))}, pulses
    wants = [w for _, _, w, *_r in steps]
    assert wants.count(0) >= 10 and wants.count(1) >= 8


def test_gate_window_wider_than_the_room_is_refused():
    from obtrace.errors import ObtraceError
    with pytest.raises(ObtraceError, match="window too wide"):
        model_vs_spice.gate_sequence(CELLS[GATE], dict(GATE_LIMITS, hold_fall=-1.3))


def test_window_wider_than_the_room_is_refused():
    # a hold of -1.3 ns would put the data change before the step's own start: refused, not run
    from obtrace.errors import ObtraceError
    with pytest.raises(ObtraceError, match="window too wide"):
        model_vs_spice.latch_sequence(CELLS["ob_dlxtp_1"], dict(LIMITS, hold_fall=-1.3))


def test_narrow_enable_pulse_is_a_triangle():
    # a pulse narrower than its ramps (0.25 ns) peaks below the rail, as a real one would
    pts = model_vs_spice.pwl([(1.0, "E", 1, 0.15), (1.1, "E", 0, 0.15)], "E", 0, 1.8)
    peak = max(v for _, v in pts)
    assert peak == pytest.approx(1.8 * 0.1 / 0.25)


@pytest.mark.parametrize("frac, lvl", [(0.099, "0"), (0.101, "x"), (0.899, "x"), (0.901, "1")])
def test_logic_level_limits(frac, lvl):
    for vdd in (1.6, 1.8):
        assert model_vs_spice.level(frac * vdd, vdd) == lvl


@pytest.mark.parametrize("table, bound", [(0.2, 0.2 * model_vs_spice.ARC_REL),  # 5 % rules (10 ps)
                                          (0.02, model_vs_spice.ARC_ABS)])  # 2 ps rules (5 % is 1 ps)
def test_arc_tolerance_limits(table, bound):
    for sign in (1, -1):
        assert not model_vs_spice.arc_within(table + sign * 1.1 * bound, table)
        assert model_vs_spice.arc_within(table + sign * 0.9 * bound, table)


# ------------------------------------------------------------------------------------------------
# the model file

def _timing_checks(text):
    return len(re.findall(r"^\s*\$(setuphold|width)\(", text, re.M))


def test_model_is_what_the_writer_gives_from_the_committed_liberty(tmp_path):
    out = verilog.write(TT_LIB, tmp_path / "obtrace_sc.v")
    assert out.read_text() == MODEL.read_text()


def _entry(timing, key, x=None, y=None):
    """A table entry read straight from the parsed Liberty: the scalar, or the one at index x, y."""
    t = timing.groups(key)[0]
    items = [it for it in t.items if not isinstance(it, libfile.Group)]
    rows = [libfile.numbers([r]) for it in items if it[1] == "values" for r in it[2]]
    if x is None:
        return rows[0][0]
    idx = {it[1]: libfile.numbers(it[2]) for it in items if it[1].startswith("index_")}
    return rows[idx["index_1"].index(x)][idx["index_2"].index(y)]


@pytest.mark.parametrize("name", LATCHES)
def test_specify_values_are_the_liberty_entries(name):
    lib = libfile.read(TT_LIB)
    text = MODEL.read_text()
    body = text[text.index(f"module {name} ("):]
    body = body[:body.index("endmodule")]
    lt = CELLS[name].latch
    cell = [c for c in lib.groups("cell") if c.args == [name]][0]
    pins = {g.args[0]: g for g in cell.groups("pin")}

    def timing(p, rel, kind):
        return [t for t in pins[p].groups("timing") if t.attr("related_pin") == rel
                and t.attr("timing_type") == kind][0]

    par = {k: float(v) for k, v in re.findall(r"(\w+) = (-?\d+\.\d+)", "\n".join(
        l for l in body.splitlines() if l.strip().startswith("parameter real")))}
    slew, load = charlib.SLEWS[charlib.REF[0]], charlib.LOADS[charlib.REF[1]]
    x, y = verilog.CONSTRAINT_REF
    close_k = "falling" if lt.active else "rising"
    dq, eq = timing("Q", "D", "combinational"), timing("Q", lt.enable, "rising_edge" if lt.active else "falling_edge")
    su, ho = timing("D", lt.enable, f"setup_{close_k}"), timing("D", lt.enable, f"hold_{close_k}")
    want = {"DQ_RISE": _entry(dq, "cell_rise", slew, load), "DQ_FALL": _entry(dq, "cell_fall", slew, load),
            "EQ_RISE": _entry(eq, "cell_rise", slew, load), "EQ_FALL": _entry(eq, "cell_fall", slew, load),
            "SETUP_RISE": _entry(su, "rise_constraint", x, y), "SETUP_FALL": _entry(su, "fall_constraint", x, y),
            "HOLD_RISE": _entry(ho, "rise_constraint", x, y), "HOLD_FALL": _entry(ho, "fall_constraint", x, y),
            "MIN_PULSE_WIDTH": _entry(timing(lt.enable, lt.enable, "min_pulse_width"), f"{lt.opening}_constraint")}
    assert par.keys() == want.keys(), par
    for k, v in want.items():
        assert par[k] == pytest.approx(v, abs=5e-4), k  # written to 1 ps
    # and the specify block uses them, against the right edges
    open_e, close_e = ("posedge", "negedge") if lt.active else ("negedge", "posedge")
    e = lt.enable
    for line in ("(D => Q) = (DQ_RISE, DQ_FALL);", f"({open_e} {e} => (Q +: D)) = (EQ_RISE, EQ_FALL);",
                 f"$setuphold({close_e} {e}, posedge D, SETUP_RISE, HOLD_RISE, notifier);",
                 f"$setuphold({close_e} {e}, negedge D, SETUP_FALL, HOLD_FALL, notifier);",
                 f"$width({open_e} {e}, MIN_PULSE_WIDTH, 0, notifier);"):
        assert f"    {line}\n" in body, line


def test_gate_specify_values_are_the_liberty_entries():
    lib = libfile.read(TT_LIB)
    text = MODEL.read_text()
    body = text[text.index(f"module {GATE} ("):]
    body = body[:body.index("endmodule")]
    cg = CELLS[GATE].clock_gate
    cell = [c for c in lib.groups("cell") if c.args == [GATE]][0]
    pins = {g.args[0]: g for g in cell.groups("pin")}

    def timing(p, kind):
        return [t for t in pins[p].groups("timing") if t.attr("related_pin") == cg.clock
                and (t.attr("timing_type") or "combinational") == kind][0]

    par = {k: float(v) for k, v in re.findall(r"(\w+) = (-?\d+\.\d+)", "\n".join(
        l for l in body.splitlines() if l.strip().startswith("parameter real")))}
    slew, load = charlib.SLEWS[charlib.REF[0]], charlib.LOADS[charlib.REF[1]]
    x, y = verilog.CONSTRAINT_REF
    cq, mpw = timing(cg.out, "combinational"), timing(cg.clock, "min_pulse_width")
    su, ho = timing(cg.enable, "setup_rising"), timing(cg.enable, "hold_rising")
    want = {"CQ_RISE": _entry(cq, "cell_rise", slew, load), "CQ_FALL": _entry(cq, "cell_fall", slew, load),
            "SETUP_RISE": _entry(su, "rise_constraint", x, y), "SETUP_FALL": _entry(su, "fall_constraint", x, y),
            "HOLD_RISE": _entry(ho, "rise_constraint", x, y), "HOLD_FALL": _entry(ho, "fall_constraint", x, y),
            "MIN_PULSE_WIDTH_HIGH": _entry(mpw, "rise_constraint"),
            "MIN_PULSE_WIDTH_LOW": _entry(mpw, "fall_constraint")}
    assert par.keys() == want.keys(), par
    for k, v in want.items():
        assert par[k] == pytest.approx(v, abs=5e-4), k  # written to 1 ps
    # the latch, the AND and the specify block, against the right edges
    # (the AND's fall delayed inside by the path's own fall delay, which the path hides: see
    # test_gate_model_carries_a_clk_pulse_narrower_than_its_rise_delay)
    for line in ("if (CC === 1'b0) M = EC;", "assign #(0, CQ_FALL) GCLK = CLK & M;",
                 "(CLK => GCLK) = (CQ_RISE, CQ_FALL);",
                 "$setuphold(posedge CLK, posedge GATE, SETUP_RISE, HOLD_RISE, notifier);",
                 "$setuphold(posedge CLK, negedge GATE, SETUP_FALL, HOLD_FALL, notifier);",
                 "$width(posedge CLK, MIN_PULSE_WIDTH_HIGH, 0, notifier);",
                 "$width(negedge CLK, MIN_PULSE_WIDTH_LOW, 0, notifier);"):
        assert f" {line}\n" in body, line


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_iverilog_reads_the_model_clean(tmp_path, defines):
    text = MODEL.read_text()
    plain = subprocess.run(["iverilog", "-g2005", *defines, "-o", tmp_path / "a.vvp", MODEL],
                           capture_output=True, text=True)
    assert plain.returncode == 0 and not (plain.stdout + plain.stderr).strip(), plain.stderr
    timed = subprocess.run(["iverilog", "-g2005", "-gspecify", *defines, "-o", tmp_path / "b.vvp", MODEL],
                           capture_output=True, text=True)
    assert timed.returncode == 0, timed.stderr
    lines = (timed.stdout + timed.stderr).strip().splitlines()
    # Icarus applies the delays and ignores the checks, one note per check; nothing else
    # latches: 2 $setuphold, 1 $width; the clock gate: 2 $setuphold, 2 $width
    assert len(lines) == _timing_checks(text) == 3 * len(LATCHES) + 4, lines
    assert all("warning: Timing checks are not supported." in l for l in lines), lines


# ------------------------------------------------------------------------------------------------
# the models alone, under iverilog, on each corner's sequence (no ngspice: every committed corner)

ALL_CORNERS = ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95", "ss_n40C_1v60")


def _model_alone(name, model, corner, run_dir):
    """[(step, meant, model's value)] of a latch or the clock gate on the sequence of `corner`, its
    parameters set from that corner's committed Liberty."""
    cell = CELLS[name]
    lib = libfile.read(charlib.lib_path(LIBDIR, corner))
    if cell.latch:
        events, steps = model_vs_spice.latch_sequence(cell, verilog.latch_values(lib, cell))
        start = {cell.latch.data: 0, cell.latch.enable: cell.latch.active}
        got = model_vs_spice.latch_verilog(cell, model, events, steps, start, run_dir,
                                           verilog.latch_params(lib, cell))
    else:
        cg = cell.clock_gate
        events, steps = model_vs_spice.gate_sequence(cell, verilog.gate_values(lib, cell))
        got = model_vs_spice.gate_verilog(cell, model, events, steps, {cg.clock: 0, cg.enable: 0}, run_dir,
                                          verilog.gate_params(lib, cell))
    return [(s[1], str(s[2]), g) for s, g in zip(steps, got)]


@pytest.mark.parametrize("corner", ALL_CORNERS)
@pytest.mark.parametrize("name", LATCHES + (GATE,))
def test_model_alone_gives_every_step_as_meant(tmp_path, name, corner):
    # the model's side of the model check at every corner, the two that CI does not simulate
    # included: a step whose pulse a module path cannot carry fails here without ngspice.  The
    # latches are not at that risk: their enable pulse (min_pulse_width + 20 ps, below the
    # enable->Q delay at every corner) changes Q once, at the opening edge, so no output pulse is
    # pending when the next edge arrives
    bad = [r for r in _model_alone(name, MODEL, corner, tmp_path) if r[1] != r[2]]
    assert not bad, bad


def test_gate_model_carries_a_clk_pulse_narrower_than_its_rise_delay(tmp_path):
    # the CLK high pulse of the sequence (min_pulse_width high + 20 ps) is narrower than CQ_RISE at
    # tt, ss 125 C and ss -40 C, not at ff.  The committed model delays GCLK's fall inside by CQ_FALL
    # (its path hides it), so the fall reaches the path after the rise has come out.  The same model
    # with a plain AND loses the pulse at those three corners, on that step and no other: a module
    # path is inertial in Icarus (PATHPULSE$ ignored), the pending rise overtaken by the fall
    text = MODEL.read_text()
    plain = tmp_path / "gate_plain_and.v"
    plain.write_text(_in_module(text, GATE, lambda b: b.replace("assign #(0, CQ_FALL) GCLK", "assign GCLK")))
    lost = {}
    for corner in ALL_CORNERS:
        lib = libfile.read(charlib.lib_path(LIBDIR, corner))
        v = verilog.gate_values(lib, CELLS[GATE])
        narrow = v["min_pulse_width_high"] + model_vs_spice.EDGE_MARGIN_NS < v["cq_rise"]
        assert narrow == (corner != "ff_n40C_1v95"), (corner, v)
        for model, key in ((MODEL, "committed"), (plain, "plain")):
            rows = _model_alone(GATE, model, corner, tmp_path / key / corner)
            lost[key, corner] = [w for w, meant, got in rows if meant != got]
        assert lost["committed", corner] == [], lost
        want = ["CLK high pulse min_pulse_width high + 20 ps wide (slew 0.01 ns): GCLK pulses to 1"] if narrow else []
        assert lost["plain", corner] == want, lost


def test_nokit_is_reported(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert model_vs_spice.main(["ob_inv_1", "--run", str(RUN / "nokit")]) == 3
    assert "nokit" in capsys.readouterr().err
