"""Characterise the library at one corner with ngspice and write its Liberty file.

    python -m char.charlib tt_025C_1v80 [ss_125C_1v60 ...] --out build/obtrace_sc [--jobs N]

Per cell and corner, ONE ngspice session loads the kit models once and measures every point of every
arc by 'alter'-ing the input ramp and the load capacitor and re-running 'tran' (no re-parse), then each
input state for leakage with 'op'.  Latches are measured by char/latchchar.py and clock gates by
char/gatechar.py, also in one session per cell and corner.  --jobs N runs N sessions side by side,
one thread each, over the cells of every corner given (the long sequential sessions first).

Conventions (also written into the Liberty header):
- input ramps are linear; the table slew is the 20-80 % time (slew_derate_from_library 1.0), so the
  full 0-100 % ramp is slew / 0.6;
- delays between the 50 % points of input and output; output transitions 80-20 % / 20-80 %;
- input pin capacitance = charge drawn from the input source over one ramp and its hold, / VDD, at the
  reference point (slew SLEWS[REF[0]], load LOADS[REF[1]]);
- internal energy (pJ) from VPWR + VPB over each half of a point: output rising less C_load * VDD^2
  (what the load keeps and later dumps), output falling as drawn;
- leakage power = -sum(V*I) over all sources (VPWR, VPB and the inputs) from an operating point with
  gmin lowered to LEAK_GMIN, per input state; cell_leakage_power is the mean over the states.
"""

import argparse
import functools
import itertools
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from char import cellspec, gatechar, latchchar, libfile, netlists, session, spice
from char.bench import (EXTRACT, LEAK_GMIN, LIB_NAME, LOADS, RAIL_MARGIN, REF, SETTLE_NS,  # noqa: F401
                        SETTLE_NS_PER_FF, SLEW_HI, SLEW_LO, SLEWS, START, energy_meas, lib_name,
                        lib_path, ramp_ns)
from obtrace import kit
from obtrace.errors import ObtraceError
from obtrace.rules import T

REPO = netlists.REPO
def point_timing(slew, load):
    """(ramp, hold, tstop, tmax) in ns for one point: ramp up at START, hold, ramp down, hold."""
    ramp = ramp_ns(slew)
    hold = ramp + SETTLE_NS + SETTLE_NS_PER_FF * load * 1e3
    tstop = START + 2 * (ramp + hold)
    tmax = min(max(ramp / 20, 0.0005), 0.01)
    return tuple(round(v, 6) for v in (ramp, hold, tstop, tmax))


def node(pin):
    return f"n_{pin.lower()}"


