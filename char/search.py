"""The search for a constraint: the value x at which a monotone pass/fail criterion changes, to
RESOLUTION_NS, from as few simulations as the criterion's own margin allows.

Every constraint of a sequential cell (setup, hold, a pulse width) passes for x above its boundary
and fails below it.  A run at a trial x gives the verdict and, where it has one, the criterion's
margin: a number that grows with x, >= 0 exactly where the verdict passes and continuous through
the boundary (the setup's push-out past the allowed one, in logarithms; ln(RAIL / peak) of a hold's
excursion; a decision's delay against its window, char/bench.py Regen), or None where it says
nothing (pinned at a rail, far from the boundary).  From the trials so far, next_trial gives the
answer or the next x to simulate:

- a passing and a failing trial within RESOLUTION_NS of each other: the passing one ("bracket");
- the zero of the margin's line, where it lies between the nearest passing and failing trials, no
  more than MARGIN_SPAN_NS apart, and within RESOLUTION_NS of the trial nearest it ("margin"): the
  line, drawn through measured trials only (never the prior slope), through the nearest passing and
  failing trials with margins (regula falsi), or with margins on one side only, through the three
  nearest (a power law, which a logarithm of a peak and a Regen margin with its time constant off
  both follow), the two nearest (secant) or the nearest with the prior slope (Newton: the slope
  the same kind of search ended with).  A decided criterion (a latch's regeneration: its margin
  follows its law only near the boundary) ends by a bracket only;
- else the next x: a first trial at `guess` (where the points found before point); then the line's
  zero, inside the bracket at least a quarter of the resolution from its ends (with one side's
  margins, a part of the way short of it, so that the next trial speaks again; for a decided
  criterion, just inside the resolution from a bracket end the zero lies near); halving the
  bracket where there is no line, it falls outside, or two trials have not halved it; without a
  bracket, toward the zero, or in steps that double with each trial.

A failing trial at the window's top, or a passing one at its bottom, ends the search with an error
(the window bounds where the boundary may lie), as does a failing trial above a passing one (a
criterion that is not monotone) or MAX_RUNS runs.  The search is a pure function of the trials:
tests drive it with known curves and count its runs (tests/test_char_search.py).
"""

import math
from dataclasses import dataclass, replace

from obtrace.errors import ObtraceError

RESOLUTION_NS = 0.00025  # 0.25 ps: finer than the regeneration tolerance of a constraint (0.5 ps)
FIRST_STEP_NS = 0.05  # where the margin says nothing: the first step, doubled at each such trial
MAX_STEP_NS = 0.4  # the longest step a line may take outside a bracket
GUESS_ERROR_NS = 0.005  # how far a guess from the last table point is typically off
ONE_SIDED_SHORT = 0.1  # with margins on one side only, aim this part of the way short of the zero
ONE_SIDED_SPAN_NS = 0.01  # ... and trust that side's line only this near its zero
SECANT_SPAN_NS = 0.05  # a secant through trials farther apart than this yields to the prior slope
# A line ends a search only from measured trials (not the prior slope) whose bracket is this narrow:
# a margin bends, and a line's error grows with the distance to its far end.
MARGIN_SPAN_NS = 0.05
MAX_RUNS = 40  # runs of one search before it is refused (halving a 5 ns window to 0.25 ps takes 15)


@dataclass(frozen=True)
class Trial:
    x: float  # ns
    ok: bool
    margin: float = None  # grows with x, >= 0 where the criterion passes; None: says nothing


@dataclass(frozen=True)
class Found:
    value: float  # ns: the boundary
    passed: float  # the nearest passing trial
    failed: float  # the nearest failing trial
    by: str  # "bracket" (two trials within the resolution) or "margin" (interpolated)
    runs: int = 0  # runs this search made (a Pair's searches also read each other's)


def _usable(t):
    """A margin that may enter a line: present, and of the verdict's sign."""
    return t.margin is not None and (t.margin >= 0) == t.ok


