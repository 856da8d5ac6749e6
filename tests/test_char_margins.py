"""Latch margins on the RC-extracted layout (char/margins.py): Q held with the enable stopped at the four
corners, D captured at the Liberty setup time at -40 C, and the planted fault that sets the hold time
(ob_dlxtp_1 with its feedback gate cut in the CDL, rebuilt, LVS-clean, must fail the 125 C hold test).
The clock gate's glitch test (char/glitch.py) at the four corners, and its two planted faults (GATE and
CLK swapped; the latch's phase inverted), each rebuilt, LVS-clean against its CDL, must fail it.
The committed report lib/obtrace_sc/margins.md is regenerated once and compared.  Every gate of the
module is tested just past its limit on synthetic numbers.  Needs the kit: without it, 'nokit'."""

import pytest

from conftest import REPO, fresh_run
from char import charlib, glitch, margins, spice

RUN = REPO / "build" / "tests" / "margins"
RUN_FAULTS = REPO / "build" / "tests" / "margins_faults"
COMMITTED = REPO / "lib" / "obtrace_sc" / "margins.md"
VDD = 1.6  # V, any supply: the gates work in fractions of it


@pytest.fixture(scope="module")
def faults():
    """The planted faults of the report, each rebuilt, LVS-checked and simulated once: the cut-feedback
    latch and the clock gate's two fault cells (a fixed list: their cost does not grow with the
    library, and tests/budget.py counts it apart through the fault tests that ask for it first)."""
    return margins.measure_faults(fresh_run(RUN_FAULTS))


@pytest.fixture(scope="module")
def measured():
    """Every session of the report but the planted faults', run once: 2 latches x 4 corners and the
    clock gate x 4 corners; whole() puts the faults in and writes the report."""
    run_dir = fresh_run(RUN)
    return margins.measure(run_dir, margins.LIBDIR, fault=False), run_dir


def whole(measured, faults):
    r, run_dir = measured
    r = margins.with_faults(r, faults)
    text = margins.report(r)
    (run_dir / "margins.md").write_text(text)
    return r, text


# -- gates on synthetic numbers (no kit) ------------------------------------------------------------

def _bump(rail, peak):
    """1 us of Q sitting on `rail` with one excursion to `peak` in the middle, and a larger one
    (half the supply) before the window starts at 0.1 us."""
    times = [0.0, 0.05e-6, 0.1e-6, 0.5e-6, 0.9e-6, 1.0e-6]
    volts = [rail, rail + (VDD / 2 if rail == 0 else -VDD / 2), rail, peak, rail, rail]
    return times, volts


@pytest.mark.parametrize("rail,direction", [(0.0, 1), (0.0, -1), (VDD, -1), (VDD, 1)],
                         ids=["Q0-up", "Q0-below-ground", "Q1-down", "Q1-above-supply"])
def test_hold_gate_just_past_its_limit(rail, direction):
    for frac, ok in ((0.101, False), (0.099, True)):
        t, v = _bump(rail, rail + direction * frac * VDD)
        x = margins.excursion(t, v, rail, VDD, t_from=0.1e-6)
        assert abs(x - frac) < 1e-12
        assert margins.hold_ok(x) is ok, (rail, direction, frac)


def test_hold_gate_window_and_first_crossing():
    t, v = _bump(0.0, 0.101 * VDD)
    # the half-supply excursion before the window counts only when the window includes it
    assert margins.excursion(t, v, 0.0, VDD) == pytest.approx(0.5)
    assert margins.first_crossing(t, v, 0.0, VDD, t_from=0.1e-6) == pytest.approx(0.5e-6)
    t, v = _bump(0.0, 0.099 * VDD)
    assert margins.first_crossing(t, v, 0.0, VDD, t_from=0.1e-6) is None


@pytest.mark.parametrize("new", [1, 0], ids=["D-rise", "D-fall"])
def test_capture_gate_just_past_its_limit(new):
    rail = new * VDD
    away = -1 if new else 1
    assert not margins.captured(rail + away * 0.101 * VDD, new, VDD)
    assert margins.captured(rail + away * 0.099 * VDD, new, VDD)


def test_hold_time_gate_just_past_its_limit():
    fail = 1646.0e3
    assert not margins.hold_time_enough(margins.SAFETY * fail * 0.99, fail)
    assert margins.hold_time_enough(margins.SAFETY * fail * 1.01, fail)
    assert not margins.hold_time_enough(1e9, None)  # no time to fail found: the fault proves nothing


def _line(figure):
    return f"| ob_dlxtp_1 | tt_025C_1v80 | {figure} | pass |"


