"""The kit's two KLayout DRC decks on one GDS (kit-notes A.2); signoff/drc.py runs them beside Magic.

mr:    $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc with feol, beol and offgrid on (each is off
       by default, and with all off the deck checks nothing), one thread.
lydrc: a copy of sky130A.lydrc made in DIR with FEOL switched on and threads(1) (both are fixed in the
       file; no -rd variable changes them).  It has no top-cell variable, so the GDS must have one top cell.
Reports are written to absolute paths in DIR (a relative report path lands next to the input GDS).
Counts are read item by item from the .lyrdb files; klayout exits 0 with or without violations.
"""

import re
from pathlib import Path

import gdstk

import common
from obtrace import kit, tools
from obtrace.errors import InputError, ObtraceError

DECKS = "libs.tech/klayout/drc"


def single_top(gds: Path, top: str):
    tops = [c.name for c in gdstk.read_gds(str(gds)).top_level()]
    if tops != [top]:
        raise InputError(common.show(gds), None, f"top cells {tops}; expected exactly [{top}]")


def patched_lydrc(run: Path) -> Path:
    text = kit.kit_file(f"{DECKS}/sky130A.lydrc").read_text()
    text, n_feol = re.subn(r"(?m)^FEOL(\s*)=\s*false", r"FEOL\1= true", text)
    text, n_thr = re.subn(r"(?m)^threads\(\d+\)", "threads(1)", text)
    if n_feol != 1 or n_thr != 1:
        # a kit update moved the lines: stop rather than run a deck with FEOL silently off
        raise ObtraceError(f"$PDK_ROOT/sky130A/{DECKS}/sky130A.lydrc: FEOL/threads lines not found "
                           f"(FEOL {n_feol}, threads {n_thr})")
    out = run / "sky130A_feol.lydrc"
    out.write_text(text)
    return out


def run_decks(gds: Path, top: str, run: Path):
    """{deck: {rule: [count, first location]}}; raises if a deck wrote no report."""
    gds = gds.resolve()
    single_top(gds, top)
    mr = kit.kit_file(f"{DECKS}/sky130A_mr.drc")
    jobs = {
        "mr": [mr, "-rd", f"top_cell={top}", "-rd", "feol=true", "-rd", "beol=true",
               "-rd", "offgrid=true", "-rd", "thr=1"],
        "lydrc": [patched_lydrc(run)],
    }
    result = {}
    for deck, args in jobs.items():
        report = run / f"{top}_{deck}.lyrdb"
        log = run / f"klayout_{deck}.log"
        tools.run(["klayout", "-b", "-r", args[0], "-rd", f"input={gds}", "-rd", f"report={report}"]
                  + args[1:], cwd=run, log=log, check=False)
        if not report.exists():
            raise ObtraceError(f"klayout {deck}: no report written (log: {common.show(log)})")
        if deck == "mr":
            text = common.read_log(log)
            # the switches are spelled right only if the deck announces the sections
            missing = [s for s in ("FEOL section", "BEOL section") if s not in text]
            if missing:
                raise ObtraceError(f"klayout mr: {missing} not run (log: {common.show(log)})")
        result[deck] = common.lyrdb_counts(report)
    return result
