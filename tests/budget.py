"""CI's budget: the CPU time of each kind of test, per cell, and what 22 cells and both blocks would take,
from the durations of the last test session (build/tests/durations, written by tests/timing.py).

    python3 tests/budget.py [--durations DIR] [--readme README.md]     (make budget)

Rewrites the table between the README's budget markers.  Every module of tests/ has a kind (KINDS);
a module or xdist group is one unit of tests/schedule.py and its fixtures are paid inside it, so costs
are summed over units, never read off one test.  A kind that grows with the library (per cell) has its
CPU shared among the cells it checks: what the call of a test whose id names a cell spent is that
cell's; the rest (the fixtures, which a module's first test pays in its setup, and the tests that name
no cell) is shared among the sequential cells it checks, or among all of its cells where it checks no
sequential one: the costly cells carry the shared part, so the projection leans high.  The planted
faults of a fixed list and the checks of one gate in those modules (FIXED) are a fixed cost of their
kind: they run once, however many cells the library holds.  The projection multiplies each kind's
cost per cell of a class by the cells of that class among the 22 (CLASSES_22), adds the fixed costs, halves the CPU for 2 cores and adds the time this
session's workers waited (its wall time less half its CPU: the last unit's tail, which a larger library
does not lengthen unless its longest unit grows past half the rest).
Standard library only (run with the machine's python3)."""

import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

from units import unit_of

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
DURATIONS = REPO / "build" / "tests" / "durations"
README = REPO / "README.md"
BEGIN, END = "<!-- budget: written by `make budget`, do not edit -->", "<!-- /budget -->"

# the cells of the library now, by class
CELL_CLASS = {"ob_inv_1": "logic", "ob_dlxtp_1": "sequential", "ob_dlxtn_1": "sequential",
              "ob_dlclkp_1": "sequential", "ob_tapvpwrvgnd_1": "physical", "ob_fill_1": "physical"}
# the 22 cells of the projection, by class: spec C1-C20 and the single cells of phase 2 (P1, P2)
CLASSES_22 = {
    "logic": ("ob_inv_1", "ob_inv_2", "ob_inv_4", "ob_buf_2", "ob_conb_1"),
    "sequential": ("ob_dlxtp_1", "ob_dlxtn_1", "ob_dlclkp_1", "ob_dlxtp_2", "ob_dlxbp_1", "ob_dlrtp_1",
                   "ob_c2mos_lat_1", "ob_dlclkp_2", "ob_dlclkp_4", "ob_sdlclkp_1", "ob_dlclkn_1",
                   "pulse register (P1)", "TSPC latch (P2)"),
    "physical": ("ob_tapvpwrvgnd_1", "ob_fill_1", "ob_fill_2", "ob_fill_4"),
}
CLASSES = ("logic", "sequential", "physical")

# kind -> (grows with the library, the classes of cell it checks, its modules and groups)
KINDS = {
    "build": (True, CLASSES, ("test_synth",)),
    "characterisation": (True, ("logic", "sequential"), ("@lib_regen", "test_char_lib", "test_char_cost",
                                                         "test_char_latch", "test_char_gate")),
    "sign-off": (True, CLASSES, ("test_spine_signoff", "test_mixed_abutment", "test_faults")),
    "model check": (True, ("logic", "sequential"), ("test_char_model",)),
    "second bench": (True, ("sequential",), ("test_char_crosscheck",)),
    "margins": (True, ("sequential",), ("test_char_margins",)),
    "datasheet": (True, ("logic", "sequential"), ("test_datasheet",)),
    "blocks": (False, (), ("test_block", "test_block_sim", "test_mixed", "test_mixed_read",
                           "test_yosys_map", "test_icg_tools")),
    "synthesiser cases": (False, (), ("test_cases_signoff", "test_order_columns", "test_euler_property", "test_bad_input",
                                      "test_place", "test_route", "test_route_widths",
                                      "test_hs_edges", "test_rules_only", "test_width_sweep", "test_cases_build",
                                      "test_cases_mixed", "test_digests", "test_cases_sim")),
    "tool limits and checkers": (False, (), ("test_drc_limits", "test_lvs_limits", "test_signoff_drc",
                                             "test_signoff_lvs", "test_signoff_xor", "test_signoff_lef",
                                             "test_kit", "test_char_units", "test_char_search",
                                             "test_char_verdicts", "test_char_session", "test_char_settle",
                                             "test_char_models", "test_brief", "test_budget", "test_schedule",
                                             "test_sizing")),
}


