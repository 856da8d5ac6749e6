"""Datasheet pages: each library cell beside the nearest sky130_fd_sc_hd cell, at tt_025C_1v80.

    python -m char.datasheet [CELL ...] [--out docs/datasheet] [--run build/char/datasheet]
    python -m char.datasheet --compare COMMITTED_DIR REGEN_DIR [CELL ...]      (exit 0 = agree)

Per cell, OUT/<cell>.md and OUT/<cell>.svg:
- the layout, drawn from build/cells/<cell>.gds (drawing layers up to met1, the kit .lyp colours);
- pins (name, direction, use, layer) and SIZE from build/cells/<cell>.lef; the function from our Liberty;
- every arc at one input slew and two loads, every constraint at one slew of the constrained and the
  related pin, the min_pulse_width (a latch's enable; a clock gate's clock, high and low), input
  capacitances and leakage (a clock gate's also per state), in four columns:
    ours, Liberty   lib/obtrace_sc/obtrace_sc__tt_025C_1v80.lib, interpolated as STA does;
    ours, bench     the characteriser (char/latchchar.py for a latch, char/gatechar.py for a clock gate,
                    char/charlib.py otherwise) at exactly these points, on the Magic RC extraction of
                    build/cells/<cell>.gds;
    hd, Liberty     the kit's tt Liberty of the nearest hd cell, interpolated the same way;
    hd, bench       the same characteriser on the Magic RC extraction of the hd cell, taken out of the
                    kit GDS into the run folder (signoff/kit_cells.py, signoff/pex.py): the kit cell is
                    simulated only, never copied into the repository.
A latch's and a clock gate's page also holds, per corner of the committed Liberty files
(lib/obtrace_sc/obtrace_sc__<corner>.lib), the worst setup and the worst delay (D->Q; CLK->GCLK) of
ours and of the hd cell from the second bench (char/crosscheck.py measure_timing) at its own points,
on the same two extractions as the bench columns.
The page holds no time stamp and no machine path, so a regenerated page can be compared with the
committed one (compare(): every figure within 1 % or its unit's absolute bound, all text identical).
"""

import argparse
import dataclasses
import inspect
import re
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

import gdstk

from char import cellspec, charlib, crosscheck, gatechar, latchchar, libfile, netlists
from char.bench import CON_LOAD, DEGRADE, RAIL
from obtrace import kit
from obtrace.errors import ObtraceError
from obtrace.rules import LAYER
from obtrace.tools import run
from signoff.lef_vs_gds import parse_lef

REPO = netlists.REPO
OUT = REPO / "docs" / "datasheet"
RUN = REPO / "build" / "char" / "datasheet"
LIB_DIR = REPO / "lib" / charlib.LIB_NAME
OUR_LIB = charlib.lib_path(LIB_DIR, "tt_025C_1v80")

CORNER = "tt_025C_1v80"  # the corner of the page (spec V6)
SLEW = 0.05  # ns 20-80 %: input slew of every delay and transition row (spec V6)
LOADS = (0.005, 0.020)  # pF: the two output loads of every delay and transition row (spec V6)
CON_SLEW = 0.05  # ns: D slew and enable slew of every setup / hold row (spec V6)
# ns: the enable slew the characteriser measures min_pulse_width at; the kit's table (over the enable
# slew) is read at the same slew, so that the columns compare like with like
MPW_SLEW = latchchar.MPW_SLEW
# the corners of the second bench's table, in the page's order: exactly those of the committed Liberty
CORNERS = ("tt_025C_1v80", "ss_125C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")
CORNER_TITLE = "Worst setup and delay at every corner (second bench)"
EXTRACT = "RC"  # both benches run on Magic extractions with resistance and capacitance
NEAREST = {  # our cell -> the hd cell of the same function and drive (spec V6)
    "ob_inv_1": "sky130_fd_sc_hd__inv_1",
    "ob_dlxtp_1": "sky130_fd_sc_hd__dlxtp_1",
    "ob_dlxtn_1": "sky130_fd_sc_hd__dlxtn_1",
    "ob_dlclkp_1": "sky130_fd_sc_hd__dlclkp_1",
}
CELLS = list(NEAREST)
KIT_LIB = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_LYP = "libs.tech/klayout/tech/sky130A.lyp"

# units of the page: (scale from Liberty units, digits printed, absolute bound of the comparison in page
# units).  The bounds are the Liberty regeneration check's (char/libfile.py), "like the Liberty".
UNITS = {
    "ps": (1e3, 1, libfile.ABS_TIME * 1e3),  # from ns; 0.5 ps
    "fF": (1e3, 3, libfile.ABS_CAP * 1e3),  # from pF; 0.01 fF
    "pW": (1e3, 4, libfile.ABS_LEAK * 1e3),  # from nW; 0.1 fW
    "fJ": (1e3, 2, libfile.ABS_ENERGY * 1e3),  # from pJ; 0.01 fJ
}
REL = libfile.REL  # 1 %, as for the Liberty
NUMBER = re.compile(r"-?\d+\.\d+")  # a figure of the page (integers are text: counts, 5 fF, 20 fF)
MISSING = "-"  # a figure a source does not have (a kit table the cell lacks, a pending bench)

