"""The constraint search (char/search.py) on synthetic criteria of known boundary: each answer to
RESOLUTION_NS, the runs it takes, where it just ends and just goes on, what it refuses, and the
widest, Pair and tables built on it.  Pure Python: no simulator, no kit."""

import itertools
import math

import pytest

from char.search import (MAX_RUNS, RESOLUTION_NS, Pair, Trial, find, guess_at, next_trial, tables,
                         widest)
from obtrace.errors import ObtraceError

RES = RESOLUTION_NS
LO, HI = -1.0, 1.0  # a 2 ns window around the edges' 50 % points
BOUNDARIES = (-0.7131, -0.2, -0.0371, 0.0001, 0.05, 0.1234567, 0.31, 0.777)
BISECT_RUNS = math.ceil(math.log2((HI - LO) / RES))  # 13: halving the window to the resolution


# Margins as functions of d = x - boundary; None where the criterion says nothing.
def _log_peak(d):
    """ln(RAIL / peak) of a hold's excursion, RAIL 0.1 V; None once the peak is pinned at 1.8 V."""
    peak = 0.1 * math.exp(-d / 0.02)
    return math.log(0.1 / peak) if peak < 1.8 else None


def _decided(d, tau=0.01, off=0.0):
    """A regeneration: margins on the failing side only, where the output switches; off: its law's
    zero that far past the boundary (the line points wrong, the bracket must still be right)."""
    return -math.expm1(-(d - off) / tau) if -5 * tau < d < 0 else None


# name: (margin, its slope at the boundary (ns^-1) or None, whether the margin's line may end it)
CURVES = {
    "linear": (lambda d: 8.0 * d, 8.0, True),
    "tanh": (lambda d: math.tanh(d / 0.03) if abs(d) < 0.1 else None, 1 / 0.03, True),
    "log_peak": (_log_peak, 1 / 0.02, True),
    "pass_side_power": (lambda d: d ** 0.6 if d >= 0 else None, None, True),
    "plain": (lambda d: None, None, True),
    "decided": (_decided, None, False),
    "decided_law_off": (lambda d: _decided(d, off=0.001), None, False),
    # far from the boundary the output switches as it always does: margins there, flat and huge
    "decided_flat_far": (lambda d: _decided(d) if d > -0.05 else -2004.0 + 0.01 * d, None, False),
}
SMOOTH = ("linear", "tanh", "log_peak")  # two-sided margins with a slope at the boundary


def criterion(b, margin, calls=None):
    """run(x) -> (ok, margin) of a criterion that passes for x >= b; calls: a list the xs go to."""
    def run(x):
        if calls is not None:
            calls.append(x)
        return x >= b, margin(x - b)
    return run


def search(kind, b, guess=None, slope=None):
    """(Found, trials) of find() on CURVES[kind] with its boundary at b."""
    margin, _, line_ends = CURVES[kind]
    trials = []
    found = find(criterion(b, margin), LO, HI, guess, slope, trials=trials, line_ends=line_ends)
    return found, trials


def assert_resolved(found, b, trials=None):
    """The answer within the resolution of b, b between the trials it names, a bracket closed."""
    assert abs(found.value - b) <= RES, (found, b)
    assert found.failed < b <= found.passed, (found, b)
    assert found.failed < found.value <= found.passed
    if found.by == "bracket":
        assert found.value == found.passed and found.passed - found.failed <= RES
    if trials is not None:
        assert found.runs == len(trials)


def line(f, p, zero):
    """A failing trial at f and a passing one at p, on the margin line x - zero."""
    return [Trial(f, False, f - zero), Trial(p, True, p - zero)]


# 1. Resolution

@pytest.mark.parametrize("kind", CURVES)
def test_every_curve_found_to_the_resolution(kind):
    for b in BOUNDARIES:
        for guess in (None, b + 0.0013, b - 0.004, b + 0.03):
            found, trials = search(kind, b, guess)
            assert_resolved(found, b, trials)
            if not CURVES[kind][2]:  # a decided criterion: only a bracket ends it, on a passing trial
                assert found.by == "bracket"
                assert found.value in [t.x for t in trials if t.ok]


# 2. Run counts (bounds measured on these very cases, then set at what they did)

