"""Liberty text: writer for our library, a small reader for the subset we write, and the comparison
used by lib_vs_regen.py."""

import re
from pathlib import Path

from char import bench, cellspec, search, spice

# Table templates are named after their kind and size (template_name): obtrace_del_5x6 (slews x loads),
# obtrace_con_3x3 (constraints), obtrace_pwr_5x6 (output power), obtrace_pwr_5 (input power).
# Internal energy in pJ with 9 decimals: the smallest, D rising with the latch closed, is ~6e-5 pJ
POWER_DIGITS = 9
POWER_TABLES = ("rise_power", "fall_power")
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")
# Leakage in nW with 9 decimals (steps of 1e-9 nW): the smallest value, 0.000129 nW (tt, ob_inv_1 "!A"),
# then rounds by at most 4e-6 of itself; 6 decimals rounded it by up to 0.4 %, most of the 1 % tolerance.
LEAK_DIGITS = 9


def _n(v, digits=6):
    """Fixed-point text with trailing zeros removed (0.000500 -> 0.0005)."""
    s = f"{v:.{digits}f}".rstrip("0")
    return s + "0" if s.endswith(".") else s


def _list(vals, digits):
    return ", ".join(_n(v, digits) for v in vals)


def template_name(kind, *axes):
    """'obtrace_del_5x6': the kind, then the length of each index, so that a name states its size."""
    return f"obtrace_{kind}_" + "x".join(str(len(a)) for a in axes)


def sequential_header(order):
    """The header lines that state how the constraints of the latches and clock gates of `order`
    were found and judged."""
    L = []
    res = f"{search.RESOLUTION_NS * 1e3:g} ps"
    if any(cellspec.CELLS[n].latch for n in order):
        L += ["   Latches (char/latchchar.py): setup = t50(closing edge) - t50(D), hold = t50(D) - t50(closing",
              f"   edge), Q load {_n(bench.CON_LOAD)} pF, each to {res} between a passing and a failing run",
              f"   (char/search.py).  Setup passes when Q reaches the new value and crosses 50 % within {_n(bench.DEGRADE)} x",
              f"   the transparent D->Q delay; hold passes while Q stays within {bench.RAIL * 100:g} % of VDD of its rail.",
              f"   min_pulse_width: the narrowest enable pulse (50-50 %, slew {_n(bench.MPW_SLEW)} ns) that writes either",
              f"   value, Q there {_n(bench.DECIDE_NS)} ns after the pulse; the larger of the two."]
    if any(cellspec.CELLS[n].clock_gate for n in order):
        L += ["   Clock gates (char/gatechar.py): setup = t50(CLK rising) - t50(GATE), hold = t50(GATE) -",
              f"   t50(CLK rising), GCLK load {_n(bench.CON_LOAD)} pF, each to {res} between a passing and a failing run.",
              f"   Where the gate must pass the edge, GCLK crosses 50 % within {_n(bench.DEGRADE)} x the CLK->GCLK delay,",
              f"   never falls back through it and ends within {bench.RAIL * 100:g} % of VDD; where it must block the edge,",
              f"   GCLK stays within {bench.RAIL * 100:g} % of VDD of 0 V through {_n(bench.DECIDE_NS)} ns after the edges.",
              f"   min_pulse_width of CLK (50-50 %, slew {_n(bench.MPW_SLEW)} ns): high, the narrowest pulse that takes GCLK",
              f"   to full height; low, the narrowest that writes the enable, GCLK telling it {_n(bench.DECIDE_NS)} ns after",
              "   CLK's return (either value, the larger of the two)."]
    return L


