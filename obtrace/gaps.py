"""What each gap between gate columns holds, in both rows, from the columns alone; and its pitch.

The ordering (order.py) judges arrangements by it and the placement (place.py) turns it into
micrometres, so both read one account of the gaps.  Gap k lies left of column k (gap 0 at the left
edge, gap `columns` at the right one).  A row's gap is one of rules.gap_pitch's kinds (end, contact,
series, step, split, empty; see place.py's drawing); an inner gap where both rows contact one net is a lane
in both (a straight li1 wire joins the two contacts); a gap at the edge where both do is joined but
keeps the end contacts' pitch (no lane is drawn there).
"""

import math

from . import rules
from .rules import T

RAIL_NETS = ("VPWR", "VGND")


def contact_rule(pins, gate_nets, rows):
    """needs_contact(net): a node shared by two gates is contacted where its net goes anywhere else:
    a pin, a gate, or another diffusion node.  rows: each row's fingers (Placed), left to right."""
    count = {}
    for items in rows:
        for i, item in enumerate(items):
            if not i or items[i - 1].right != item.left:
                count[item.left] = count.get(item.left, 0) + 1
            count[item.right] = count.get(item.right, 0) + 1
    return lambda net: net in pins or net in gate_nets or count.get(net, 0) > 1


def kinds(rows, cols, needs_contact):
    """What each gap holds in each row: ({'N': [kind of gap 0, ...], 'P': [...]}, joined, nets);
    columns + 1 gaps each.  rows: 'N'/'P' -> fingers (Placed) left to right; cols: their columns.
    joined[k]: the net both rows contact in gap k, or None; nets[row][k]: the net that row contacts
    in gap k, or None."""
    columns = max(list(cols["N"]) + list(cols["P"]), default=-1) + 1
    out, nets = {}, {}
    for kind in "NP":
        row = ["empty"] * (columns + 1)
        net = [None] * (columns + 1)
        items, kcols = rows[kind], cols[kind]
        for idx, (item, col) in enumerate(zip(items, kcols)):
            prev = idx and items[idx - 1].right == item.left
            nxt = idx + 1 < len(items) and items[idx + 1].left == item.right
            contacted = prev and needs_contact(item.left)
            shared = "contact" if contacted else "series"
            if not prev:
                row[col], net[col] = "end", item.left  # the row's end contact, left of the gate
            elif kcols[idx - 1] + 1 < col:  # a widened node: contacted beside each gate
                row[kcols[idx - 1] + 1] = row[col] = shared
                if contacted:
                    net[kcols[idx - 1] + 1] = net[col] = item.left
            else:
                # fingers of two widths: the wider finger's diffusion ends beside the narrower's poly
                row[col] = "step" if items[idx - 1].finger.w != item.finger.w else shared
                if contacted:
                    net[col] = item.left
            if not nxt:
                row[col + 1], net[col + 1] = "end", item.right
        out[kind], nets[kind] = row, net
    _split_steps(out["P"], rows, cols)
    joined = [n if n is not None and n == nets["P"][k] and n not in RAIL_NETS else None
              for k, n in enumerate(nets["N"])]
    for k in range(1, columns):
        if joined[k] is not None:
            out["N"][k] = out["P"][k] = "lane"
    return out, joined, nets


def _split_steps(p_row, rows, cols):
    """A P gap between a split column (its N and P gates on different nets) and a P finger wider
    than rules.pfet_split_width that shares diffusion with it is a split step: the wider diffusion
    stays clear of the split gate's P pad (route/pads.py), which lies below the narrower finger."""
    gate = {kind: {c: it.finger.gate for it, c in zip(rows[kind], cols[kind])} for kind in "NP"}
    split = {c for c, g in gate["P"].items() if c in gate["N"] and gate["N"][c] != g}
    width = {c: it.finger.w for it, c in zip(rows["P"], cols["P"])}
    wide = {c for c, w in width.items() if w > rules.pfet_split_width + 1e-9}
    for k in range(1, len(p_row) - 1):
        a, b = k - 1, k  # the columns either side of gap k
        if p_row[k] in ("contact", "series", "step") and a in width and b in width and (
                (a in split and b in wide) or (b in split and a in wide)):
            p_row[k] = "split"


def pitches(kinds):
    """um across each gap: the rule table's pitch for the kind of each row, the wider row's."""
    n = len(kinds["N"])
    return [max((rules.edge_pitch if k in (0, n - 1) else rules.gap_pitch)[kinds[row][k]]
                for row in "NP") for k in range(n)]


def sites(width):
    """Whole sites a cell of `width` um of gaps takes."""
    return math.ceil(width / T.site_width - 1e-6)


def least_width(fingers, breaks):
    """um no row of `fingers` fingers and `breaks` diffusion breaks is narrower than: its gates at
    the narrowest pitch the rule table allows between two that share diffusion, each break two end
    contacts' gaps, an end contact's gap at each cell edge."""
    if not fingers:
        return 0.0
    shared = min(rules.gap_pitch[k] for k in ("series", "contact", "step", "lane"))
    return rules.snap(2 * rules.edge_pitch["end"] + 2 * breaks * rules.gap_pitch["end"]
                      + (fingers - breaks - 1) * shared)