GUESS_OFFSETS = (-0.002, -0.0011, -0.0001, 0.0, 0.0003, 0.0013, 0.002)  # guesses within 2 ps


def most_runs(kinds, with_slope):
    """The most runs find() took on `kinds` over BOUNDARIES, guessed within 2 ps; each answer checked."""
    most = 0
    for kind in kinds:
        for b in BOUNDARIES:
            for off in GUESS_OFFSETS:
                found, trials = search(kind, b, b + off, CURVES[kind][1] if with_slope else None)
                assert_resolved(found, b, trials)
                most = max(most, found.runs)
    return most


def test_close_guess_and_prior_slope_take_at_most_four_runs():
    # measured: 4 at most (a line ends a search only through measured trials, never the prior
    # slope alone); the deck's bisection took 12
    assert most_runs(SMOOTH, with_slope=True) <= 4


def test_decided_criterion_with_a_close_guess_takes_at_most_eight_runs():
    # measured: 5 to 8 (steps of GUESS_ERROR_NS off the guess, then the bracket closed by halving)
    assert most_runs(("decided", "decided_law_off"), with_slope=False) <= 8


def test_flat_margins_far_off_do_not_hold_the_search_back():
    """Margins present but flat far from the boundary (a gate's GCLK switching as usual): the steps
    off a guess 0.6 ns short still double, and the search ends well inside MAX_RUNS."""
    for b in (-0.2, 0.1234567, 0.31):
        found, trials = search("decided_flat_far", b, b - 0.6)
        assert_resolved(found, b, trials)
        assert found.runs <= 16  # measured: 16 each


def test_plain_pass_fail_ends_within_its_measured_runs():
    # A criterion without margins can only halve.  Measured over 200 boundaries in the 2 ns window:
    # with a guess within 2 ps, at most 10 runs (the step off the guess is FIRST_STEP_NS, then
    # halvings), against BISECT_RUNS = 13 for a bisection of the window; without a guess, at most
    # 16 (doubling steps from 0 ns, then halvings): more than that bisection, well inside MAX_RUNS.
    grid = [LO + (HI - LO) * (k + 0.5) / 200 for k in range(200)]
    guessed = [search("plain", b, b + off)[0] for b in grid for off in (-0.002, 0.0005, 0.002)]
    blind = [search("plain", b)[0] for b in grid]
    for found, b in zip(blind, grid):
        assert_resolved(found, b)
    assert max(f.runs for f in guessed) <= 10 < BISECT_RUNS
    assert max(f.runs for f in blind) <= 16 < MAX_RUNS


# 3. Just past where the search ends

@pytest.mark.parametrize("f", [0.0, -RES])  # brackets of exactly RES in floating point
def test_bracket_of_the_resolution_ends_and_one_just_wider_does_not(f):
    p = f + RES
    assert p - f == RES
    found = next_trial([Trial(f, False), Trial(p, True)], LO, HI)
    assert (found.value, found.passed, found.failed, found.by) == (p, p, f, "bracket")
    wider = f + RES * 1.01
    step = next_trial([Trial(f, False), Trial(wider, True)], LO, HI)
    assert isinstance(step, float) and f < step < wider


@pytest.mark.parametrize("near", ["failed", "passed"])
def test_margin_line_ends_within_the_resolution_of_its_trial(near):
    f, p = 0.1, 0.1 + 20 * RES
    for part, ends in ((0.99, True), (1.01, False)):
        zero = f + part * RES if near == "failed" else p - part * RES
        trials = line(f, p, zero)
        got = next_trial(trials, LO, HI)
        if ends:
            assert got.by == "margin" and got.value == pytest.approx(zero, abs=1e-12)
            assert (got.passed, got.failed) == (p, f)
        else:
            assert got == pytest.approx(zero, abs=1e-12)  # the next trial goes on the zero
        # a decided criterion's line never ends it: its next trial lies within the resolution of
        # the end the zero is near (a verdict there can close the bracket), else on the zero
        step = next_trial(trials, LO, HI, line_ends=False)
        assert isinstance(step, float) and f < step < p
        if ends:
            assert (step - f if near == "failed" else p - step) <= RES
        else:
            assert step == pytest.approx(zero, abs=1e-12)


# 4. Errors