def test_report_comparison_just_past_its_limits():
    rel, digits = margins.REPORT_REL, margins.REPORT_DIGITS
    # relative bound: a large figure printed with 3 decimals (its absolute bound, 0.002, is far below)
    big = 12.0
    for k, same in ((1.1, False), (0.9, True)):
        for sign in (1, -1):
            new = big * (1 + sign * k * rel)
            assert (margins.compare_reports(_line(f"{big:.3f}"), _line(f"{new:.3f}")) == []) is same, (k, sign)
    # absolute bound: a figure near 0 (its relative bound, 5 % of 0.010, is far below 2 x 0.001)
    small, unit = 0.010, 0.001
    for k, same in ((1.1, False), (0.9, True)):
        for sign in (1, -1):
            new = small + sign * k * digits * unit
            assert (margins.compare_reports(_line(f"{small:.3f}"), _line(f"{new:.4f}")) == []) is same, (k, sign)
    # words and verdicts must be identical
    assert margins.compare_reports(_line("1.000"), _line("1.000").replace("pass", "FAIL"))
    assert margins.compare_reports("a\nb", "a") != []


def test_cut_feedback_cdl_removes_only_the_feedback_gate(tmp_path):
    src = REPO / "cells" / f"{margins.FAULT_CELL}.cdl"
    cut = margins.cut_feedback_cdl(src, tmp_path / "cut.cdl").read_text().splitlines()
    orig = src.read_text().splitlines()
    gone = [l for l in orig if l not in cut]
    assert sorted(l.split()[0] for l in gone) == ["MMN6", "MMP6"]
    # the gate joined X and FB: after the cut nothing but the input gate drives X
    assert all({"X", "FB"} <= set(l.split()[1:4]) for l in gone)
    assert [l for l in cut if not l.startswith("*")] == [l for l in orig if l not in gone and not l.startswith("*")]


# -- the clock gate's glitch gate on synthetic waveforms (no kit) --------------------------------------

def _gclk_file(path, points):
    """A wrdata file (time, v(n_gclk)) through the (ns, V) points."""
    path.write_text(" time v(n_gclk)\n" + "".join(f" {t * 1e-9:.12e} {v:.12e}\n" for t, v in points))
    return path


def _run_wave(tmp_path, gate0, peak):
    """GCLK as the intact cell draws it in one run, with one glitch to `peak` at the run's worst moment,
    and larger excursions where the run's window does not look."""
    tl = glitch.timeline()
    if gate0:  # enabled: low until CLK is high, a dip at a toggle, falls with CLK, rises at the next edge
        pts = [(0, 0), (tl["high"] - 0.2, 0), (tl["high"] - 0.1, VDD), (tl["toggles"][3], VDD),
               (tl["toggles"][3] + 0.05, peak), (tl["toggles"][3] + 0.1, VDD), (tl["fall"] + 0.5, VDD),
               (tl["fall"] + 0.6, 0), (tl["tstop"], 0)]
    else:  # disabled: a half-supply bump before CLK rises, the race's bump where CLK's fall ends, high
        # after the next edge
        end = tl["fall"] + tl["rc"]
        pts = [(0, 0), (tl["rise"] - 0.5, 0), (tl["rise"] - 0.4, VDD / 2), (tl["rise"] - 0.3, 0),
               (end - 0.05, 0), (end, peak), (end + 0.05, 0), (tl["rise2"] + 0.5, 0), (tl["rise2"] + 0.6, VDD),
               (tl["tstop"], VDD)]
    gate_last = 1 - gate0  # TOGGLES is odd
    return glitch.read_run(_gclk_file(tmp_path / f"g{gate0}.txt", pts), gate0, gate_last, VDD)


@pytest.mark.parametrize("rail,direction", [(0.0, 1), (0.0, -1), (VDD, -1), (VDD, 1)],
                         ids=["disabled-up", "disabled-below-ground", "enabled-down", "enabled-above-supply"])
def test_glitch_gate_just_past_its_limit(rail, direction):
    assert glitch.GLITCH_LIMIT == 0.10
    for frac, ok in ((0.101, False), (0.099, True)):
        t, v = _bump(rail, rail + direction * frac * VDD)
        x = margins.excursion(t, v, rail, VDD, t_from=0.1e-6)
        assert abs(x - frac) < 1e-12
        assert glitch.glitch_ok(x) is ok, (rail, direction, frac)


