"""Connections netgen cannot check, read from Magic's extraction of a probed copy of the cell.

netgen compares devices: it says nothing about a cell without devices (tap, fill), nor about where a
rail ends.  So lvs.py also extracts a copy of the cell GDS that carries text-only probe labels (text
purpose, no pin shape, so no new port):
  probe_VGND_left/right, probe_VPWR_left/right  on the rail lines, at the left and right edges of the
                                                81/4 box (a rail that stops short leaves its probe on
                                                nothing);
  probe_nwell on the n-well and probe_sub on the p substrate, at the template's body-label points.
Magic's .ext names every node, lists which labels share one ('equiv'), and lists the devices.
Checks:
  rails    every cell: each rail is one node from edge to edge (both probes on the rail port's node);
  wells    every cell: the n-well is on VPB's node (VPWR's if the cell has no VPB port, as a tap
           ties it), the substrate on VNB's (VGND's);
  nodes    a cell without devices: every node holds exactly one port (no floating piece, no two ports
           shorted).  (That it extracts no device lvs.py checks on its own netlist.)
"""

from pathlib import Path

import gdstk

from signoff import common
from obtrace import rules
from obtrace.errors import InputError, ObtraceError
from obtrace.rules import T

RAILS = {"VGND": "bottom", "VPWR": "top"}
BODY = {"probe_nwell": ("nwell_label", T.nwell_label_y, ("VPB", "VPWR")),
        "probe_sub": ("pwell_label", T.sub_label_y, ("VNB", "VGND"))}


def probed_copy(gds: Path, cell: str, out: Path):
    """Write the cell with the probe labels added."""
    lib = gdstk.read_gds(str(gds))
    found = [c for c in lib.cells if c.name == cell]
    if not found:
        raise InputError(common.show(gds), None, f"no cell {cell}")
    top = found[0]
    x0, y0, x1, y1 = common.stdc_box(top, gds)
    at = {}
    for rail, side in RAILS.items():
        y = y0 if side == "bottom" else y1
        at[f"probe_{rail}_left"], at[f"probe_{rail}_right"] = (x0, y), (x1, y)
    for probe, (_, y, _) in BODY.items():
        at[probe] = ((x0 + x1) / 2, y0 + y)
    for probe, (x, y) in at.items():
        key = "met1_label" if probe.startswith("probe_V") else BODY[probe][0]
        layer, texttype = rules.LAYER[key]
        top.add(gdstk.Label(probe, (rules.snap(x), rules.snap(y)), layer=layer, texttype=texttype))
    lib.write_gds(str(out))


def read_ext(path: Path):
    """(ports, nodes, equivalent name pairs) of a flat Magic .ext file."""
    ports, nodes, equiv = [], [], []
    for line in path.read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "port":
            ports.append(w[1].strip('"'))
        elif w[0] in ("node", "substrate"):
            nodes.append(w[1].strip('"'))
        elif w[0] == "equiv":
            equiv.append((w[1].strip('"'), w[2].strip('"')))
    return ports, nodes, equiv


def node_of(nodes, equiv):
    """{name: the node it belongs to} over node names and their equivalent labels."""
    parent = {n: n for n in nodes}

    def root(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for a, b in equiv:
        parent[root(a)] = root(b)
    return {n: root(n) for n in list(parent)}


def check(ext: Path, has_devices: bool):
    """[(check, ok, what was found)] from the .ext of the probed copy."""
    ports, nodes, equiv = read_ext(ext)
    ports = [p for p in ports if not p.startswith("probe_")]  # a probe on a pin shape is no port of ours
    node = node_of(nodes, equiv)
    members = {}
    for name, root in node.items():
        members.setdefault(root, set()).add(name)

    def where(name):
        if name not in node:
            return "on nothing"
        held = sorted(members[node[name]] & set(ports))
        return "on " + ", ".join(held) if held else "on a node without port"

    rows = []
    for rail in RAILS:
        ends = [f"probe_{rail}_left", f"probe_{rail}_right"]
        ok = rail in ports and all(node.get(e) is not None and node.get(e) == node.get(rail) for e in ends)
        rows.append((f"rail {rail} edge to edge", ok, ", ".join(f"{e[len('probe_'):]} {where(e)}" for e in ends)))
    for probe, (_, _, owners) in BODY.items():
        owner = next((p for p in owners if p in ports), None)
        ok = owner is not None and probe in node and node[probe] == node.get(owner)
        rows.append((f"{probe} on {owner or ' / '.join(owners)}", ok, f"{probe} {where(probe)}"))
    if not has_devices:
        for root, names in sorted(members.items()):
            held = sorted(names & set(ports))
            if len(held) != 1:
                what = "no port: a floating piece" if not held else "ports shorted: " + ", ".join(held)
                rows.append((f"node {root}", False, f"{what} ({', '.join(sorted(names))})"))
        if all(len(names & set(ports)) == 1 for names in members.values()):
            rows.append(("every node holds one port", True, f"{len(members)} nodes, ports {' '.join(ports)}"))
    return rows


def run(gds: Path, cell: str, has_devices: bool, run_dir: Path, extract):
    """Probe, extract with extract(gds, cell, folder) -> netlist path, check; the rows of check()."""
    folder = run_dir / "probes"
    folder.mkdir()
    copy = folder / f"{cell}_probed.gds"
    probed_copy(gds, cell, copy)
    extract(copy, cell, folder)
    ext = folder / f"{cell}.ext"
    if not ext.exists():
        raise ObtraceError(f"magic wrote no {common.show(ext)}")
    return check(ext, has_devices)
