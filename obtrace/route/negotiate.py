"""Negotiated congestion (PathFinder): every net routed on the grid, ripped up and rerouted for a
fixed number of rounds, a resource shared by two nets costing more each round."""

import heapq
from collections import defaultdict

from .. import rules
from ..errors import RouteError
from .shapes import INF, TOL

class Router:
    def __init__(self, grid, nets, cell):
        self.g, self.nets, self.cell = grid, nets, cell
        n = len(grid.res)
        self.users = defaultdict(set)
        self.hist = [0.0] * n
        self.trees = {}
        self.present = rules.route_present_first
        # sharing seen from each resource, kept up to date as nets come and go:
        # near[net][r]   uses of r and of the resources that short with it by that net (a list per
        #                net: the search reads it for every step);
        # near_n[r] total of those; notch_n[r] uses of the resources that notch with it
        self.near = {net: [0] * n for net in nets}
        self.near_n = [0] * n
        self.notch_n = [0] * n
        self.base = [r.cost + rules.route_step_cost for r in grid.res]
        self.adj = {v: sorted((u, d["res"]) for u, d in grid.graph.adj[v].items())
                    for v in grid.graph.nodes}
        self.leaf = [r.leaf for r in grid.res]
        # what a use of each resource touches: itself and its shorts, its notches (sorted: the
        # sums are made in one order)
        self.shorts = [(r, *sorted(grid.short[r])) if r in grid.short else (r,) for r in range(n)]
        self.notches = [tuple(sorted(grid.notch[r])) if r in grid.notch else () for r in range(n)]
        # which resources each net may use at all (fixed shapes of other nets rule the rest out)
        self.usable = {net: [r.allowed is None or r.allowed == net for r in grid.res] for net in nets}

    def _use(self, rid, net, step):
        users = self.users[rid]
        if step > 0:
            if net in users:
                return
            users.add(net)
        else:
            if net not in users:
                return
            users.discard(net)
        near, near_n, notch_n = self.near[net], self.near_n, self.notch_n
        for s in self.shorts[rid]:
            near[s] += step
            near_n[s] += step
        for s in self.notches[rid]:
            notch_n[s] += step

    def cost(self, rid, net):
        if rid is None:
            return 0.0
        if not self.usable[net][rid]:
            return INF
        share = self.near_n[rid] - self.near[net][rid] + self.notch_n[rid]
        return (self.base[rid] + self.hist[rid]) * (1 + self.present * share)

    def _search(self, sources, targets, net):
        """Cheapest path from any source (vertex -> start cost) to any target vertex."""
        adj, leaf, ok = self.adj, self.leaf, self.usable[net]
        base, hist, near, near_n, notch_n = self.base, self.hist, self.near[net], self.near_n, self.notch_n
        present = self.present
        best = dict(sources)
        prev = {}
        heap = [(c, v) for v, c in sorted(sources.items())]
        heapq.heapify(heap)
        done = set()
        while heap:
            c, v = heapq.heappop(heap)
            if v in done:
                continue
            done.add(v)
            if v in targets:
                path, edges = [v], []
                while v in prev:
                    v, e = prev[v]
                    path.append(v)
                    edges.append(e)
                return c, path, edges
            if leaf[v] and v not in sources:
                continue
            for u, e in adj[v]:
                if u in done or not ok[u]:
                    continue
                # self.cost, written out: this loop is where the router spends its time
                nc = c + (base[u] + hist[u]) * (1 + present * (near_n[u] - near[u] + notch_n[u]))
                if e is not None:
                    if not ok[e]:
                        continue
                    nc += (base[e] + hist[e]) * (1 + present * (near_n[e] - near[e] + notch_n[e]))
                if nc < best.get(u, INF) - TOL:
                    best[u] = nc
                    prev[u] = (v, e)
                    heapq.heappush(heap, (nc, u))
        return None

    def _route_net(self, net):
        terminals = [list(t) for t in self.nets[net]]
        used = set()
        first = terminals.pop(0)
        tree = set()
        if len(first) == 1:
            tree.add(first[0])
            used.add(first[0])
        else:
            terminals.insert(0, first)
        while terminals:
            # the pin's landing spot comes last, when all of the net's met1 is known
            pending = [t for t in terminals if self.g.res[t[0]].kind != "access"] or terminals
            if tree:
                sources = {v: 0.0 for v in sorted(tree)}
                targets = {v for t in pending for v in t}
            else:  # no fixed start: any alternative of the first terminal, at its own cost
                sources = {v: self.cost(v, net) for v in terminals[0]}
                sources = {v: c for v, c in sources.items() if c < INF}
                terminals.pop(0)
                pending = [t for t in terminals if self.g.res[t[0]].kind != "access"] or terminals
                targets = {v for t in pending for v in t}
                if not terminals:  # a lone terminal with alternatives: take the cheapest
                    v = min(sources, key=lambda k: (sources[k], k))
                    tree.add(v)
                    used.add(v)
                    break
            found = self._search(sources, targets, net)
            if found is None:
                return None, terminals
            _, path, edges = found
            for v in path:
                tree.add(v)
                used.add(v)
            used.update(e for e in edges if e is not None)
            for r in list(path) + [e for e in edges if e is not None]:
                self._use(r, net, 1)
            terminals = [t for t in terminals if not (set(t) & set(path))]
        for r in tree:
            self._use(r, net, 1)  # a start that no path has passed through yet
        return used, []

    def _rip(self, net):
        # _use(r, net, -1) for every resource of the net's tree, written out (called once a net a round)
        near, near_n, notch_n, users = self.near[net], self.near_n, self.notch_n, self.users
        for r in self.trees.pop(net, ()):
            if net not in users[r]:
                continue
            users[r].discard(net)
            for s in self.shorts[r]:
                near[s] -= 1
                near_n[s] -= 1
            for s in self.notches[r]:
                notch_n[s] -= 1

    def _congested(self, net):
        return sorted(r for r in self.trees.get(net, ())
                      if self.near_n[r] - self.near[net][r] + self.notch_n[r] > 0)

    def _order_key(self, net):
        """Nets with more pieces first; among equals, the one whose fixed pieces (contacts and gates)
        span the shortest distance, then the leftmost.  A short net has few ways round its
        neighbours and takes its own track before a long one, which can detour, claims it; and
        the order follows the placement, never the nets' names (a renamed node once drew
        ob_dlclkp_1 one site wider; this order drew it in 12 sites, ob_dlxtn_1 in 12 and
        ob_dff_case in 19, where name order drew 13, 13 and 21, and ob_break_case in 6 for 5)."""
        xs = [self.g.res[t[0]].where[0] for t in self.nets[net] if self.g.res[t[0]].kind != "access"]
        lo, hi = (min(xs), max(xs)) if xs else (0.0, 0.0)
        return (-len(self.nets[net]), round(hi - lo, 6), lo, net)

    def run(self):
        order = sorted(self.nets, key=self._order_key)
        todo = order
        rounds = 0
        for rounds in range(1, rules.route_iterations + 1):
            for net in todo:
                self._rip(net)
                used, left = self._route_net(net)
                if used is None:
                    self._rip(net)
                    spot = self.g.res[next(iter(left[0]))].where if left and left[0] else None
                    raise RouteError(self.cell, f"net {net} has no path left to one of its pieces",
                                     net, spot)
                self.trees[net] = used
            bad = {net: self._congested(net) for net in order}
            if not any(bad.values()):
                return self.trees
            todo = order  # every net again: a net in the way moves once its resources cost more
            for net in order:
                for r in bad[net]:
                    self.hist[r] += rules.route_history_step
            self.present *= rules.route_present_growth
        net = next(n for n in order if bad[n])
        r = bad[net][0]
        hot = sorted({self.g.res[q].where[0] for n in order for q in bad[n]})
        rivals = sorted(self.users[r] - {net}) or sorted(
            {n for s in self.g.short[r] | self.g.notch[r] for n in self.users[s]} - {net}) or [net]
        err = RouteError(self.cell, f"net {net} still shares {self.g.res[r].kind} with "
                                    f"{', '.join(rivals)} after {rounds} rounds",
                         net, self.g.res[r].where)
        err.hot = hot
        heat = defaultdict(float)
        for q, h in enumerate(self.hist):
            if h:
                heat[self.g.res[q].where[0]] += h
        err.heat = dict(heat)
        raise err