@pytest.mark.parametrize("gate0", [0, 1], ids=["disabled", "enabled"])
def test_glitch_run_window_just_past_its_limit(tmp_path, gate0):
    """Each run's reader judges the glitch in its window (the race at the end of CLK's fall, a dip at a
    toggle) and not GCLK's intended edges or a bump before CLK rises."""
    rail = gate0 * VDD
    away = -1 if gate0 else 1
    for frac, ok in ((0.101, False), (0.099, True)):
        res = _run_wave(tmp_path, gate0, rail + away * frac * VDD)
        assert abs(res["excursion"] - frac) < 1e-9, res
        assert res["ok"] is ok and res["follows"], (gate0, frac, res)
        assert glitch.passed({"disabled": res, "enabled": res}) is ok
        assert glitch.caught({"disabled": res, "enabled": res}) is not ok


@pytest.mark.parametrize("last", [1, 0], ids=["GATE-high", "GATE-low"])
def test_next_edge_gate_just_past_its_limit(last):
    rail = last * VDD
    away = -1 if last else 1
    assert not glitch.follows(rail + away * 0.101 * VDD, last, VDD)
    assert glitch.follows(rail + away * 0.099 * VDD, last, VDD)


def test_glitch_stimulus():
    tl = glitch.timeline()
    assert glitch.CLOCK_SLEW == max(charlib.SLEWS) == 1.5 and glitch.GATE_SLEW == min(charlib.SLEWS) == 0.01
    assert tl["rc"] == pytest.approx(1.5 / 0.6) and tl["rg"] == pytest.approx(0.01 / 0.6)
    # every toggle while CLK is fully high, an odd count: the disabled run has GATE high at the falling edge
    assert tl["high"] < tl["toggles"][0] and tl["toggles"][-1] + tl["rg"] < tl["fall"]
    assert len(tl["toggles"]) == glitch.TOGGLES >= 5 and glitch.TOGGLES % 2 == 1
    assert tl["fall"] + tl["rc"] < tl["rise2"] < tl["tstop"]


def _device(line):
    return line.split()[0] if line.split() and line.split()[0][0] in "Mm" else None


def test_swapped_pins_cdl_exchanges_clk_and_gate(tmp_path):
    src = REPO / "cells" / f"{glitch.CELL}.cdl"
    orig = src.read_text().splitlines()
    out = glitch.swapped_pins_cdl(src, tmp_path / "swap.cdl").read_text().splitlines()
    assert out[0].startswith("* PLANTED FAULT") and out[1:] != orig
    devs = {_device(l): l.split() for l in orig if _device(l)}
    new = {_device(l): l.split() for l in out[1:] if _device(l)}
    assert devs.keys() == new.keys() and len(devs) == 18
    swap = {"CLK": "GATE", "GATE": "CLK"}
    changed = 0
    for d, w in devs.items():
        assert new[d] == [swap.get(x, x) if 1 <= i <= 4 else x for i, x in enumerate(w)], d
        changed += new[d] != w
    assert changed == sum(1 for w in devs.values() if {"CLK", "GATE"} & set(w[1:5])) >= 8
    # everything but the device lines unchanged: the .SUBCKT pins, CLKN and GATEB untouched
    assert [l for l in out[1:] if not _device(l)] == [l for l in orig if not _device(l)]
    # swapping twice gives the cell back
    twice = glitch.swapped_pins_cdl(tmp_path / "swap.cdl", tmp_path / "twice.cdl").read_text().splitlines()
    assert [l.split() for l in twice[2:] if _device(l)] == [l.split() for l in orig if _device(l)]


def test_inverted_phase_cdl_exchanges_the_transmission_gates_clocks(tmp_path):
    src = REPO / "cells" / f"{glitch.CELL}.cdl"
    orig = src.read_text().splitlines()
    out = glitch.inverted_phase_cdl(src, tmp_path / "inv.cdl").read_text().splitlines()
    assert out[0].startswith("* PLANTED FAULT")
    gone = [l for l in orig if l not in out]
    assert sorted(l.split()[0] for l in gone) == sorted(glitch.TRANSMISSION_GATES)
    swap = {"CLK": "CLKN", "CLKN": "CLK"}
    for l in gone:
        w = l.split()
        assert "X" in (w[1], w[3])  # a transmission gate onto the storage node
        assert " ".join(w[:2] + [swap[w[2]]] + w[3:]) in out
    # both nfets of the gates end on CLK's other phase from their pfet partner, as before
    kept = {l.split()[0]: l.split()[2] for l in out if _device(l)}
    assert kept["MMN3"] == "CLK" and kept["MMP3"] == "CLKN" and kept["MMN6"] == "CLKN" and kept["MMP6"] == "CLK"


