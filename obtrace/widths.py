"""Width reports: the synthesiser's test cases, tests/cases/widths.md (make widths), and the library
cells beside the kit's, lib/obtrace_sc/area.md (make area).

    python -m obtrace.widths CDL... --out FILE
    python -m obtrace.widths --area LEF... --out FILE

For each case: its devices and fingers, the columns of its arrangement, a lower bound on its width
(the row that needs most at the rule table's narrowest pitches, lower_bound), the
width drawn (the router may have added columns), and the sky130_fd_sc_hs cell of the same function
where one exists, with its width read from the kit flow's hs LEF.  For the library: each cell's
width in sites and area beside the hs cell of the same function (sites) and the hd one (um2, from the
kit's hd LEF), and the share of the area between the rails that met1 covers in each (from the GDS:
ours beside its LEF, the kit's where it lies).  Both reports also give each width as drawn at the
last commit before the widths moved (BEFORE_AT), BEFORE.
"""

import argparse
import math
import re
from pathlib import Path

import gdstk

from . import cdl, fold, gaps, gds, kit, order, rules
from .cell import build
from .rules import T

# the hs cell of the same function (a name, not a figure: the width is read from the hs LEF)
HS_EQUIVALENT = {
    "ob_nand2_case": "nand2_1", "ob_nor2_case": "nor2_1", "ob_nand3_case": "nand3_1",
    "ob_aoi21_case": "a21oi_1", "ob_oai22_case": "o22ai_1", "ob_mux2_case": "mux2_1",
    "ob_dff_case": "dfxtp_1", "ob_and2_4_case": "and2_4", "ob_sdlclkp_case": "sdlclkp_1",
    "ob_dlclkp4_case": "dlclkp_4", "ob_dlrbp_case": "dlrbp_1", "ob_dfbbp_case": "dfxbp_1",
    "ob_sdff_case": "sdfxtp_1",
}
# widths in sites at bc37a5d, before the ordering kept each row at its minimum of breaks (spec T4) and
# paired rows from sequences spread over the whole row (the scan-mux flip-flop did not route then)
BEFORE = {
    "ob_inv_1": 2, "ob_dlxtp_1": 13, "ob_dlxtn_1": 12, "ob_dlclkp_1": 12, "ob_tapvpwrvgnd_1": 1,
    "ob_fill_1": 1, "ob_and2_4_case": 8, "ob_aoi21_case": 4, "ob_break_case": 6,
    "ob_c2mos_latch_case": 8, "ob_dfbbp_case": 23, "ob_dff_case": 20, "ob_dlclkn_case": 14,
    "ob_dlclkp4_case": 17, "ob_dlrbp_case": 20, "ob_mux2_case": 9, "ob_nand2_case": 3,
    "ob_nand3_case": 4, "ob_nor2_case": 3, "ob_oai22_case": 5, "ob_sdlclkp_case": 17,
    "ob_two_inv_case": 4, "ob_wide_case": 3,
}
BEFORE_AT = "bc37a5d"
HD_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
MET1 = rules.LAYER["met1"]
HD_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
LIB_PREFIX = "ob_"  # a library cell is named after the kit cell of its function: ob_dlxtp_1 ~ dlxtp_1


