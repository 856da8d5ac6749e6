"""One ngspice session: a deck with the kit models loaded once, a .control block of commands, and the
results read back from 'RES <key> <numbers>' lines the deck echoes."""

import re
from pathlib import Path

from char import models
from obtrace.errors import ObtraceError
from obtrace.tools import run

# name -> (model section of the combined library, temperature C, supply V)
CORNERS = {
    "tt_025C_1v80": ("tt", 25.0, 1.80),
    "ss_125C_1v60": ("ss", 125.0, 1.60),
    "ff_n40C_1v95": ("ff", -40.0, 1.95),
    "ss_n40C_1v60": ("ss", -40.0, 1.60),
}
CI_CORNERS = ["tt_025C_1v80", "ss_125C_1v60"]
TEMP_CORNERS = ["ff_n40C_1v95", "ss_n40C_1v60"]

# what the kit's combined/spinit sets; ng_nomodcheck skips a slow model check at load time
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

# lines of an ngspice log that mean a result cannot be trusted
BAD = re.compile(r"error|failed|no such vector|unknown parameter|singular|timestep too small|"
                 r"could not find|not found", re.I)


def corner(name: str):
    if name not in CORNERS:
        raise ObtraceError(f"unknown corner {name}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


def header(name: str, netlist: Path) -> list:
    section, temp, _ = corner(name)
    return [
        f'.lib "{models.library_for(section, netlist)}" {section}',  # the kit's, cut to the netlist's devices
        f".temp {temp:g}",
        f'.include "{Path(netlist).resolve()}"',
    ]


def run_deck(run_dir: Path, deck_name: str, lines: list) -> dict:
    """Write and run the deck in run_dir; return {key: [floats]} from its RES lines."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck = run_dir / deck_name
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = deck.with_suffix(".log")
    proc = run(["ngspice", "-b", deck.name], cwd=run_dir, log=log, check=False)
    text = proc.stdout + proc.stderr
    bad = [l for l in text.splitlines() if BAD.search(l)]
    if proc.returncode != 0 or bad:
        first = bad[0].strip() if bad else f"exit {proc.returncode}"
        raise ObtraceError(f"ngspice: {first} (log: {log.name} in {run_dir.name})")
    results = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "RES":
            results[words[1]] = [float(w) for w in words[2:]]
    return results
