"""The search for the narrowest routed cell: each arrangement placed and routed, widened by an empty
column where the router fails (at the gaps it names), then shrunk while it still routes, every
routing counted against one budget (rules.route_attempts, rules.route_widen_tries); the arrangements
ordered for lanes first, within a share of the budget, those ordered for track density where none of
them routes; of the arrangements that route at the narrowest width the one with least met1 is kept,
its placement is then routed again at each met1 cost of rules.route_met1_costs_final, and the routing
with the least met1 between the rails kept."""

from . import place, route, rules
from .errors import RouteError
from .rules import T


class Budget:
    """Routings left to a build (rules.route_attempts): each one spends one, none is routed after the
    last.  A share of it (`share`) spends from both."""

    def __init__(self, count, parent=None):
        self.left = count
        self.parent = parent

    def spend(self):
        if self.left <= 0 or (self.parent is not None and self.parent.left <= 0):
            return False
        self.left -= 1
        if self.parent is not None:
            self.parent.spend()
        return True

    def share(self, count):
        """At most `count` of what is left."""
        return Budget(min(count, self.left), self)


def narrowest(sub, groups):
    """The narrowest cell among the best arrangements.  groups: lists of arrangements, best first in
    each (the ordering for lanes, then the ordering for track density): the first group's routings
    are held to rules.route_attempts_first; where none of its arrangements routes, the next group
    has what is left of the build's budget (rules.route_attempts), and so on.  In a group, a later
    arrangement is routed only where its gaps take no more sites than the best so far, widened only
    while it may still come out narrower; of equal widths the routing with less met1 is kept (the
    first of equal area).  If no group routes, the first group's first failure is raised."""
    budget = Budget(rules.route_attempts)
    first_failure = None
    for k, arrangements in enumerate(groups):
        part = budget.share(rules.route_attempts_first) if k == 0 else budget
        best, failure = _narrowest_of(sub, arrangements, part)
        first_failure = first_failure or failure
        if best is not None:
            return _least_met1(sub, *_shrink(sub, *best, budget)[:2], budget)
    raise first_failure


def _narrowest_of(sub, arrangements, budget):
    """(the narrowest routed (placement, routing, arrangement, cols) of one group or None, the
    first failure or None)."""
    best, best_measure, first_failure = None, None, None
    for arrangement in arrangements:
        limit = rules.route_widen_tries
        if best is not None:
            # each added column takes about a site; at the best's width it is routed as it is
            limit = best_measure[0] - arrangement.sites - 1
            if limit < -1:
                continue
        try:
            found = _place_and_route(sub, arrangement, max(limit, 0), budget)
        except RouteError as err:
            first_failure = first_failure or err
            continue
        measure = (_sites(found[0]), found[1].met1_area())  # each routing's met1 measured once
        if best is None or measure < best_measure:
            best, best_measure = found, measure
    return best, first_failure


def _sites(placement):
    return round(placement.width / T.site_width)


def _least_met1(sub, placement, routing, budget):
    """The placement routed again at each of rules.route_met1_costs_final while the budget lasts;
    the routing with the least met1 is kept (the first of equal area)."""
    area = routing.met1_area()
    for cost, off_lane in rules.route_met1_costs_final:
        if not budget.spend():
            break
        try:
            other = route.route(placement, sub, cost, off_lane)
        except RouteError:
            continue
        other_area = other.met1_area()
        if other_area < area - 1e-9:
            routing, area = other, other_area
    return placement, routing


def _shrink(sub, placement, routing, arrangement, cols, budget):
    """Take empty columns out of a routed cell while it still routes, leftmost first, each try
    spending one of `budget`: where the router widened a cell at a spot that was not the one in the
    way, the column it added there is given back."""
    found = (placement, routing, arrangement, cols)
    again = True
    while again:
        again = False
        for at in range(max(cols["N"] + cols["P"]) + 1):
            narrower = place.narrow(arrangement.stacks, cols, at)
            if narrower is None:
                continue
            if not budget.spend():
                return found
            try:
                placement = place.place(sub, arrangement.stacks, narrower)
                found = (placement, route.route(placement, sub), arrangement, narrower)
            except RouteError:
                continue
            cols = narrower
            again = True
            break
    return found


def _place_and_route(sub, arrangement, limit=None, budget=None):
    """Place at the arrangement's columns; where the router fails, insert one empty column and
    retry, up to `limit` columns (rules.route_widen_tries).  At each width the places tried are the
    li1 tracks holding most of the spots still shared after the last round, then those where the
    rounds left most history (rules.route_widen_places of each, best first); the first of them is
    kept for the next column.  Each routing spends one of `budget` (a Budget); none is routed
    once it is spent.  The last failure names the net and the spot."""
    limit = rules.route_widen_tries if limit is None else limit
    budget = Budget(rules.route_attempts) if budget is None else budget
    failure = None

    def attempt(cols):
        if not budget.spend():
            raise failure or RouteError(sub.name, "no routing left in the build's budget")
        placement = place.place(sub, arrangement.stacks, cols)
        return placement, route.route(placement, sub), arrangement, cols

    cols = arrangement.cols
    try:
        return attempt(cols)
    except RouteError as err:
        failure = err
    for added in range(1, limit + 1):
        if budget.left <= 0:
            break
        failed = place.place(sub, arrangement.stacks, cols)  # where `failure` was met
        places = _widen_places(dict.fromkeys(failure.hot, 1), failed)
        places += [at for at in _widen_places(failure.heat, failed) if at not in places]
        tried = []
        for at in places:
            if budget.left <= 0:
                break
            wider = place.widen(cols, at)
            try:
                return attempt(wider)
            except RouteError as err:
                tried.append((wider, err))
        if not tried:
            break
        cols, failure = tried[0]
    raise failure


def _widen_places(heat, placement):
    """Columns before which an empty one may go, best first: the gaps of `placement` (gap k lies
    left of column k) with most weight (`heat`: x -> weight, each x counted for its nearest gap and
    half for the gaps either side), inside the cell where it has room."""
    columns = placement.columns
    count = {}
    for x, h in heat.items():
        k = placement.gap_at(x)
        for j in (k - 1, k, k + 1):
            count[j] = count.get(j, 0) + (2 * h if j == k else h)
    inner = [k for k in count if 1 <= k <= columns - 1] or ([columns] if heat else [])
    return sorted(inner, key=lambda k: (-round(count.get(k, 0), 6), k))[:rules.route_widen_places]