@pytest.mark.parametrize("trials, says", [
    ([Trial(-0.3, False), Trial(HI, False)], "never passed"),
    ([Trial(LO, True), Trial(0.3, True)], "low end"),
    ([Trial(0.1, True), Trial(0.2, False)], "not monotone"),
    ([Trial(0.1, True), Trial(0.1, False)], "not monotone"),
    ([Trial(-0.5 + 0.01 * i, False) for i in range(MAX_RUNS)], f"no boundary after {MAX_RUNS} runs"),
])
def test_next_trial_refuses(trials, says):
    with pytest.raises(ObtraceError, match=says):
        next_trial(trials, LO, HI, where="cell setup")
    with pytest.raises(ObtraceError, match="^cell setup: "):
        next_trial(trials, LO, HI, where="cell setup")


def test_one_run_short_of_max_runs_still_searches():
    trials = [Trial(-0.5 + 0.01 * i, False) for i in range(MAX_RUNS - 1)]
    assert isinstance(next_trial(trials, LO, HI), float)


@pytest.mark.parametrize("b, says", [(1.5, "never passed"), (-1.5, "low end")])
def test_find_refuses_a_boundary_outside_its_window(b, says):
    with pytest.raises(ObtraceError, match=says):
        search("linear", b)


# 5. Either order of the trials: the passing side is above, the failing side below

@pytest.mark.parametrize("passed, zero", [(0.2002, None), (0.2006, 0.2001)])
def test_answer_is_the_same_whatever_order_the_trials_came_in(passed, zero):
    # zero None: no margins, a bracket ends it; else a margin line whose zero lies near 0.2
    xs = [(-0.3, False), (0.1, False), (0.2, False), (passed, True), (0.5, True), (0.9, True)]
    trials = [Trial(x, ok, None if zero is None else x - zero) for x, ok in xs]
    answers = {next_trial(list(order), LO, HI) for order in itertools.permutations(trials)}
    assert len(answers) == 1
    found = answers.pop()
    assert (found.passed, found.failed) == (passed, 0.2)
    assert 0.2 < found.value <= passed
    assert found.value == (passed if zero is None else pytest.approx(zero, abs=1e-12))


def test_next_x_lies_between_the_largest_fail_and_the_smallest_pass():
    xs = [(-0.5, False), (0.1, False), (0.3, True), (0.8, True)]
    for order in itertools.permutations([Trial(x, ok) for x, ok in xs]):
        step = next_trial(list(order), LO, HI)
        assert 0.1 < step < 0.3


# 6. A margin of the wrong sign

def test_margin_of_the_wrong_sign_draws_no_line():
    # three passing margins on the power law |m| = x - 0.0999: used, they would end the search
    # at 0.0999 by "margin"; the nearest one with the wrong sign must be left out
    zero = 0.1 - 0.0001
    fail = Trial(0.09, False)
    passes = [Trial(x, True, x - zero) for x in (0.1, 0.11, 0.12)]
    right = next_trial([fail] + passes, LO, HI)
    assert right.by == "margin" and right.value == pytest.approx(zero, abs=1e-6)
    wrong = [Trial(0.1, True, -(0.1 - zero))] + passes[1:]
    step = next_trial([fail] + wrong, LO, HI)
    assert isinstance(step, float) and 0.09 < step < 0.1


# 7. widest

@pytest.mark.parametrize("kind", ["linear", "decided"])
@pytest.mark.parametrize("first_guessed", ["a", "b"])
def test_widest_is_the_larger_boundary(kind, first_guessed):
    margin, _, line_ends = CURVES[kind]
    bounds = {"a": 0.1, "b": 0.2}
    calls = {name: [] for name in bounds}
    runs = {name: criterion(b, margin, calls[name]) for name, b in bounds.items()}
    guesses = {"a": 0.1, "b": 0.2} if first_guessed == "b" else {"a": 0.25, "b": 0.05}
    found, checked = widest(runs, 0.0, HI, guesses, line_ends=line_ends)
    assert_resolved(found, 0.2)
    if first_guessed == "b":
        # b searched first; a runs once, at b's answer, and passes there
        assert checked == {"a": True} and calls["a"] == [found.value]
    else:
        # a searched first; b fails at a's answer and is searched above it
        a_answer = calls["b"][0]
        assert checked == {"b": False} and abs(a_answer - 0.1) <= RES
        assert all(x >= a_answer for x in calls["b"])
        assert found.runs == len(calls["b"]) - 1  # its own runs past the check