def _estimate(trials, slope):
    """(zero, trial nearest it, one-sided, measured) of the margin's line: through the nearest
    usable passing and failing trials where both sides have them (regula falsi), else through the
    three (a power law) or two (a secant) usable trials nearest the boundary on the one side, the
    secant yielding to Newton with the prior slope where they are farther apart than SECANT_SPAN_NS
    (measured False: the line leans on the prior); None without a slope."""
    usable = [t for t in trials if _usable(t)]
    ups = [t for t in usable if t.ok]
    downs = [t for t in usable if not t.ok]
    if ups and downs:
        a, b = max(downs, key=lambda t: t.x), min(ups, key=lambda t: t.x)
        if b.margin > a.margin and b.x > a.x:
            r = a.x + (b.x - a.x) * (0 - a.margin) / (b.margin - a.margin)
            return r, min((a, b), key=lambda t: abs(t.x - r)), False, True
        return None
    side = ups or downs
    if not side:
        return None
    side.sort(key=lambda t: t.x, reverse=bool(downs))  # nearest the boundary first
    near = side[0]
    close = [t for t in side if abs(t.x - near.x) <= SECANT_SPAN_NS]
    if len(close) >= 3:
        r = _power_zero(close[:3])
        if r is not None:
            return r, near, True, True
    s, measured = None, False
    if len(side) > 1:
        far = side[1]
        secant = (near.margin - far.margin) / (near.x - far.x)
        if secant > 0 and (abs(near.x - far.x) <= SECANT_SPAN_NS or not (slope and slope > 0)):
            s, measured = secant, True
    if s is None and slope and slope > 0:
        s = slope
    if s is None:
        return None
    return near.x - near.margin / s, near, True, measured


def _power_zero(three):
    """Where |margin| = K * distance ** p through three trials on one side, nearest first, reaches
    zero (both a Regen margin with its time constant off and a logarithm of a peak follow such a
    law near the boundary): the zero at which the slopes of ln|margin| against ln(distance)
    between the pairs agree, found by halving in ln(distance).  None where they never agree."""
    (x1, m1), (x2, m2), (x3, m3) = ((t.x, abs(t.margin)) for t in three)
    if not (0 < m1 < m2 < m3):
        return None
    way = 1 if x2 < x1 else -1  # from the trials toward the zero

    def gap(u):  # u: ln of the zero's distance past the nearest trial
        z = x1 + way * math.exp(u)
        d1, d2, d3 = (abs(z - x) for x in (x1, x2, x3))
        return math.log(m1 / m2) / math.log(d1 / d2) - math.log(m2 / m3) / math.log(d2 / d3)

    lo, hi = math.log(abs(x1 - x2)) - 12, math.log(abs(x1 - x3)) + 6
    if gap(lo) * gap(hi) > 0:
        return None
    for _ in range(60):
        mid = (lo + hi) / 2
        if gap(lo) * gap(mid) <= 0:
            hi = mid
        else:
            lo = mid
    return x1 + way * math.exp((lo + hi) / 2)


def next_trial(trials, lo, hi, guess=None, slope=None, res=RESOLUTION_NS, where="search", own=None,
               line_ends=True):
    """Found, or the next x (ns) to simulate, from `trials` (in the order they ran) for a boundary
    that lies in (lo, hi].  own: how many of the last trials this search ran (default all; a Pair's
    searches read each other's runs); guess: where its first run goes; slope: the margin's expected
    growth per ns near the boundary (the last search's of its kind), or None; line_ends: whether
    the margin's line may end the search (False for a decided criterion)."""
    own = len(trials) if own is None else own
    if own >= MAX_RUNS:
        raise ObtraceError(f"{where}: no boundary after {own} runs")
    passes = [t for t in trials if t.ok]
    fails = [t for t in trials if not t.ok]
    p = min(passes, key=lambda t: t.x) if passes else None
    f = max(fails, key=lambda t: t.x) if fails else None
    if p and f and f.x >= p.x:
        raise ObtraceError(f"{where}: fails at {f.x:.6f} ns above a pass at {p.x:.6f} ns (not monotone)")
    if f and f.x >= hi:
        raise ObtraceError(f"{where}: never passed in [{lo:g}, {hi:g}] ns")
    if p and p.x <= lo:
        raise ObtraceError(f"{where}: passed at the window's low end {lo:g} ns")
    if p and f and p.x - f.x <= res:
        return Found(p.x, p.x, f.x, "bracket")
    est = _estimate(trials, slope)
    if line_ends and est and est[3] and p and f and p.x - f.x <= MARGIN_SPAN_NS \
            and f.x < est[0] <= p.x and abs(est[1].x - est[0]) <= res:
        return Found(est[0], p.x, f.x, "margin")
    floor, ceil = (f.x if f else lo), (p.x if p else hi)
    if own == 0 and guess is not None and floor < guess < ceil:
        return guess  # the first trial of its own: where the last search points
    if not trials:
        return min(max(0.0, lo), hi)  # no guess: the edges' 50 % points together
    if p and f:
        return _inside(trials[len(trials) - own:], p, f, est, res, line_ends)
    first = GUESS_ERROR_NS if guess is not None and not line_ends else FIRST_STEP_NS
    return _outside(trials[len(trials) - own:], p, f, est, lo, hi, res, first)