# the picture: drawing layers up to met1, bottom first, and the labels of the pins
PICTURE_LAYERS = ["nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1"]
PIN_TEXTS = ["li1_pin", "met1_pin", "nwell_label", "pwell_label"]
PICTURE_SCALE = 100  # SVG units per um: a 6 um cell is 600 px wide
BACKGROUND = "#000000"  # the kit colours are chosen for a dark canvas (li1 and licon are pale)
FILL_OPACITY = {"nwell": "0.25", "met1": "0.3"}  # the large bottom and top layers let the others show
FILL_OPACITY_OTHER = "0.55"
SVG_LIMIT = 60_000  # bytes: the picture must stay a small text file that diffs (a few tens of kB)


# ------------------------------------------------------------------------------------------------
# Liberty: the subset of a file we need, and table lookup as STA does it
def read_liberty(path, cells=None):
    """Parsed library group of a Liberty file; with `cells`, only those cells (and the library header:
    templates and units) are parsed, so that the 12 MB kit file reads in a fraction of a second."""
    text = Path(path).read_text()
    if cells is None:
        return libfile.parse(text)
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first:
        raise ObtraceError(f"{show(path)}: no cell group")
    parts = [text[:first.start()]]
    for name in cells:
        m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text, re.M)
        if not m:
            raise ObtraceError(f"{show(path)}: no cell {name}")
        depth, i = 0, m.end() - 1
        while True:
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
            if depth == 0:
                break
        parts.append(text[m.start():i])
    return libfile.parse("\n".join(parts) + "\n}\n")


def show(path):
    """A file as the page names it: repository-relative, or $PDK_ROOT/..."""
    p = Path(path).resolve()
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        pass
    try:
        return "$PDK_ROOT/" + str(p.relative_to(kit.pdk_root().parent.resolve()))
    except (ValueError, ObtraceError):
        return p.name


def _child(group, name, **attrs):
    """The first subgroup `name` whose simple attributes equal attrs, or None."""
    for g in group.groups(name):
        if all(g.attr(k) == v for k, v in attrs.items()):
            return g
    return None


def _complex(group, name):
    for it in group.items:
        if not isinstance(it, libfile.Group) and it[0] == "complex" and it[1] == name:
            return it[2]
    return None


def interpolate(axis, x):
    """(i, fraction) on an index axis as OpenSTA finds it: the segment holding x, the first or last
    segment beyond the ends (linear extrapolation); one point: no interpolation."""
    if len(axis) == 1:
        return 0, 0.0
    i = 0
    while i < len(axis) - 2 and x >= axis[i + 1]:
        i += 1
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def lookup(lib, table, at):
    """Value of a table group at {variable: value} (input_net_transition, total_output_net_capacitance,
    constrained_pin_transition, related_pin_transition): bilinear in the table, as STA does."""
    values = [libfile.numbers([row]) for row in _complex(table, "values")]
    template = table.args[0] if table.args else "scalar"
    if template == "scalar":
        return values[0][0]
    tmpl = _child_by_arg(lib, ("lu_table_template", "power_lut_template"), template)
    variables, axes = [], []
    for k in (1, 2):
        var = tmpl.attr(f"variable_{k}") if tmpl else None
        if var is None:
            break
        index = _complex(table, f"index_{k}") or _complex(tmpl, f"index_{k}")
        variables.append(var)
        axes.append(libfile.numbers(index))
    if set(variables) - set(at):
        raise ObtraceError(f"table {table.name} ({template}): no value given for {variables}")
    if len(axes) == 1:
        row = values[0] if len(values) == 1 else [r[0] for r in values]
        i, f = interpolate(axes[0], at[variables[0]])
        return row[i] + f * (row[i + 1] - row[i]) if len(row) > 1 else row[0]
    i, f1 = interpolate(axes[0], at[variables[0]])
    j, f2 = interpolate(axes[1], at[variables[1]])
    v = values
    i1, j1 = min(i + 1, len(axes[0]) - 1), min(j + 1, len(axes[1]) - 1)
    return ((1 - f1) * (1 - f2) * v[i][j] + f1 * (1 - f2) * v[i1][j]
            + (1 - f1) * f2 * v[i][j1] + f1 * f2 * v[i1][j1])


def _child_by_arg(lib, names, arg):
    for name in names:
        for g in lib.groups(name):
            if g.args == [arg]:
                return g
    return None


# ------------------------------------------------------------------------------------------------
# The rows of a page: what is compared, for any cell of cellspec
class Row:
    def __init__(self, section, what, quantity, condition, unit, key):
        self.section, self.what, self.quantity, self.condition = section, what, quantity, condition
        self.unit, self.key = unit, key


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def timing_arcs(cell):
    """(related, pin, timing_type) of every delay arc of the cell."""
    if cell.clock_gate:
        cg = cell.clock_gate
        return [(cg.clock, cg.out, "combinational")]
    if cell.latch:
        out = next(iter(cell.outputs))
        edge = "rising_edge" if cell.latch.opening == "rise" else "falling_edge"
        return [(cell.latch.data, out, "combinational"), (cell.latch.enable, out, edge)]
    return [(a.related, a.pin, a.kind) for a in cell.arcs]


