"""Random CDL netlists for the synthesiser's tests, written with a fixed seed (standard library only).

    python3 tests/gen_netlists.py euler --out tests/cases/euler
    python3 tests/gen_netlists.py gen --out tests/cases

writes the set the Euler ordering's property test reads (tests/test_euler_property.py, spec T4): 600
netlists of 2-8 devices, at most 8 fingers a row once folded.  Each netlist is drawn from a generator
seeded by the set's seed and its own index, so the first k netlists do not depend on how many are
written, and a run writes the same bytes every time.

What a netlist is made of, per row (the N devices between their nets and VGND, the P devices and
VPWR): one to three groups, each a random series-parallel network of devices between a signal net
(an output shared by both rows, or a node of the other row's) and the row's supply or another signal
net (a pass device or transmission gate); then some devices' diffusion ends are moved onto another net
of the row (shared drain/source nets that no series-parallel network makes).  Gates come from a small
pool of inputs, so one gate net drives several devices and both rows; some gates are outputs
(feedback).  Widths are on the manufacturing grid, some wide enough to fold into two fingers.  The
netlists are test inputs of the ordering alone: they carry no function, and the case build and
sign-off do not take them (they are not tests/cases/ob_*.cdl).

The second set, `gen`, is a corpus of cells to build and sign off: 24 netlists of 6-28 devices (their
sizes spread over the range), each a chain of stages of CMOS logic (inverters, NAND and NOR gates,
AOI21 and OAI21, transmission gates and tristate inverters on a clock and its inverse, some tristates
closing a loop onto an earlier node as a keeper), named ob_gen<k>_case and written to tests/cases/,
where `make cases` builds them and the case tests sign them off like the hand-written cases.
"""

import argparse
import random
import sys
from pathlib import Path

SETS = {
    # name: (seed, count, fewest devices, most devices, most fingers in a row after folding)
    "euler": (50, 600, 2, 8, 8),
}
# the corpus of cells built and signed off like the hand-written cases: stages of real CMOS logic
# (tests/cases/ob_gen<k>_case.cdl): name: (seed, count, fewest devices, most devices)
CORPUS = {"gen": (51, 24, 6, 28)}
REDRAWS = 100  # draws of a corpus netlist before the generator gives up (none has needed a second)
GRID = 0.005  # the manufacturing grid (obtrace/rules.py grid)
W_MIN = {"N": 0.36, "P": 0.42}  # difftap.2 (0.36 for nfets inside areaid.standardc)
W_NARROW = 0.42  # difftap.2: a narrower nfet inside areaid.standardc is extracted as special_nfet_01v8
FOLD = {"N": 0.745, "P": 1.12}  # obtrace/rules.py nfet_fold_width, pfet_fold_width
MODEL = {"N": ("nfet_01v8", "VNB"), "P": ("pfet_01v8_hvt", "VPB")}
SUPPLY = {"N": "VGND", "P": "VPWR"}
INPUTS = "ABCDEFGH"
OUTPUTS = ("Y", "Z", "Q")


def _width(rng, kind, fingers_left):
    """A width on the grid; one in five folds into two fingers where the row has room."""
    two = fingers_left >= 2 and rng.random() < 0.2
    lo, hi = (FOLD[kind] + GRID, 2 * FOLD[kind]) if two else (W_MIN[kind], FOLD[kind])
    steps = rng.randint(round(lo / GRID), round(hi / GRID))
    return round(steps * GRID, 3), 2 if two else 1


