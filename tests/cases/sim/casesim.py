"""Function benches of hand-written sequential test netlists of tests/cases/, run on their schematic
(the benches were run before any layout of them was drawn).

    python tests/cases/sim/casesim.py [CASE ...] [--corners C ...] [--jobs N] [--faults] [--md FILE]

Each case is a pair: tests/cases/<case>.cdl, the netlist (the synthesiser's input, obtrace/cdl.py
reads it, and the case build and sign-off take it like every case), and <case>.spice here, its bench.  The bench holds the spice lines of the test fixture (the instance and its
loads) and, in lines beginning '*@', what the driver turns into sources and measurements:

    *@inputs PIN ...             the input pins, in the order of the columns of every row
    *@slew TIME [PIN ...]        the 0-100 % ramp of every input edge, or of the pins named
    *@row TIME v ... [| CHECK ...] [# what the row shows]
                                 a slot of the stimulus: the inputs take the values v (0 or 1) at its
                                 start, ramping over their slew, and stay for TIME (one input at most
                                 moves per row, so that no two edges race); then the checks:
                                   PIN=0, PIN=1  the pin at the end of the slot (1 ps before it)
                                   PIN~0, PIN~1  the pin over the whole slot, start to end (a glitch
                                                 or a lost state anywhere in it fails)
    *@fault NAME CORNER EDIT ... [| ROW NOTE] # what it breaks
                                 a planted fault: a copy of the CDL with each EDIT made, a device name
                                 (the device removed) or DEVICE.g=NET (its gate moved to NET; .d= and
                                 .s= likewise), run at CORNER through the same bench, must fail at
                                 least one check, and one of a row whose note begins with ROW NOTE
                                 where that is given (the check meant to catch it)

A level is met when the pin is within LIMIT (10 %) of the supply of its rail: at least 0.9 VPWR for a
1, at most 0.1 VPWR for a 0 (for a '~' check: its lowest value in the slot for a 1, its highest for a 0).

The schematic simulated is the CDL converted as LVS converts it (signoff/cdl2spice.py: each M line an
X call of the kit's sky130_fd_pr__ subcircuit, a narrow nfet the stdcell device Magic extracts), on
the kit's models as the characterisation loads them (char/spice.py header, char/models.py), one
`ngspice -b` run per case and corner (char/spice.run_deck), one thread each.  Supplies: VPWR and VPB at
the corner's supply, VGND and VNB at 0.  Runs and their decks go to build/casesim/.  A run that cannot
be made (no ngspice, no kit, a device the models lack, an ngspice error line, a measurement that did
not come back or is not a finite number) raises: it never passes.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
CDL_DIR = HERE.parent  # tests/cases/: the netlists are cases like the others
REPO = HERE.parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

# the repository on the path first, for `python tests/cases/sim/casesim.py`
from char import bench as charbench, spice  # noqa: E402
from obtrace import cdl  # noqa: E402
from obtrace.errors import InputError, ObtraceError  # noqa: E402
from signoff import cdl2spice  # noqa: E402

RUN = REPO / "build" / "casesim"
CORNERS = ["tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95"]
CI_CORNER = "tt_025C_1v80"
LIMIT = 0.10  # a level within 10 % of the supply of its rail
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
SAMPLE_BEFORE_END = 1e-12  # s: an '=' check reads the pin this long before its slot ends
CHECK = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)([=~])([01])$")
PAD = 1.3e-12  # s: tstop is no multiple of the largest step (ngspice-45 'Timestep too small' trap)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def cases():
    """Every case with a bench in this folder and its netlist in tests/cases/."""
    return sorted(p.stem for p in HERE.glob("ob_*_case.spice") if (CDL_DIR / f"{p.stem}.cdl").is_file())


def seconds(word, path=None, lineno=None):
    m = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)s?", word.lower())
    if not m:
        raise InputError(path, lineno, f"cannot read the time {word!r}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


@dataclass
class Check:
    pin: str
    kind: str  # '=' at the end of the slot, '~' over the whole slot
    level: int
    start: float
    end: float
    note: str
    lineno: int

    @property
    def label(self):
        where = (f"at {self.end * 1e9:.3f} ns" if self.kind == "=" else
                 f"{self.start * 1e9:.3f}-{self.end * 1e9:.3f} ns")
        return f"{self.pin}{self.kind}{self.level} {where} (line {self.lineno}: {self.note})"


@dataclass(frozen=True)
class Fault:
    name: str
    corner: str
    edits: tuple
    expect: str  # the note of a row whose check must fail, or its first words ('' any check)
    note: str


@dataclass
class Bench:
    path: Path
    inputs: list = field(default_factory=list)
    slew: dict = field(default_factory=dict)  # pin -> s; '' the default
    rows: list = field(default_factory=list)  # (start, duration, values)
    checks: list = field(default_factory=list)
    faults: list = field(default_factory=list)
    spice: list = field(default_factory=list)  # fixture lines, as written

    @property
    def stop(self):
        start, duration, _ = self.rows[-1]
        return start + duration

    def slew_of(self, pin):
        return self.slew.get(pin, self.slew.get(""))


def read_bench(path) -> Bench:
    path = Path(path)
    b = Bench(path)
    t = 0.0
    for lineno, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line.startswith("*@"):
            if line and not line.startswith("*"):
                b.spice.append(line)
            continue
        text, _, note = line[2:].partition("#")
        words = text.split()
        if not words:
            raise InputError(path, lineno, "empty '*@' line")
        key, args = words[0], words[1:]
        if key == "inputs":
            b.inputs = args
        elif key == "slew":
            if not args:
                raise InputError(path, lineno, "slew without a time")
            for pin in args[1:] or [""]:
                b.slew[pin] = seconds(args[0], path, lineno)
        elif key == "row":
            if not b.inputs or "" not in b.slew:
                raise InputError(path, lineno, "a row before '*@inputs' and '*@slew TIME'")
            stim, _, checks = " ".join(args).partition("|")
            stim = stim.split()
            if len(stim) != 1 + len(b.inputs) or any(v not in ("0", "1") for v in stim[1:]):
                raise InputError(path, lineno, f"a row is a time and {len(b.inputs)} values 0 or 1 "
                                 f"({' '.join(b.inputs)})")
            values = [int(v) for v in stim[1:]]
            if b.rows and sum(a != v for a, v in zip(b.rows[-1][2], values)) > 1:
                raise InputError(path, lineno, "more than one input moves at the start of this row: "
                                 "their order would be a race")
            duration = seconds(stim[0], path, lineno)
            if duration <= max(b.slew_of(p) for p in b.inputs):
                raise InputError(path, lineno, "a row shorter than an input ramp")
            b.rows.append((t, duration, values))
            for word in checks.split():
                m = CHECK.match(word)
                if not m:
                    raise InputError(path, lineno, f"cannot read the check {word!r} (PIN=0, PIN=1, PIN~0, PIN~1)")
                b.checks.append(Check(m.group(1), m.group(2), int(m.group(3)), t, t + duration,
                                      note.strip() or "-", lineno))
            t += duration
        elif key == "fault":
            edits, _, expect = " ".join(args).partition("|")
            edits = edits.split()
            if len(edits) < 3 or edits[1] not in spice.CORNERS:
                raise InputError(path, lineno, "fault: NAME CORNER EDIT ... [| ROW NOTE] # what it breaks")
            b.faults.append(Fault(edits[0], edits[1], tuple(edits[2:]), expect.strip(), note.strip()))
        else:
            raise InputError(path, lineno, f"unknown directive '*@{key}'")
    if not b.rows or not b.checks:
        raise InputError(path, None, "a bench needs rows and checks")
    return b


def convert(cdl_path, run_dir) -> tuple:
    """(the spice file of the schematic, its subckt) in run_dir: the CDL read by the synthesiser's own
    parser first (what it refuses, the bench refuses), then converted as LVS converts it."""
    sub = cdl.parse(cdl_path)
    text, ports, _ = cdl2spice.convert(Path(cdl_path), sub.name)
    out = Path(run_dir) / f"{sub.name}.spice"
    out.write_text(text)
    return out, sub


def pwl(b: Bench, col: int, vdd: float) -> str:
    pin = b.inputs[col]
    slew = b.slew_of(pin)
    level = b.rows[0][2][col]
    points = [(0.0, level)]
    for start, _, values in b.rows[1:]:
        if values[col] != level:
            points += [(start, level), (start + slew, values[col])]
            level = values[col]
    points.append((b.stop, level))
    return f"V{pin} {pin} 0 PWL(" + " ".join(f"{t:.12g} {v * vdd:.4g}" for t, v in points) + ")"


def deck(b: Bench, sub, netlist: Path, corner: str) -> list:
    _, _, vdd = spice.corner(corner)
    pins = set(sub.pins)
    for pin in list(b.inputs) + [c.pin for c in b.checks]:
        if pin not in pins or pin in SUPPLIES:
            raise InputError(b.path, None, f"{pin} is no signal pin of {sub.name} ({' '.join(sub.pins)})")
    lines = [f"* {sub.name} at {corner}: bench {b.path.name} (tests/cases/sim/casesim.py)",
             *spice.header(corner, netlist),
             f"VVPWR VPWR 0 {vdd:g}", f"VVPB VPB 0 {vdd:g}", "VVGND VGND 0 0", "VVNB VNB 0 0",
             *(pwl(b, i, vdd) for i in range(len(b.inputs))),
             *b.spice,
             ".control", "set num_threads=1",
             # the kit's default gmin (1e-12 S across every junction) would move a floating node as
             # fast as its leakage does: the characterisation's leakage gmin (char/bench.py)
             f"option gmin={charbench.LEAK_GMIN:g}",
             # the step grows over the long hold slots; every input corner is a breakpoint, where
             # ngspice starts again from a small step (a 2 ps largest step instead, the holds left out,
             # moved no checked value by more than 7.5 mV at any of the three corners)
             f"tran 1p {b.stop + PAD:.12g} 0 {b.stop / 200:.12g}"]
    for i, c in enumerate(b.checks):
        node = f"v({c.pin.lower()})"
        if c.kind == "=":
            lines.append(f"meas tran k{i} find {node} at={c.end - SAMPLE_BEFORE_END:.12g}")
        else:
            func = "max" if c.level == 0 else "min"
            lines.append(f"meas tran k{i} {func} {node} from={c.start:.12g} to={c.end - SAMPLE_BEFORE_END:.12g}")
        lines.append(f"echo RES k{i} $&k{i}")
    lines += ["quit", ".endc"]
    return lines


@dataclass
class Result:
    case: str
    corner: str
    vdd: float
    checks: list  # (Check, volts, passed)
    netlist: str

    @property
    def failed(self):
        return [(c, v) for c, v, ok in self.checks if not ok]

    @property
    def passed(self):
        return not self.failed

    @property
    def worst(self):
        """The largest distance of a checked level from its rail, in % of the supply."""
        return max(abs(v - c.level * self.vdd) / self.vdd * 100 for c, v, _ in self.checks)


def simulate(case, corner, run_dir=None, cdl_path=None, bench=None) -> Result:
    """Run the bench of `case` at `corner` on its CDL (or on `cdl_path`, a copy of it)."""
    cdl_path = Path(cdl_path or CDL_DIR / f"{case}.cdl")
    b = read_bench(bench or HERE / f"{case}.spice")
    run_dir = Path(run_dir or RUN / corner / case)
    run_dir.mkdir(parents=True, exist_ok=True)
    netlist, sub = convert(cdl_path, run_dir)
    if sub.name != case:
        raise InputError(cdl_path, None, f".SUBCKT {sub.name} is not {case}")
    _, _, vdd = spice.corner(corner)
    got = spice.run_deck(run_dir, f"{case}.sp", deck(b, sub, netlist, corner))
    checks = []
    for i, c in enumerate(b.checks):
        v = got.get(f"k{i}")
        if not v or len(v) != 1 or not math.isfinite(v[0]):
            raise ObtraceError(f"{case} at {corner}: check {c.label} measured nothing readable ({v}); "
                               f"log in {run_dir.relative_to(REPO) if run_dir.is_relative_to(REPO) else run_dir.name}")
        volts = v[0]
        ok = volts >= (1 - LIMIT) * vdd if c.level else volts <= LIMIT * vdd
        checks.append((c, volts, ok))
    return Result(case, corner, vdd, checks, cdl_path.name)


EDIT = re.compile(r"^(M\w+)(?:\.([dgs])=(\w+))?$")
TERMINAL = {"d": 1, "g": 2, "s": 3}  # word of the device line


def broken_copy(cdl_path, edits, dst, why) -> Path:
    """A copy of the CDL with a planted fault: each edit is a device name (the device removed) or
    DEVICE.g=NET (its gate, or .d= drain, .s= source, moved to NET).  Every device named must be there."""
    todo = {}
    for edit in edits:
        m = EDIT.match(edit)
        if not m:
            raise InputError(cdl_path, None, f"planted fault: cannot read {edit!r} (DEVICE or DEVICE.g=NET)")
        todo.setdefault(m.group(1), []).append((m.group(2), m.group(3)))
    kept, done = [], set()
    for line in Path(cdl_path).read_text().splitlines():
        w = line.split()
        if w and w[0] in todo:
            done.add(w[0])
            changes = todo[w[0]]
            if any(t is None for t, _ in changes):
                continue
            for t, net in changes:
                w[TERMINAL[t]] = net
            line = " ".join(w)
        kept.append(line)
    if done != set(todo):
        raise InputError(cdl_path, None, f"planted fault: devices {sorted(set(todo) - done)} not found")
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join([f"* PLANTED FAULT (tests/cases/sim/casesim.py): {' '.join(edits)}: {why}"]
                             + kept) + "\n")
    return dst


def run_fault(case, fault: Fault) -> Result:
    run_dir = RUN / "faults" / f"{case}_{fault.name}"
    run_dir.mkdir(parents=True, exist_ok=True)
    broken = broken_copy(CDL_DIR / f"{case}.cdl", fault.edits, run_dir / "broken" / f"{case}.cdl", fault.note)
    return simulate(case, fault.corner, run_dir, broken)


def faults_of(case):
    return read_bench(HERE / f"{case}.spice").faults


def _job(args):
    kind, case, arg = args
    try:
        if kind == "bench":
            return simulate(case, arg)
        return run_fault(case, next(f for f in faults_of(case) if f.name == arg))
    except ObtraceError as err:  # reported in the table, and the run fails
        return f"{type(err).__name__}: {err}"


def _verdict(r):
    if isinstance(r, str):
        return "**ERROR**"
    return f"pass, worst {r.worst:.1f} %" if r.passed else f"**FAIL** {len(r.failed)}/{len(r.checks)}"


def caught(r, fault) -> bool:
    """The bench failed the broken copy, and (where the fault says so) at the check meant to catch it."""
    if isinstance(r, str) or r.passed:
        return False
    return not fault.expect or any(c.note.startswith(fault.expect) for c, _ in r.failed)


def report(case_list, corners, results, fault_results):
    """(the short table, the details: every planted fault, every failure and error)."""
    head = ["| case | devices | checks | " + " | ".join(corners) + " |" + (" faults caught |" if fault_results else ""),
            "|---|---|---|" + "---|" * (len(corners) + bool(fault_results))]
    for case in case_list:
        n = len(cdl.parse(CDL_DIR / f"{case}.cdl").devices)
        k = len(read_bench(HERE / f"{case}.spice").checks)
        row = f"| {case} | {n} | {k} | " + " | ".join(_verdict(results[case, c]) for c in corners) + " |"
        if fault_results:
            mine = [caught(r, f) for (c, f), r in fault_results.items() if c == case]
            row += f" {sum(mine)}/{len(mine)} |"
        head.append(row)
    head += ["", f"worst: the largest distance of a checked pin from its rail, in % of the supply (a check "
             f"passes below {LIMIT * 100:.0f} %)." + (" A planted fault is caught when a check of the rows "
                                                     "meant to catch it fails on the broken copy." if fault_results else "")]
    details = []
    if fault_results:
        details += ["", "| planted fault | corner | change to the CDL | result | failing check (the one meant to catch it) |",
                    "|---|---|---|---|---|"]
        for (case, f), r in fault_results.items():
            if isinstance(r, str):
                verdict, first = "**ERROR**", r
            elif r.passed:
                verdict, first = "**MISSED**: every check passed", "-"
            else:
                meant = [(c, v) for c, v in r.failed if c.note.startswith(f.expect)]
                c, v = (meant or r.failed)[0]
                verdict = (f"caught: {len(r.failed)}/{len(r.checks)} fail" if meant else
                           f"**MISSED** by the rows '{f.expect}' ({len(r.failed)} others fail)")
                first = f"{c.label}: {v:.3f} V"
            details.append(f"| {case} {f.name} | {f.corner} | {' '.join(f.edits)} | {verdict} | {first} |")
    for r in results.values():
        if isinstance(r, str):
            details.append(f"ERROR {r}")
        else:
            details += [f"FAIL {r.case} {r.corner}: {c.label}: {v:.3f} V" for c, v in r.failed]
    return "\n".join(head) + "\n", "\n".join(details) + "\n" if details else ""


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cases", nargs="*", help="default: every case of tests/cases/sim")
    ap.add_argument("--corners", nargs="+", default=CORNERS, choices=list(spice.CORNERS))
    ap.add_argument("--faults", action="store_true", help="also run every planted fault of the benches")
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs side by side (one thread each)")
    ap.add_argument("--md", type=Path, help="write the table and the details here")
    args = ap.parse_args(argv)
    case_list = args.cases or cases()
    unknown = set(case_list) - set(cases())
    if unknown:
        raise SystemExit(f"no netlist and bench in tests/cases/sim for {sorted(unknown)}")
    jobs = [("bench", c, k) for c in case_list for k in args.corners]
    if args.faults:
        jobs += [("fault", c, f.name) for c in case_list for f in faults_of(c)]
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        out = list(pool.map(_job, jobs))
    results = {(c, k): r for (kind, c, k), r in zip(jobs, out) if kind == "bench"}
    fault_results = {}
    for (kind, c, name), r in zip(jobs, out):
        if kind == "fault":
            fault_results[c, next(f for f in faults_of(c) if f.name == name)] = r
    table, details = report(case_list, args.corners, results, fault_results)
    if args.md:
        args.md.parent.mkdir(parents=True, exist_ok=True)
        args.md.write_text(f"# Function benches of tests/cases/sim (casesim.py)\n\n{table}{details}")
    bad = [l for l in details.splitlines() if l.startswith(("ERROR", "FAIL")) or "**MISSED**" in l
           or "**ERROR**" in l]
    print(table + ("\n" + "\n".join(bad) if bad else "") + (f"\ndetails: {args.md}" if args.md else ""))
    ok = all(not isinstance(r, str) and r.passed for r in results.values()) and \
        all(caught(r, f) for (_, f), r in fault_results.items())
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
