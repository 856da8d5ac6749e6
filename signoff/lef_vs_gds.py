"""Check a cell's LEF against its GDS.

    python -m signoff.lef_vs_gds LEF GDS [--cell NAME]

NAME defaults to the single top cell of GDS; the LEF MACRO of that name is checked:
- every PIN RECT/POLYGON lies inside the union of the GDS shapes (drawing and pin purpose) of the same
  layer that carry that pin's label (a label on the layer's label or pin purpose, at or inside the shape);
  a body pin (VPB, VNB) has no routable shape of its own: its abstract lies on the rail of the supply
  the tap cells tie it to (VPWR, VGND), so the shapes labelled with that supply carry it;
- every PIN has at least one shape (OpenROAD warns ODB-0034 for every instance of a pin without one);
- SIZE equals the 81/4 box (LEF geometry is taken relative to the box lower-left, shifted by ORIGIN);
- a SITE is given, and the MACRO has at least one PIN;
- every pin label in the GDS (label and pin purposes) has a LEF PIN.
Prints one line per miss naming pin and rect; exit 1 on any miss.
"""

import argparse
from pathlib import Path

import gdstk

from signoff import common
from obtrace.errors import InputError
from obtrace.rails import BODY_RAIL

# LEF layer -> (GDS shape layers, GDS label layers)
LAYERS = {
    "nwell": ([(64, 20), (64, 16)], [(64, 5), (64, 16)]),
    "pwell": ([(64, 44), (122, 16)], [(64, 59), (122, 16)]),
    "li1": ([(67, 20), (67, 16)], [(67, 5), (67, 16)]),
    "met1": ([(68, 20), (68, 16)], [(68, 5), (68, 16)]),
    "met2": ([(69, 20), (69, 16)], [(69, 5), (69, 16)]),
}
EPS_AREA = 1e-6  # um^2: 1000 nm^2, well under one 5 nm grid step along any pin edge
TOUCH = 0.001  # a label on a shape's edge carries the shape


