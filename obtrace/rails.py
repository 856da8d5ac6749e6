"""The rails every row cell shares with its neighbours: met1 (the VPWR and VGND pins), li1 strapped
to it, and where the body pins' abstract lies; and the li1 tracks at the site centres (spec T1),
which the rails' mcons, the pins and the router's access spots keep whatever the gate pitch."""

from . import rules
from .geom import Rect, square
from .rules import T

RAIL_Y = {"VGND": rules.vgnd_rail_y, "VPWR": T.height}
# body pins: tied to their supply by the tap cells, so their abstract lies on that supply's rail
BODY_RAIL = {"VNB": "VGND", "VPB": "VPWR"}


def li_tracks(width):
    """The x of every li1 track of a cell `width` wide: one at each site's centre."""
    n = int(round(width / T.site_width))
    return [rules.snap(T.li_track_offset + k * T.site_width) for k in range(n)]


def nearest_track(x):
    """The li1 track nearest x (half way between two, as Python's round takes the quotient)."""
    k = round((x - T.li_track_offset) / T.site_width)
    return rules.snap(T.li_track_offset + k * T.site_width)


def rail_shapes(width):
    """The met1 rails, the pins VPWR and VGND."""
    h = T.rail_width / 2
    return {net: [Rect("met1", rules.origin, y - h, width, y + h, net)] for net, y in RAIL_Y.items()}


def rail_contacts(width):
    """The li1 rails from edge to edge, each strapped to its met1 rail by an mcon on every li1 track,
    as hs cells draw them: a neighbour's li1 rail then merges with ours."""
    out = []
    h = T.li_rail_half
    for net, y in RAIL_Y.items():
        out.append(Rect("li1", rules.origin + rules.li_rail_inset, y - h,
                        width - rules.li_rail_inset, y + h, net))
        for x in li_tracks(width):
            out.append(square("mcon", x, y, rules.mcon_size, net))
    return out


def body_abstract(name):
    """LEF geometry of a body pin (VPB, VNB): a met1 square in the corner of its supply's rail, inside
    the cell, as the hs LEF gives it.  A pin without geometry makes OpenROAD warn for every instance
    (ODB-0034); the hs tech LEF has no nwell or pwell layer to put it on."""
    y = RAIL_Y[BODY_RAIL[name]]
    side = T.rail_width / 2
    y0 = y if y == rules.vgnd_rail_y else y - side
    return [Rect("met1", rules.origin, y0, rules.origin + side, y0 + side, name)]