def rows_for(cell):
    rows = []
    for rel, pin, kind in timing_arcs(cell):
        for table in TIMING_TABLES:
            for load in LOADS:
                rows.append(Row("timing", f"{rel} -> {pin} ({kind})", table, f"{load * 1e3:g} fF", "ps",
                                ("timing", rel, pin, kind, table, load)))
    con = constrained(cell)
    if con:
        pin, rel, closing = con
        for check in ("setup", "hold"):
            kind = f"{check}_{'falling' if closing == 'fall' else 'rising'}"
            for table, edge in (("rise_constraint", "rising"), ("fall_constraint", "falling")):
                rows.append(Row("constraint", f"{pin} vs {rel} ({kind})", table, f"{pin} {edge}", "ps",
                                ("constraint", pin, rel, kind, table)))
    for pin, table, level in pulse_widths(cell):
        rows.append(Row("constraint", f"{pin} (min_pulse_width)", table, f"{level} pulse", "ps",
                        ("mpw", pin, table)))
    for rel, pin, kind in timing_arcs(cell):
        for table, edge in (("rise_power", "rising"), ("fall_power", "falling")):
            for load in LOADS:
                rows.append(Row("power", f"{rel} -> {pin} ({kind})", table, f"{pin} {edge}, {load * 1e3:g} fF",
                                "fJ", ("power", rel, pin, table, load)))
    for p in cell.inputs:
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            rows.append(Row("other", p, attr, "-", "fF", ("cap", p, attr)))
    rows.append(Row("other", "cell", "cell_leakage_power", "mean of the states", "pW", ("leak",)))
    for when in leakage_states(cell):
        rows.append(Row("other", "cell", "leakage_power", f"when {when}", "pW", ("leak_when", when)))
    return rows


def constrained(cell):
    """(constrained pin, related pin, closing edge) of the setup and hold rows, or None: a latch's D
    against its enable, a clock gate's enable against its clock."""
    if cell.clock_gate:
        cg = cell.clock_gate
        return cg.enable, cg.clock, cg.closing
    if cell.latch:
        return cell.latch.data, cell.latch.enable, cell.latch.closing
    return None


def pulse_widths(cell):
    """(pin, table, level) of the min_pulse_width rows: a latch's enable at its active level (the one
    value latchchar writes), a clock gate's clock high (rise_constraint) and low (fall_constraint)."""
    if cell.clock_gate:
        clk = cell.clock_gate.clock
        return [(clk, "rise_constraint", "high"), (clk, "fall_constraint", "low")]
    if cell.latch:
        lat = cell.latch
        return [(lat.enable, "rise_constraint" if lat.active else "fall_constraint",
                 "high" if lat.active else "low")]
    return []


def leakage_states(cell):
    """The `when` of each leakage state the page lists on its own row: a clock gate's states, in the
    order gatechar visits them (the latch pages give the mean only)."""
    if not cell.clock_gate:
        return []
    out = []
    for clk, en, state in gatechar.LEAK_STATES:
        when = gatechar.leak_when(cell.clock_gate, clk, en, state)
        if when not in out:
            out.append(when)
    return out


def slew_names(cell):
    """(constrained, related) as the page's text names the pins of the setup / hold and pulse rows."""
    if cell.clock_gate:
        return cell.clock_gate.enable, cell.clock_gate.clock
    return "D", "enable"


