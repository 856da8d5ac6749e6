"""The verdicts a search run is judged by (char/bench.py), on made-up traces: each criterion just
inside and just past its limit on each side, its margin of the verdict's sign, and None where the
margin says nothing.  No ngspice."""

import math

import pytest

from char import bench
from char.bench import DEGRADE, PINNED, RAIL
from obtrace.errors import ObtraceError

STEP = 0.0005  # ns between the points of a made-up trace


def trace(points, end=6.0):
    """(t, y) of a piecewise-linear y through (t, y) corners, sampled every STEP ns to `end`."""
    t = [k * STEP for k in range(int(end / STEP) + 1)]
    y = []
    for x in t:
        for (a, ya), (b, yb) in zip(points, points[1:]):
            if a <= x <= b:
                y.append(ya + (yb - ya) * (x - a) / (b - a))
                break
        else:
            y.append(points[-1][1] if x > points[-1][0] else points[0][1])
    return t, y


def edge(at50, ramp=0.1, low=0.0, high=1.0, end=6.0):
    """A rising edge whose 50 % point is at50."""
    return trace([(0.0, low), (at50 - ramp / 2, low), (at50 + ramp / 2, high), (end, high)], end)


ORIGIN, TREF = 1.0, 0.2
TX = ORIGIN + DEGRADE * TREF  # the deadline
TE = 4.0


@pytest.mark.parametrize("past, ok", [(-1e-4, True), (1e-4, False)])
def test_arrival_just_inside_and_past_the_deadline(past, ok):
    t, y = edge(TX + past)
    verdict, margin = bench.arrived(t, y, TX, TE, ORIGIN, TREF)
    assert verdict is ok
    assert margin is not None and (margin >= 0) == ok


@pytest.mark.parametrize("end, ok", [(1 - RAIL - 1e-4, False), (1 - RAIL, True)])
def test_arrival_must_end_at_the_rail(end, ok):
    t, y = edge(ORIGIN + TREF * 1.05, high=end)
    assert bench.arrived(t, y, TX, TE, ORIGIN, TREF)[0] is ok


def test_arrival_margin_is_the_push_out_in_logarithms():
    push = 0.05 * TREF
    t, y = edge(ORIGIN + TREF + push)
    _, margin = bench.arrived(t, y, TX, TE, ORIGIN, TREF)
    assert margin == pytest.approx(math.log((DEGRADE - 1) * TREF / push), rel=1e-3)


@pytest.mark.parametrize("points", [
    [(0, 0), (ORIGIN + TREF - 0.05, 0), (ORIGIN + TREF + 0.05, 1), (6, 1)],  # no push-out
    [(0, 0), (6, 0)],  # never moved
    [(0, 0), (TX - 0.1, 0), (TX - 0.05, 1), (TX + 0.5, 1), (TX + 0.6, 0), (6, 0)],  # in time, then flipped
])
def test_arrival_margin_says_nothing_where_pinned_or_flipped(points):
    t, y = trace(points)
    assert bench.arrived(t, y, TX, TE, ORIGIN, TREF)[1] is None


@pytest.mark.parametrize("dip, ok", [(0.5 - 1e-4, False), (0.5 + 1e-4, True)])
def test_a_gate_pulse_must_not_fall_back_through_half(dip, ok):
    t, y = trace([(0, 0), (ORIGIN + TREF - 0.05, 0), (ORIGIN + TREF + 0.05, 1), (TX + 0.3, 1), (TX + 0.35, dip),
                  (TX + 0.4, 1), (6, 1)])
    verdict, margin = bench.arrived(t, y, TX, TE, ORIGIN, TREF, stays=True)
    assert verdict is ok
    assert margin == pytest.approx(dip - 0.5, abs=1e-6)
    assert bench.arrived(t, y, TX, TE, ORIGIN, TREF)[0] is True  # a latch's Q is judged at the deadline only


@pytest.mark.parametrize("peak, ok", [(RAIL + 1e-4, False), (RAIL, True)])
def test_excursion_just_inside_and_past_the_rail_band(peak, ok):
    t, y = trace([(0, 0), (1.0, 0), (1.1, peak), (1.3, 0), (6, 0)])
    verdict, margin = bench.stayed(t, y, TE)
    assert verdict is ok
    assert margin == pytest.approx(math.log(RAIL / peak), abs=1e-6)


