"""Order the fingers of each stack (P and N) along one diffusion strip: Euler paths.

Nets are vertices and fingers are edges of a multigraph; an Euler path walks every finger once, and
two fingers next to each other share the diffusion net between them.  Where no single path exists the
walk is cut into the fewest paths (one per pair of odd vertices beyond the first, and one per extra
connected part); each cut is a diffusion break.
"""

from dataclasses import dataclass

import networkx as nx

BREAK_NODE = "__break__"


@dataclass(frozen=True)
class Placed:
    finger: object
    left: str  # diffusion net on the left of the gate
    right: str


@dataclass
class Stack:
    kind: str
    items: list  # list of Placed, in left-to-right order
    breaks: int

    def segments(self):
        """Runs of fingers with shared diffusion."""
        runs, run = [], []
        for p in self.items:
            if run and run[-1].right != p.left:
                runs.append(run)
                run = []
            run.append(p)
        if run:
            runs.append(run)
        return runs


def _euler_cover(fingers):
    graph = nx.MultiGraph()
    for f in fingers:
        graph.add_edge(f.drain, f.source, key=f.name, finger=f)
    # A virtual vertex joined to every odd vertex (and twice to one vertex of each all-even part)
    # makes the graph Eulerian; cutting the circuit at it gives the fewest paths.
    aug = graph.copy()
    aug.add_node(BREAK_NODE)
    for comp in sorted(nx.connected_components(graph), key=lambda c: sorted(c)):
        odd = sorted(v for v in comp if graph.degree(v) % 2)
        if odd:
            for v in odd:
                aug.add_edge(BREAK_NODE, v, key=f"virt_{v}")
        else:
            v = sorted(comp)[0]
            aug.add_edge(BREAK_NODE, v, key=f"virt_{v}_a")
            aug.add_edge(BREAK_NODE, v, key=f"virt_{v}_b")
    paths, path = [], []
    for u, v, key in nx.eulerian_circuit(aug, source=BREAK_NODE, keys=True):
        if BREAK_NODE in (u, v):
            if path:
                paths.append(path)
            path = []
            continue
        path.append(Placed(graph.edges[u, v, key]["finger"], u, v))
    if path:
        paths.append(path)
    return paths


def order_stack(fingers, kind) -> Stack:
    mine = [f for f in fingers if f.kind == kind]
    if not mine:
        return Stack(kind, [], 0)
    paths = _euler_cover(mine)
    items = [p for path in paths for p in path]
    breaks = sum(1 for a, b in zip(items, items[1:]) if a.right != b.left)
    return Stack(kind, items, breaks)


def order(fingers):
    return {"P": order_stack(fingers, "P"), "N": order_stack(fingers, "N")}


def as_json(stacks):
    return {kind: {"order": [p.finger.name for p in stacks[kind].items],
                   "breaks": stacks[kind].breaks} for kind in ("P", "N")}