def _inside(mine, p, f, est, res, line_ends=True):
    """Both sides known: the line's zero (with one side's margins only, short of it on that side
    by a part of the way left, so that the next trial speaks again; where the line does not end
    the search and the zero lies within a resolution of a bracket end, a trial 0.9 of a
    resolution in from that end, to close the bracket); half-way where there is no line, the
    line's nearest trial lies farther than ONE_SIDED_SPAN_NS from its zero on one side, the zero
    falls outside the bracket, or the search's last two trials have not halved it."""
    width = p.x - f.x
    if len(mine) == 1 and mine[0].margin is None and not _stalled(mine, width):
        # the first trial said nothing: back toward the side known to speak, by a guess's error
        back = mine[0].x + (GUESS_ERROR_NS if not mine[0].ok else -GUESS_ERROR_NS)
        if f.x < back < p.x:
            return back
    if est is None or _stalled(mine, width):
        return f.x + width / 2
    r, near, one_sided, _ = est
    if one_sided and abs(near.x - r) > ONE_SIDED_SPAN_NS:
        return f.x + width / 2
    if not line_ends:
        # only two trials within the resolution end it: where the zero lies within one of a bracket
        # end, a trial just inside the resolution from that end, else one on the zero
        if f.x < r < p.x and p.x - r <= res:
            return p.x - 0.9 * res
        if f.x < r < p.x and r - f.x <= res:
            return f.x + 0.9 * res
    elif one_sided:
        # stay on the side that speaks, short of the zero by a part of the way left to it, so that
        # a trial there speaks again and the next line is nearer still
        back = max(res / 2, ONE_SIDED_SHORT * abs(near.x - r))
        r += back if near.x > r else -back
    if not f.x + res / 4 <= r <= p.x - res / 4:
        return f.x + width / 2
    return r


def _stalled(mine, width):
    """The search's last two trials did not halve the bracket they started from."""
    if len(mine) < 2:
        return False
    before = mine[:-2]
    passes = [t.x for t in before if t.ok]
    fails = [t.x for t in before if not t.ok]
    return bool(passes and fails) and width > (min(passes) - max(fails)) / 2


def _outside(mine, p, f, est, lo, hi, res, first=FIRST_STEP_NS):
    """One side known: toward the line's zero, half a resolution past it (so that a trial lands on
    the other side), at most MAX_STEP_NS; without a line pointing on, steps from `first` (a guess's
    error after a guess) that double with each own trial, all of which lie on the known side."""
    known = p or f
    toward = -1 if p else 1
    if est is not None and (est[0] - known.x) * toward > 0:
        step = min(abs(est[0] - known.x) + res / 2, MAX_STEP_NS)
    else:
        step = first * 2 ** max(len(mine) - 1, 0)  # every own trial so far on the one side
    return min(max(known.x + toward * step, lo), hi)


def slope_at(trials):
    """The margin's growth per ns where a search ended (the prior of the next search of its kind):
    the secant through the usable trial of the smallest margin and its nearest usable neighbour."""
    usable = [t for t in trials if _usable(t)]
    if len(usable) < 2:
        return None
    best = min(usable, key=lambda t: abs(t.margin))
    near = min((t for t in usable if t.x != best.x), key=lambda t: abs(t.x - best.x), default=None)
    if near is None:
        return None
    s = (near.margin - best.margin) / (near.x - best.x)
    return s if s > 0 else None


def find(run, lo, hi, guess=None, slope=None, where="search", trials=None, line_ends=True):
    """Found of one boundary: run(x) -> (ok, margin) simulates a trial.  trials: those known already
    (extended in place)."""
    trials = [] if trials is None else trials
    runs = 0
    while True:
        step = next_trial(trials, lo, hi, guess, slope, where=where, own=runs, line_ends=line_ends)
        if isinstance(step, Found):
            return replace(step, runs=runs)
        runs += 1
        ok, margin = run(step)
        trials.append(Trial(step, ok, margin))


def widest(runs, lo, hi, guesses, where="search", line_ends=True):
    """(Found, checked) of "the smallest x at which every one of `runs` passes" (a pulse width that
    writes either value): the run with the largest guess is searched first, each other one runs
    once at the answer so far (checked: their names and verdicts there), and is searched above it
    only where it fails there.  runs: {name: x -> (ok, margin)}; guesses: {name: ns}."""
    best, checked = None, {}
    for name in sorted(runs, key=lambda k: -guesses[k]):
        run = runs[name]
        if best is None:
            best = find(run, lo, hi, guesses[name], where=f"{where} {name}", line_ends=line_ends)
            continue
        ok, margin = run(best.value)
        checked[name] = ok
        if not ok:
            best = find(run, best.value, hi, where=f"{where} {name}",
                        trials=[Trial(best.value, ok, margin)], line_ends=line_ends)
    return best, checked


