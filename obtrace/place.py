"""Place the ordered stacks in gate columns and draw diffusion, gates and diffusion contacts.

The ordering (order.py) gives each finger an integer column; here alone they become micrometres.
Gap k lies left of column k (gap 0 at the left edge, gap `columns` at the right one).  What a gap
holds in each row is its kind (gaps.py), and the rule table gives the gate pitch across each kind,
each from the kit rules it is named after (read in gaps.py alone); a gap is as wide as the wider of
its two rows needs.  Column k sits at the left edge plus the pitches of gaps 0..k; the
cell is then rounded up to whole sites, the slack going to its last gap.  A contact shared by two
gates sits in the middle of their gap, a row's end contact licon.11 from its gate.  One row of three
gates sharing diffusion, a break, and a gate alone (pitches in um):

      gap 0   gap 1  gap 2   gap 3   gap 4     gap 5
    |<----->|<---->|<--->|<------>|<----->|<-------->|
  edge    col 0  col 1 col 2    col 3   col 4       edge
       o    |   o   |  ~  |   o         o   |    o
    [=======|=======|=====|=====]     [=====|======]
     end    contact series  end        end    end       the row's kind of each gap
     0.48    0.43   0.42   0.48        0.48   0.48+

  (o a contact, ~ a node left uncontacted, | a gate, [===] diffusion; column 3 is the empty
  column that keeps difftap.3 across the break, so gaps 3 and 4 each hold an end contact)

  end      a row's end contact beside an edge or an empty column (licon.11, licon.5a, half of
           difftap.3 to the next run or the cell edge);
  contact  a diffusion node shared by the gates either side, contacted (licon.1, licon.11);
  series   a shared node left uncontacted (poly.2 from a gate's licon.8 pad to its neighbour);
  step     a shared node between fingers of two widths (poly.7 past the wider gate, poly.4 to the
           narrower one);
  split    a P step beside a split column whose neighbour is wider than rules.pfet_split_width:
           the wider diffusion keeps licon.9 + psdm.5a from the split gate's P pad;
  lane     a gap where both rows contact one net: the two contacts in its middle, joined by a
           straight li1 wire (route/fixed.py), li.3 from a tall li1 pad on the gate each side;
  empty    no diffusion node in this row: past the row's ends where the other row has gates, or
           between two runs the router moved apart.
A gap at the cell edge where both rows contact one net is joined (Gap.joined) but keeps the edge's
pitch; no gate pad is jogged onto a joined gap.  A run of shared diffusion across inserted empty
columns keeps its diffusion: its node spans them, contacted in the gaps beside each of its gates.
The N row is bottom-aligned on the template's ndiff edge and the P row top-aligned on its pdiff
edge, so that the rails see the same diffusion edge in every cell.  Rails, pins and the router's
access spots stay on the site tracks (spec T1).
"""

from dataclasses import dataclass, field

from . import gaps as gaps_of
from . import rules
from .geom import Rect
from .rails import nearest_track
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
class Gap:
    """The space between two neighbouring gate columns, or a column and the cell edge."""

    index: int  # gap k lies left of column k
    x0: float  # the column (or edge) on its left ...
    x1: float  # ... and on its right
    kinds: dict  # row ('N', 'P') -> what the gap holds in that row (a kind of gaps.py)
    joined: str = None  # the net both rows contact in this gap, if any (a lane inside the cell)

    @property
    def mid(self) -> float:
        return rules.snap((self.x0 + self.x1) / 2)


@dataclass
class Placement:
    name: str
    width: float
    columns: int
    gates: list  # Gate
    nodes: list  # Node
    diff: list  # Rect on 'diff'
    gate_x: list = field(default_factory=list)  # x of each column
    gaps: list = field(default_factory=list)  # Gap, columns + 1 of them

    def gap_at(self, x) -> int:
        """The index of the gap that holds the li1 track nearest x (the router's spots lie on tracks
        and gate columns; a spot past the last gap counts for the last)."""
        track = nearest_track(x)
        return next((g.index for g in self.gaps if track < g.x1), self.gaps[-1].index)


def columns_x(kinds, joined=None):
    """Gate x of each column and the Gap list, from each gap's kinds in both rows and the rule
    table's pitch for each kind (gaps.pitches: the wider row sets the gap), the cell rounded up to
    whole sites with the slack in its last gap (so that the columns from the left edge keep the site
    grid where their gaps do): the one place micrometres are made."""
    n = len(kinds["N"])
    pitches = gaps_of.pitches(kinds)
    total = rules.snap(sum(pitches))
    slack = rules.snap(gaps_of.sites(total) * T.site_width - total)
    pitches[-1] = rules.snap(pitches[-1] + slack)
    gaps, x, gate_x = [], rules.origin, []
    for k in range(n):
        x1 = rules.snap(x + pitches[k])
        gaps.append(Gap(k, x, x1, {row: kinds[row][k] for row in "NP"}, joined and joined[k]))
        if k < n - 1:
            gate_x.append(x1)
        x = x1
    return gate_x, gaps


def _row_y(kind, w):
    if kind == "N":
        return T.ndiff_bottom, rules.snap(T.ndiff_bottom + w)
    return rules.snap(T.pdiff_top - w), T.pdiff_top


