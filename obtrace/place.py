"""Place the ordered stacks in gate columns and draw diffusion, gates and diffusion contacts.

Gate column k sits at x = (k + 1) * gate_pitch, between two li1 tracks; a contact shared by two gates of
one diffusion run sits on the track between them.  A diffusion break costs one empty column, which keeps
difftap.3 between the two runs.  The columns come from order.arrange; a cell widened by the router
has an empty column inside a run, whose shared node then spans two tracks.  The N row is
bottom-aligned on the template's ndiff edge and the P row top-aligned on its pdiff edge, so that the
rails see the same diffusion edge in every cell.
"""

from dataclasses import dataclass, field

from . import rules
from .geom import Rect
from .rules import T


@dataclass
class Gate:
    kind: str
    net: str
    column: int
    x: float
    y0: float  # diffusion under the gate
    y1: float
    finger: object


@dataclass
class Node:
    """A diffusion node between (or beside) gates; contacted when its net goes anywhere else."""

    kind: str
    net: str
    x: float
    y0: float  # where its contacts may go
    y1: float
    contacted: bool = False
    licons: list = field(default_factory=list)  # Rect on 'licon'


@dataclass
class Placement:
    name: str
    width: float
    columns: int
    gates: list
    nodes: list
    diff: list  # Rect on 'diff'


def _row_y(kind, w):
    if kind == "N":
        return T.ndiff_bottom, rules.snap(T.ndiff_bottom + w)
    return rules.snap(T.pdiff_top - w), T.pdiff_top


def _contact_offset():
    # end contact centre from its gate centre: half gate, licon.11, half licon
    return rules.snap(rules.poly_width / 2 + rules.licon_gate_space + rules.licon_size / 2)


def _diff_reach(wider: bool, contacted: bool):
    """How far a finger's diffusion reaches past its gate centre on one side."""
    if contacted:
        return rules.snap(_contact_offset() + rules.licon_size / 2 + rules.diff_enclose_licon)
    if wider:  # a wider finger keeps poly.7 across the step
        return rules.snap(rules.poly_width / 2 + rules.diff_extend_gate)
    return rules.snap(T.gate_pitch / 2)


def _licons(x, y0, y1):
    """A column of licons centred in [y0, y1] with licon.5c vertically."""
    return licon_column(x, y0, y1, rules.diff_enclose_licon_one_dir)


def licon_column(x, y0, y1, enclose):
    """As many licons as fit in [y0, y1] at licon.2, `enclose` inside its ends, centred."""
    room = y1 - y0 - 2 * enclose
    pitch = rules.licon_size + rules.licon_space
    n = int((room + rules.licon_space) / pitch + 1e-9)
    if n < 1:
        raise ValueError(f"no room for a licon between y={y0} and y={y1}")
    stack = n * rules.licon_size + (n - 1) * rules.licon_space
    y = rules.snap((y0 + y1) / 2 - stack / 2)
    out = []
    for _ in range(n):
        out.append(Rect("licon", x - rules.licon_size / 2, y, x + rules.licon_size / 2,
                        y + rules.licon_size))
        y = rules.snap(y + pitch)
    return out


def widen(cols, at):
    """The arrangement's columns with one empty column inserted before column `at` in both rows.
    A run of shared diffusion that crosses it keeps its diffusion: its node spans the empty columns,
    however many were inserted there (place draws each side's diffusion to their middle)."""
    return {kind: [c + 1 if c >= at else c for c in cs] for kind, cs in cols.items()}


def narrow(stacks, cols, at):
    """The columns with empty column `at` taken out of both rows, or None where that is not
    legal: a finger stands there, or two fingers of a row would meet without sharing diffusion."""
    if any(at in cs for cs in cols.values()):
        return None
    out = {kind: [c - 1 if c > at else c for c in cs] for kind, cs in cols.items()}
    for kind, cs in out.items():
        items = stacks[kind].items
        for i in range(len(cs) - 1):
            if cs[i + 1] == cs[i] + 1 and items[i].right != items[i + 1].left:
                return None
    return out


def place(sub, stacks, cols) -> Placement:
    """Gates, diffusion and diffusion contacts of the two rows, at the arrangement's columns."""
    columns = max(cols["N"] + cols["P"], default=-1) + 1
    width = rules.snap(T.gate_pitch * (columns + 1))
    # nets that must leave the diffusion: pins, rails, gates, or more than one diffusion node
    gate_nets = {f.finger.gate for k in "NP" for f in stacks[k].items}
    node_count = {}
    for kind in "NP":
        for run in stacks[kind].segments():
            for net in [run[0].left] + [it.right for it in run]:
                node_count[net] = node_count.get(net, 0) + 1

    def needs_contact(net):
        return net in sub.pins or net in gate_nets or node_count.get(net, 0) > 1

    gates, nodes, diff = [], [], []
    pitch = T.gate_pitch
    for kind in "NP":
        items, kcols = stacks[kind].items, cols[kind]
        for idx, (item, col) in enumerate(zip(items, kcols)):
            x = rules.snap(pitch * (col + 1))
            y0, y1 = _row_y(kind, item.finger.w)
            gates.append(Gate(kind, item.finger.gate, col, x, y0, y1, item.finger))
            prev = items[idx - 1] if idx and items[idx - 1].right == item.left else None
            nxt = items[idx + 1] if idx + 1 < len(items) and items[idx + 1].left == item.right else None
            gap_l = col - kcols[idx - 1] if prev else 0
            gap_r = kcols[idx + 1] - col if nxt else 0
            if prev is None:
                reach_l = _diff_reach(False, True)
            elif gap_l > 1:  # a widened node: the diffusion runs on to the middle of the empty
                reach_l = rules.snap(pitch * gap_l / 2)  # columns, where it meets its neighbour's
            else:
                reach_l = _diff_reach(item.finger.w > prev.finger.w, False)
            if nxt is None:
                reach_r = _diff_reach(False, True)
            elif gap_r > 1:
                reach_r = rules.snap(pitch * gap_r / 2)
            else:
                reach_r = _diff_reach(item.finger.w > nxt.finger.w, False)
            diff.append(Rect("diff", x - reach_l, y0, x + reach_r, y1, ""))
            # the node(s) on the left of this gate (the right end node is added by the last gate)
            if prev is None:
                nodes.append(Node(kind, item.left, rules.snap(x - _contact_offset()), y0, y1,
                                  True))
            elif gap_l > 1:  # two tracks, one beside each gate, both contacted if either is
                px = rules.snap(pitch * (kcols[idx - 1] + 1))
                py0, py1 = _row_y(kind, prev.finger.w)
                contact = needs_contact(item.left)
                nodes.append(Node(kind, item.left, rules.snap(px + pitch / 2), py0, py1, contact))
                nodes.append(Node(kind, item.left, rules.snap(x - pitch / 2), y0, y1, contact))
            else:
                py0, py1 = _row_y(kind, prev.finger.w)
                nodes.append(Node(kind, item.left, rules.snap(x - pitch / 2),
                                  max(y0, py0), min(y1, py1), needs_contact(item.left)))
            if nxt is None:
                nodes.append(Node(kind, item.right, rules.snap(x + _contact_offset()), y0, y1,
                                  True))
    for node in nodes:
        if node.contacted:
            node.licons = _licons(node.x, node.y0, node.y1)
    return Placement(sub.name, width, columns, gates, nodes, diff)