def lef_sizes(text, lib):
    """{macro name less the prefix `lib`: (width, height)} of every MACRO of a LEF text."""
    found = re.findall(rf"^MACRO (?:{lib})?(\S+)\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    return {name: (float(w), float(h)) for name, w, h in found}


def hs_sites():
    sizes = lef_sizes(kit.hs_file(kit.HS_LEF).read_text(), "sky130_fd_sc_hs__")
    return {name: round(w / T.site_width) for name, (w, _) in sizes.items()}


def hd_areas():
    sizes = lef_sizes(kit.kit_file(HD_LEF).read_text(), "sky130_fd_sc_hd__")
    return {name: round(w * h, 4) for name, (w, h) in sizes.items()}


def met1_share(cell, rail_half):
    """Share of the cell's area between its rails that met1 (drawing) covers, from its 81/4 box."""
    stdc = cell.get_polygons(layer=rules.LAYER["stdc"][0], datatype=rules.LAYER["stdc"][1])
    if not stdc:
        raise ValueError(f"{cell.name}: no 81/4 (areaid.standardc) box to measure met1 against")
    (x0, y0), (x1, y1) = gdstk.Polygon([q for p in stdc for q in p.points]).bounding_box()
    inner = gdstk.rectangle((x0, y0 + rail_half), (x1, y1 - rail_half))
    met1 = cell.get_polygons(layer=MET1[0], datatype=MET1[1])
    covered = gdstk.boolean(gdstk.boolean(met1, [], "or"), inner, "and") if met1 else []
    return sum(p.area() for p in covered) / inner.area()


def built_met1_share(cell):
    """met1_share of a cell as built (obtrace.cell.Cell), drawn as its GDS would hold it."""
    return met1_share(gds.to_library(cell).cells[0], rules.T.rail_width / 2)


def _kit_cells(path):
    return {c.name: c for c in gdstk.read_gds(str(path)).cells}


def area_text(lefs):
    """lib/obtrace_sc/area.md from the cells' LEF files (their GDS beside them), in the order given."""
    hs, hd = hs_sites(), hd_areas()
    hs_gds = _kit_cells(kit.hs_file(kit.HS_GDS))
    hd_gds = _kit_cells(kit.kit_file(HD_GDS))
    rows = []
    for path in lefs:
        name, (w, h) = next(iter(lef_sizes(Path(path).read_text(), "").items()))
        ours = gdstk.read_gds(str(Path(path).with_suffix(".gds")))
        share = met1_share(next(c for c in ours.cells if c.name == name), rules.T.rail_width / 2)
        kit_name = name[len(LIB_PREFIX):] if name.startswith(LIB_PREFIX) else name
        hs_cell, hd_cell = hs_gds.get(f"sky130_fd_sc_hs__{kit_name}"), hd_gds.get(f"sky130_fd_sc_hd__{kit_name}")
        rows.append([name, str(round(w / T.site_width)), str(BEFORE.get(name, "-")), f"{w * h:.2f}",
                     pct(share),
                     f"{kit_name} {hs[kit_name]}, {pct(met1_share(hs_cell, rules.hs_rail_half))}"
                     if kit_name in hs and hs_cell else "-",
                     f"{kit_name} {hd[kit_name]:.2f}, {pct(met1_share(hd_cell, rules.hd_rail_half))}"
                     if kit_name in hd and hd_cell else "-"])
    return _table("Cell areas beside the kit's",
                  "Regenerated by `make area` and compared by tests/test_synth.py.  Site 0.48 x 3.33 um; hs "
                  "cells are 3.33 um tall on the same site, hd cells 2.72 um tall on a 0.46 um site.  "
                  f"Sites before: as drawn at {BEFORE_AT}, before the ordering kept each row at its minimum of breaks.  In-cell "
                  "met1: the share of the area between the rails that met1 covers (routing the block "
                  "cannot use).  Targets: the latches 13 sites or fewer, the clock gate 12 (tests/unmet.toml holds "
                  "any above).",
                  ["cell", "sites", "sites before", "um2", "in-cell met1", "hs cell (sites, met1)",
                   "hd cell (um2, met1)"], rows)


def pct(share):
    """A share as the reports print it: one decimal and a per-cent sign."""
    return f"{100 * share:.1f} %"


def _table(title, note, head, rows):
    lines = [f"# {title}", "", note, "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines) + "\n"


def lower_bound(fingers):
    """Sites no arrangement is narrower than: the row that needs most, its fingers at the narrowest
    pitch the rule table allows between two gates that share diffusion, each of its minimum
    diffusion breaks two end contacts' gaps, and an end contact's gap at each cell edge."""
    need = max(gaps.least_width(sum(1 for x in fingers if x.kind == k),
                                order.order_stack(fingers, k).breaks) for k in "NP")
    return math.ceil(rules.snap(need) / T.site_width - 1e-9)


def row(path, hs, hs_gds, cell=None, missed=False):
    """One case's row; `cell`: the case as already built (else it is built here); `missed`: a case
    the unmet list names as not built (it is not built here)."""
    sub = cdl.parse(path)
    fingers = fold.fold(sub)
    arr = order.arrange(fingers, sub.pins)
    if not missed:
        cell = cell or build(path)
        drawn = str(round(cell.width / T.site_width))
        share = pct(built_met1_share(cell))
    else:
        drawn, share = "not built (tests/unmet.toml)", "-"
    eq = HS_EQUIVALENT.get(sub.name)
    hs_text = "-"
    if eq:
        hs_text = f"{eq} {hs[eq]}"
        if f"sky130_fd_sc_hs__{eq}" in hs_gds:
            hs_text += f", {pct(met1_share(hs_gds[f'sky130_fd_sc_hs__{eq}'], rules.hs_rail_half))}"
    return [sub.name, str(len(sub.devices)), str(len(fingers)), str(arr.columns),
            str(lower_bound(fingers)), drawn, str(BEFORE.get(sub.name, "-")), share, hs_text]


def text(paths, built=None, missed=None):
    """The widths report of the cases at `paths`; `built`: {name: cell} of cases already built;
    `missed`: names of cases not built (tests/unmet.toml names them)."""
    hs = hs_sites()
    hs_gds = _kit_cells(kit.hs_file(kit.HS_GDS))
    built, missed = built or {}, set(missed or ())
    return _table("Widths of the synthesiser's test cases",
                  "Regenerated by `make widths` and compared by tests/test_cases_build.py.  Lower bound: "
                  "the row that needs most, its fingers at the narrowest pitch the rule table allows "
                  "between two gates sharing diffusion, each of its minimum diffusion breaks at two end "
                  "contacts' pitch, an end contact's pitch at each edge, rounded up to whole sites.  Drawn: after the router's added columns; before: as drawn at "
                  f"{BEFORE_AT}, before the ordering kept each row at its minimum of breaks.  In-cell met1: the share of the area "
                  "between the rails that met1 covers (spec T2's aim: at most 15 %).  Site 0.48 um.",
                  ["case", "devices", "fingers", "columns", "lower bound (sites)", "drawn (sites)",
                   "drawn before (sites)", "in-cell met1", "hs cell (sites, met1)"],
                  [row(p, hs, hs_gds, built.get(Path(p).stem), Path(p).stem in missed)
                   for p in sorted(paths, key=lambda p: Path(p).name)])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("files", nargs="+", help="test-case CDL files, or with --area the cells' LEF files")
    ap.add_argument("--area", action="store_true")
    ap.add_argument("--out", required=True)
    ap.add_argument("--missed", nargs="*", default=[], metavar="NAME",
                    help="cases not built (tests/unmet_cases.py lists them)")
    args = ap.parse_args(argv)
    Path(args.out).write_text(area_text(args.files) if args.area else text(args.files, missed=args.missed))
    print(f"{len(args.files)} {'cells' if args.area else 'cases'} -> {args.out}")


if __name__ == "__main__":
    main()