# 8. Pair

@pytest.mark.parametrize("decided", [(), ("hold",)])
def test_pair_finds_setup_and_hold_and_hold_reads_the_setup_runs(decided):
    s, h = 0.0731, -0.0412  # setup passes for -delta >= s, hold for delta >= h; h > -s
    hold_margin = CURVES["decided" if decided else "log_peak"][0]

    def run(delta):
        return {"setup": (-delta >= s, CURVES["linear"][0](-delta - s)),
                "hold": (delta >= h, hold_margin(delta - h))}

    pair = Pair(run, {"setup": (LO, HI), "hold": (LO, HI)}, "cell D rise", decided)
    setup = pair.find("setup", guess=0.07)
    assert_resolved(setup, s, pair.trials["setup"])
    before = len(pair.trials["hold"])
    assert before == setup.runs > 0  # every setup run is also a hold trial
    hold = pair.find("hold", guess=h + 0.001)  # a line through the decided margins would end it
    assert_resolved(hold, h)
    assert hold.runs == len(pair.trials["hold"]) - before
    assert len(pair.trials["setup"]) == setup.runs + hold.runs
    if decided:
        assert hold.by == "bracket"


# 9. guess_at

def test_guess_at_adds_the_row_and_column_changes():
    table = [[1.0, 1.5], [2.0, None]]
    assert guess_at(table, 1, 1) == pytest.approx(2.5)
    assert guess_at(table, 1, 1, column_step=lambda i: 9.0) == pytest.approx(2.5)


def test_guess_at_shifts_the_point_above_by_column_step():
    def step(i):  # row i's own step, to show which row it is asked for
        return 0.1 * i

    table = [[1.0, 1.5], [1.2, None], [None, None]]
    assert guess_at(table, 2, 0, column_step=step) == pytest.approx(1.4)  # above only: 1.2 + 0.2
    assert guess_at(table, 2, 0) == 1.2  # without a column_step, the point above
    table[0][0] = None  # no corner: the point above, shifted, though the left one is known
    assert guess_at(table, 1, 1, column_step=step) == pytest.approx(1.6)
    assert guess_at(table, 1, 1) == 1.5


def test_guess_at_falls_back_to_the_left_and_has_none_at_the_first_point():
    table = [[1.0, None], [None, None]]
    assert guess_at(table, 0, 1, column_step=lambda i: 5.0) == 1.0
    assert guess_at(table, 0, 0) is None
    assert guess_at([[None]], 0, 0, column_step=lambda i: 5.0) is None


# 10. tables

N = 3


def _setup_at(i, j):
    return 0.08 + 0.03 * i - 0.01 * j


def _hold_at(i, j):
    return -0.02 - 0.025 * i + 0.012 * j


def _pair_at(i, j):
    s, h, k = _setup_at(i, j), _hold_at(i, j), 6.0 * (1 + 0.5 * j)  # the slope follows the ramp

    def run(delta):
        return {"setup": (-delta >= s, k * (-delta - s) if abs(delta + s) < 0.15 else None),
                "hold": (delta >= h, _log_peak(delta - h))}
    return Pair(run, {"setup": (LO, HI), "hold": (LO, HI)}, f"point {i} {j}")


# measured: 39 runs for the 18 searches, with or without the setup's true row step (a 12-step
# bisection each would take 216); the bounds are what it did
@pytest.mark.parametrize("column_step, bound", [(None, 39), (lambda i: 0.03, 39)])
def test_tables_find_every_point_in_few_runs(column_step, bound):
    ended = []
    found = tables(_pair_at, N, column_step, ended=lambda kind, f, trials: ended.append(kind))
    truth = {"setup": _setup_at, "hold": _hold_at}
    for kind, at in truth.items():
        for i, j in itertools.product(range(N), range(N)):
            assert_resolved(found[kind][i][j], at(i, j))
    assert ended == ["setup", "hold"] * N * N
    total = sum(f.runs for kind in truth for row in found[kind] for f in row)
    assert total <= bound