class _Row:
    def __init__(self, rng, kind, name):
        self.rng, self.kind, self.name = rng, kind, name
        self.devices = []  # [drain, gate, source]
        self.nets = []

    def net(self, prefix):
        n = f"{prefix}{self.name}{len(self.nets) + 1}"
        self.nets.append(n)
        return n

    def sp(self, top, bottom, count, gate):
        """`count` devices in a random series-parallel network between top and bottom."""
        if count == 1:
            self.devices.append([top, gate(), bottom])
            return
        first = self.rng.randint(1, count - 1)
        if self.rng.random() < 0.5:  # series
            mid = self.net("n")
            self.sp(top, mid, first, gate)
            self.sp(mid, bottom, count - first, gate)
        else:
            self.sp(top, bottom, first, gate)
            self.sp(top, bottom, count - first, gate)


def _split(rng, total, parts):
    parts = max(1, min(parts, total))
    cuts = sorted(rng.sample(range(1, total), parts - 1)) if parts > 1 else []
    return [b - a for a, b in zip([0] + cuts, cuts + [total])]


def draw(rng, devices, most_fingers):
    """(N devices, P devices), each a list of (drain, gate, source, w)."""
    if rng.random() < 0.04:  # a few netlists of one kind alone
        counts = {"N": devices, "P": 0} if rng.random() < 0.5 else {"N": 0, "P": devices}
    else:
        half = devices // 2
        n = rng.randint(max(1, half - 1), min(devices - 1, half + 1))
        counts = {"N": n, "P": devices - n}
    inputs = list(INPUTS[:rng.randint(1, min(len(INPUTS), max(2, devices - 1)))])
    outputs = list(OUTPUTS[:rng.randint(1, len(OUTPUTS))])
    rows = {k: _Row(rng, k, k.lower()) for k in ("N", "P")}
    feedback = rng.random() < 0.3

    def gate():
        if feedback and rng.random() < 0.2:
            return rng.choice(outputs)
        return rng.choice(inputs)

    out = {}
    for kind, row in rows.items():
        groups = _split(rng, counts[kind], rng.choice((1, 2, 2, 3, 3))) if counts[kind] else []
        for size in groups:
            # a group drives an output or a node of its own; its other end is the supply, another
            # signal (a pass device) or a node of its own (a part of the row apart from the rest)
            top = rng.choice(outputs) if rng.random() < 0.6 else row.net("x")
            signals = [o for o in outputs if o != top] + rows["N" if kind == "P" else "P"].nets
            pick = rng.random()
            if pick < 0.6 or (pick < 0.8 and not signals):
                bottom = SUPPLY[kind]
            elif pick < 0.8:
                bottom = rng.choice(signals)
            else:
                bottom = row.net("x")
            row.sp(top, bottom, size, gate)
        # shared drain/source nets: a diffusion end moved onto another net of the row
        nets = sorted({n for d in row.devices for n in (d[0], d[2])})
        for d in row.devices:
            if rng.random() < 0.3 and len(nets) > 2:
                end = rng.choice((0, 2))
                to = rng.choice([n for n in nets if n != d[2 - end]])
                d[end] = to
        fingers_left = most_fingers - len(row.devices)
        devs = []
        for d, g, s in row.devices:
            w, f = _width(rng, kind, fingers_left + 1)
            fingers_left -= f - 1
            if rng.random() < 0.5:
                d, s = s, d
            devs.append((d, g, s, w))
        rng.shuffle(devs)
        out[kind] = devs
    return out["N"], out["P"]


def cdl_text(name, n_devs, p_devs, header):
    used = {n for d in n_devs + p_devs for n in (d[0], d[1], d[2])}
    power = ["VGND", "VNB", "VPB", "VPWR"]
    pins = sorted(n for n in used if n in INPUTS or n in OUTPUTS) + power
    lines = [f"* {header}", f".SUBCKT {name} {' '.join(pins)}"]
    for kind, devs in (("N", n_devs), ("P", p_devs)):
        model, bulk = MODEL[kind]
        for i, (d, g, s, w) in enumerate(devs):
            lines.append(f"MM{kind}{i} {d} {g} {s} {bulk} {model} W={w:.3f} L=0.15")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the corpus: stages of CMOS logic