def cell_deck(cell, corner_name, netlist, slews=None, loads=None, subckt=None):
    """Deck lines for one cell at one corner and the list of what each RES key means."""
    _, _, vdd = spice.corner(corner_name)
    slews, loads, name = slews or SLEWS, loads or LOADS, subckt or cell.name
    pins = netlists.subckt_pins(netlist, name)
    conn = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}
    conn.update({p: node(p) for p in list(cell.inputs) + list(cell.outputs)})
    missing = [p for p in pins if p not in conn]
    unused = [p for p in list(cell.inputs) + list(cell.outputs) + list(cell.pg_pins) if p not in pins]
    if missing or unused:
        raise ObtraceError(f"{cell.name}: netlist pins {pins} do not match cellspec "
                           f"(extra {missing}, missing {unused})")
    lines = [f"* obtrace characterisation {name} {corner_name}"] + spice.header(corner_name, netlist)
    lines.append(f"Xdut {' '.join(conn[p] for p in pins)} {name}")  # by name (Magic's order differs)
    lines += [f"Vvpwr vpwr 0 {vdd}", f"Vvpb vpb 0 {vdd}", "Vvgnd vgnd 0 0", "Vvnb vnb 0 0"]
    for p in cell.inputs:
        lines.append(f"V{p.lower()} {node(p)} 0 pulse(0 0 0 1n 1n 1n 10n)")
    for p in cell.outputs:
        lines.append(f"C{p.lower()} {node(p)} 0 {loads[0]}p")
    lines += [".control", "set num_threads=1"]

    def static(values):
        return [f"alter @v{p.lower()}[pulse] = [ {v * vdd} {v * vdd} 0 1n 1n 1n 10n ]"
                for p, v in values.items()]

    for a, arc in enumerate(cell.arcs):
        if arc.kind != "combinational":
            raise ObtraceError(f"{cell.name}: arc kind {arc.kind} is not implemented yet")
        side = dict(arc.side)
        others = {p: side[p] for p in cell.inputs if p != arc.related}
        lines += static(others)
        out_up = "fall" if arc.sense == "negative_unate" else "rise"  # output edge at input rise
        out_dn = "rise" if out_up == "fall" else "fall"
        r, o = node(arc.related), node(arc.pin)
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                ramp, hold, tstop, tmax = point_timing(slew, load)
                t_up_end = START + ramp + hold
                lines += [
                    f"alter @v{arc.related.lower()}[pulse] = [ 0 {vdd} {START}n {ramp}n {ramp}n "
                    f"{hold}n {10 * tstop}n ]",
                    f"alter c{arc.pin.lower()} {load}p",
                    f"tran {tmax}n {tstop}n 0 {tmax}n",
                ]
                lines += _edge_meas("d1", "s1", r, o, "rise", out_up, vdd)
                lines += _edge_meas("d2", "s2", r, o, "fall", out_dn, vdd)
                lines += [
                    f"meas tran q1 integ i(v{arc.related.lower()}) from={START}n to={t_up_end}n",
                    f"meas tran q2 integ i(v{arc.related.lower()}) from={t_up_end}n to={tstop}n",
                    f"meas tran e1 find v({o}) at={t_up_end}n",
                    f"meas tran e2 find v({o}) at={round(tstop - tmax, 6)}n",
                ]
                lines += energy_meas("p1", START, t_up_end, vdd) + energy_meas("p2", t_up_end, tstop, vdd)
                lines.append(f"echo RES a{a}_{i}_{j} $&d1 $&s1 $&d2 $&s2 $&q1 $&q2 $&e1 $&e2 $&p1 $&p2")
    # leakage: every input state, one operating point each.  The default gmin (1e-12 S across each
    # junction) alone draws about 1.8 pA at 1.8 V, more than the tt leakage of a 1x cell; lower it here.
    lines.append(f"option gmin={LEAK_GMIN}")
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for k, state in enumerate(states):
        values = dict(zip(cell.inputs, state))
        lines += static(values)
        lines.append("op")
        terms = ["v(vpwr)*i(vvpwr)", "v(vpb)*i(vvpb)"]
        terms += [f"v({node(p)})*i(v{p.lower()})" for p in cell.inputs]
        lines += [f"let pleak = -({' + '.join(terms)})", f"echo RES leak{k} $&pleak"]
    lines += ["quit", ".endc"]
    return lines, states


def _edge_meas(dname, sname, r, o, in_edge, out_edge, vdd):
    lo, mid, hi = SLEW_LO * vdd, 0.5 * vdd, SLEW_HI * vdd
    first, second = (hi, lo) if out_edge == "fall" else (lo, hi)
    return [
        f"meas tran {dname} trig v({r}) val={mid} {in_edge}=1 targ v({o}) val={mid} {out_edge}=1",
        f"meas tran {sname} trig v({o}) val={first} {out_edge}=1 targ v({o}) val={second} {out_edge}=1",
    ]