def write(lib_name, corner_name, measured, order):
    """Liberty text.  measured[cell] = {area, area_from, netlist, timing{(rel,pin): (arc, tables)},
    caps{pin: {rise: [pF], fall: [pF]}}, leakage[(when, nW)]}."""
    section, temp, vdd = spice.corner(corner_name)
    slews, loads = bench.SLEWS, bench.LOADS
    con = bench.CON_SLEWS
    tpl = {"del": template_name("del", slews, loads), "pwr": template_name("pwr", slews, loads),
           "pwr_in": template_name("pwr", slews), "con": template_name("con", con, con)}
    lo, hi = int(bench.SLEW_LO * 100), int(bench.SLEW_HI * 100)
    L = []
    L += ["/* Obtrace standard cells, corner " + corner_name + ": written by char/charlib.py, do not edit.",
          f"   ngspice, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section {section}, "
          f"{temp:g} C, {vdd:g} V.",
          f"   Delays 50 % to 50 %; transitions {lo}-{hi} % with slew_derate_from_library 1 (tables hold "
          f"measured {lo}-{hi} % times); linear input ramps.",
          f"   Input capacitance from the input charge at slew {slews[bench.REF[0]]:g} ns, "
          f"load {loads[bench.REF[1]]:g} pF.",
          f"   Every signal pin's max_transition is the last slew, {slews[-1]:g} ns, every output's "
          f"max_capacitance the last load, {loads[-1]:g} pF.",
          "   Internal energy (pJ) per transition from VPWR+VPB: output rising less C_load*VDD^2, output",
          "   falling as drawn; input pins with the output unchanged.  Leakage of a logic cell: an operating",
          "   point per input state; of a latch: each state reached by a transient and averaged while",
          "   settled (gear integration)."]
    L += sequential_header(order)
    for name in order:
        d = measured[name]
        L.append(f"   {name}: netlist {d['netlist']}; area from {d['area_from']}.")
    L.append("*/")
    L += [f"library ({lib_name}) {{",
          "  technology (cmos);",
          "  delay_model : table_lookup;",
          "  time_unit : \"1ns\";",
          "  voltage_unit : \"1V\";",
          "  current_unit : \"1mA\";",
          "  pulling_resistance_unit : \"1kohm\";",
          "  leakage_power_unit : \"1nW\";",
          "  capacitive_load_unit (1, pf);",
          "  nom_process : 1;",
          f"  nom_temperature : {temp:g};",
          f"  nom_voltage : {vdd:g};",
          f"  operating_conditions ({corner_name}) {{",
          "    process : 1;",
          f"    temperature : {temp:g};",
          f"    voltage : {vdd:g};",
          "  }",
          f"  default_operating_conditions : {corner_name};",
          f"  voltage_map (VPWR, {vdd:g});",
          "  voltage_map (VGND, 0);",
          f"  voltage_map (VPB, {vdd:g});",
          "  voltage_map (VNB, 0);",
          "  input_threshold_pct_rise : 50;",
          "  input_threshold_pct_fall : 50;",
          "  output_threshold_pct_rise : 50;",
          "  output_threshold_pct_fall : 50;",
          f"  slew_lower_threshold_pct_rise : {lo};",
          f"  slew_lower_threshold_pct_fall : {lo};",
          f"  slew_upper_threshold_pct_rise : {hi};",
          f"  slew_upper_threshold_pct_fall : {hi};",
          "  slew_derate_from_library : 1;",
          f"  default_max_transition : {_n(slews[-1])};",
          "  default_fanout_load : 1;",
          "  default_input_pin_cap : 0;",
          "  default_output_pin_cap : 0;",
          "  default_inout_pin_cap : 0;",
          "  default_cell_leakage_power : 0;",
          "  default_leakage_power_density : 0;",
          f"  lu_table_template ({tpl['del']}) {{",
          "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;",
          f"    index_1 (\"{_list(slews, 6)}\");",
          f"    index_2 (\"{_list(loads, 7)}\");",
          "  }"]
    if any(cellspec.CELLS[n].latch or cellspec.CELLS[n].clock_gate for n in order):
        L += [f"  lu_table_template ({tpl['con']}) {{",
              "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;",
              f"    index_1 (\"{_list(con, 6)}\");",
              f"    index_2 (\"{_list(con, 6)}\");",
              "  }"]
    if any(measured[n].get("power") for n in order):
        L += [f"  power_lut_template ({tpl['pwr']}) {{",
              "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 (\"{_list(slews, 6)}\");",
              f"    index_2 (\"{_list(loads, 7)}\");",
              "  }",
              f"  power_lut_template ({tpl['pwr_in']}) {{",
              "    variable_1 : input_transition_time;",
              f"    index_1 (\"{_list(slews, 6)}\");",
              "  }"]
    for name in order:
        cell = cellspec.CELLS[name]
        if cell.latch:
            L += _latch_cell(cell, measured[name], slews, loads, tpl)
        elif cell.clock_gate:
            L += _gate_cell(cell, measured[name], slews, loads, tpl)
        else:
            L += _cell(cell, measured[name], slews, loads, tpl)
    L.append("}")
    return "\n".join(L) + "\n"