def _stage_devices(rng, kind, ins, out, en=None):
    """Devices (kind, drain, gate, source) of one stage.  kind: inv, nand, nor, aoi21, oai21, tg
    (ins[0] passed to out, en = (gate, gate_b)), tri (an inverter of ins[0] enabled by en)."""
    n, p = [], []
    if kind == "inv":
        n, p = [(out, ins[0], "VGND")], [(out, ins[0], "VPWR")]
    elif kind in ("nand", "nor"):
        series, parallel = (n, p) if kind == "nand" else (p, n)
        rail_s, rail_p = ("VGND", "VPWR") if kind == "nand" else ("VPWR", "VGND")
        top = out
        for i, a in enumerate(ins):
            bottom = rail_s if i == len(ins) - 1 else f"{out}_s{i}"
            series.append((top, a, bottom))
            top = bottom
        parallel.extend((out, a, rail_p) for a in ins)
    elif kind in ("aoi21", "oai21"):
        a1, a2, b = ins
        pair, single = (n, p) if kind == "aoi21" else (p, n)
        rail_pair, rail_single = ("VGND", "VPWR") if kind == "aoi21" else ("VPWR", "VGND")
        pair += [(out, a1, f"{out}_s"), (f"{out}_s", a2, rail_pair), (out, b, rail_pair)]
        single += [(f"{out}_t", a1, rail_single), (f"{out}_t", a2, rail_single), (out, b, f"{out}_t")]
    elif kind == "tg":
        n, p = [(out, en[0], ins[0])], [(out, en[1], ins[0])]
        # an nfet and a pfet between the same nets
    elif kind == "tri":
        order = rng.random() < 0.5  # the enable next to the output, or next to the rail
        n = [(out, en[0], f"{out}_n"), (f"{out}_n", ins[0], "VGND")] if order else \
            [(out, ins[0], f"{out}_n"), (f"{out}_n", en[0], "VGND")]
        p = [(out, en[1], f"{out}_p"), (f"{out}_p", ins[0], "VPWR")] if order else \
            [(out, ins[0], f"{out}_p"), (f"{out}_p", en[1], "VPWR")]
    return [("N",) + d for d in n] + [("P",) + d for d in p]


STAGE_SIZE = {"inv": 2, "nand": None, "nor": None, "aoi21": 6, "oai21": 6, "tg": 2, "tri": 4}


def draw_cell(rng, devices):
    """A netlist of about `devices` devices (at most that many, at least 6): a chain of stages, each
    reading the cell's inputs and earlier stages' outputs; a clock and its inverse for the pass gates
    and tristates; some tristate stages closing a loop back onto an earlier node (a keeper)."""
    inputs = ["A", "B", "C", "D"][:rng.randint(2, 4)]
    nodes = list(inputs)
    devs = []
    clock = rng.random() < 0.6
    if clock and devices >= 8:
        devs += _stage_devices(rng, "inv", ["CLK"], "CLKB")
    k = 0
    while True:
        kinds = ["inv", "nand", "nor", "aoi21", "oai21"] + (["tg", "tri", "tri"] if clock else [])
        kind = rng.choice(kinds)
        fan = rng.randint(2, 3) if kind in ("nand", "nor") else {"aoi21": 3, "oai21": 3}.get(kind, 1)
        size = 2 * fan if kind in ("nand", "nor") else STAGE_SIZE[kind]
        if len(devs) + size > devices:
            if len(devs) + 2 <= devices:
                kind, fan, size = "inv", 1, 2
            else:
                break
        out = f"x{k}"
        k += 1
        ins = rng.sample(nodes, min(fan, len(nodes))) if len(nodes) >= fan else (nodes * fan)[:fan]
        en = ("CLK", "CLKB") if rng.random() < 0.5 else ("CLKB", "CLK")
        devs += _stage_devices(rng, kind, ins, out, en)
        nodes.append(out)
        # a keeper: a tristate from this node back onto an earlier stage's output
        if kind in ("tg", "tri") and rng.random() < 0.5 and len(devs) + 4 <= devices:
            back = nodes[-1]
            target = rng.choice([n for n in nodes if n.startswith("x")])
            devs += _stage_devices(rng, "tri", [back], target, (en[1], en[0]))
    outputs = [n for n in nodes if n.startswith("x")][-rng.randint(1, 2):]
    return devs, inputs + (["CLK"] if clock and any("CLK" in d for d in devs) else []), outputs