def characterise_cell(cell, corner_name, run_dir, source="pex", extract=None, slews=None, loads=None,
                      subckt=None, cells_dir=None):
    """Measured data of one logic cell (see libfile.write for the layout).  slews/loads: other table
    points (the datasheet's); subckt: the .subckt name when it is not the cell's (a kit cell);
    cells_dir: where <cell>.gds lies (default build/cells)."""
    netlist, described = netlists.netlist_for(cell.name, extract or EXTRACT, run_dir, source, cells_dir)
    netlists.check_floating(netlist)
    lines, states = cell_deck(cell, corner_name, netlist, slews, loads, subckt)
    res = spice.run_deck(run_dir, f"{subckt or cell.name}.sp", lines)
    data = from_results(cell, corner_name, res, states, slews, loads)
    data["netlist"] = described
    trans = [session.TRAN.match(l) for l in lines]
    data["cost"] = {"runs": sum(1 for m in trans if m),
                    "sim_ns": sum(session.seconds(m.group(2)) * 1e9 for m in trans if m), "points": None}
    return data


def characterise_latch(cell, corner_name, run_dir, source="pex", cells_dir=None):
    """Measured data of one latch (char/latchchar.py), on the same extracted netlist as a logic cell."""
    netlist, described = netlists.netlist_for(cell.name, EXTRACT, run_dir, source, cells_dir)
    data = latchchar.measure(cell, corner_name, netlist, run_dir)
    data["netlist"] = described
    return data


def characterise_gate(cell, corner_name, run_dir, source="pex", cells_dir=None):
    """Measured data of one clock gate (char/gatechar.py), on the same extracted netlist."""
    netlist, described = netlists.netlist_for(cell.name, EXTRACT, run_dir, source, cells_dir)
    data = gatechar.measure(cell, corner_name, netlist, run_dir)
    data["netlist"] = described
    return data