# ------------------------------------------------------------------------------------------------
# Sources: each returns a value in Liberty units (ns, pF, nW) for a row key, or None
class LibertySource:
    def __init__(self, lib, cell_name):
        self.lib = lib
        self.cell = _child_by_arg(lib, ("cell",), cell_name)

    def pin(self, name):
        return _child_by_arg(self.cell, ("pin",), name) if self.cell else None

    def value(self, key):
        if self.cell is None:
            return None
        kind = key[0]
        if kind == "timing":
            _, rel, pin, ttype, table, load = key
            t = _timing(self.pin(pin), rel, ttype)
            g = t.groups(table) if t else []
            return lookup(self.lib, g[0], {"input_net_transition": SLEW,
                                           "total_output_net_capacitance": load}) if g else None
        if kind == "constraint":
            _, pin, rel, ttype, table = key
            t = _timing(self.pin(pin), rel, ttype)
            g = t.groups(table) if t else []
            return lookup(self.lib, g[0], {"constrained_pin_transition": CON_SLEW,
                                           "related_pin_transition": CON_SLEW}) if g else None
        if kind == "mpw":
            _, pin, table = key
            t = _timing(self.pin(pin), pin, "min_pulse_width")
            g = t.groups(table) if t else []
            return lookup(self.lib, g[0], {"related_pin_transition": MPW_SLEW}) if g else None
        if kind == "power":
            _, rel, pin, table, load = key
            p = self.pin(pin)
            g = _child(p, "internal_power", related_pin=rel) if p else None
            g = g.groups(table) if g else []
            return lookup(self.lib, g[0], {"input_transition_time": SLEW,
                                           "total_output_net_capacitance": load}) if g else None
        if kind == "cap":
            p = self.pin(key[1])
            v = p.attr(key[2]) if p else None
            return float(v) if v is not None else None
        if kind == "leak":
            v = self.cell.attr("cell_leakage_power")
            return float(v) if v is not None else None
        if kind == "leak_when":
            g = _child(self.cell, "leakage_power", when=key[1])
            v = g.attr("value") if g else None
            return float(v) if v is not None else None
        raise KeyError(key)

    def function(self, cell):
        """{'Q': 'IQ', 'latch': 'IQ, IQ_N: data_in D, enable GATE'} as the Liberty states it; a clock
        gate's {'clock_gating_integrated_cell': ..., 'statetable': 'CLK GATE ; M: L L : - : L, ...',
        'GCLK': 'CLK & M'} (its output's state_function)."""
        if self.cell is None:
            return None
        out = {"clock_gating_integrated_cell": self.cell.attr("clock_gating_integrated_cell")}
        for lat in self.cell.groups("latch"):
            out["latch"] = (f"{', '.join(lat.args)}: data_in {lat.attr('data_in')}, "
                            f"enable {lat.attr('enable')}")
        for st in self.cell.groups("statetable"):
            out["statetable"] = f"{' ; '.join(st.args)}: {st.attr('table')}"
        for p in cell.outputs:
            pin = self.pin(p)
            out[p] = (pin.attr("function") or pin.attr("state_function")) if pin else None
        return out

    def area(self):
        v = self.cell.attr("area") if self.cell else None
        return float(v) if v is not None else None


def _timing(pin, related, ttype):
    if pin is None:
        return None
    for t in pin.groups("timing"):
        if t.attr("related_pin") == related and (t.attr("timing_type") or "combinational") == ttype:
            return t
    return None


class BenchSource:
    """The characteriser's result at the datasheet points (tables indexed [slew][load], one slew;
    constraints [constrained slew][related slew], one each)."""

    def __init__(self, data):
        self.data = data

    def value(self, key):
        d, kind = self.data, key[0]
        if d is None:
            return None
        if kind == "timing":
            _, rel, pin, _, table, load = key
            entry = d.get("timing", {}).get((rel, pin))
            return entry[1][table][0][LOADS.index(load)] if entry else None
        if kind == "constraint":
            _, pin, rel, ttype, table = key
            entry = d.get("constraints", {}).get((pin, rel, ttype))
            return entry[table][0][0] if entry else None
        if kind == "mpw":
            _, pin, table = key
            m = d.get("mpw")
            if not m or m["pin"] != pin:
                return None
            if "edge" in m:  # a latch: one pulse, its enable's active level (latchchar)
                return m["value"] if table.startswith(m["edge"]) else None
            return m.get(table.split("_")[0])  # a clock gate: rise (high pulse) and fall (low pulse)
        if kind == "power":
            _, rel, pin, table, load = key
            entry = (d.get("power") or {}).get((pin, rel, None))
            return entry[table][0][LOADS.index(load)] if entry else None
        if kind == "cap":
            c = d.get("caps", {}).get(key[1])
            if not c or not c.get("rise") or not c.get("fall"):
                return None
            rise, fall = sum(c["rise"]) / len(c["rise"]), sum(c["fall"]) / len(c["fall"])
            return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}[key[2]]
        if kind == "leak":
            leak = d.get("leakage") or []
            return sum(v for _, v in leak) / len(leak) if leak else None
        if kind == "leak_when":
            return dict(d.get("leakage") or []).get(key[1])
        raise KeyError(key)


# ------------------------------------------------------------------------------------------------
# The bench: the lead's characteriser at the datasheet points (a thin adapter)
def bench_ready(cell):
    """True when the characteriser can run at the datasheet points for this cell."""
    if cell.latch or cell.clock_gate:
        return True
    return "slews" in inspect.signature(charlib.characterise_cell).parameters


def bench(cell, netlist, run_dir, subckt=None):
    """The characteriser's measurements of `cell` on `netlist` at SLEW x LOADS and CON_SLEW
    (subckt: the .subckt name when it is not cell.name).  None while the bench is not there yet."""
    if not bench_ready(cell):
        return None
    run_dir.mkdir(parents=True, exist_ok=True)
    if cell.clock_gate:
        return gatechar.measure(cell, CORNER, netlist, run_dir, slews=[SLEW], loads=list(LOADS),
                                con_slews=[CON_SLEW], subckt=subckt)
    if cell.latch:
        return latchchar.measure(cell, CORNER, netlist, run_dir, slews=[SLEW], loads=list(LOADS),
                                 con_slews=[CON_SLEW], subckt=subckt)
    return charlib.characterise_cell(cell, CORNER, run_dir, source=str(netlist), slews=[SLEW],
                                     loads=list(LOADS), subckt=subckt)


def bench_load():
    """fF: the output load of the characteriser's setup, hold and pulse-width runs."""
    return f"{CON_LOAD * 1e3:g}"


