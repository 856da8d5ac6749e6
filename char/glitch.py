"""Glitch test of the clock gate on its RC-extracted layout: a section of char/margins.py's report.

The clock gate ob_dlclkp_1: GCLK = CLK & M, M = GATE latched while CLK is high (the latch is
transparent while CLK is low).  At every corner of char/spice.py, one ngspice session runs two
transients on the Magic RC extraction of build/cells/ob_dlclkp_1.gds:

- enabled: GATE high while CLK is low (M = 1), CLK rises, GATE toggles TOGGLES times while CLK is
  high; GCLK is high and must not dip more than GLITCH_LIMIT of the supply below VPWR from the end of
  CLK's rising ramp to the start of its falling ramp (the high phase);
- disabled: GATE low while CLK is low (M = 0), the same CLK and toggles, GATE ending high; GCLK must
  not rise more than GLITCH_LIMIT of the supply above 0 from the start of CLK's rising ramp to the
  next rising edge: the rising edge, the high phase, and the falling edge at which the latch re-opens
  with GATE high (the race: a latch opening while the NAND still sees CLK could pull GCLKN down).

CLK moves at the slowest table slew (the race lasts as long as the falling edge), GATE at the fastest
(the largest step coupled into the closed latch per toggle).  A second rising CLK edge after the
re-opening shows that the latch took GATE's last level (GCLK follows it): the falling edge did open
the latch, so the race was run.  The excursion is the largest |GCLK - rail| in the window (a dip
below ground or above the supply counts as well); gate glitch_ok.

Two planted faults, each a text transform of cells/ob_dlclkp_1.cdl (so they follow the cell), rebuilt
by `obtrace build`, LVS-clean against their own CDL (and failing against the intact one: the fault
is in the layout), extracted and run at FAULT_CORNER, must fail the glitch test:
- swapped_pins_cdl: GATE and CLK exchanged on every device (the .SUBCKT line unchanged);
- inverted_phase_cdl: CLK and CLKN exchanged on the gates of both transmission gates, so the latch
  is transparent while CLK is high.
One ngspice session per cell and corner, one thread; the fault cells have a session each.
"""

import time
from pathlib import Path

from char import bench, cellspec, charlib, faultcell, netlists, spice, waves
from obtrace.errors import ObtraceError

REPO = netlists.REPO
CELL = "ob_dlclkp_1"
_CG = cellspec.CELLS[CELL].clock_gate
CLOCK, ENABLE, OUT = _CG.clock, _CG.enable, _CG.out
CLOCK_BAR = "CLKN"  # the latch's second clock phase, made inside the cell
TRANSMISSION_GATES = ("MMN3", "MMP3", "MMN6", "MMP6")  # input and feedback gates of the latch

GLITCH_LIMIT = 0.10  # GCLK may move less than 10 % of the supply from its rail (issue 16 item 6)
CLOCK_SLEW = charlib.SLEWS[-1]  # ns, 20-80 %: the slowest table slew, both CLK edges
GATE_SLEW = charlib.SLEWS[0]  # ns: the fastest table slew, every GATE toggle
LOAD_PF = charlib.LOADS[charlib.REF[1]]  # pF on GCLK: the Liberty reference load
RISE_NS = 1.0  # CLK starts rising here; before it the latch is transparent (operating point: M = GATE)
TOGGLE_GAP_NS = 2.0  # the first toggle starts this long after CLK's rising ramp: beyond any hold time
TOGGLES = 7  # odd: GATE ends at the other level, high in the disabled run when the latch re-opens
TOGGLE_PERIOD_NS = 1.0  # between the starts of two toggles
FALL_GAP_NS = 2.0  # CLK starts falling this long after the last toggle's ramp: GATEB has settled
LOW_NS = 3.0  # CLK stays low this long after its falling ramp: the latch re-opened, M settles
READ_NS = 2.0  # GCLK is read this long after the second rising ramp
# Largest time step, a seventh of a GATE ramp.  At a twentieth (0.83 ps, charlib's rule for a table
# point) both figures at ss -40 C and ff -40 C moved by 1.5 % at most (0.144 / 0.058 % and 0.289 /
# 0.053 %) and a session took 15 s on one core instead of 8-10 s; at 5 ps they moved by 4 %.
TMAX_NS = 0.0025

