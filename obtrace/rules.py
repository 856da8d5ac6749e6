"""The one rule table: SKY130 rules the cells rely on, and the Obtrace template built from them.

Every coordinate the generator draws is computed from the names in this module; no other module of
the package holds a numeric coordinate (tests/test_rules_only.py enforces it).  Units are micrometres.
Rule names follow the kit's own decks (Magic sky130A.tech, sky130A.lydrc, sky130A_mr.drc); the values
were read from those files (Kit notes: verified commands, verdicts and pitfalls, part A section 6).
"""

import math
from dataclasses import dataclass

# ---------------------------------------------------------------------------------------------
# Manufacturing grid
grid = 0.005  # x.1b
dbu = 0.001  # GDS database unit (1 nm)
gds_unit = 1e-6  # user unit of the GDS files: 1 um
gds_precision = 1e-9  # database unit in metres
nm_per_um = 1000
origin = 0.0  # every cell has its lower-left corner at the origin
vgnd_rail_y = origin  # the rails run along the bottom and top cell edges

# ---------------------------------------------------------------------------------------------
# Kit rules
diff_width = 0.15  # difftap.1
diff_space = 0.27  # difftap.3 (diff to diff, tap to tap, non-butting diff to tap)
gate_width_min = 0.42  # difftap.2
gate_width_min_nfet_stdcell = 0.36  # difftap.2 inside areaid.standardc (nfet only here)
ndiff_nwell_space = 0.34  # difftap.9
nwell_enclose_pdiff = 0.18  # difftap.8
nwell_enclose_ntap = 0.18  # difftap.10
ptap_nwell_space = 0.13  # difftap.11
tap_area_min = 0.07011  # nsd.10b / psd.10b

poly_width = 0.15  # poly.1a (also the drawn gate length L)
poly_space = 0.21  # poly.2
poly_diff_space = 0.075  # poly.4
diff_extend_gate = 0.25  # poly.7
poly_endcap = 0.13  # poly.8

licon_size = 0.17  # licon.1
licon_space = 0.17  # licon.2
diff_enclose_licon = 0.04  # licon.5a
diff_enclose_licon_one_dir = 0.06  # licon.5c
tap_enclose_licon_one_dir = 0.12  # licon.7
poly_enclose_licon = 0.05  # licon.8
poly_enclose_licon_one_dir = 0.08  # licon.8a
licon_gate_space = 0.055  # licon.11 (0.05 inside 81/4; the larger value is kept as margin)
poly_licon_diff_space = 0.19  # licon.14
poly_licon_pdiff_space = 0.235  # licon.9 + psdm.5a
npc_enclose_poly_licon = 0.10  # licon.15
diff_licon_npc_space = 0.09  # licon.13

li_width = 0.17  # li.1
li_space = 0.17  # li.3
li_enclose_licon_one_dir = 0.08  # li.5
li_area_min = 0.0561  # li.6

mcon_size = 0.17  # ct.1
mcon_space = 0.19  # ct.2
met1_width = 0.14  # m1.1
met1_space = 0.14  # m1.2
met1_enclose_mcon = 0.03  # m1.4
met1_enclose_mcon_one_dir = 0.06  # m1.5
met1_area_min = 0.083  # m1.6

nwell_width = 0.84  # nwell.1
nwell_space = 1.27  # nwell.2a
implant_width = 0.38  # nsd.1 / psd.1
implant_space = 0.38  # nsd.2 / psd.2
implant_enclose_diff = 0.125  # nsd.5a / psd.5a
implant_area_min = 0.265  # nsd.10a / psd.10a
npc_width = 0.27  # npc.1
npc_space = 0.27  # npc.2
npc_gate_space = 0.09  # npc.4
hvtp_width = 0.38  # hvtp.1
hvtp_space = 0.38  # hvtp.2
hvtp_enclose_gate = 0.18  # hvtp.3
lvtn_hvtp_space = 0.38  # lvtn.9 (K1; Magic checks lvt to hvt gates, 0.74)
latchup_tap_distance = 15.0  # LU.2 / LU.3
tapcell_distance = 14.0  # tap pitch used by the block flow (ORFS sky130hs tapcell.tcl), under LU.2/3
# um between the tapped cells stacked in one DRC run (signoff/arrays.py --batch): past the reach of
# every rule between two shapes (the largest, latch-up's tap distance, 15 um) so no cell sees another
drc_batch_gap = 20.0

