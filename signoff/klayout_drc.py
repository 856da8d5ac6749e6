"""The kit's two KLayout DRC decks on one GDS (kit-notes A.2); signoff/drc.py runs them beside Magic.

mr:    $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc with feol, beol and offgrid on (each is off
       by default, and with all off the deck checks nothing), one thread, flat mode (below).
lydrc: sky130A.lydrc with FEOL switched on, threads(1) and flat mode (all three are fixed in the file; no
       -rd variable changes them).  It has no top-cell variable, so the GDS must have one top cell.
Flat: each deck's `deep` line becomes `flat`, KLayout's plain mode (no tiles, no hierarchy), in which
every rule is computed on the whole layout as written and every marker lies in the top cell's
coordinates (signoff/drc.py --regions places them).  Deep mode is a way to the same shapes through the
hierarchy; on a routed block lydrc's licon.12 (a 5.7 um width of the diffusion) reaches over the
neighbouring instances and takes 90 % of the deck's time: 174 s against 22 s flat on the register bank,
511 s against 24 s on the register file (mr: 8 s against 11 s), zero items either way.  A violation is
counted once per placement in flat mode (once per cell context in deep mode).
Reports are written to absolute paths in DIR (a relative report path lands next to the input GDS).

klayout exits 0 with or without violations, and a deck that stops half-way still writes its report
(with the items found so far), so a report alone proves nothing.  Each deck is therefore run from a copy
in the run folder with a marker logged at the end of every section block and of the script, and a run
counts only if
  - klayout exited 0 and its log holds no error line,
  - every block of every section the switches turn on (FEOL, BEOL, OFFGRID; both decks have two FEOL
    blocks) logged its end marker, and the script logged its last line,
  - the report holds a category for every rule those blocks write outside a nested switch (rules under
    SEAL, FLOATING_MET, backend_flow and the like are not required; a deck writes a category for each
    rule it ran, violations or not).
Anything else is a failed check, with its reasons; violations are counted item by item from the report.
"""

import html
import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from signoff import common
from obtrace import kit, tools
from obtrace.errors import InputError, ObtraceError

DECKS = "libs.tech/klayout/drc"
KIT_DECKS = {"mr": f"{DECKS}/sky130A_mr.drc", "lydrc": f"{DECKS}/sky130A.lydrc"}
SECTIONS = ("FEOL", "BEOL", "OFFGRID")
MR_SWITCHES = {"FEOL": "feol", "BEOL": "beol", "OFFGRID": "offgrid"}
MARK = "OBTRACE_END"  # our marker lines: 'OBTRACE_END FEOL', ..., 'OBTRACE_END DECK'

SECTION_IF = re.compile(r"^if (%s)\s*(#.*)?$" % "|".join(SECTIONS))
# lines that open a Ruby block closed by 'end' (a trailing 'x if y' modifier opens none)
BLOCK_OPEN = re.compile(r"^\s*(if|unless|case|while|until|def|begin|class|module)\b"
                        r"|\bdo\s*(\|[^|]*\|)?\s*(#.*)?$")
BLOCK_END = re.compile(r"^\s*end\b")
RULE = re.compile(r'\.output\(\s*"([^"]+)"')
ERROR_LINE = re.compile(r"\berror\b", re.I)


@dataclass
class Block:
    section: str
    end_line: int  # index of the line holding the block's closing 'end'
    rules: set = field(default_factory=set)  # categories the block always writes


@dataclass
class DeckRun:
    counts: dict = field(default_factory=dict)  # rule: [count, first location]
    failed: list = field(default_factory=list)  # why the run does not count; empty = it counts
    points: list = field(default_factory=list)  # (x, y) um of every violation (None: no coordinate)


def section_blocks(text):
    """The top-level 'if FEOL' / 'if BEOL' / 'if OFFGRID' blocks of a deck, in order."""
    lines = text.splitlines()
    blocks, current, depth = [], None, 0
    for i, line in enumerate(lines):
        if line.lstrip().startswith("#"):
            continue
        if current is None:
            m = SECTION_IF.match(line)
            if m:
                current, depth = Block(m.group(1), -1), 0
            continue
        if BLOCK_END.match(line):
            if depth == 0:
                current.end_line = i
                blocks.append(current)
                current = None
            else:
                depth -= 1
        elif BLOCK_OPEN.search(line):
            depth += 1
        elif depth == 0:
            current.rules.update(html.unescape(r) for r in RULE.findall(line))
    if current is not None:
        raise ObtraceError(f"deck: 'if {current.section}' is never closed")
    return blocks


def marked_copy(text, blocks, script_end=None):
    """The deck text with a marker logged before each block's 'end' and at the end of the script
    (before the last script_end, for the XML macro whose script ends at its closing tag)."""
    lines = text.splitlines()
    for b in sorted(blocks, key=lambda b: b.end_line, reverse=True):
        lines.insert(b.end_line, f'log("{MARK} {b.section}")')
    text = "\n".join(lines) + "\n"
    final = f'\nlog("{MARK} DECK")\n'
    if script_end is None:
        return text + final
    at = text.rfind(script_end)
    if at < 0:
        raise ObtraceError(f"deck: no {script_end} closing the script")
    return text[:at] + final + text[at:]