# The faults change the logic, not a margin (fault_text): run once by hand at all four corners (2026-12),
# both runs of both faults moved GCLK by 101-104 % of the supply at every one, so one corner is enough.
FAULT_CORNER = "tt_025C_1v80"
FAULTS = ("swapped_pins", "inverted_phase")


_n = bench._n


# ================================================================================================
# Gates

def glitch_ok(fraction):
    """The glitch gate: GCLK moved less than GLITCH_LIMIT of the supply from its rail."""
    return fraction < GLITCH_LIMIT


def follows(gclk_end, gate_last, vdd):
    """GCLK at the next rising edge sits within GLITCH_LIMIT of the supply of GATE's last level."""
    return abs(gclk_end - gate_last * vdd) < GLITCH_LIMIT * vdd


# ================================================================================================
# The planted faults: text transforms of the cell's CDL

def _device_lines(lines):
    for k, line in enumerate(lines):
        w = line.split()
        if w and w[0][0] in "Mm":
            yield k, w


def _write_fault(lines, dst, note):
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join([f"* PLANTED FAULT (char/glitch.py): {note}"] + lines) + "\n")
    return Path(dst)


def swapped_pins_cdl(src, dst):
    """The CDL with nets CLK and GATE exchanged on every device terminal; the .SUBCKT line keeps
    its pins, so the rebuilt cell's CLK pin drives what GATE drove and the other way round."""
    lines = Path(src).read_text().splitlines()
    swap = {CLOCK: ENABLE, ENABLE: CLOCK}
    seen = {CLOCK: 0, ENABLE: 0}
    for k, w in _device_lines(lines):
        for i in range(1, 5):  # drain gate source bulk
            if w[i] in swap:
                seen[w[i]] += 1
                w[i] = swap[w[i]]
        lines[k] = " ".join(w)
    if not all(seen.values()):
        raise ObtraceError(f"{netlists._rel(src)}: no device on {CLOCK} or {ENABLE} to swap ({seen})")
    return _write_fault(lines, dst, f"nets {CLOCK} and {ENABLE} exchanged on every device")


def inverted_phase_cdl(src, dst):
    """The CDL with CLK and CLKN exchanged on the gates of both transmission gates: the latch is
    transparent while CLK is high and holds while it is low."""
    lines = Path(src).read_text().splitlines()
    swap = {CLOCK: CLOCK_BAR, CLOCK_BAR: CLOCK}
    done = []
    for k, w in _device_lines(lines):
        if w[0] in TRANSMISSION_GATES:
            if w[2] not in swap:
                raise ObtraceError(f"{netlists._rel(src)}: {w[0]}'s gate is {w[2]}, not {CLOCK} or {CLOCK_BAR}")
            w[2] = swap[w[2]]
            lines[k] = " ".join(w)
            done.append(w[0])
    if sorted(done) != sorted(TRANSMISSION_GATES):
        raise ObtraceError(f"{netlists._rel(src)}: transmission gates {TRANSMISSION_GATES} not found (found {done})")
    return _write_fault(lines, dst, f"{CLOCK} and {CLOCK_BAR} exchanged on the gates of "
                                    f"{' / '.join(TRANSMISSION_GATES)}: the latch is transparent while {CLOCK} is high")


FAULT_CDL = {"swapped_pins": swapped_pins_cdl, "inverted_phase": inverted_phase_cdl}
FAULT_NAME = {"swapped_pins": f"{ENABLE} and {CLOCK} swapped", "inverted_phase": "latch phase inverted"}


# ================================================================================================
# The session of one cell at one corner