def from_results(cell, corner_name, res, states, slews=None, loads=None):
    """Tables, capacitances and leakages from the RES values of one session."""
    _, _, vdd = spice.corner(corner_name)
    slews, loads = slews or SLEWS, loads or LOADS
    full = (list(slews), list(loads)) == (SLEWS, LOADS)  # capacitances come from the full tables' REF point
    data = {"netlist": "-", "timing": {}, "caps": {}, "power": {}, "leakage": []}
    for a, arc in enumerate(cell.arcs):
        t = {k: [[None] * len(loads) for _ in slews] for k in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        up = "cell_fall" if arc.sense == "negative_unate" else "cell_rise"
        dn = "cell_rise" if up == "cell_fall" else "cell_fall"
        pw = {k: [[None] * len(loads) for _ in slews] for k in ("rise_power", "fall_power")}
        data["power"][(arc.pin, arc.related, None)] = pw
        for i, j in itertools.product(range(len(slews)), range(len(loads))):
            key = f"a{a}_{i}_{j}"
            vals = res.get(key)
            if not vals or len(vals) != 10:
                raise ObtraceError(f"{cell.name} {corner_name}: no result for {key} (see {cell.name}.log)")
            d1, s1, d2, s2, q1, q2, e1, e2, p1, p2 = vals
            # the output must have reached its rail before the next ramp: else the hold is too short
            want1 = 0.0 if up == "cell_fall" else vdd
            want2 = vdd - want1
            if abs(e1 - want1) > RAIL_MARGIN * vdd or abs(e2 - want2) > RAIL_MARGIN * vdd:
                raise ObtraceError(f"{cell.name} {corner_name} {key}: output not settled "
                                   f"({e1:.3f} V, {e2:.3f} V)")
            t[up][i][j] = d1 * 1e9
            t[up.replace("cell_", "") + "_transition"][i][j] = s1 * 1e9
            t[dn][i][j] = d2 * 1e9
            t[dn.replace("cell_", "") + "_transition"][i][j] = s2 * 1e9
            # internal energy, pJ: the rising output's energy less what its load keeps (and later dumps)
            e_up, e_dn = (p1, p2) if up == "cell_rise" else (p2, p1)
            pw["rise_power"][i][j] = (e_up - loads[j] * 1e-12 * vdd ** 2) * 1e12
            pw["fall_power"][i][j] = e_dn * 1e12
            if full and (i, j) == REF:
                # charge in pC / V = pF; q1 < 0 while the source charges the gate
                c = data["caps"].setdefault(arc.related, {"rise": [], "fall": []})
                c["rise"].append(-q1 / vdd * 1e12)
                c["fall"].append(q2 / vdd * 1e12)
        data["timing"][(arc.related, arc.pin)] = (arc, t)
    for k, state in enumerate(states):
        when = "&".join(p if v else f"!{p}" for p, v in zip(cell.inputs, state))
        if len(res.get(f"leak{k}", [])) != 1:
            raise ObtraceError(f"{cell.name} {corner_name}: no leakage result for {when}")
        data["leakage"].append((when, res[f"leak{k}"][0] * 1e9))  # W -> nW
    return data


def cell_area(cell, cells_dir=None):
    """(area um2, where it came from): the LEF SIZE once <cells_dir>/<cell>.lef exists (default
    build/cells)."""
    lef = Path(cells_dir or netlists.CELLS_DIR) / f"{cell.name}.lef"
    if lef.exists():
        in_macro = False
        for line in lef.read_text().splitlines():
            w = line.split()
            if len(w) >= 2 and w[0] == "MACRO":
                in_macro = w[1] == cell.name
            if in_macro and len(w) >= 4 and w[0] == "SIZE" and w[2] == "BY":
                return float(w[1]) * float(w[3]), netlists._rel(lef)
    return cell.sites * T.site_width * T.height, "cellspec sites (no LEF yet)"


def _measure_one(name, corner_name, run_dir, source, cells_dir=None):
    """(data, seconds) of one cell: its own run folder and ngspice session."""
    cell = cellspec.CELLS[name]
    t0 = time.monotonic()
    data = {"netlist": "-", "timing": {}, "caps": {}, "leakage": []}
    if cell.latch:
        data = characterise_latch(cell, corner_name, run_dir / name, source, cells_dir)
    elif cell.clock_gate:
        data = characterise_gate(cell, corner_name, run_dir / name, source, cells_dir)
    elif not cell.physical_only:
        data = characterise_cell(cell, corner_name, run_dir / name, source, cells_dir=cells_dir)
    data["area"], data["area_from"] = cell_area(cell, cells_dir)
    return data, time.monotonic() - t0


def _cost_rank(name):
    """Sequential cells first (their sessions are the long ones), then logic cells, then the rest: a
    pool that starts the long sessions first finishes sooner."""
    cell = cellspec.CELLS[name]
    return 0 if (cell.latch or cell.clock_gate) else 1 if not cell.physical_only else 2


def characterise_corners(run_dirs, out_dir, cells=None, source="pex", jobs=1, cells_dir=None):
    """Write the Liberty file of each corner of run_dirs ({corner: run folder}).  Every (cell, corner)
    session goes into one pool of `jobs` workers (one ngspice each), the long ones first: two corners
    of three equally long sequential cells on two workers take three sessions' time, not four.
    cells_dir: where the cells' GDS and LEF lie (default build/cells).  Returns {corner: file}."""
    for corner_name in run_dirs:
        spice.corner(corner_name)
    kit.spice_lib()  # 'nokit' before anything is written
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for run_dir in run_dirs.values():
        Path(run_dir).mkdir(parents=True, exist_ok=True)
    names = cells or cellspec.ORDER
    work = sorted(((n, c) for c in run_dirs for n in names), key=lambda nc: _cost_rank(nc[0]))
    one = functools.partial(_measure_pair, run_dirs=run_dirs, source=source, cells_dir=cells_dir)
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            done = dict(zip(work, pool.map(one, work)))
    else:
        done = {nc: one(nc) for nc in work}
    libs = {}
    for corner_name, run_dir in run_dirs.items():
        measured = {n: done[n, corner_name][0] for n in names}
        timings = {n: done[n, corner_name][1] for n in names}
        lib = lib_path(out_dir, corner_name)
        lib.write_text(libfile.write(lib_name(corner_name), corner_name, measured, names))
        write_report(Path(run_dir) / "report.md", corner_name, lib, measured, timings)
        libs[corner_name] = lib
    return libs


def _measure_pair(name_corner, run_dirs, source, cells_dir):
    name, corner_name = name_corner
    return _measure_one(name, corner_name, Path(run_dirs[corner_name]), source, cells_dir)


def characterise(corner_name, out_dir, run_dir, cells=None, source="pex", jobs=1, cells_dir=None):
    """Write the corner's Liberty file (characterise_corners for one corner)."""
    return characterise_corners({corner_name: run_dir}, out_dir, cells, source, jobs, cells_dir)[corner_name]


def write_report(path, corner_name, lib, measured, timings):
    rows = ["| cell | netlist | area um2 | session s | transient runs | simulated ns | time points "
            "| arc: cell_rise / cell_fall at ref, ns | input cap rise / fall, fF | leakage nW |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    i, j = REF
    for name, d in measured.items():
        arcs = "; ".join(f"{rel}->{pin} {t['cell_rise'][i][j]:.4f} / {t['cell_fall'][i][j]:.4f}"
                         for (rel, pin), (arc, t) in d["timing"].items()) or "-"
        caps = "; ".join(f"{pin} {sum(c['rise']) / len(c['rise']) * 1e3:.3f} / {sum(c['fall']) / len(c['fall']) * 1e3:.3f}"
                         for pin, c in d["caps"].items()) or "-"
        leak = sum(v for _, v in d["leakage"]) / len(d["leakage"]) if d["leakage"] else 0.0
        cost = d.get("cost") or {}
        runs = cost.get("runs", "-")
        sim = f"{cost['sim_ns']:.1f}" if cost.get("sim_ns") is not None else "-"
        points = cost.get("points") if cost.get("points") is not None else "-"
        rows.append(f"| {name} | {d['netlist']} | {d['area']:.4f} | {timings[name]:.1f} | {runs} | {sim} | {points} "
                    f"| {arcs} | {caps} | {leak:.4g} |")
    text = [f"# Characterisation {corner_name}", "",
            f"Liberty: {netlists._rel(lib)}; reference point slew {SLEWS[REF[0]]} ns, load "
            f"{LOADS[REF[1]] * 1e3:g} fF; sessions {sum(timings.values()):.1f} s in all.  Transient runs, "
            "the time they simulated (the leakage run's milliseconds apart) and the time points they took: each "
            "cell's session (tests/test_char_cost.py bounds the sequential cells' runs).", ""] + rows
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corners", nargs="+", choices=list(spice.CORNERS), metavar="corner")
    ap.add_argument("--out", default=str(REPO / "build" / LIB_NAME))
    ap.add_argument("--run", default=None, help="run folder of one corner (default build/char/<corner>)")
    ap.add_argument("--cells", nargs="*", default=None)
    ap.add_argument("--netlist", default="pex", help="pex (extract build/cells/<cell>.gds) or a netlist file")
    ap.add_argument("--jobs", type=int, default=1,
                    help="sessions side by side, over the cells of every corner given (one ngspice thread each)")
    ap.add_argument("--cells-dir", default=None, help="where <cell>.gds and <cell>.lef lie (default build/cells)")
    args = ap.parse_args(argv)
    if args.run and len(args.corners) > 1:
        ap.error("--run names the folder of one corner")
    run_dirs = {c: Path(args.run) if args.run else REPO / "build" / "char" / c for c in args.corners}
    try:
        t0 = time.monotonic()
        libs = characterise_corners(run_dirs, args.out, args.cells, args.netlist, args.jobs, args.cells_dir)
        for c, lib in libs.items():
            print(f"{netlists._rel(lib)}: {c} (report {netlists._rel(run_dirs[c] / 'report.md')})")
        print(f"charlib: {', '.join(libs)} in {time.monotonic() - t0:.1f} s")
    except ObtraceError as err:
        print(f"charlib: {err}", file=sys.stderr)
        return err.exit_code
    return 0


if __name__ == "__main__":
    sys.exit(main())