def our_netlist(cell, run_dir):
    path, _ = netlists.netlist_for(cell.name, EXTRACT, run_dir)
    netlists.check_floating(path)
    return path


def kit_netlist(hd, run_dir):
    """The Magic RC extraction of one hd cell, taken out of the kit GDS into run_dir (never the repo)."""
    gds_dir = run_dir / "gds"
    run([sys.executable, "-m", "signoff.kit_cells", kit.kit_file(KIT_GDS), gds_dir, hd],
        log=run_dir / "kit_cells.log")
    pex_dir = run_dir / "pex"
    run([sys.executable, "-m", "signoff.pex", hd, "--gds", gds_dir / f"{hd}.gds", "--run", pex_dir],
        log=run_dir / "pex.log")
    path = pex_dir / f"{hd}_{EXTRACT}.spice"
    if not path.exists():
        raise ObtraceError(f"signoff/pex.py wrote no {path.name} (log: {show(run_dir / 'pex.log')})")
    netlists.check_floating(path)
    return path


# ------------------------------------------------------------------------------------------------
# The second bench at every corner: worst setup and delay of ours and of the hd cell
def committed_corners():
    """crosscheck Corners of the committed Liberty files, in CORNERS order (any other set is an error:
    the table would silently miss or add a corner)."""
    found = {}
    for path in sorted(LIB_DIR.glob(f"{charlib.LIB_NAME}__*.lib")):
        corner = crosscheck.corner_of(read_liberty(path, []))  # the header holds operating_conditions
        found[corner.name] = corner
    if set(found) != set(CORNERS):
        raise ObtraceError(f"committed Liberty corners {sorted(found)} are not the datasheet's "
                           f"{list(CORNERS)}")
    return [found[c] for c in CORNERS]


def corner_timing(cell, hd, our_net, hd_net, run_root, our_lib):
    """[(corner name, ours, hd)] of crosscheck.measure_timing at each committed corner, ours on our_net
    and the hd cell (same pins) on hd_net."""
    views = {v.name: v for v in crosscheck.logic_cells(our_lib)}
    if cell.name not in views:
        raise ObtraceError(f"{cell.name} is not in {show(OUR_LIB)}: the second bench takes its pins "
                           "from there")
    view = views[cell.name]
    nets = {view.name: (our_net, f"Magic {EXTRACT} extraction of build/cells/{cell.name}.gds"),
            hd: (hd_net, f"Magic {EXTRACT} extraction of {hd} from the kit GDS")}
    out = []
    for corner in committed_corners():
        m = [crosscheck.measure_timing(dataclasses.replace(view, name=n), corner, run_root, netlist=nets[n])
             for n in (view.name, hd)]
        out.append((corner.name, *m))
    return out


def worst(pair):
    """(edge, value) of the larger of {'rise': v, 'fall': v}: the worst setup or delay."""
    edge = "rise" if pair["rise"] >= pair["fall"] else "fall"
    return edge, pair[edge]


EDGE_WORD = {"rise": "rising", "fall": "falling"}


def corner_lines(cell, hd, corners):
    """The section of the second bench's worst setup and delay per corner (corner_timing's list)."""
    con, rel, closing = constrained(cell)
    src, out, _ = timing_arcs(cell)[0]  # D -> Q of a latch, CLK -> GCLK of a clock gate
    if not crosscheck.SLEW == crosscheck.CON_D_SLEW == crosscheck.CON_EN_SLEW:  # the text names one slew
        raise ObtraceError("crosscheck's delay and constraint slews differ: the corner table's text is wrong")
    push, cap, mid = f"{crosscheck.SETUP_PUSH:g}", round(crosscheck.CAPTURED * 100), crosscheck.DELAY_PCT
    if cell.clock_gate:
        setup = (f"setup of {con}, the smallest lead of its {mid} % over {rel}'s rising {mid} % for which "
                 f"{out}, where the gate must pass that {rel} pulse, stays at or above {mid} % of VDD from "
                 f"{rel}'s {mid} % + {push} x the enabled {src} -> {out} rising delay to the end of the high "
                 f"phase and ends within {cap} % of VDD of VDD, and where it must block it never rises "
                 f"above {cap} % of VDD; delay {src} -> {out} enabled")
    else:
        setup = (f"setup of {con}, the smallest lead of its {mid} % over {rel}'s {EDGE_WORD[closing]} "
                 f"{mid} % for which {out} crosses {mid} % within {push} x the transparent {src} -> {out} "
                 f"delay after it and ends within {cap} % of VDD of the new rail; delay {src} -> {out} "
                 "transparent")
    L = [f"### {CORNER_TITLE}", "",
         f"The larger of the two edges' figures at each corner of the committed Liberty files "
         f"(`{show(LIB_DIR)}/{charlib.LIB_NAME}__<corner>.lib`), from the second bench (char/crosscheck.py) "
         f"at slews {crosscheck.SLEW:g} ns and {crosscheck.LOAD * 1e3:g} fF: {setup}, {mid} % to {mid} %.  "
         f"Both cells on the same bench and on the same Magic {EXTRACT} extractions as the bench columns "
         "above.", "",
         "| corner | unit | ours worst setup | hd worst setup | ours worst delay | hd worst delay |",
         "|---|---|---|---|---|---|"]
    for name, ours, theirs in corners:
        for m in (ours, theirs):
            if tuple(m["arc"]) != (src, out):
                raise ObtraceError(f"{m['cell']} {name}: the second bench timed {m['arc']}, "
                                   f"not {src} -> {out}")
        cells = [name, "ps"]
        # the figure alone: which edge is worse may turn where the two lie within the page's bound
        for what in ("setup", "delay"):
            for m in (ours, theirs):
                cells.append(fmt(worst(m[what])[1], "ps"))
        L.append("| " + " | ".join(cells) + " |")
    return L