def _tables(L, indent, key, template, rows, index_1, index_2=None, digits=6, index_2_digits=6):
    pad = " " * indent
    body = ", \\\n".join(f"{pad}    \"{_list(r, digits)}\"" for r in rows)
    L += [f"{pad}{key} ({template}) {{", f"{pad}  index_1 (\"{_list(index_1, 6)}\");"]
    if index_2 is not None:
        L.append(f"{pad}  index_2 (\"{_list(index_2, index_2_digits)}\");")
    L += [f"{pad}  values ( \\", body + ");", f"{pad}}}"]


def _leakage(d, L):
    if d["leakage"]:
        mean = sum(v for _, v in d["leakage"]) / len(d["leakage"])
        L.append(f"    cell_leakage_power : {_n(mean, LEAK_DIGITS)};")
        for when, v in d["leakage"]:
            L += ["    leakage_power () {", f"      when : \"{when}\";",
                  f"      value : {_n(v, LEAK_DIGITS)};", "    }"]


def _pg_pins(cell, L):
    for pg in cell.pg_pins:
        L += [f"    pg_pin ({pg}) {{", f"      pg_type : {cellspec.PG_TYPE[pg]};", f"      voltage_name : {pg};"]
        if pg in cellspec.BIAS_OF and cellspec.BIAS_OF[pg] in cell.pg_pins:
            L.append(f"      related_bias_pin : {cellspec.BIAS_OF[pg]};")
        if pg in ("VPB", "VNB"):
            L.append("      physical_connection : device_layer;")
        L.append("    }")


