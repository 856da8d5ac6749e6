"""Read each Liberty file with OpenSTA (read_liberty) and Yosys (read_liberty -lib); fail on any
Warning or Error in either log, or if either tool loaded a number of cells other than the library's.

Both tools skip attribute NAMES they do not know without a word (measured: 'bogus_attr : 7;' in a cell
passes both), so this script also rejects any group or attribute name outside KNOWN below; add a
name there only after checking it in the Liberty reference.

Two rules neither tool checks, which a flow mixing libraries depends on (limits_check):
- the library is named after its corner, as the kit's are (sky130_fd_sc_hs__tt_025C_1v80):
  <family>__<default_operating_conditions>.  Two corners of one family loaded side by side are then
  two libraries; under one name OpenSTA warns 'Warning 1140: ... library obtrace_sc already exists';
- no table can be read past its end without a design-rule violation: default_max_transition and every
  signal pin's max_transition equal the last index of every transition axis (input, constrained and
  related pin transitions), and every output pin's max_capacitance equals the last load index of every
  table under it.

    python -m char.read_lib_check [LIB ...] [--run build/char/libcheck]     (exit 0 = all clean)
"""

import argparse
import re
import sys
from pathlib import Path

from char import cellspec, charlib, libfile, spice
from obtrace.errors import ObtraceError
from obtrace.tools import run

REPO = Path(__file__).resolve().parent.parent
LIBDIR = REPO / "lib" / "obtrace_sc"  # the committed views (charlib.lib_path names each corner's file)

KNOWN = {
    # library level
    "library", "technology", "delay_model", "time_unit", "voltage_unit", "current_unit",
    "pulling_resistance_unit", "leakage_power_unit", "capacitive_load_unit", "nom_process",
    "nom_temperature", "nom_voltage", "operating_conditions", "process", "temperature", "voltage",
    "default_operating_conditions", "voltage_map", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition", "default_fanout_load", "default_input_pin_cap",
    "default_output_pin_cap", "default_inout_pin_cap", "default_cell_leakage_power",
    "default_leakage_power_density", "lu_table_template", "variable_1", "variable_2", "index_1", "index_2",
    "max_transition",
    # cell level
    "cell", "area", "cell_leakage_power", "leakage_power", "when", "value", "pg_pin", "pg_type",
    "voltage_name", "related_bias_pin", "physical_connection", "pin", "direction", "capacitance",
    "rise_capacitance", "fall_capacitance", "related_power_pin", "related_ground_pin", "function",
    "max_capacitance", "timing", "related_pin", "timing_sense", "timing_type", "cell_rise", "cell_fall",
    "rise_transition", "fall_transition", "values",
    # power tables
    "internal_power", "rise_power", "fall_power", "power_lut_template",
    # sequential cells (latches and clock gates)
    "latch", "enable", "data_in", "clear", "preset", "clock", "min_pulse_width_high", "min_pulse_width_low",
    "rise_constraint", "fall_constraint", "statetable", "table", "state_function", "internal_node",
    "clock_gating_integrated_cell", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin",
}


def names_check(path):
    """Unknown group/attribute names, or a parse failure, as a list of messages."""
    try:
        lib = libfile.read(path)
    except (ValueError, IndexError) as err:
        return [f"{Path(path).name}: cannot parse ({err})"]
    bad = []

    def walk(g):
        if g.name not in KNOWN:
            bad.append(f"{Path(path).name}: unknown group {g.name}")
        for it in g.items:
            if isinstance(it, libfile.Group):
                walk(it)
            elif it[1] not in KNOWN:
                bad.append(f"{Path(path).name}: unknown attribute {it[1]} in {g.name}({','.join(g.args)})")

    walk(lib)
    return bad


TRANSITION_VARS = ("input_net_transition", "input_transition_time", "constrained_pin_transition",
                   "related_pin_transition")
LOAD_VAR = "total_output_net_capacitance"


def _attr(group, name):
    v = group.attr(name)
    return None if v is None else float(v)


def _axes(table, templates):
    """{variable: index values} of one table group: its template's variables, its own index_k first."""
    tpl = templates.get(table.args[0] if table.args else "")
    if tpl is None:
        return {}
    own = {it[1]: it[2] for it in table.items if not isinstance(it, libfile.Group)}
    base = {it[1]: it[2] for it in tpl.items if not isinstance(it, libfile.Group)}
    out = {}
    for k in (1, 2, 3):
        var = base.get(f"variable_{k}")
        index = own.get(f"index_{k}", base.get(f"index_{k}"))
        if var and index is not None:
            out[var] = libfile.numbers(index)
    return out