def corpus_text(name, devs, inputs, outputs, rng, header):
    used = {net for d in devs for net in d[1:]}
    pins = [n for n in inputs if n in used] + [o for o in outputs if o in used]
    pins += ["VGND", "VNB", "VPB", "VPWR"]
    lines = [f"* {header}", f".SUBCKT {name} {' '.join(pins)}"]
    count = {"N": 0, "P": 0}
    for kind, d, g, s in devs:
        model, bulk = MODEL[kind]
        w = round(rng.randint(round(W_MIN[kind] / GRID), round(FOLD[kind] * (1.5 if kind == "P" else 1.2) / GRID))
                  * GRID, 3)
        if kind == "N" and FOLD["N"] < w < 2 * W_NARROW:
            w = FOLD["N"]  # two fingers below 0.42 would be another device (obtrace/fold.py refuses it)
        if rng.random() < 0.5:
            d, s = s, d
        lines.append(f"MM{kind}{count[kind]} {d} {g} {s} {bulk} {model} W={w:.3f} L=0.15")
        count[kind] += 1
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_corpus(name, out):
    seed, count, lo, hi = CORPUS[name]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for i in range(count):
        rng = random.Random(f"{name}-{seed}-{i}")
        target = lo + (hi - lo) * i // max(1, count - 1)  # sizes spread over the range
        for _ in range(REDRAWS):
            devs, inputs, outputs = draw_cell(rng, target)
            if len(devs) >= lo:
                break
        else:
            raise SystemExit(f"gen_netlists: netlist {i} of {name}: no draw of {lo} devices or more in {REDRAWS}")
        cell = f"ob_{name}{i:02d}_case"
        header = (f"generated by tests/gen_netlists.py {name} (seed {seed}, netlist {i}): stages of CMOS "
                  f"logic, {len(devs)} devices; a test input of the synthesiser, with no function of note")
        path = out / f"{cell}.cdl"
        path.write_text(corpus_text(cell, devs, inputs, outputs, rng, header))
        written.append(path)
    return written


def write_set(name, out, count=None):
    seed, default_count, lo, hi, most_fingers = SETS[name]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    count = default_count if count is None else count
    width = len(str(count - 1))
    written = []
    for i in range(count):
        rng = random.Random(f"{name}-{seed}-{i}")
        # larger netlists drawn more often: they hold most of the orders that can go wrong
        devices = rng.choices(range(lo, hi + 1), weights=range(1, hi - lo + 2))[0]
        n_devs, p_devs = draw(rng, devices, most_fingers)
        cell = f"{name}_{i:0{width}d}"
        header = (f"generated by tests/gen_netlists.py {name} (seed {seed}, netlist {i}): a test input "
                  f"of the ordering, not a cell")
        path = out / f"{cell}.cdl"
        path.write_text(cdl_text(cell, n_devs, p_devs, header))
        written.append(path)
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(prog="gen_netlists", description=__doc__.split("\n")[0])
    ap.add_argument("set", choices=sorted(SETS) + sorted(CORPUS))
    ap.add_argument("--out", required=True)
    ap.add_argument("--count", type=int, help="netlists to write (default: the set's)")
    args = ap.parse_args(argv)
    if args.set in CORPUS:
        written = write_corpus(args.set, args.out)
    else:
        written = write_set(args.set, args.out, args.count)
    print(f"{len(written)} netlists -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