def timeline():
    """Times (ns) of the stimulus, the same in both runs."""
    rc, rg = charlib.ramp_ns(CLOCK_SLEW), charlib.ramp_ns(GATE_SLEW)
    high = RISE_NS + rc
    toggles = [high + TOGGLE_GAP_NS + k * TOGGLE_PERIOD_NS for k in range(TOGGLES)]
    fall = toggles[-1] + rg + FALL_GAP_NS
    rise2 = fall + rc + LOW_NS
    return {"rc": rc, "rg": rg, "rise": RISE_NS, "high": high, "toggles": toggles, "fall": fall,
            "rise2": rise2, "tstop": rise2 + rc + READ_NS}


class GlitchBench:
    """Deck lines of the clock gate at one corner: the enabled and the disabled run."""

    def __init__(self, corner_name, netlist, run_dir, cell_name=CELL):
        self.name, self.corner = cell_name, corner_name
        _, _, self.vdd = spice.corner(corner_name)
        self.run_dir = Path(run_dir)
        pins = netlists.subckt_pins(netlist, cell_name)
        conn = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0",
                CLOCK: "n_clk", ENABLE: "n_gate", OUT: "n_gclk"}
        if sorted(pins) != sorted(conn):
            raise ObtraceError(f"{cell_name}: netlist pins {pins} are not {sorted(conn)}")
        self.lines = [f"* obtrace glitch {cell_name} {corner_name}"] + spice.header(corner_name, netlist)
        self.lines += [f"Xdut {' '.join(conn[p] for p in pins)} {cell_name}",  # by name: Magic's order
                       f"Vvpwr vpwr 0 {self.vdd}", f"Vvpb vpb 0 {self.vdd}",
                       "Vclk n_clk 0 pwl(0 0 1n 0)", "Vgate n_gate 0 pwl(0 0 1n 0)",
                       f"Cgclk n_gclk 0 {LOAD_PF}p",
                       ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
        self.files = {}

    def _pwl(self, points):
        return " ".join(f"{_n(t)}n {_n(v)}" for t, v in points)

    def add(self, gate0):
        """One run: GATE starts at gate0 (1: enabled, 0: disabled) and toggles TOGGLES times."""
        tl, vdd = timeline(), self.vdd
        clk = [(0, 0), (tl["rise"], 0), (tl["high"], vdd), (tl["fall"], vdd), (tl["fall"] + tl["rc"], 0),
               (tl["rise2"], 0), (tl["rise2"] + tl["rc"], vdd)]
        gate, level = [(0, gate0 * vdd)], gate0
        for t in tl["toggles"]:
            gate += [(t, level * vdd), (t + tl["rg"], (1 - level) * vdd)]
            level = 1 - level
        tag = "enabled" if gate0 else "disabled"
        wave = self.run_dir / f"glitch_{tag}.txt"
        self.lines += [f"alter @vclk[pwl] = [ {self._pwl(clk)} ]", f"alter @vgate[pwl] = [ {self._pwl(gate)} ]",
                       # tstop no multiple of the step (ngspice-45 'Timestep too small' trap)
                       f"tran {_n(TMAX_NS)}n {_n(tl['tstop'] + TMAX_NS / 3)}n 0 {_n(TMAX_NS)}n",
                       f"wrdata {wave.name} v(n_gclk)", "destroy all"]
        self.files[tag] = (wave, gate0, level)

    def run(self):
        spice.run_deck(self.run_dir, f"{self.name}_{self.corner}_glitch.sp", self.lines + ["quit", ".endc"])
        return {tag: read_run(wave, gate0, last, self.vdd) for tag, (wave, gate0, last) in self.files.items()}


def read_run(wave, gate0, gate_last, vdd):
    """Excursion of GCLK in the run's window, and GCLK at the end (after the next rising edge)."""
    tl = timeline()
    t, v = waves.read_wave(wave)
    if gate0:  # enabled: the high phase, GCLK against VPWR
        rail, t_from, t_to = vdd, tl["high"], tl["fall"]
    else:  # disabled: rising edge, high phase, falling edge and the re-opened latch, GCLK against 0
        rail, t_from, t_to = 0.0, tl["rise"], tl["rise2"]
    frac = waves.excursion(t, v, rail, vdd, t_from * 1e-9, t_to * 1e-9)
    end = v[-1]
    return {"excursion": frac, "ok": glitch_ok(frac), "gclk_end": end, "gate_last": gate_last,
            "follows": follows(end, gate_last, vdd)}


def session(corner_name, netlist, run_dir, cell_name=CELL):
    t0 = time.monotonic()
    b = GlitchBench(corner_name, netlist, run_dir, cell_name)
    for gate0 in (0, 1):
        b.add(gate0)
    res = b.run()
    res["seconds"] = time.monotonic() - t0
    return res


# ================================================================================================
# Measurement

def measure(run_dir, corners=None, faults=FAULTS):
    """The intact cell at every corner (one extraction, one session per corner), then each fault."""
    run_dir = Path(run_dir)
    corners = list(corners or spice.CORNERS)
    out = {"corners": {}, "faults": {}}
    t0 = time.monotonic()
    netlist, _ = netlists.netlist_for(CELL, charlib.EXTRACT, run_dir / CELL)
    netlists.check_floating(netlist)
    out["extract_seconds"] = time.monotonic() - t0
    for corner_name in corners:
        out["corners"][corner_name] = session(corner_name, netlist, run_dir / CELL / corner_name)
    for fault in faults:
        out["faults"][fault] = measure_fault(fault, run_dir / fault)
    return out


def measure_fault(fault, run_dir):
    """Fault CDL -> obtrace build -> LVS against it and against the intact CDL -> extraction -> session."""
    t0 = time.monotonic()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    intact = REPO / "cells" / f"{CELL}.cdl"
    cdl = FAULT_CDL[fault](intact, run_dir / f"{CELL}.cdl")
    netlist, facts = faultcell.build_fault_cell(CELL, cdl, run_dir)
    facts["lvs_intact_pass"], facts["lvs_intact_md"] = faultcell.lvs_passes(CELL, facts["gds"], intact,
                                                                          run_dir / "lvs_intact")
    facts["result"] = session(FAULT_CORNER, netlist, run_dir / FAULT_CORNER)
    facts["seconds"] = time.monotonic() - t0
    return facts


def passed(res):
    """The intact cell at one corner: both runs within the limit and GCLK following GATE afterwards."""
    return all(res[k]["ok"] and res[k]["follows"] for k in ("disabled", "enabled"))


def caught(res):
    """A fault is caught when the glitch gate fails in either run."""
    return not (res["disabled"]["ok"] and res["enabled"]["ok"])


def failures(g):
    """What makes `make margins` fail in the glitch section."""
    bad = [f"glitch {CELL} {c}" for c, res in g["corners"].items() if not passed(res)]
    for fault, f in g["faults"].items():
        if not f["lvs_pass"]:
            bad.append(f"glitch fault {fault}: LVS against its CDL does not pass")
        if f["lvs_intact_pass"]:
            bad.append(f"glitch fault {fault}: the rebuilt cell passes LVS against the intact CDL")
        if not caught(f["result"]):
            bad.append(f"glitch fault {fault}: the glitch test does not catch it")
    return bad


# ================================================================================================
# The report

def _pct(f):
    return f"{100 * f:.3f}"


def _row(name, corner_name, res, verdict):
    d, e = res["disabled"], res["enabled"]
    nxt = f"{'yes' if d['follows'] else 'NO'} / {'yes' if e['follows'] else 'NO'}"
    return f"| {name} | {corner_name} | {_pct(d['excursion'])} | {_pct(e['excursion'])} | {nxt} | {verdict} |"


def section(r):
    g = r.get("glitch")
    if not g:
        return ["Not run."]
    tl = timeline()
    L = [f"{CELL}: GCLK = {CLOCK} & M, M = {ENABLE} latched while {CLOCK} is high.  GCLK load "
         f"{LOAD_PF * 1e3:g} fF; {CLOCK} slew {CLOCK_SLEW:g} ns (the slowest table slew) on both edges, {ENABLE} "
         f"slew {GATE_SLEW:g} ns (the fastest); time step {_n(TMAX_NS * 1e3)} ps at most.  {CLOCK} rises at "
         f"{_n(tl['rise'])} ns; from {TOGGLE_GAP_NS:g} ns after its ramp {ENABLE} toggles {TOGGLES} times, "
         f"{TOGGLE_PERIOD_NS:g} ns apart; {CLOCK} falls {FALL_GAP_NS:g} ns after the last toggle and rises again "
         f"{LOW_NS:g} ns after its falling ramp.  Enabled run: {ENABLE} high while {CLOCK} is low, so GCLK is "
         f"high; excursion = largest |GCLK - VPWR| from the end of {CLOCK}'s rising ramp to the start of its "
         f"falling ramp.  Disabled run: {ENABLE} low while {CLOCK} is low and high when it falls (the latch "
         f"re-opens with {ENABLE} high while the NAND still sees {CLOCK}); excursion = largest |GCLK| from the "
         f"start of {CLOCK}'s rising ramp to the start of the next one.  In % of the supply; pass below "
         f"{100 * GLITCH_LIMIT:g} %.  Next edge: GCLK {READ_NS:g} ns after the second rising ramp is within "
         f"{100 * GLITCH_LIMIT:g} % of the level {ENABLE} had when the latch re-opened (disabled run: high, "
         f"enabled run: low), so the falling edge did open the latch.", "",
         "| cell | corner | disabled: GCLK above 0 % | enabled: GCLK below VPWR % | next edge follows "
         f"{ENABLE} (disabled / enabled) | verdict |", "|---|---|---|---|---|---|"]
    for corner_name, res in g["corners"].items():
        L.append(_row(CELL, corner_name, res, "pass" if passed(res) else "FAIL"))
    for fault, f in g["faults"].items():
        L.append(_row(f"{CELL} {FAULT_NAME[fault]} (planted fault)", FAULT_CORNER, f["result"],
                      "FAIL (fault caught)" if caught(f["result"]) else "pass (fault NOT caught)"))
    if g["faults"]:
        L += [""] + fault_text(g)
    return L


def fault_text(g):
    def lvs(f):
        return (f"strict LVS against its own CDL **{'PASS' if f['lvs_pass'] else 'FAIL'}**, against "
                f"cells/{CELL}.cdl **{'PASS' if f['lvs_intact_pass'] else 'FAIL'}**")
    L = [f"Planted faults, each a text transform of cells/{CELL}.cdl rebuilt by `obtrace build` and "
         f"extracted, run at {FAULT_CORNER} only: both change the cell's logic, not a margin, so the "
         f"excursion they cause is a full logic swing of GCLK at any corner, and the nominal corner shows it "
         f"without help from a weak device.  A fault is caught when either run's excursion reaches "
         f"{100 * GLITCH_LIMIT:g} %."]
    for fault, f in g["faults"].items():
        what = {"swapped_pins": f"nets {CLOCK} and {ENABLE} exchanged on every device (the pins keep their "
                                f"names): the latch is clocked by the {ENABLE} pin and latches {CLOCK}",
                "inverted_phase": f"{CLOCK} and {CLOCK_BAR} exchanged on the gates of the transmission gates "
                                  f"{' / '.join(TRANSMISSION_GATES)}: the latch is transparent while {CLOCK} is "
                                  f"high"}[fault]
        L.append(f"- {FAULT_NAME[fault]}: {what}; {f['devices']} devices; {lvs(f)}.")
    return L