def _input_pin(p, d, slews, L, clock=False):
    """Input pin p up to its power and timing groups; max_transition is the slew index's end, so that
    a slower input is a design-rule violation, not a table read past its end."""
    c = d["caps"][p]
    rise, fall = sum(c["rise"]) / len(c["rise"]), sum(c["fall"]) / len(c["fall"])
    L += [f"    pin ({p}) {{", "      direction : input;"]
    if clock:
        L.append("      clock : true;")
    L += [f"      capacitance : {_n((rise + fall) / 2, 7)};",
          f"      rise_capacitance : {_n(rise, 7)};",
          f"      fall_capacitance : {_n(fall, 7)};",
          f"      max_transition : {_n(slews[-1])};",
          "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]


def _input_power(p, d, slews, L, tpl):
    """internal_power groups of input pin p, one per `when` state (1-D over the input slew)."""
    for (pin, rel, when), tabs in d.get("power", {}).items():
        if pin == p and rel is None:
            L += ["      internal_power () {", f"        when : \"{when}\";"]
            for key in POWER_TABLES:
                _tables(L, 8, key, tpl["pwr_in"], [tabs[key]], slews, digits=POWER_DIGITS)
            L.append("      }")


def _output_pin(p, function, d, slews, loads, L, tpl, kind="function", extra=()):
    """Output pin p: its internal power and timing arcs, one group per related pin.  max_capacitance
    and max_transition are the ends of the load and slew indices: STA flags a load or a slew past
    them instead of reading a table beyond its last point.  kind: 'function', or 'state_function'
    for an output of an internal state (a clock gate's); extra: attribute lines placed first."""
    L += [f"    pin ({p}) {{", *extra, "      direction : output;", f"      {kind} : \"{function}\";",
          f"      max_capacitance : {_n(loads[-1], 7)};",
          f"      max_transition : {_n(slews[-1])};",
          "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
    for (pin, rel, when), tabs in d.get("power", {}).items():
        if pin == p:
            L += ["      internal_power () {", f"        related_pin : \"{rel}\";"]
            for key in POWER_TABLES:
                _tables(L, 8, key, tpl["pwr"], tabs[key], slews, loads, digits=POWER_DIGITS, index_2_digits=7)
            L.append("      }")
    for (rel, pin), (arc, t) in d["timing"].items():
        if pin != p:
            continue
        L += ["      timing () {", f"        related_pin : \"{rel}\";",
              f"        timing_sense : {arc.sense};", f"        timing_type : {arc.kind};"]
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            _tables(L, 8, key, tpl["del"], t[key], slews, loads, index_2_digits=7)
        L.append("      }")
    L.append("    }")


def _constraints(p, d, L, tpl):
    """setup/hold groups of input p: [constrained pin slew][related pin slew]."""
    con = bench.CON_SLEWS
    for (pin, rel, ttype), tabs in d["constraints"].items():
        if pin != p:
            continue
        L += ["      timing () {", f"        related_pin : \"{rel}\";", f"        timing_type : {ttype};"]
        for key in ("rise_constraint", "fall_constraint"):
            _tables(L, 8, key, tpl["con"], tabs[key], con, con)
        L.append("      }")


def _latch_cell(cell, d, slews, loads, tpl):
    """A latch: latch group, D with its power and setup/hold, the enable (a clock) with its power and
    min_pulse_width, Q with D->Q and enable->Q arcs and their power (layout: char/latchchar.py)."""
    lt = cell.latch
    q = next(iter(cell.outputs))
    L = [f"  cell ({cell.name}) {{", f"    area : {_n(d['area'], 4)};"]
    _leakage(d, L)
    L += [f"    latch (\"IQ\",\"IQ_N\") {{", f"      data_in : \"{lt.data}\";",
          f"      enable : \"{lt.enable_function}\";", "    }"]
    _pg_pins(cell, L)
    # D: power with the latch closed, then setup and hold against the closing edge
    _input_pin(lt.data, d, slews, L)
    _input_power(lt.data, d, slews, L, tpl)
    _constraints(lt.data, d, L, tpl)
    L.append("    }")
    # the enable
    _input_pin(lt.enable, d, slews, L, clock=True)
    _input_power(lt.enable, d, slews, L, tpl)
    mpw = d["mpw"]
    key = "rise_constraint" if mpw["edge"] == "rise" else "fall_constraint"
    L += ["      timing () {", f"        related_pin : \"{lt.enable}\";", "        timing_type : min_pulse_width;",
          f"        {key} (scalar) {{", f"          values (\"{_n(mpw['value'])}\");", "        }", "      }", "    }"]
    _output_pin(q, cell.outputs[q], d, slews, loads, L, tpl)
    L.append("  }")
    return L


def _gate_cell(cell, d, slews, loads, tpl):
    """An integrated clock gate (char/gatechar.py): the ICG attributes, the latch as a statetable
    on an internal pin (no related power or ground pin on it: google/skywater-pdk#183), CLK (a
    clock) with its power and min_pulse_width high and low, GATE with its power and setup/hold
    against CLK rising, GCLK = CLK & the state with the CLK->GCLK arc and its power."""
    cg = cell.clock_gate
    L = [f"  cell ({cell.name}) {{", f"    area : {_n(d['area'], 4)};",
         f"    clock_gating_integrated_cell : {cg.kind};"]
    _leakage(d, L)
    _pg_pins(cell, L)
    inputs, state, table = cg.statetable
    L += [f"    statetable (\"{inputs}\", \"{state}\") {{", f"      table : \"{table}\";", "    }",
          f"    pin ({state}) {{", "      direction : internal;", f"      internal_node : \"{state}\";", "    }"]
    _input_pin(cg.clock, d, slews, L, clock=True)
    L.append("      clock_gate_clock_pin : true;")
    _input_power(cg.clock, d, slews, L, tpl)
    mpw = d["mpw"]
    L += ["      timing () {", f"        related_pin : \"{cg.clock}\";", "        timing_type : min_pulse_width;"]
    for edge in ("rise", "fall"):
        L += [f"        {edge}_constraint (scalar) {{", f"          values (\"{_n(mpw[edge])}\");", "        }"]
    L += ["      }", "    }"]
    _input_pin(cg.enable, d, slews, L)
    L.append("      clock_gate_enable_pin : true;")
    _input_power(cg.enable, d, slews, L, tpl)
    _constraints(cg.enable, d, L, tpl)
    L.append("    }")
    _output_pin(cg.out, cg.function, d, slews, loads, L, tpl, kind="state_function",
                extra=("      clock_gate_out_pin : true;",))
    L.append("  }")
    return L


def _cell(cell, d, slews, loads, tpl):
    L = [f"  cell ({cell.name}) {{", f"    area : {_n(d['area'], 4)};"]
    _leakage(d, L)
    _pg_pins(cell, L)
    for p in cell.inputs:
        _input_pin(p, d, slews, L)
        L.append("    }")
    for p, function in cell.outputs.items():
        _output_pin(p, function, d, slews, loads, L, tpl)
    L.append("  }")
    return L


# ------------------------------------------------------------------------------------------------
# Reader: groups name (args) { ... }, simple attributes name : value ; and complex ones name (args) ;
TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class Group:
    def __init__(self, name, args):
        self.name, self.args, self.items = name, args, []

    def __repr__(self):
        return f"{self.name}({', '.join(self.args)})"

    def groups(self, name=None):
        return [g for g in self.items if isinstance(g, Group) and (name is None or g.name == name)]

    def attr(self, name):
        for it in self.items:
            if not isinstance(it, Group) and it[1] == name:
                return it[2]
        return None


def _tokens(text):
    out = []
    for m in TOKEN.finditer(text):
        tok = m.group(0)
        if tok.isspace() or tok.startswith("/*") or tok == "\\\n":
            continue
        out.append(tok)
    return out


def parse(text):
    toks = _tokens(text)
    pos = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def statement(parent):
        nonlocal pos
        name = toks[pos]
        pos += 1
        if toks[pos] == ":":
            value = toks[pos + 1]
            pos += 2
            if toks[pos] == ";":
                pos += 1
            parent.items.append(("simple", name, unq(value)))
            return
        if toks[pos] != "(":
            raise ValueError(f"liberty: expected ':' or '(' after {name}")
        pos += 1
        args = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(unq(toks[pos]))
            pos += 1
        pos += 1
        if pos < len(toks) and toks[pos] == "{":
            pos += 1
            g = Group(name, args)
            while toks[pos] != "}":
                statement(g)
            pos += 1
            parent.items.append(g)
        else:
            if pos < len(toks) and toks[pos] == ";":
                pos += 1
            parent.items.append(("complex", name, args))

    top = Group("<file>", [])
    while pos < len(toks):
        statement(top)
    libs = top.groups("library")
    if len(libs) != 1:
        raise ValueError("liberty: expected one library group")
    return libs[0]


def read(path):
    return parse(Path(path).read_text())


def numbers(args):
    out = []
    for a in args:
        out += [float(x) for x in a.replace(",", " ").split()]
    return out


def table(lib, cell, pin, related, key):
    """values of one timing table as a list of rows."""
    c = [g for g in lib.groups("cell") if g.args == [cell]][0]
    p = [g for g in c.groups("pin") if g.args == [pin]][0]
    for t in p.groups("timing"):
        if t.attr("related_pin") == related:
            g = t.groups(key)[0]
            for it in g.items:
                if not isinstance(it, Group) and it[1] == "values":
                    return [numbers([row]) for row in it[2]]
    raise KeyError(f"{cell}/{pin} {key} from {related}")


# ------------------------------------------------------------------------------------------------
# Comparison.  Tolerances: a value passes if within REL of the reference OR within the absolute
# bound of its kind.  Anything not listed (indices, area, functions, names) must match exactly.
REL = 0.01
ABS_TIME = 0.0005  # ns (0.5 ps)
ABS_CAP = 0.00001  # pF (0.01 fF)
# nW (0.1 fW): far below the smallest committed leakage, 0.000129 nW (tt; ss 0.0195 nW), so 1 % rules
# every committed value; it only spares a leakage near 0 nW, and is 200 x the printed step (1e-9 nW).
ABS_LEAK = 1e-7
# pJ (0.01 fJ): a sixth of the smallest internal energy, D rising with the latch closed (~0.06 fJ, tt),
# whose 1 % is far smaller; every energy above 1 fJ is held to 1 %.
ABS_ENERGY = 1e-5
CAP_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")


def compare(ref, new):
    """List of differences between two parsed libraries (empty = agree)."""
    misses = []
    _cmp_group(ref, new, "", None, misses)
    return misses


def _within(a, b, abs_tol):
    return abs(a - b) <= abs_tol or abs(a - b) <= REL * abs(a)


def _cmp_group(a, b, path, kind, misses):
    here = f"{path}/{a.name}({','.join(a.args)})" if a.name != "library" else a.name
    if a.name != b.name or a.args != b.args:
        misses.append(f"{here}: group differs ({b!r})")
        return
    if a.name in TIME_TABLES:
        kind = "time"
    elif a.name == "leakage_power":
        kind = "leak"
    elif a.name in POWER_TABLES:
        kind = "power"
    if len(a.items) != len(b.items):
        misses.append(f"{here}: {len(a.items)} items vs {len(b.items)}")
        return
    for x, y in zip(a.items, b.items):
        if isinstance(x, Group) or isinstance(y, Group):
            if isinstance(x, Group) and isinstance(y, Group):
                _cmp_group(x, y, here, kind, misses)
            else:
                misses.append(f"{here}: {x!r} vs {y!r}")
            continue
        name = x[1]
        if x[0] != y[0] or name != y[1]:
            misses.append(f"{here}: {name} vs {y[1]}")
            continue
        tol = None
        if kind == "time" and name == "values":
            tol = ABS_TIME
        elif kind == "power" and name == "values":
            tol = ABS_ENERGY
        elif name in CAP_ATTRS:
            tol = ABS_CAP
        elif name == "cell_leakage_power" or (kind == "leak" and name == "value"):
            tol = ABS_LEAK
        if tol is None:
            if x[2] != y[2]:
                misses.append(f"{here}/{name}: {x[2]} vs {y[2]}")
            continue
        va = numbers(x[2]) if isinstance(x[2], list) else [float(x[2])]
        vb = numbers(y[2]) if isinstance(y[2], list) else [float(y[2])]
        if len(va) != len(vb):
            misses.append(f"{here}/{name}: {len(va)} values vs {len(vb)}")
            continue
        for k, (u, v) in enumerate(zip(va, vb)):
            if not _within(u, v, tol):
                misses.append(f"{here}/{name}[{k}]: committed {u:g}, regenerated {v:g}")