# tests of per-cell modules that run once whatever the size of the library: the planted faults the
# specification names on one cell (spec F1, F2, F3, F5: one cell's inputs swapped, one contact removed)
# and the checks of one gate; their CPU is a fixed cost of their kind.  A fault planted in every cell of
# a kind (test_faults.py's latch tests) grows with the library and is not here.
FIXED = {
    "test_char_cost": ("test_old_bisection_is_stopped_by_the_bound",),
    "test_char_model": ("test_swapped_d_and_gate_", "test_inv_wrong_function_", "test_inv_halved_",
                        "test_latch_model_with_", "test_latch_liberty_with_", "test_latch_model_taking_",
                        "test_gate_model_with_", "test_gate_model_transparent_", "test_gate_model_taking_",
                        "test_gate_liberty_with_"),
    "test_char_margins": ("test_cut_feedback_cell_", "test_cut_feedback_fails_", "test_hold_time_comes_from_",
                          "test_glitch_fault_"),
    # the kit's hs cells alone in the mixed array's rows: a reference that does not grow with ours
    "test_mixed_abutment": ("test_planted_fault_", "test_drc_zero_in_magic_and_both_klayout_decks[mixed_array_hs]"),
    "test_faults": ("test_rule_table_spacing_cut_", "test_only_contact_of_a_node_", "test_deviceless_cell_"),
}


def is_fixed(nodeid):
    module = Path(nodeid.split("::", 1)[0]).stem
    name = nodeid.split("::", 1)[1] if "::" in nodeid else ""
    return name.startswith(FIXED.get(module, ("\0",)))


def unit_name(nodeid):
    """KINDS' name of a test's unit (tests/units.py): '@group', or the module's file stem."""
    unit = unit_of(nodeid)
    return unit if unit.startswith("@") else Path(unit).stem


def kind_of(unit):
    for kind, (_, _, units) in KINDS.items():
        if unit in units:
            return kind
    raise SystemExit(f"budget.py: unit {unit} has no kind in tests/budget.py KINDS")


def read(folder):
    rows = []
    files = sorted(Path(folder).glob("*.jsonl"))
    if not files:
        raise SystemExit(f"budget.py: no durations in {folder}: run make test first")
    for f in files:
        for n, line in enumerate(f.read_text().splitlines(), 1):
            try:
                r = json.loads(line)
                rows.append((r["nodeid"], float(r["cpu"]), float(r["start"]), float(r["end"]), r["worker"],
                             float(r["cpu_phase"]["call"]) if "call" in r["cpu_phase"] else 0.0))
            except (ValueError, KeyError) as err:
                raise SystemExit(f"budget.py: {f}:{n}: unreadable line ({err})")
    return rows


def cell_named(nodeid):
    # a cell's name ends where a letter or digit does not follow ("ob_inv_1_tapped" is ob_inv_1's)
    names = [c for c in CELL_CLASS if re.search(rf"(?<![A-Za-z0-9]){c}(?![A-Za-z0-9])", nodeid)]
    return names[0] if len(names) == 1 else None