def parse_lef(path: Path, cell: str):
    """{size, site, origin, pins: {name: [(layer, [(x, y), ...]), ...]}} of MACRO cell."""
    toks_by_line = []
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        s = raw.split("#", 1)[0]
        toks_by_line += [(no, t) for t in s.replace(";", " ; ").split()]
    toks = [t for _, t in toks_by_line]
    lines = [n for n, _ in toks_by_line]
    i, macro = 0, None
    while i < len(toks):
        if toks[i] == "MACRO" and i + 1 < len(toks) and toks[i + 1] == cell:
            macro = i
            break
        i += 1
    if macro is None:
        raise InputError(common.show(path), None, f"no MACRO {cell}")
    info = {"size": None, "site": None, "origin": (0.0, 0.0), "pins": {}, "use": {}}
    i = macro + 2
    pin, layer, depth = None, None, []

    def stmt(j):
        k = j
        while k < len(toks) and toks[k] != ";":
            k += 1
        return toks[j:k], k + 1

    while i < len(toks):
        t = toks[i]
        if t == "END":
            name = toks[i + 1] if i + 1 < len(toks) else ""
            if depth and depth[-1] in ("PORT", "OBS") and name not in (pin, cell):
                depth.pop()
                layer = None
                i += 1
                continue
            if pin is not None and name == pin:
                pin, layer = None, None
                depth = []
                i += 2
                continue
            if name == cell:
                break
            i += 1
            continue
        if pin is None and not depth:
            if t == "SIZE":
                w, k = stmt(i + 1)
                info["size"] = (float(w[0]), float(w[2]))
                i = k
                continue
            if t == "SITE":
                w, k = stmt(i + 1)
                info["site"] = w[0] if w else None
                i = k
                continue
            if t == "ORIGIN":
                w, k = stmt(i + 1)
                info["origin"] = (float(w[0]), float(w[1]))
                i = k
                continue
            if t == "PIN":
                pin = toks[i + 1]
                info["pins"].setdefault(pin, [])
                info["use"][pin] = "SIGNAL"
                i += 2
                continue
            if t == "OBS":
                depth.append("OBS")
                i += 1
                continue
        if pin is not None:
            if t == "USE" and not depth:
                w, k = stmt(i + 1)
                info["use"][pin] = w[0] if w else "SIGNAL"
                i = k
                continue
            if t == "PORT":
                depth.append("PORT")
                i += 1
                continue
            if depth and t == "LAYER":
                w, k = stmt(i + 1)
                layer = w[0]
                i = k
                continue
            if depth and t in ("RECT", "POLYGON"):
                w, k = stmt(i + 1)
                if w and w[0] == "MASK":
                    w = w[2:]
                nums = [float(v) for v in w]
                if t == "RECT":
                    x0, y0, x1, y1 = nums
                    pts = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
                else:
                    pts = list(zip(nums[0::2], nums[1::2]))
                info["pins"][pin].append((layer, pts, lines[i]))
                i = k
                continue
        i += 1
    return info


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("lef", type=Path)
    ap.add_argument("gds", type=Path)
    ap.add_argument("--cell")
    args = ap.parse_args()
    lib = gdstk.read_gds(str(args.gds))
    if args.cell:
        found = [c for c in lib.cells if c.name == args.cell]
        if not found:
            raise InputError(common.show(args.gds), None, f"no cell {args.cell}")
        cell = found[0]
    else:
        tops = lib.top_level()
        if len(tops) != 1:
            raise InputError(common.show(args.gds), None, f"{len(tops)} top cells; give --cell")
        cell = tops[0]
    name = cell.name
    lef = parse_lef(args.lef, name)
    miss = []

    bx0, by0, bx1, by1 = common.stdc_box(cell, args.gds)
    bw, bh = round(bx1 - bx0, 4), round(by1 - by0, 4)
    if lef["size"] is None:
        miss.append("SIZE missing")
    elif abs(lef["size"][0] - bw) > 1e-6 or abs(lef["size"][1] - bh) > 1e-6:
        miss.append(f"SIZE {lef['size'][0]:g} BY {lef['size'][1]:g} differs from the 81/4 box {bw:g} x {bh:g}")
    if not lef["site"]:
        miss.append("SITE missing")
    ox, oy = lef["origin"][0] + bx0, lef["origin"][1] + by0

    labels = cell.get_labels()
    label_layers = {ll for _, (_, lls) in LAYERS.items() for ll in lls}
    gds_pins = sorted({lb.text for lb in labels if (lb.layer, lb.texttype) in label_layers})
    for p in gds_pins:
        if p not in lef["pins"]:
            miss.append(f"GDS pin label {p} has no LEF PIN")

    if not lef["pins"]:
        miss.append(f"MACRO {name} has no PIN")
    for pin, shapes in sorted(lef["pins"].items()):
        if not shapes:
            # LEF allows a PORT-less pin, but a router cannot reach it and OpenROAD warns for every
            # instance (ODB-0034), supply and body pins included
            miss.append(f"PIN {pin}: no PORT shape")
        for layer, pts, line in shapes:
            where = f"PIN {pin} {layer} " + " ".join(f"{x:g} {y:g}" for x, y in (pts[0], pts[2] if len(pts) == 4 else pts[-1]))
            if layer not in LAYERS:
                miss.append(f"{where} (LEF line {line}): layer {layer} not known to this check")
                continue
            shape_layers, lab_layers = LAYERS[layer]
            polys = [p for ly, dt in shape_layers for p in cell.get_polygons(layer=ly, datatype=dt)]
            merged = gdstk.boolean(polys, [], "or") if polys else []
            carriers = {pin, BODY_RAIL[pin]} if pin in BODY_RAIL and layer == "met1" else {pin}
            pts_l = [(lb.origin[0], lb.origin[1]) for lb in labels
                     if lb.text in carriers and (lb.layer, lb.texttype) in lab_layers]
            carrying = []
            for m in merged:
                for x, y in pts_l:
                    dot = gdstk.rectangle((x - TOUCH, y - TOUCH), (x + TOUCH, y + TOUCH))
                    if gdstk.boolean(m, dot, "and"):
                        carrying.append(m)
                        break
            rect = gdstk.Polygon([(x + ox, y + oy) for x, y in pts])
            if not carrying:
                miss.append(f"{where} (LEF line {line}): no {layer} shape carries label {pin}")
                continue
            rest = gdstk.boolean(rect, carrying, "not")
            out = sum(abs(r.area()) for r in rest)
            if out > EPS_AREA:
                bb = gdstk.Polygon([q for r in rest for q in r.points]).bounding_box() if rest else None
                miss.append(f"{where} (LEF line {line}): {out:.4f} um2 outside the {layer} shapes labelled "
                            f"{pin}" + (f", near ({bb[0][0]:.3f}, {bb[0][1]:.3f})" if bb else ""))
    for m in miss:
        print(f"  {m}")
    ok = not miss
    print(f"lef_vs_gds {name}: {len(lef['pins'])} LEF pins, {len(gds_pins)} GDS pin labels, SITE "
          f"{lef['site']} -> {'PASS' if ok else 'FAIL'} ({len(miss)} misses)")
    return 0 if ok else 1


if __name__ == "__main__":
    common.main_wrap(main)
