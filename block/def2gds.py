"""Merge the routed DEF with our cell GDS into one GDS (KLayout; the algorithm of ORFS def2stream).

Run:  klayout -b -r block/def2gds.py -rd src_lyt=<sky130hd.lyt> -rd lyt=<run>/ob_chain.lyt
          -rd lefs="<tech.tlef> <cells.lef>" -rd def=<run>/ob_chain.def -rd top=ob_chain
          -rd gds="<cell.gds> ..." -rd out=<run>/ob_chain.gds
Exit status 1, with DEF2GDS_ERROR lines, on any empty or orphan cell.

The .lyt is written at run time from sky130hd's: sky130hs's uses LEF/DEF option names KLayout 0.30
ignores, which puts all routing on made-up layers (kit-notes B.4).  Only base-path, the layer
properties file and the LEF list are changed.
"""
import os
import re
import sys

import pya

errors = []


def make_lyt(src, dst, lefs):
    text = open(src).read()
    text = re.sub(r"<base-path>.*?</base-path>", f"<base-path>{os.path.dirname(dst)}</base-path>", text)
    text = re.sub(r"<layer-properties_file>.*?</layer-properties_file>",
                  "<layer-properties_file></layer-properties_file>", text)
    lef_xml = "".join(f"<lef-files>{p}</lef-files>" for p in lefs)
    text, n = re.subn(r"<lef-files>.*?</lef-files>", lef_xml, text, count=1)
    if n != 1 or "<routing-suffix-string>" not in text:
        sys.exit(f"DEF2GDS_ERROR {src} is not the expected sky130hd-style .lyt")
    open(dst, "w").write(text)


lef_list = [os.path.abspath(p) for p in lefs.split()]  # noqa: F821 (klayout -rd)
make_lyt(src_lyt, lyt, lef_list)  # noqa: F821
tech = pya.Technology()
tech.load(lyt)  # noqa: F821
opts = tech.load_layout_options

layout = pya.Layout()
layout.read(globals()["def"], opts)  # "def" is a Python keyword: read it from globals
top_index = layout.cell(top).cell_index()  # noqa: F821
# clear the LEF views of the cells (keep DEF vias); the cell GDS fills them next
for cell in layout.each_cell():
    if cell.cell_index() != top_index and not cell.name.startswith("VIA_"):
        cell.clear()
for path in gds.split():  # noqa: F821
    layout.read(path)

out_layout = pya.Layout()
out_layout.dbu = layout.dbu
out_top = out_layout.create_cell(top)  # noqa: F821
out_top.copy_tree(layout.cell(top))  # noqa: F821

for cell in out_layout.each_cell():
    if cell.is_empty():
        errors.append(f"cell {cell.name} is empty (no GDS for a LEF cell)")
    if cell.cell_index() != out_top.cell_index() and cell.parent_cells() == 0:
        errors.append(f"orphan cell {cell.name}")

# DEF IO pins come out on <metal>/16 only; copy them to drawing /20 so that DRC and extraction
# see the metal even where no wire covers the whole pin (kit-notes B.4)
copied = 0
for layer in range(68, 73):
    pin = out_layout.find_layer(layer, 16)
    if pin is None:
        continue
    drawing = out_layout.layer(layer, 20)
    shapes = out_top.shapes(pin)
    for shape in shapes.each(pya.Shapes.SBoxes | pya.Shapes.SPolygons):
        out_top.shapes(drawing).insert(shape)
        copied += 1
print(f"DEF2GDS pin_shapes_copied {copied}")
print(f"DEF2GDS cells {sum(1 for _ in out_layout.each_cell())}")

out_layout.write(out)  # noqa: F821
for e in errors:
    print(f"DEF2GDS_ERROR {e}")
print(f"DEF2GDS errors {len(errors)}")
sys.exit(1 if errors else 0)