def _contact_offset():
    # end contact centre from its gate centre: half gate, licon.11, half licon
    return rules.snap(rules.poly_width / 2 + rules.licon_gate_space + rules.licon_size / 2)


def _diff_reach(wider: bool, contacted: bool, half_gap: float):
    """How far a finger's diffusion reaches past its gate centre on one side; `half_gap`, half the
    gap to a neighbour that shares the node."""
    if contacted:
        return _reach_past_contact(_contact_offset())
    if wider:  # a wider finger keeps poly.7 across the step
        return rules.snap(max(rules.poly_width / 2 + rules.diff_extend_gate, half_gap))
    return rules.snap(half_gap)


def _reach_past_contact(offset):
    """How far a finger's diffusion reaches past its gate centre to enclose (licon.5a) a contact
    `offset` from it."""
    return rules.snap(offset + rules.licon_size / 2 + rules.diff_enclose_licon)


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
    rows = {k: stacks[k].items for k in "NP"}
    gate_nets = {f.finger.gate for k in "NP" for f in rows[k]}
    needs_contact = gaps_of.contact_rule(sub.pins, gate_nets, rows.values())
    kinds, joined, _ = gaps_of.kinds(rows, cols, needs_contact)
    gate_x, gaps = columns_x(kinds, joined)
    columns = len(gate_x)
    width = gaps[-1].x1
    gates, nodes, diff = [], [], []
    for kind in "NP":
        items, kcols = stacks[kind].items, cols[kind]
        for idx, (item, col) in enumerate(zip(items, kcols)):
            x = gate_x[col]
            y0, y1 = _row_y(kind, item.finger.w)
            gates.append(Gate(kind, item.finger.gate, col, x, y0, y1, item.finger))
            prev = items[idx - 1] if idx and items[idx - 1].right == item.left else None
            nxt = items[idx + 1] if idx + 1 < len(items) and items[idx + 1].left == item.right else None
            gap_l = col - kcols[idx - 1] if prev else 0
            gap_r = kcols[idx + 1] - col if nxt else 0
            lane_l = gaps[col].kinds[kind] == "lane"
            lane_r = gaps[col + 1].kinds[kind] == "lane"
            if prev is None and lane_l:  # a lane's end contact lies in the middle of its gap
                reach_l = _reach_past_contact(x - gaps[col].mid)
            elif prev is None:
                reach_l = _diff_reach(False, True, 0)
            elif gap_l > 1:  # a widened node: the diffusion runs on to the middle of the empty
                reach_l = rules.snap((x - gate_x[kcols[idx - 1]]) / 2)  # columns, to its neighbour's
            else:
                reach_l = _diff_reach(item.finger.w > prev.finger.w, False, x - gaps[col].mid)
            if nxt is None and lane_r:
                reach_r = _reach_past_contact(gaps[col + 1].mid - x)
            elif nxt is None:
                reach_r = _diff_reach(False, True, 0)
            elif gap_r > 1:
                reach_r = rules.snap((gate_x[kcols[idx + 1]] - x) / 2)
            else:
                reach_r = _diff_reach(item.finger.w > nxt.finger.w, False, gaps[col + 1].mid - x)
            diff.append(Rect("diff", x - reach_l, y0, x + reach_r, y1, ""))
            # the node(s) on the left of this gate (the right end node is added by the last gate)
            if prev is None:
                nodes.append(Node(kind, item.left, gaps[col].mid if lane_l
                                  else rules.snap(x - _contact_offset()), y0, y1, True))
            elif gap_l > 1:  # two contacts, one in the gap beside each gate, both if either is
                py0, py1 = _row_y(kind, prev.finger.w)
                contact = needs_contact(item.left)
                nodes.append(Node(kind, item.left, gaps[kcols[idx - 1] + 1].mid, py0, py1, contact))
                nodes.append(Node(kind, item.left, gaps[col].mid, y0, y1, contact))
            else:
                py0, py1 = _row_y(kind, prev.finger.w)
                nodes.append(Node(kind, item.left, gaps[col].mid, max(y0, py0), min(y1, py1),
                                  needs_contact(item.left)))
            if nxt is None:
                nodes.append(Node(kind, item.right, gaps[col + 1].mid if lane_r
                                  else rules.snap(x + _contact_offset()), y0, y1, True))
    for node in nodes:
        if node.contacted:
            node.licons = _licons(node.x, node.y0, node.y1)
    return Placement(sub.name, width, columns, gates, nodes, diff, gate_x, gaps)


def as_json(placement) -> dict:
    """The placement as `obtrace place` prints it: columns, gate x, each row's contacts and the
    gaps with their kinds and pitches."""
    return {
        "width": placement.width,
        "columns": placement.columns,
        "gate_x": placement.gate_x,
        "gates": {kind: [{"column": g.column, "x": g.x, "gate": g.net, "w": g.finger.w}
                         for g in sorted(placement.gates, key=lambda g: g.column) if g.kind == kind]
                  for kind in "NP"},
        "contacts": {kind: [{"x": n.x, "net": n.net} for n in placement.nodes
                            if n.kind == kind and n.contacted] for kind in "NP"},
        "gaps": [{"x0": g.x0, "x1": g.x1, "pitch": rules.snap(g.x1 - g.x0), "N": g.kinds["N"],
                  "P": g.kinds["P"]} for g in placement.gaps],
    }