def flat_mode(text):
    """The deck's one `deep` line made `flat`: (text, how many lines were changed)."""
    return re.subn(r"(?m)^deep\s*$", "flat", text)


def lydrc_switches(text):
    """FEOL on, one thread and flat mode in the XML macro (all hard-wired there); the sections then on."""
    text, n_feol = re.subn(r"(?m)^FEOL(\s*)=\s*false", r"FEOL\1= true", text)
    text, n_thr = re.subn(r"(?m)^threads\(\d+\)", "threads(1)", text)
    text, n_deep = flat_mode(text)
    if n_feol != 1 or n_thr != 1 or n_deep != 1:
        # a kit update moved the lines: stop rather than run a deck with FEOL silently off
        raise ObtraceError(f"lydrc: FEOL/threads/deep lines not found (FEOL {n_feol}, threads {n_thr}, "
                           f"deep {n_deep})")
    on = {s for s in SECTIONS if re.search(rf"(?m)^{s}\s*=\s*true\b", text)}
    return text, on


def prepare(deck, source: Path, run: Path):
    """(marked copy in run, the blocks of the sections the switches turn on, extra klayout arguments)."""
    text = source.read_text()
    if deck == "lydrc":
        text, on = lydrc_switches(text)
        extra = []
    else:
        text, n_deep = flat_mode(text)
        if n_deep != 1:
            raise ObtraceError(f"mr: deep line not found ({n_deep}) in {common.show(source)}")
        on = set(SECTIONS)
        extra = [a for s in SECTIONS for a in ("-rd", f"{MR_SWITCHES[s]}=true")] + ["-rd", "thr=1"]
    blocks = [b for b in section_blocks(text) if b.section in on]
    missing = sorted(on - {b.section for b in blocks})
    if missing:
        raise ObtraceError(f"{deck}: deck {common.show(source)} has no {', '.join(missing)} section")
    empty = [b.section for b in blocks if not b.rules]
    if empty:  # a block that checks nothing would 'run to its end' and prove nothing
        raise ObtraceError(f"{deck}: a {empty[0]} block of {common.show(source)} writes no rule")
    out = run / f"{deck}_marked{source.suffix}"
    out.write_text(marked_copy(text, blocks, "</text>" if deck == "lydrc" else None))
    return out, blocks, extra


def verdict(proc, log_text, blocks, report: Path):
    """Reasons why a finished run does not count (empty: it counts), and the report's counts."""
    why = []
    if proc.returncode != 0:
        why.append(f"klayout exited {proc.returncode}")
    errors = [s.strip() for s in log_text.splitlines() if ERROR_LINE.search(s)]
    if errors:
        more = f" (+{len(errors) - 1} more)" if errors[1:] else ""
        why.append(f"log: {common.scrub(errors[0])[:160]}{more}")
    ended = re.findall(rf"^{MARK} (\w+)\s*$", log_text, re.M)
    for section in sorted({b.section for b in blocks}):
        want = sum(b.section == section for b in blocks)
        got = ended.count(section)
        if got != want:
            why.append(f"{section}: {got} of {want} blocks ran to their end")
    if "DECK" not in ended:
        why.append("the deck did not reach its last line")
    if not report.exists():
        why.append("no report written")
        return why, {}
    try:
        counts = common.lyrdb_counts(common.lyrdb_items(report))
        categories = common.lyrdb_categories(report)
    except Exception as err:  # a truncated or foreign file
        why.append(f"report unreadable: {err}")
        return why, {}
    for b in blocks:
        lost = sorted(b.rules - categories)
        if lost:
            why.append(f"{b.section}: {len(lost)} of {len(b.rules)} rules missing from the report "
                       f"(first {lost[0]})")
            break
    return why, counts


def single_top(gds: Path, top: str):
    tops = [c.name for c in gdstk.read_gds(str(gds)).top_level()]
    if tops != [top]:
        raise InputError(common.show(gds), None, f"top cells {tops}; expected exactly [{top}]")


def run_decks(gds: Path, top: str, run: Path, sources=None):
    """{deck: DeckRun}.  sources overrides a deck file by name (a test runs damaged copies)."""
    gds = gds.resolve()
    single_top(gds, top)
    sources = dict(sources or {})
    result = {}
    for deck, rel in KIT_DECKS.items():
        source = Path(sources.get(deck) or kit.kit_file(rel))
        report = run / f"{top}_{deck}.lyrdb"
        log = run / f"klayout_{deck}.log"
        try:
            marked, blocks, extra = prepare(deck, source, run)
        except ObtraceError as err:
            result[deck] = DeckRun(failed=[str(err)])
            continue
        args = ["klayout", "-b", "-r", marked, "-rd", f"input={gds}", "-rd", f"report={report}"]
        if deck == "mr":
            args += ["-rd", f"top_cell={top}"]
        proc = tools.run(args + extra, cwd=run, log=log, check=False)
        why, counts = verdict(proc, common.read_log(log), blocks, report)
        if why:
            why.append(f"see {common.show(log)}")
        result[deck] = DeckRun(counts, why, [pt for _, pt in common.lyrdb_items(report)] if not why else [])
    return result