class Pair:
    """Setup and hold of one table point and data edge, on one axis: delta = t50(data edge) -
    t50(reference edge), setup x = -delta, hold x = delta.  A run at delta judges both criteria, and
    each search reads every run of the pair: the setup's runs, where Q takes the new value, are
    failing holds, and the hold's runs failing setups."""

    SIGN = {"setup": -1, "hold": 1}

    def __init__(self, run, windows, where, decided=()):
        """run(delta) -> {"setup": (ok, margin), "hold": (ok, margin)}; windows: {kind: (lo, hi)};
        decided: the kinds a latch's regeneration decides (their margins steer to a bracket)."""
        self.run, self.windows, self.where, self.decided = run, windows, where, decided
        self.trials = {"setup": [], "hold": []}

    def _judge(self, x, kind):
        """The run at x of `kind`: its verdict, the other kind's joining that kind's trials (find
        adds this kind's)."""
        delta = self.SIGN[kind] * x
        verdicts = self.run(delta)
        for k, sign in self.SIGN.items():
            if k != kind:
                self.trials[k].append(Trial(sign * delta, *verdicts[k]))
        return verdicts[kind]

    def find(self, kind, guess=None, slope=None):
        lo, hi = self.windows[kind]
        # a decided kind's margin scales with exp(window / tau) of each point: no prior slope
        decided = kind in self.decided
        return find(lambda x: self._judge(x, kind), lo, hi, guess, None if decided else slope,
                    where=f"{self.where} {kind}", trials=self.trials[kind], line_ends=not decided)


def guess_at(table, i, j, column_step=None):
    """Where the boundary of table point (i, j) should lie, from the points found before it (rows of
    the data slew, columns of the reference edge's slew, found row by row): the sum of the row and
    column changes where both neighbours are known, else the neighbour above shifted by
    column_step(i) (the expected change from row i - 1, or 0), else the neighbour to the left."""
    up = table[i - 1][j] if i > 0 else None
    left = table[i][j - 1] if j > 0 else None
    if up is not None and left is not None and table[i - 1][j - 1] is not None:
        return up + left - table[i - 1][j - 1]
    if up is not None:
        return up + (column_step(i) if column_step else 0.0)
    return left


def tables(pair_at, n, column_step=None, ended=None, start=None):
    """The setup and hold tables ({kind: [[Found]]}, n x n) of one data edge.  pair_at(i, j): the
    Pair of that point.  Each point's setup starts where guess_at points (column_step: the setup's
    expected change from row i - 1 to row i), its hold likewise with the opposite change below the
    first row where a column_step is given, else where the setup just found and the window (setup
    + hold) guess_at gives from the points before point, one first step past the setup at the
    first point.  Each search starts from the slope its kind ended with at the point above,
    else its last.  ended(kind, found, trials): called after each
    search (a Regen margin refits its time constant); start: where the first setup is looked for
    (another data edge's answer there), else the edges' 50 % points together."""
    found = {k: [[None] * n for _ in range(n)] for k in ("setup", "hold")}
    value = {k: [[None] * n for _ in range(n)] for k in ("setup", "hold")}
    slope = {k: [[None] * n for _ in range(n)] for k in ("setup", "hold")}
    last = {"setup": None, "hold": None}
    windows = [[None] * n for _ in range(n)]  # setup + hold: how long the data must stay still
    for i in range(n):
        for j in range(n):
            pair = pair_at(i, j)
            for kind in ("setup", "hold"):
                if kind == "setup":
                    guess = guess_at(value["setup"], i, j, column_step) if (i, j) != (0, 0) else start
                elif i > 0 and column_step:
                    guess = guess_at(value["hold"], i, j, lambda i: -column_step(i))
                else:
                    window = guess_at(windows, i, j)
                    guess = (FIRST_STEP_NS if window is None else window) - value["setup"][i][j]
                # the margin's slope follows the reference edge's ramp: the point above, else the last
                prior = (slope[kind][i - 1][j] if i > 0 else None) or last[kind]
                f = pair.find(kind, guess, prior)
                found[kind][i][j], value[kind][i][j] = f, f.value
                if ended:
                    ended(kind, f, pair.trials[kind])
                slope[kind][i][j] = slope_at(pair.trials[kind])
                last[kind] = slope[kind][i][j] or last[kind]
            windows[i][j] = value["setup"][i][j] + value["hold"][i][j]
    return found