def test_nokit_is_reported(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert margins.main(["--out", str(RUN / "nokit" / "m.md"), "--run", str(RUN / "nokit")]) == 3
    assert "nokit" in capsys.readouterr().err


# -- on the extracted cells ---------------------------------------------------------------------

def test_hold_every_latch_every_corner(measured):
    r, _ = measured
    assert r["fault"] is None and r["glitch"]["faults"] == {}  # the faults are measured apart
    assert margins.HOLD_NS >= 1000.0  # at least 1 us (spec M1's first minimum)
    assert sorted(r["hold"]) == sorted((c, k) for c in margins.CELLS for k in spice.CORNERS)
    for key, h in r["hold"].items():
        for v in (0, 1):
            assert h[v]["hold_ns"] == margins.HOLD_NS
            assert h[v]["ok"] and h[v]["excursion"] < margins.HOLD_LIMIT, (key, v, h[v])


def test_cut_feedback_cell_passes_lvs(faults):
    f = faults["fault"]
    assert f["lvs_pass"], f["lvs_md"].read_text()
    assert f["devices"] == 14


def test_cut_feedback_fails_the_125C_hold_test(faults):
    h = faults["fault"]["hold"]
    assert margins.FAULT_CORNER == "ss_125C_1v60"
    assert not (h[0]["ok"] and h[1]["ok"]), h
    # X drifts up from 0 (the p-diffusion junctions on X leak from the n-well): Q = 1 is lost
    assert not h[1]["ok"] and h[1]["crossed_ns"] is not None


def test_hold_time_comes_from_the_measured_leakage(faults):
    f = faults["fault"]
    assert f["fail_ns"] is not None and f["enough"], f["derived"]
    assert margins.hold_time_enough(margins.HOLD_NS, f["fail_ns"])


@pytest.mark.xfail(strict=True, reason="tests/unmet.toml: the derived time to fail within 10 % of the "
                   "simulated one")
def test_the_derivation_predicts_the_simulated_loss_within_10_percent(faults):
    # the derivation predicts the simulated loss of Q = 1 within 10 %
    f = faults["fault"]
    crossed = f["hold"][1]["crossed_ns"]
    assert abs(crossed - f["derived"][1]["fail_ns"]) <= 0.10 * crossed, (crossed, f["derived"][1])


def test_writability_at_minus_40C(measured):
    r, _ = measured
    assert sorted(r["write"]) == sorted((c, k) for c in margins.CELLS for k in margins.WRITE_CORNERS)
    for key, w in r["write"].items():
        assert len(w["points"]) == 18  # 3 x 3 points, D rising and falling
        bad = {k: p for k, p in w["points"].items() if not p["captured"]}
        assert not bad, (key, bad)
        for edge, m in w["margin"].items():
            assert m["smallest_ns"] is not None and m["smallest_ns"] <= m["setup_ns"], (key, edge, m)


def test_glitch_every_corner(measured):
    r, _ = measured
    g = r["glitch"]
    assert sorted(g["corners"]) == sorted(spice.CORNERS)
    for corner_name, res in g["corners"].items():
        for run in ("disabled", "enabled"):
            assert res[run]["ok"] and res[run]["excursion"] < glitch.GLITCH_LIMIT, (corner_name, run, res[run])
            assert res[run]["follows"], (corner_name, run, res[run])  # the falling edge opened the latch
        assert glitch.passed(res)


@pytest.mark.parametrize("fault", glitch.FAULTS)
def test_glitch_fault_cell_passes_lvs(faults, fault):
    f = faults["glitch_faults"][fault]
    assert f["lvs_pass"], f["lvs_md"].read_text()
    assert not f["lvs_intact_pass"], f["lvs_intact_md"].read_text()  # the fault is in the layout
    assert f["devices"] == 18


@pytest.mark.parametrize("fault", glitch.FAULTS)
def test_glitch_fault_is_caught(measured, faults, fault):
    r, _ = whole(measured, faults)
    res = r["glitch"]["faults"][fault]["result"]
    assert glitch.FAULT_CORNER in spice.CORNERS
    assert glitch.caught(res), res
    # both faults let GCLK follow GATE while CLK is high: both runs fail
    assert not res["disabled"]["ok"] and not res["enabled"]["ok"], res
    assert glitch.failures(r["glitch"]) == []


def test_report_agrees_with_committed(measured, faults):
    _, text = whole(measured, faults)
    assert COMMITTED.exists(), "lib/obtrace_sc/margins.md not committed (python -m char.margins)"
    misses = margins.compare_reports(COMMITTED.read_text(), text)
    assert not misses, "\n".join(misses[:20])