# ---------------------------------------------------------------------------------------------
# Devices
gate_length = poly_width
nfet_model = "nfet_01v8"
pfet_model = "pfet_01v8_hvt"
kit_prefix = "sky130_fd_pr__"
# Magic names a standard-cell nfet narrower than difftap.2's 0.42 'special_nfet_01v8'.
nfet_stdcell_model = "special_nfet_01v8"

# ---------------------------------------------------------------------------------------------
# GDS layers (layer, datatype), from $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp
LAYER = {
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "nwell_pin": (64, 16),
    "pwell_label": (64, 59),
    "pwell_pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "stdc": (81, 4),  # areaid.standardc
    "boundary": (235, 4),  # prBoundary
}


def snap(v: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(v / grid) * grid, 4)


def snap_down(v: float) -> float:
    return round(math.floor(v / grid + 1e-6) * grid, 4)


def snap_up(v: float, step: float = grid) -> float:
    """Up to the manufacturing grid (or another step of it)."""
    n = v / step
    return round((int(n) + (1 if n - int(n) > 1e-6 else 0)) * step, 4)


# ---------------------------------------------------------------------------------------------
# The edges of the kit's sky130_fd_sc_hs cells, which share rows with ours (same 3.33 um row, same
# 0.48 um site): measured at the left and right edges of the 390 hs cells of
# $FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds (Kit notes, A.4 item 10).  Our
# cells draw the edges the same way, so that any hs cell may stand beside any of ours, either way
# round, and rows of either may share a rail.  No hs shape is copied: the template is built from
# these edges and the kit rules below.
hs_rail_half = 0.245  # met1 rails 0.49 wide, centred on the bottom and top cell edges (every hs cell)
hs_nwell_bottom = 1.66  # n-well bottom at every hs cell edge: one grid lower, our well's overhang
# comes 0.335 um from the n-diffusion of hs and3_1, o211a_1, a21bo_1, maj3_1 (difftap.9 0.34)
hs_well_overhang = 0.19  # nwell past the left, right and top edges, nsdm below the bottom edge and
# psdm above the top edge (every hs cell)
hs_psdm_edge_bottom_min = 1.655  # the lowest bottom of the P implant band at an hs cell edge (fills,
# decaps, dlymetal cells; others 1.66-2.165)
hs_lvtn_inset = 0.19  # hs nfets are lvt: lvtn starts 0.19 inside the left and right edges, up to y 1.5
# npc at hs cell edges: bands reaching above 1 um start at 0.135-1.41 and end at 1.695-2.155; the
# others end by 0.605.  Our band must overlap the first kind by npc.1 and keep npc.2 from the second.
hs_npc_edge_bottom_max = 1.41
hs_npc_edge_top_min = 1.695
hs_npc_edge_low_top = 0.605
hd_rail_half = 0.24  # sky130_fd_sc_hd met1 rails, 0.48 wide (kit LEF): only for the in-cell met1 report
li_rail_inset = 0.0  # the li1 rails run from edge to edge, as every hs cell's do: a rail ending short
# of the edge would face a neighbour's rail end closer than li.3

# ---------------------------------------------------------------------------------------------
# The template.  Rows are mirrored in Y on alternate rows, sharing the rail; every feature that is not
# meant to merge with a neighbour keeps half its spacing rule from the cell edge (the full rule where
# hs draws that layer up to its edge: npc).
@dataclass(frozen=True)
class Template:
    site_name: str
    site_width: float
    met1_pitch: float
    met1_tracks: int
    height: float
    rail_width: float  # met1 rails
    li_rail_half: float  # li1 rails, full width, centred on the bottom and top edges
    # li1 pin tracks run vertically at x = site_width/2 + k * site_width
    li_track_offset: float
    met1_track_offset: float
    ndiff_bottom: float
    ndiff_top_max: float
    gate_contact_y: float
    pdiff_bottom_min: float
    pdiff_top: float
    well_edge: float  # nwell and implant edge between the N and P halves
    nwell_top: float
    nwell_overhang: float  # nwell past the left and right cell edges
    nsdm_bottom: float  # the N implant band reaches below the cell ...
    psdm_top: float  # ... and the P band above it, as hs's do
    hvtp_inset: float  # hvtp kept this far inside the left and right edges (hs lvtn beside it)
    hvtp_top: float  # ... and below the top edge (our hvtp in the mirrored row above)
    # the tap cell: a p-tap in the N half, an n-tap in the P half, each in its own implant
    ptap_implant: tuple  # (y0, y1) of the psdm around the p-tap
    ntap_implant: tuple  # (y0, y1) of the nsdm around the n-tap
    tap_half_x: float  # half width of a tap in x
    npc_bottom: float
    npc_top: float
    nwell_label_y: float  # the VPB label (and the n-well probe of sign-off), on the n-well
    sub_label_y: float  # the VNB label (and the substrate probe), on the p substrate
    diff_edge_margin: float  # diff to the left/right cell edge
    poly_edge_margin: float
    li_edge_margin: float
    npc_edge_margin: float
    gate_pitch: float