# ------------------------------------------------------------------------------------------------
# The picture
def lyp_colours():
    """{(layer, datatype): '#rrggbb'} fill colours of the kit's KLayout layer properties."""
    out = {}
    for props in ET.parse(kit.kit_file(KIT_LYP)).getroot().iter("properties"):
        m = re.fullmatch(r"(\d+)/(\d+)@\d+", (props.findtext("source") or "").strip())
        colour = (props.findtext("fill-color") or "").strip()
        if m and colour:
            out.setdefault((int(m.group(1)), int(m.group(2))), colour)
    return out


def picture(gds, name, out):
    """SVG of the cell: one merged polygon set per drawing layer (kit colours), the pin names."""
    lib = gdstk.read_gds(str(gds))
    top = [c for c in lib.top_level() if c.name == name]
    if not top:
        raise ObtraceError(f"{show(gds)}: no cell {name}")
    colours = lyp_colours()
    view = gdstk.Cell(name)
    style = {}
    for layer in PICTURE_LAYERS:
        ld = LAYER[layer]
        polys = top[0].get_polygons(layer=ld[0], datatype=ld[1])
        view.add(*gdstk.boolean(polys, [], "or", layer=ld[0], datatype=ld[1]))
        c = colours.get(ld, "#888888")
        style[ld] = {"fill": c, "stroke": c, "fill-opacity": FILL_OPACITY.get(layer, FILL_OPACITY_OTHER),
                     "stroke-width": "2"}
    labels = {}
    for kind in PIN_TEXTS:
        ld = LAYER[kind]
        for lab in top[0].get_labels(layer=ld[0], texttype=ld[1]):
            labels.setdefault(lab.text, lab.origin)
    for text, origin in sorted(labels.items()):
        view.add(gdstk.Label(text, origin, layer=255, texttype=0))
    order = {LAYER[k]: i for i, k in enumerate(PICTURE_LAYERS)}
    view.write_svg(str(out), scaling=PICTURE_SCALE, shape_style=style, background=BACKGROUND,
                   label_style={(255, 0): {"fill": "#ffffff", "font-size": "28px", "font-family": "sans-serif"}},
                   sort_function=lambda a, b: order[(a.layer, a.datatype)] < order[(b.layer, b.datatype)])
    # gdstk names each polygon by its memory address: dropped, so that the same cell gives the same file
    svg = re.sub(r' id="0x[0-9a-f]+"', "", Path(out).read_text())
    end = svg.index(">", svg.index("<svg")) + 1  # the title goes first inside the svg element
    title = f"<title>{name}: layout from build/cells/{name}.gds, layers {', '.join(PICTURE_LAYERS)}</title>"
    Path(out).write_text(svg[:end] + "\n" + title + svg[end:])
    return out


# ------------------------------------------------------------------------------------------------
# LEF: size and pins
def lef_info(lef, name):
    """{size: (w, h), pins: [(name, direction, use, layers)]} of MACRO name."""
    info = parse_lef(Path(lef), name)
    text = Path(lef).read_text()
    macro = text[text.index(f"MACRO {name}"):]
    pins = []
    for pin, shapes in info["pins"].items():
        block = macro[macro.index(f"PIN {pin}\n"):macro.index(f"END {pin}\n")]
        m = re.search(r"DIRECTION\s+(\w+)", block)
        layers = sorted({s[0] for s in shapes}) or [MISSING]
        pins.append((pin, m.group(1) if m else MISSING, info["use"][pin], ", ".join(layers)))
    return {"size": info["size"], "pins": pins}


# ------------------------------------------------------------------------------------------------
# The page
def fmt(value, unit):
    if value is None:
        return MISSING
    scale, digits, _ = UNITS[unit]
    return f"{value * scale:.{digits}f}"