def tally(rows):
    """{kind: {"cpu": s, "class": {class: s}}}; per-cell kinds split by class as the docstring says."""
    out = {k: {"cpu": 0.0, "fixed": 0.0, "class": defaultdict(float)} for k in KINDS}
    for nodeid, cpu, _, _, _, call in rows:
        kind = kind_of(unit_name(nodeid))
        grows, classes, _ = KINDS[kind]
        out[kind]["cpu"] += cpu
        if not grows or is_fixed(nodeid):
            out[kind]["fixed"] += cpu
            continue
        cell = cell_named(nodeid)
        own = call if cell is not None and CELL_CLASS[cell] in classes else 0.0
        if own:
            out[kind]["class"][CELL_CLASS[cell]] += own
        out[kind]["class"]["sequential" if "sequential" in classes else "shared"] += cpu - own
    for kind, (grows, classes, _) in KINDS.items():
        shared = out[kind]["class"].pop("shared", 0.0)
        if grows and shared:  # checks no sequential cell: shared among all the cells it checks
            n = sum(1 for c in CELL_CLASS.values() if c in classes)
            for cls in classes:
                out[kind]["class"][cls] += shared * sum(1 for c in CELL_CLASS.values() if c == cls) / n
    return out


def per_cell(kind, cls, t):
    have = sum(1 for c in CELL_CLASS.values() if c == cls)
    return t[kind]["class"].get(cls, 0.0) / have if have else 0.0


def table(rows):
    t = tally(rows)
    cpu = sum(r[1] for r in rows)
    wall = max(r[3] for r in rows) - min(r[2] for r in rows)
    workers = len({r[4] for r in rows})
    lines = ["| kind | per cell | CPU s now | of it fixed | per logic cell | per sequential cell | "
             "per physical cell | projected CPU s (22 cells, both blocks) |", "|---|---|---|---|---|---|---|---|"]
    projected = 0.0
    for kind, (grows, classes, _) in KINDS.items():
        proj = t[kind]["fixed"]
        cols = ["-", "-", "-"]
        if grows:
            each = {cls: per_cell(kind, cls, t) for cls in CLASSES}
            proj += sum(each[cls] * len(CLASSES_22[cls]) for cls in classes)
            cols = [f"{each[cls]:.0f}" if cls in classes else "-" for cls in CLASSES]
        projected += proj
        lines.append(f"| {kind} | {'yes' if grows else 'no'} | {t[kind]['cpu']:.0f} | {t[kind]['fixed']:.0f} | "
                     + " | ".join(cols) + f" | {proj:.0f} |")
    build_each = {cls: per_cell("build", cls, t) for cls in CLASSES}
    make_cells = sum(build_each[cls] * len(CLASSES_22[cls]) for cls in CLASSES) / 2  # `make -j2 cells`
    lines.append(f"| all | | {cpu:.0f} | {sum(k['fixed'] for k in t.values()):.0f} | | | | {projected:.0f} |")
    idle = wall - cpu / workers  # the time a worker waited: the last unit's tail
    proj_wall = projected / 2 + idle
    text = [
        f"This session: {cpu / 60:.1f} min of CPU on {workers} workers in {wall / 60:.1f} min of wall time "
        f"({idle / 60:.1f} min more than half the CPU: a worker waiting for the other's last unit).",
        "",
        *lines,
        "",
        f"Projection on 2 cores: {projected / 60:.1f} min of CPU / 2 + the same {idle / 60:.1f} min of waiting = "
        f"**{proj_wall / 60:.1f} min** of tests, and `make cells` before them (one build of each of the "
        f"22 cells, as the build kind's test rebuilds the central ones, on both cores: {make_cells / 60:.1f} "
        f"min): **{(proj_wall + make_cells) / 60:.1f} min**, the virtual environment's set-up aside.",
    ]
    return "\n".join(text) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--durations", default=str(DURATIONS))
    ap.add_argument("--readme", default=str(README))
    args = ap.parse_args(argv)
    body = table(read(args.durations))
    readme = Path(args.readme)
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise SystemExit(f"budget.py: {readme} needs one '{BEGIN}' and one '{END}' line")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    readme.write_text(head + BEGIN + "\n" + body + END + tail)
    print(body, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