def _template() -> Template:
    site_width = 0.48
    met1_pitch = 0.37
    met1_tracks = 9
    height = snap(met1_pitch * met1_tracks)  # 3.33
    rail_width = snap(2 * hs_rail_half)  # 0.49, as hs; the block's followpins sit inside it
    li_rail_half = snap(mcon_size / 2)  # the li1 rail just covers its mcons (ct.4)

    # Both halves keep their li1 contacts li.3 from the li1 rails: the lowest licon is licon.5c
    # inside the diffusion and li.5 inside its li1
    ndiff_bottom = snap_up(li_rail_half + li_space + li_enclose_licon_one_dir
                           - diff_enclose_licon_one_dir)
    # Gate contacts sit on the met1 track below the well edge, so that an input pin on li1 covers a
    # met1 track crossing.
    well_edge = hs_nwell_bottom
    gate_contact_y = snap(met1_pitch / 2 + 3 * met1_pitch)
    ndiff_top_max = snap(min(gate_contact_y - licon_size / 2 - poly_licon_diff_space,
                             well_edge - ndiff_nwell_space))
    pdiff_bottom_min = snap_up(max(gate_contact_y + licon_size / 2 + poly_licon_pdiff_space,
                                   well_edge + nwell_enclose_pdiff))

    # hvtp: hvtp.2 from the hvtp of a mirrored row above (half of it each) and lvtn.9 from the hs
    # lvtn beside the cell; our pfet gates stay hvtp.3 inside it
    hvtp_top = snap(height - hvtp_space / 2)
    hvtp_inset = snap(lvtn_hvtp_space - hs_lvtn_inset)
    pdiff_top = snap(min(hvtp_top - hvtp_enclose_gate,
                         height - li_rail_half - li_space - li_enclose_licon_one_dir
                         + diff_enclose_licon_one_dir))

    nwell_top = snap(height + hs_well_overhang)
    nwell_overhang = hs_well_overhang

    # Taps, inside the tap cell: each implant keeps nsd.2/psd.2 from the same implant of the other
    # half's band (of this cell and of its neighbours) and, across a shared rail, from its mirror
    ptap_implant = (snap(implant_space / 2), snap(min(well_edge, hs_psdm_edge_bottom_min) - implant_space))
    ntap_implant = (snap(well_edge + implant_space), snap(height - implant_space / 2))
    tap_half_x = snap_down(site_width / 2 - diff_space / 2)

    # The npc band between the rows, as far as npc.4 lets it from the gates: it then overlaps every
    # hs npc band met at a cell edge by npc.1 or more (checked below)
    npc_bottom = snap(ndiff_top_max + npc_gate_space)
    npc_top = snap(pdiff_bottom_min - npc_gate_space)

    return Template(
        site_name="obcore",
        site_width=site_width,
        met1_pitch=met1_pitch,
        met1_tracks=met1_tracks,
        height=height,
        rail_width=rail_width,
        li_rail_half=li_rail_half,
        li_track_offset=snap(site_width / 2),
        met1_track_offset=snap(met1_pitch / 2),
        ndiff_bottom=ndiff_bottom,
        ndiff_top_max=ndiff_top_max,
        gate_contact_y=gate_contact_y,
        pdiff_bottom_min=pdiff_bottom_min,
        pdiff_top=pdiff_top,
        well_edge=well_edge,
        nwell_top=nwell_top,
        nwell_overhang=nwell_overhang,
        nsdm_bottom=snap(-hs_well_overhang),
        psdm_top=snap(height + hs_well_overhang),
        hvtp_inset=hvtp_inset,
        hvtp_top=hvtp_top,
        ptap_implant=ptap_implant,
        ntap_implant=ntap_implant,
        tap_half_x=tap_half_x,
        npc_bottom=npc_bottom,
        npc_top=npc_top,
        nwell_label_y=snap((well_edge + height) / 2),
        sub_label_y=snap(well_edge / 2),
        diff_edge_margin=snap_up(diff_space / 2),
        poly_edge_margin=snap_up(poly_space / 2),
        li_edge_margin=snap_up(li_space / 2),
        npc_edge_margin=npc_space,
        gate_pitch=site_width,
    )