def page(cell, hd, lef, our_lib, kit_lib, our_bench, hd_bench, notes, corners=None):
    ours, theirs = LibertySource(our_lib, cell.name), LibertySource(kit_lib, hd)
    sources = [ours, BenchSource(our_bench), theirs, BenchSource(hd_bench)]
    L = [f"# {cell.name}", "",
         f"Corner **{CORNER}** (models `tt` of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, "
         f"25 C, 1.80 V).  Beside it the nearest kit cell, **{hd}**.  Written by `make datasheet` "
         "(char/datasheet.py); `make test` regenerates it and compares.", "",
         f"![layout of {cell.name}]({cell.name}.svg)", "",
         f"Layout: `build/cells/{cell.name}.gds`, layers {', '.join(PICTURE_LAYERS)} "
         "(colours of the kit's KLayout layer properties), pin names at their labels.", ""]
    # function
    f_ours, f_kit = ours.function(cell), theirs.function(cell)
    L += ["## Function", "", f"| | {cell.name} | {hd} |", "|---|---|---|"]
    keys = ((["latch"] if cell.latch else []) + (["clock_gating_integrated_cell", "statetable"]
                                                   if cell.clock_gate else []) + list(cell.outputs))
    for k in keys:
        a = (f_ours or {}).get(k) or MISSING
        b = (f_kit or {}).get(k) or MISSING
        L.append(f"| {k} | {a} | {b} |")
    if f_ours is None:
        L += ["", f"{cell.name} is not in `{show(OUR_LIB)}` yet: its column is empty."]
    # area
    w, h = lef["size"]
    hd_area = theirs.area()
    L += ["", "## Area", "", "| cell | from | width um | height um | area um2 |", "|---|---|---|---|---|",
          f"| {cell.name} | LEF SIZE, `build/cells/{cell.name}.lef` | {w:.3f} | {h:.3f} | {w * h:.4f} |",
          f"| {hd} | area of the kit Liberty | {MISSING} | {MISSING} | "
          f"{(f'{hd_area:.4f}' if hd_area is not None else MISSING)} |"]
    # pins
    L += ["", "## Pins", "", f"From `build/cells/{cell.name}.lef`.", "",
          "| pin | direction | use | layer |", "|---|---|---|---|"]
    L += [f"| {p} | {d} | {u} | {layer} |" for p, d, u, layer in lef["pins"]]
    # figures
    con, rel = slew_names(cell)
    L += ["", "## Figures", "",
          f"Delays 50 % to 50 %, transitions 20-80 %, linear input ramps.  Delays and transitions at input "
          f"slew {SLEW:g} ns and loads {', '.join(f'{x * 1e3:g}' for x in LOADS)} fF; setup and hold at {con} "
          f"and {rel} slews {CON_SLEW:g} ns (rise_constraint: {con} rising, fall_constraint: {con} falling); "
          f"min_pulse_width at {rel} slew {MPW_SLEW:g} ns.  Columns:", "",
          f"- **ours, Liberty**: `{show(OUR_LIB)}`, tables interpolated as STA does (bilinear);",
          f"- **ours, bench**: the characteriser at exactly these points on the Magic {EXTRACT} extraction "
          f"of `build/cells/{cell.name}.gds`;",
          f"- **hd, Liberty**: `$PDK_ROOT/sky130A/{KIT_LIB}`, {hd}, interpolated the same way;",
          f"- **hd, bench**: the same characteriser on the Magic {EXTRACT} extraction of {hd} from "
          f"`$PDK_ROOT/sky130A/{KIT_GDS}` (simulated only, never copied).", ""]
    L += ["Internal energy: ours is, output rising, the supply energy less C V^2, and output falling, the "
          "supply energy.  The kit Liberty splits the load's energy otherwise (its library sets "
          "switching_power_split_model: its rise_power grows and its fall_power shrinks with the load by "
          "about C V^2 / 2), so our convention is compared on the hd cell by the hd bench column.  The "
          "characteriser measures input capacitance at the reference point of its full tables only, so "
          "the bench columns of the capacitance rows are empty.", ""]
    if cell.clock_gate:
        cg = cell.clock_gate
        L += [f"Clock gate (char/gatechar.py): setup and hold of {cg.enable} against {cg.clock} rising at "
              f"{bench_load()} fF on {cg.out}; a value passes when the {cg.out} pulse that {cg.enable} "
              f"enables comes at full height with its {cg.clock} -> {cg.out} delay pushed out by at most "
              f"{round((DEGRADE - 1) * 100)} %, and the one it disables stays within {round(RAIL * 100)} % "
              f"of VDD of 0 V.  min_pulse_width: high, the narrowest {cg.clock} high pulse after which "
              f"an enabled {cg.out} reached within {round(RAIL * 100)} % of VDD; low, the narrowest "
              f"{cg.clock} low pulse that writes either value of {cg.enable} into the latch.", ""]
    gaps = [r for r in rows_for(cell) if theirs.value(r.key) is None and theirs.cell is not None]
    if gaps:
        L += [f"The kit Liberty of {hd} states no {r.what} {r.quantity} ({r.condition}): {MISSING} in its "
              "column." for r in gaps] + [""]
    if notes:
        L += [f"Note: {n}" for n in notes] + [""]
    head = "| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |"
    for section, title in (("timing", "Delays and transitions"), ("constraint", "Setup, hold, pulse width"),
                           ("power", "Internal energy of the output (per transition, load energy excluded)"),
                           ("other", "Input capacitance and leakage")):
        rows = [r for r in rows_for(cell) if r.section == section]
        if not rows:
            continue
        L += [f"### {title}", "", head, "|---|---|---|---|---|---|---|---|"]
        for r in rows:
            vals = " | ".join(fmt(s.value(r.key), r.unit) for s in sources)
            L.append(f"| {r.what} | {r.quantity} | {r.condition} | {r.unit} | {vals} |")
        L.append("")
    if corners is not None:
        L += corner_lines(cell, hd, corners) + [""]
    return "\n".join(L)