def limits_check(lib, filename):
    """Problems with the library name and the design-rule limits (see the module text) of a parsed
    Liberty; `filename` names it in the messages."""
    bad = []
    corner = lib.attr("default_operating_conditions")
    name = lib.args[0] if lib.args else ""
    family = name[:-len(f"__{corner}")] if corner and name.endswith(f"__{corner}") else ""
    if not family:
        bad.append(f"{filename}: library ({name}) is not named after its corner: <family>__{corner}")
    templates = {g.args[0]: g for g in lib.groups() if g.name in ("lu_table_template", "power_lut_template")}
    max_tr = _attr(lib, "default_max_transition")
    if max_tr is None:
        bad.append(f"{filename}: no default_max_transition")
    for cell in lib.groups("cell"):
        for pin in cell.groups("pin"):
            where = f"{filename}: {cell.args[0]}/{pin.args[0]}"
            direction = pin.attr("direction")
            if direction in ("input", "output") and _attr(pin, "max_transition") != max_tr:
                bad.append(f"{where}: max_transition {pin.attr('max_transition')} is not "
                           f"default_max_transition {lib.attr('default_max_transition')}")
            tables = [(g, tab) for g in pin.groups() if g.name in ("timing", "internal_power")
                      for tab in g.groups()]
            for group, tab in tables:
                for var, index in _axes(tab, templates).items():
                    of = group.attr("related_pin") or group.attr("when") or ""
                    what = f"{where} {group.name}({of}) {tab.name}"
                    if var in TRANSITION_VARS and max_tr is not None and index[-1] != max_tr:
                        bad.append(f"{what}: {var} ends at {index[-1]:g}, not at max_transition {max_tr:g}")
                    if var == LOAD_VAR and index[-1] != _attr(pin, "max_capacitance"):
                        bad.append(f"{what}: the last load {index[-1]:g} is not max_capacitance "
                                   f"{pin.attr('max_capacitance')}")
    return bad


def log_problems(text):
    # tools print absolute paths; messages name repo files relative to the repo
    return [l.strip().replace(f"{REPO}/", "") for l in text.splitlines() if re.search(r"warning|error", l, re.I)]


def check(path, run_dir):
    path = Path(path).resolve()
    want = len(cellspec.ORDER)
    problems = names_check(path)
    try:
        problems += limits_check(libfile.read(path), path.name)
    except (ValueError, IndexError):
        pass  # names_check has said it cannot parse
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = path.stem
    tcl = run_dir / f"{stem}.sta.tcl"
    tcl.write_text(f'read_liberty "{path}"\nputs "CELLS [llength [get_lib_cells */*]]"\n')
    sta = run(["sta", "-no_init", "-no_splash", "-exit", tcl.name], cwd=run_dir, log=run_dir / f"{stem}.sta.log",
              check=False)
    out = sta.stdout + sta.stderr
    problems += [f"sta: {l}" for l in log_problems(out)]
    m = re.search(r"^CELLS (\d+)", out, re.M)
    if not m or int(m.group(1)) != want:
        problems.append(f"sta: loaded {m.group(1) if m else 'no'} cells, expected {want}")
    ys = run(["yosys", "-p", f"read_liberty -lib {path}"], cwd=run_dir, log=run_dir / f"{stem}.yosys.log",
             check=False)
    out = ys.stdout + ys.stderr
    problems += [f"yosys: {l}" for l in log_problems(out)]
    m = re.search(r"Imported (\d+) cell types", out)
    if not m or int(m.group(1)) != want:
        problems.append(f"yosys: imported {m.group(1) if m else 'no'} cells, expected {want}")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("libs", nargs="*")
    ap.add_argument("--run", default=str(REPO / "build" / "char" / "libcheck"))
    args = ap.parse_args(argv)
    libs = args.libs or [charlib.lib_path(LIBDIR, c) for c in spice.CI_CORNERS]
    failed = 0
    try:
        for lib in libs:
            if not Path(lib).exists():
                print(f"FAIL {lib}: not found")
                failed += 1
                continue
            problems = check(lib, Path(args.run))
            print(("FAIL " if problems else "PASS ") + Path(lib).name)
            for p in problems:
                print("  " + p)
            failed += bool(problems)
    except ObtraceError as err:
        print(f"read_lib_check: {err}", file=sys.stderr)
        return err.exit_code
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