@pytest.mark.parametrize("points", [
    [(0, 0), (1.0, 0), (1.1, 0.9 * PINNED * RAIL), (1.3, 0), (6, 0)],  # an edge's coupling only
    [(0, 0), (1.0, 0), (1.1, 1.0), (6, 1.0)],  # took the new value: the full swing
])
def test_excursion_margin_says_nothing_where_pinned_or_switched(points):
    t, y = trace(points)
    assert bench.stayed(t, y, TE)[1] is None


@pytest.mark.parametrize("late, ok", [(-1e-4, False), (1e-4, True)])
def test_blocked_edge_judged_at_the_window_end(late, ok):
    """A decided criterion: the output rising through RAIL just after its window is a pass (the
    run looks past it), just before a fail; the margin has the verdict's sign."""
    regen = bench.Regen(TREF)
    t, y = trace([(0, 0), (TE + late - 0.01, 0), (TE + late + 0.01, 2 * RAIL), (TE + 0.5, 1), (6, 1)])
    verdict, margin = bench.stayed(t, y, TE, regen)
    assert verdict is ok
    assert margin is not None and (margin >= 0) == ok


def test_a_run_stopped_once_the_output_passed_the_band_fails_its_blocked_edge():
    """A gate's run stops where GCLK passes RAIL after the passed edge's verdict: the blocked edge
    fails, its margin read from the crossing; a run that stopped without passing it is refused."""
    regen = bench.Regen(TREF)
    t, y = trace([(0, 0), (1.0, 0), (1.1, 1), (2.0, 1)], end=2.0)
    verdict, margin = bench.stayed(t, y, TE, regen)
    assert verdict is False and margin < 0
    t, y = trace([(0, 0), (2.0, 0)], end=2.0)
    with pytest.raises(ObtraceError, match="stopped"):
        bench.stayed(t, y, TE, regen)


def test_regen_margins_have_the_sign_of_their_verdict():
    regen = bench.Regen(TREF)
    assert regen.margin(TE - 0.01, TE, writes=True) > 0 > regen.margin(TE + 0.01, TE, writes=True)
    assert regen.margin(TE + 0.01, TE, writes=False) > 0 > regen.margin(TE - 0.01, TE, writes=False)
    assert regen.margin(None, TE, writes=True) is None


def test_regen_margin_is_a_line_through_its_boundary_with_the_right_time_constant():
    """Delays tau * ln(1 / distance): exp(-(T - te) / tau) - 1 falls on one straight line."""
    regen = bench.Regen(TREF)
    tau, hang = regen.tau, 1.0  # the latch would hang at x = 1.0 ns
    cross = lambda x: 0.3 - tau * math.log(hang - x)  # noqa: E731
    te = cross(0.99)  # the window ends where x = 0.99 switches just in time
    xs = [0.95, 0.97, 0.98]
    ms = [regen.margin(cross(x), te, writes=False) for x in xs]
    slopes = [(b - a) / (xb - xa) for (xa, a), (xb, b) in zip(zip(xs, ms), zip(xs[1:], ms[1:]))]
    assert slopes[0] == pytest.approx(slopes[1], rel=1e-9)
    assert xs[-1] - ms[-1] / slopes[-1] == pytest.approx(0.99, abs=1e-9)


def test_reading_a_trace_outside_its_run_is_refused():
    t, y = edge(1.0)
    with pytest.raises(ObtraceError, match="outside the run"):
        bench.value_at(t, y, t[-1] + 0.001)


def test_crossing_counts_only_after_its_start():
    t, y = trace([(0, 0), (1.0, 0), (1.1, 1), (2.0, 1), (2.1, 0), (3.0, 0), (3.1, 1), (6, 1)])
    assert bench.crossing(t, y, 0.5, 0.0) == pytest.approx(1.05)
    assert bench.crossing(t, y, 0.5, 1.5) == pytest.approx(3.05)
    assert bench.crossing(t, y, 0.5, 3.5) is None


def test_extreme_takes_both_ends_of_its_span():
    t, y = trace([(0, 0), (1.0, 1.0), (6, 1.0)])
    assert bench.extreme(t, y, 0.25, 0.75, max) == pytest.approx(0.75)
    assert bench.extreme(t, y, 0.25, 0.75, min) == pytest.approx(0.25)