T = _template()

# Our npc band beside any hs band at a shared edge: one piece at least npc.1 tall, or npc.2 apart
assert min(T.npc_top, hs_npc_edge_top_min) - max(T.npc_bottom, hs_npc_edge_bottom_max) >= npc_width - 1e-9
assert T.npc_bottom - hs_npc_edge_low_top >= npc_space - 1e-9

# The gate pitch across each kind of gap: what a gap between two gate columns (gap_pitch) or between
# a column and the cell edge (edge_pitch) holds in a row (obtrace/place.py draws the kinds); the wider
# row sets the gap.  Gates sit on a sub-grid of the manufacturing grid (gate_grid), so that the middle
# of every gap, where a shared contact goes, lies on the manufacturing grid; the cell's width is then
# rounded up to whole sites.
gate_grid = snap(2 * grid)


def snap_gate(v: float) -> float:
    """Up to the gate sub-grid."""
    return snap_up(v, gate_grid)


# a gate pad's poly is licon.8 wide across (see Gate contacts below)
pad_poly_half_w = snap_up(licon_size / 2 + poly_enclose_licon)  # licon.8
# end contact: a row's contact beside the cell edge or an empty column, licon.11 from its gate, its
# diffusion licon.5a past it
end_reach = snap(poly_width / 2 + licon_gate_space + licon_size + diff_enclose_licon)
# poly.2 from a gate's licon.8 pad to the neighbouring gate
beside_pad = snap_gate(poly_width / 2 + pad_poly_half_w + poly_space)
# a lane's contact from the gate beside it: li.3 between its li1 wire and a tall li1 pad (li.1 wide)
# on the gate
lane_reach = snap_gate(li_width / 2 + li_space + li_width / 2)
gap_pitch = {
    "series": beside_pad,  # an uncontacted series node
    # a shared contact: licon.11 from each gate to its licon (licon.1)
    "contact": snap_gate(poly_width + 2 * licon_gate_space + licon_size),
    # a shared node between fingers of two widths, contacted or not: the wider finger's diffusion runs
    # poly.7 past its gate and ends poly.4 from the narrower finger's gate
    "step": snap_gate(poly_width + diff_extend_gate + poly_diff_space),
    # a row's end contact beside an empty column: half of difftap.3 to the next run's diffusion
    "end": snap_gate(end_reach + diff_space / 2),
    # a lane: a straight li1 wire from the N contact to the P contact of one net, li.3 from a tall li1
    # pad (li.1 wide) on the gate each side
    "lane": snap_gate(2 * lane_reach),
    # nothing of this row between the columns: the other row's need, or poly.2 beside a pad
    "empty": beside_pad,
    # a P finger wider than pfet_split_width sharing diffusion with a split column's P finger: the
    # wider diffusion reaches poly.7 past its own gate and ends licon.9 + psdm.5a from the split
    # gate's P pad licon (below the narrower diffusion, level with the wider one) and poly.4 from its
    # pad poly
    "split": snap_gate(poly_width / 2 + diff_extend_gate
                       + max(licon_size / 2 + poly_licon_pdiff_space, pad_poly_half_w + poly_diff_space)),
}
edge_pitch = {
    "end": snap_gate(end_reach + T.diff_edge_margin),  # difftap.3 halved at the cell edge
    "empty": snap_gate(pad_poly_half_w + T.poly_edge_margin),  # poly.2 halved beside a pad
}

# Largest device widths that fit the template: the folding heights.
nfet_fold_width = round(T.ndiff_top_max - T.ndiff_bottom, 4)
pfet_fold_width = round(T.pdiff_top - T.pdiff_bottom_min, 4)

