"""Gate pads: where a gate piece may take its licon on poly, on each routing level between its
diffusions, on its gate (li1 tall or wide) or jogged to the gap beside it, each keeping its rules to
its own diffusion, the diffusion around it and the cell edge (conflicts with other shapes are the
grid's business)."""

from .. import rules
from ..geom import Rect, centred, square, x_gap
from ..rules import T
from .shapes import TOL, half_li, half_poly, sq_gap

def pad_npc(x, y, net):
    """npc around a pad off the common row (licon.15); a box closer to the band than npc.2 is drawn
    on to it, so that the two are one shape."""
    half = rules.licon_size / 2 + rules.npc_enclose_poly_licon
    box = centred("npc", x, y, half, half, net)
    if T.npc_top <= box.y0 < T.npc_top + rules.npc_space - TOL:
        box = Rect("npc", box.x0, T.npc_top, box.x1, box.y1, net)
    elif T.npc_bottom - rules.npc_space + TOL < box.y1 <= T.npc_bottom:
        box = Rect("npc", box.x0, box.y0, box.x1, T.npc_bottom, net)
    return box


def npc_clear(f, placement):
    """npc (a pad's box or a filler) keeps npc.4 from every gate and licon.13 from every diffusion
    contact."""
    for g in placement.gates:
        if sq_gap(f, Rect("poly", g.x - half_poly, g.y0, g.x + half_poly, g.y1)) < rules.npc_gate_space - TOL:
            return False
    return all(sq_gap(f, c) >= rules.diff_licon_npc_space - TOL
               for node in placement.nodes for c in node.licons)



def candidates(grid, pc):
    """(x, y, shapes, cost) of every pad of gate piece `pc` that keeps the rules to its own diffusion,
    the diffusion around it and the cell edge."""
    gaps = grid.placement.gaps
    fixed_li = [f for f in grid.fixed if f.layer == "li1" and f.net != pc.net]
    for y in grid.levels:
        if not pc.gap_lo < y < pc.gap_hi:
            continue  # (a pad may slide rules.pad_slide off its level, see below)
        # li1 over the pad licon: tall (li.5 above and below) or wide (li.5 left and right; it
        # reaches the gaps beside a gate, but leaves the levels above and below free)
        jogs = [(g.mid, False) for g in (gaps[pc.column], gaps[pc.column + 1])
                if g.joined is None]  # never onto a lane, nor a joined edge contact
        for x_pad, wide in [(pc.x, False), (pc.x, True)] + jogs:
            on_level = pad_shapes(grid, pc, x_pad, y, wide)
            if on_level is not None and _li_clear(on_level, fixed_li):
                tries = [(y, on_level)]
            else:  # slid off its level only where li.3 to a fixed shape needs it
                tries = [(y_pad, pad_shapes(grid, pc, x_pad, y_pad, wide))
                         for y_pad in (rules.snap(y + rules.pad_slide), rules.snap(y - rules.pad_slide))]
            for y_pad, shapes in tries:
                if shapes is None or not _li_clear(shapes, fixed_li):
                    continue
                cost = rules.route_pad_level_cost * abs(y_pad - T.gate_contact_y)
                if x_pad != pc.x:
                    cost += rules.route_pad_jog_cost
                yield x_pad, y, y_pad, shapes, cost


def _li_clear(shapes, fixed_li):
    """The pad's li1 keeps li.3 from every fixed li1 of another net (diffusion contacts, lanes)."""
    return all(sq_gap(s, f) >= rules.li_space - TOL for s in shapes if s.layer == "li1"
               for f in fixed_li)


def pad_shapes(grid, pc, x_pad, y, wide):
    """The shapes of one pad, or None where it breaks a rule to the diffusion or the cell edge."""
    net = pc.net
    licon = square("licon", x_pad, y, rules.licon_size, net)
    # a jogged pad reaches back over its gate in one piece, as tall as the pad: no notch
    pad = Rect("poly", min(x_pad - rules.pad_poly_half_w, pc.x - half_poly), y - rules.pad_poly_half_h,
               max(x_pad + rules.pad_poly_half_w, pc.x + half_poly), y + rules.pad_poly_half_h, net)
    poly = [pad]
    reach_lo = y - rules.pad_poly_half_h
    reach_hi = y + rules.pad_poly_half_h
    if reach_lo > pc.y1:  # the strip climbs to the pad
        poly.append(Rect("poly", pc.x - half_poly, pc.y1 - half_poly, pc.x + half_poly, reach_hi, net))
    if reach_hi < pc.y0:
        poly.append(Rect("poly", pc.x - half_poly, reach_lo, pc.x + half_poly, pc.y0 + half_poly, net))
    if wide:
        li = centred("li1", x_pad, y, rules.pad_li_half_h, half_li, net)
    else:
        li = centred("li1", x_pad, y, half_li, rules.pad_li_half_h, net)
    shapes = poly + [licon, li]
    npc_half = rules.licon_size / 2 + rules.npc_enclose_poly_licon
    if y - npc_half < T.npc_bottom - TOL or y + npc_half > T.npc_top + TOL:  # licon.15 past the band
        shapes.append(pad_npc(x_pad, y, net))
    # the cell edge: half the spacing rules
    for s in shapes:
        margin = {"poly": T.poly_edge_margin, "li1": T.li_edge_margin,
                  "npc": T.npc_edge_margin}.get(s.layer, rules.origin)
        if s.x0 < margin - TOL or s.x1 > grid.width - margin + TOL:
            return None
    # the diffusion: licon.14 / licon.9+psdm.5a to the licon, poly.4 to the pad poly; a strip
    # extension continues its own gate, so its own diffusion is not field poly's business
    own = (pc.y0 + rules.poly_endcap, pc.y1 - rules.poly_endcap)
    for d, kind in grid.diffs:
        space = rules.poly_licon_diff_space if kind == "N" else rules.poly_licon_pdiff_space
        if sq_gap(licon, d) < space - TOL:
            return None
        for s in poly:
            is_strip = abs(s.x0 - (pc.x - half_poly)) < TOL and abs(s.x1 - (pc.x + half_poly)) < TOL
            if is_strip and x_gap(s, d) < -TOL and d.y0 < own[1] + TOL and d.y1 > own[0] - TOL:
                continue
            if sq_gap(s, d) < rules.poly_diff_space - TOL:
                return None
    if not all(npc_clear(s, grid.placement) for s in shapes if s.layer == "npc"):
        return None
    return shapes