def write_cell(name, out_dir, run_dir, our_lib, kit_lib):
    """Page and picture of one cell; returns (page path, seconds, notes)."""
    t0 = time.monotonic()
    cell, hd = cellspec.CELLS[name], NEAREST[name]
    gds = REPO / "build" / "cells" / f"{name}.gds"
    lef = REPO / "build" / "cells" / f"{name}.lef"
    for f in (gds, lef):
        if not f.exists():
            raise ObtraceError(f"{show(f)} not found: run 'make cells' first")
    run_dir.mkdir(parents=True, exist_ok=True)
    notes = []
    ours = hds = corners = None
    if bench_ready(cell):
        our_net, hd_net = our_netlist(cell, run_dir / "ours"), kit_netlist(hd, run_dir / "hd")
        ours = bench(cell, our_net, run_dir / "ours" / "bench")
        hds = bench(cell, hd_net, run_dir / "hd" / "bench", subckt=hd)
        if cell.latch or cell.clock_gate:
            corners = corner_timing(cell, hd, our_net, hd_net, run_dir / "corners", our_lib)
    else:
        notes.append("the bench columns are empty: the characteriser cannot yet run at these points.")
    picture(gds, name, out_dir / f"{name}.svg")
    text = page(cell, hd, lef_info(lef, name), our_lib, kit_lib, ours, hds, notes, corners)
    md = out_dir / f"{name}.md"
    md.write_text(text + "\n")
    return md, time.monotonic() - t0, notes


def generate(cells, out_dir, run_dir):
    kit.spice_lib()  # 'nokit' before anything is written
    out_dir, run_dir = Path(out_dir), Path(run_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    our_lib = read_liberty(OUR_LIB)
    kit_lib = read_liberty(kit.kit_file(KIT_LIB), [NEAREST[c] for c in cells])
    done = []
    for name in cells:
        if name not in NEAREST:
            raise ObtraceError(f"no datasheet for {name}: known cells {', '.join(NEAREST)}")
        done.append((name,) + write_cell(name, out_dir, run_dir / name, our_lib, kit_lib))
    return done


# ------------------------------------------------------------------------------------------------
# Comparison of a regenerated page with the committed one
def _unit_of(line):
    cells = [c.strip() for c in line.split("|")]
    units = [c for c in cells if c in UNITS]
    return units[0] if units else None


def agree(committed, regen, unit):
    """A regenerated figure agrees if within REL of the committed one or within the unit's bound."""
    bound = UNITS[unit][2] if unit else 0.0
    return abs(regen - committed) <= bound or abs(regen - committed) <= REL * abs(committed)


def compare(committed_text, regen_text):
    """Differences between two pages (empty = agree): text identical, figures within tolerance."""
    a, b = committed_text.splitlines(), regen_text.splitlines()
    misses = []
    if len(a) != len(b):
        misses.append(f"{len(a)} lines committed, {len(b)} regenerated")
    for n, (x, y) in enumerate(zip(a, b), 1):
        if NUMBER.sub("#", x) != NUMBER.sub("#", y):
            misses.append(f"line {n}: text differs: {x!r} vs {y!r}")
            continue
        unit = _unit_of(x)
        for u, v in zip(NUMBER.findall(x), NUMBER.findall(y)):
            if not agree(float(u), float(v), unit):
                misses.append(f"line {n}: committed {u}, regenerated {v} ({unit or 'no unit'}): {x}")
    return misses


def compare_dirs(committed_dir, regen_dir, cells):
    ok = True
    for name in cells:
        c, r = Path(committed_dir) / f"{name}.md", Path(regen_dir) / f"{name}.md"
        if not c.exists() or not r.exists():
            print(f"FAIL {name}.md: {'no committed page' if not c.exists() else 'not regenerated'}")
            ok = False
            continue
        misses = compare(c.read_text(), r.read_text())
        print(("FAIL " if misses else "PASS ") + f"{name}.md: {len(misses)} difference(s)")
        for m in misses[:20]:
            print("  " + m)
        ok &= not misses
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", default=None)
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--run", default=str(RUN))
    ap.add_argument("--compare", nargs=2, metavar=("COMMITTED_DIR", "REGEN_DIR"))
    args = ap.parse_args(argv)
    cells = args.cells or CELLS
    if args.compare:
        return 0 if compare_dirs(*args.compare, cells) else 1
    try:
        t0 = time.monotonic()
        for name, md, secs, notes in generate(cells, args.out, args.run):
            print(f"{show(md)}: {secs:.1f} s" + (f" ({'; '.join(notes)})" if notes else ""))
        print(f"datasheet: {len(cells)} cell(s) in {time.monotonic() - t0:.1f} s")
    except ObtraceError as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return err.exit_code
    return 0


if __name__ == "__main__":
    sys.exit(main())