# ---------------------------------------------------------------------------------------------
# Gate contacts.  A pad is a licon on poly with its li1, centred on a met1 track (a routing level)
# either on its gate column or on the li1 track beside it.  Poly pads are licon.8 wide across and
# licon.8a long, li1 pads li.5 long and tall enough for li.6.
pad_poly_half_h = snap_up(licon_size / 2 + poly_enclose_licon_one_dir)  # licon.8a
pad_li_half_h = snap_up(max(licon_size / 2 + li_enclose_licon_one_dir,
                            li_area_min / li_width / 2))  # li.5, li.6
# a pad may slide this far off its level, where li.3 needs it: a tall li1 pad on the common contact
# row then keeps li.3 from the li1 of a contact on the tallest N diffusion
pad_slide = snap_up(T.ndiff_top_max - diff_enclose_licon_one_dir + li_enclose_licon_one_dir + li_space
                    + pad_li_half_h - T.gate_contact_y)
routing_levels = tuple(snap(T.met1_track_offset + k * T.met1_pitch)
                       for k in range(1, T.met1_tracks - 1))  # inside the rails
# A split column (N and P gates on different nets) contacts its N gate on the common contact row
# and its P gate on the lowest level whose poly pad keeps poly.2 from the N pad; the P finger must
# then end licon.9 + psdm.5a above that pad, which bounds its width (and its neighbours' in the row).
split_pad_y = min(y for y in routing_levels
                  if y - pad_poly_half_h >= T.gate_contact_y + pad_poly_half_h + poly_space - 1e-9)
pfet_split_width = snap(T.pdiff_top - (split_pad_y + licon_size / 2 + poly_licon_pdiff_space))

# ---------------------------------------------------------------------------------------------
# The in-cell router (obtrace/route/): PathFinder-style negotiated congestion on a grid of li1
# (li1 tracks x met1 levels), met1 on the same grid and mcon between them.  Costs are per um of
# wire and per via; met1 costs more than li1 so that it is used only where li1 is blocked.
route_li_cost = 1.0
route_met1_cost = 4.0
# the narrowest cell's placement is routed again at each of these (met1 cost over a lane, times that
# elsewhere), and the routing with the least met1 kept: which nets end on met1 turns on the order the
# negotiation settles them in, and met1 dear off the lanes brings a net that crosses one back to li1
# past it (a short bridge)
route_met1_costs_final = ((3.0, 1.0), (5.0, 1.0), (4.0, 4.0), (4.0, 8.0))
route_mcon_cost = 1.5
route_step_cost = 0.05  # every node and edge: what present sharing and history multiply
route_pad_jog_cost = 0.3  # a gate pad on the li1 track beside its gate rather than on the gate
route_pad_level_cost = 1.0  # per um of pad height away from the common contact row
# a contact this close to a li1 track joins the nodes on the track (its link covers the difference):
# no two columns of nodes nearly on top of each other
route_track_snap = 0.03
route_iterations = 40  # rip-up and reroute rounds before a cell is widened
route_present_first = 0.5  # cost of sharing a resource with one other net, first round
route_present_growth = 1.3  # ... multiplied every round
route_history_step = 0.5  # cost added to a resource for every round it stays shared
route_widen_tries = 11  # columns added one at a time before the router gives up
route_widen_places = 2  # places tried for each added column, by each of the two measures (search.py)
route_arrangements = 8  # arrangements of the rows routed (the narrowest cell is kept) ...
route_attempts = 40  # ... within this many routings in all, the shrinking of the routed cell included
# the arrangements ordered for lanes are routed within this many; where none routes, those ordered for
# track density have the rest
route_attempts_first = 20
# fillers one drawing may add (route/draw.py fill): fillers that open new slots beside each other can go
# on a grid step at a time (a 12-device latch's output net did); the most any library cell or
# test case needs is 22 (ob_gen15_case)
route_fill_limit = 64

# Ordering (obtrace/order.py): row sequences kept per row and search steps per row (each of its two
# searches: the first found, then spread over every branch), pairs scored, and the joint
# improvement's starts, evaluations and moves (counts, never time)
order_sequence_limit = 400
order_search_steps = 200000
order_pair_limit = 4000
order_starts = 8  # arrangements of the pairing search that the joint improvement starts from
order_improve_steps = 50000  # evaluations of the joint improvement, shared by its starts
order_move_run = 4  # longest run of fingers the improvement moves at once
