"""The tools take our clock gate ob_dlclkp_1 from the committed tt Liberty (issue 16 item 7).

- Yosys: `clockgate -liberty` on tests/cases/icg_enable_reg.sv (read_slang; two registers with a load
  enable on the rising clock edge) selects ob_dlclkp_1 ('Selected rising edge ICG \\ob_dlclkp_1 from
  Liberty file'), puts one gate in front of each enabled register (CLK on the clock, GATE on the
  register's enable, GCLK on the register's clock, which loses its enable) and leaves the register
  without an enable and the falling-edge one alone (we have no latch_negedge gate).  No warning on our
  file.  Two planted cuts of a copy show what the selection rests on: without
  clock_gating_integrated_cell the gate is not a candidate, and without clock_gate_enable_pin Yosys
  warns 'Malformed liberty file' (which the warning check sees) and selects nothing.  The flops stay
  generic: the library has none.
- OpenSTA (tests/cases/icg_sta.tcl on tests/cases/icg_sta.v): the gate's GATE setup and hold checks
  against CLK, each GATE edge, in the clock's path group with the endpoint 'rising clock gating-check
  end-point'.  u_icg's enable comes from an input, its slew 0.01 ns and the clock's 0.15 ns, two
  points of the constraint indices: the library setup and hold times are the Liberty's table entries
  (setup_rising / hold_rising, rise_constraint / fall_constraint, read with char.libfile).  u_icg2's
  enable comes from a latch, its slew between two index points: the times are the tables
  interpolated bilinearly at the slews of the report (char.datasheet.lookup).  In every check
  required = CLK arrival + pessimism + the library time, and the slack is required - arrival (setup)
  or arrival - required (hold).  The same SDC with en's input delay 10 ps past the reported setup and
  hold slacks reports both VIOLATED by 10 ps, 10 ps inside both MET.  The gated clock reaches the
  latch behind the gate through CLK -> GCLK.  No warning in sta's log.
Needs Yosys and OpenSTA, not the kit (nothing here reads $PDK_ROOT or $FLOW_HOME, so never 'nokit');
a missing tool is named.  A few seconds."""

import json
import re

import pytest

from char import charlib, datasheet, libfile
from conftest import REPO
from obtrace.errors import ToolMissing
from obtrace.tools import run

CASES = REPO / "tests" / "cases"
LIBDIR = REPO / "lib" / "obtrace_sc"
LIB = charlib.lib_path(LIBDIR, "tt_025C_1v80")
RTL = CASES / "icg_enable_reg.sv"
NETLIST = CASES / "icg_sta.v"
STA_SCRIPT = CASES / "icg_sta.tcl"
RUN = REPO / "build" / "tests" / "icg_tools"
ICG = "ob_dlclkp_1"
PROBLEM = re.compile(r"\bwarning\b|\berror\b", re.I)
SELECTED = re.escape(f"Selected rising edge ICG \\{ICG} from Liberty file")
# OpenSTA keeps times in single precision: near 10 ns one step is ~1 fs, and the report rounds to 1 fs.
TOL = 3e-6  # ns
EN_MAX, EN_MIN = 2.0, 0.0  # ns: en's input delay in the first run
PUSH = 0.01  # ns: how far past (or inside) its slack the delay of en is moved


def problems(text):
    return [line.strip() for line in text.splitlines() if PROBLEM.search(line)]


# ------------------------------------------------------------------------------------------------
# Yosys


def _yosys(lib, out):
    """Run the clock-gating script with Liberty `lib` in `out`: (exit status, log, stat text, module)."""
    out.mkdir(parents=True, exist_ok=True)
    log, stat, net = out / "yosys.log", out / "stat.txt", out / "gated.json"
    for f in (log, stat, net):
        f.unlink(missing_ok=True)
    script = (f"read_slang {RTL} --top icg_enable_reg; proc; opt; clockgate -liberty {lib}; opt_clean; "
              f"read_liberty -lib {lib}; hierarchy -check -top icg_enable_reg; check -assert; "
              f"tee -o {stat} stat; write_json {net}; write_verilog -noattr {out / 'gated.v'}")
    proc = run(["yosys", "-q", "-l", log, "-p", script], cwd=out, check=False)
    text = log.read_text() if log.exists() else proc.stdout + proc.stderr
    module = json.loads(net.read_text())["modules"]["icg_enable_reg"] if net.exists() else None
    return proc.returncode, text, stat.read_text() if stat.exists() else "", module


def _cell_counts(stat):
    return {n: int(c) for c, n in re.findall(r"^\s+(\d+)\s+(\S+)$", stat, re.M) if n.startswith(("$", "ob_"))}


def _cut(src, dst, text, cell=ICG):
    """A copy of the Liberty with `text` cut out of `cell`'s group (it must be there once)."""
    lib = src.read_text()
    start = lib.index(f"  cell ({cell}) {{")
    end = lib.index("\n  }\n", start)
    assert lib.count(text, start, end) == 1, text
    at = lib.index(text, start)
    dst.write_text(lib[:at] + lib[at + len(text):])
    return dst


@pytest.fixture(scope="module")
def gated():
    return _yosys(LIB, RUN / "yosys")


def test_clockgate_selects_ob_dlclkp_1(gated):
    rc, log, stat, _ = gated
    assert rc == 0, log[-3000:]
    assert problems(log) == [], problems(log)
    assert len(re.findall(rf"^{SELECTED}$", log, re.M)) == 1, log
    # our only gate is latch_posedge: nothing for the falling edge, and no cell Yosys passed over
    assert "Selected falling edge ICG" not in log and "Ignoring ICG primitive" not in log, log
    assert re.search(r"^Converted 2 FFs\.$", log, re.M), log
    # the two enabled rising-edge registers lost their enable behind one gate each; the register
    # without an enable and the falling-edge one stay as they were
    assert _cell_counts(stat) == {ICG: 2, "$dff": 3, "$dffe": 1}, stat


def test_gates_sit_between_clock_enable_and_register(gated):
    _, _, _, m = gated
    net = {name: n["bits"] for name, n in m["netnames"].items() if not name.startswith("$")}
    cells = list(m["cells"].values())
    icgs = [c for c in cells if c["type"] == ICG]
    assert len(icgs) == 2, cells
    gclk = {}
    for c in icgs:
        assert c["port_directions"] == {"CLK": "input", "GATE": "input", "GCLK": "output"}, c
        conn = c["connections"]
        assert conn["CLK"] == net["clk"], c
        enable = next(n for n in ("en_a", "en_b") if conn["GATE"] == net[n])
        assert enable not in gclk, icgs
        assert len(conn["GCLK"]) == 1 and conn["GCLK"] not in net.values(), c  # a new net of its own
        gclk[enable] = conn["GCLK"]

    def ff(q):
        [c] = [c for c in cells if c["type"].startswith("$dff") and c["connections"]["Q"] == net[q]]
        return c

    for q, enable, d in (("qa", "en_a", net["d"]), ("qb", "en_b", net["d"][:2])):
        c = ff(q)
        assert c["type"] == "$dff" and int(c["parameters"]["CLK_POLARITY"], 2) == 1, c
        assert c["connections"]["CLK"] == gclk[enable] and c["connections"]["D"] == d, c
    qf = ff("qf")
    assert qf["type"] == "$dff" and qf["connections"]["CLK"] == net["clk"], qf
    qn = ff("qn")
    assert qn["type"] == "$dffe" and int(qn["parameters"]["CLK_POLARITY"], 2) == 0, qn
    assert qn["connections"]["CLK"] == net["clk"] and qn["connections"]["EN"] == net["en_a"], qn
    # each gated clock drives its register's clock and nothing else
    for enable, bits in gclk.items():
        users = [c for c in cells if c["type"] != ICG and bits[0] in sum(c["connections"].values(), [])]
        assert len(users) == 1 and users[0]["connections"]["CLK"] == bits, (enable, users)


@pytest.mark.parametrize("cut, warnings", [
    ("    clock_gating_integrated_cell : latch_posedge;\n", ()),
    # GATE, no longer the enable, is an extra pin; Yosys 0.69 ends the 'missing' warning without a
    # newline, so the pass's next line ('Converted 0 FFs.') runs on after it
    ("      clock_gate_enable_pin : true;\n",
     (f"Warning: Malformed liberty file - extra pin GATE in cell {ICG}",
      f"Warning: Malformed liberty file - missing clock_gate_enable_pin in cell {ICG}")),
], ids=["no_integrated_cell", "no_enable_pin"])
def test_clockgate_needs_the_gate_attributes(tmp_path, cut, warnings):
    lib = _cut(LIB, tmp_path / "cut.lib", cut)
    rc, log, stat, _ = _yosys(lib, tmp_path / "yosys")
    assert rc == 0, log[-3000:]
    assert "Selected rising edge ICG" not in log and re.search(r"Converted 0 FFs\.$", log, re.M), log
    assert _cell_counts(stat) == {"$dff": 1, "$dffe": 3}, stat
    found = problems(log)
    assert len(found) == len(warnings) and all(f.startswith(w) for f, w in zip(found, warnings)), found


# ------------------------------------------------------------------------------------------------
# OpenSTA


def _sta(out, en_max=EN_MAX, en_min=EN_MIN):
    """(exit status, log) of tests/cases/icg_sta.tcl with en's input delay en_max / en_min (ns)."""
    out.mkdir(parents=True, exist_ok=True)
    env = {"OBTRACE_LIBDIR": str(LIBDIR), "ICG_NETLIST": str(NETLIST),
           "ICG_EN_MAX": f"{en_max:.6f}", "ICG_EN_MIN": f"{en_min:.6f}"}
    proc = run(["sta", "-no_init", "-no_splash", "-exit", STA_SCRIPT], cwd=out, env=env,
               log=out / "sta.log", check=False)
    return proc.returncode, proc.stdout + proc.stderr


def _rows(block):
    """The rows of one full report: dicts of slew, delay, time (floats or None) and desc."""
    header = re.search(r"^ *Slew +Delay +Time +Description$", block, re.M).group(0)
    ends = [m.end() for m in re.finditer(r"\S+", header)][:3]  # numbers end under their heading
    rows = []
    for line in block[block.index(header) + len(header):].splitlines():
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        cols = [line[a:b].strip() for a, b in zip([0] + ends[:2], ends)]
        if not all(re.fullmatch(r"-?\d+\.\d+|", c) for c in cols):
            break
        rows.append(dict(zip(("slew", "delay", "time"), (float(c) if c else None for c in cols)),
                         desc=line[ends[2]:].strip()))  # the edge (^ v) stands before Description
    return rows


def _checks(text):
    """{(instance, edge, min|max): report text} from the CHECK markers of the script."""
    parts = re.split(r"^CHECK (\S+) (rise|fall) (min|max)$", text, flags=re.M)
    out = {}
    for i in range(1, len(parts), 4):
        out[tuple(parts[i:i + 3])] = re.split(r"^(?:CHECK|LATCH|DONE)\b", parts[i + 3], flags=re.M)[0]
    return out


def _one(rows, pattern):
    found = [r for r in rows if re.fullmatch(pattern, r["desc"])]
    assert len(found) == 1, (pattern, rows)
    return found[0]


def _read_check(icg, edge, kind, block):
    """The numbers of one clock-gating check, with the report's own consistency asserted."""
    assert re.search(rf"^Endpoint: {icg} \(rising clock gating-check end-point clocked by clk\)$", block,
                     re.M), block
    assert re.search(r"^Path Group: clk$", block, re.M) and re.search(rf"^Path Type: {kind}$", block,
                                                                        re.M), block
    rows = _rows(block)
    arrow = re.escape("^" if edge == "rise" else "v")
    gate = _one(rows, rf"{arrow} {icg}/GATE \({ICG}\)")
    clk = _one(rows, rf"\^ {icg}/CLK \({ICG}\)")
    crpr = _one(rows, "clock reconvergence pessimism")
    lib = _one(rows, "library " + ("setup" if kind == "max" else "hold") + " time")
    required = [r["time"] for r in rows if r["desc"] == "data required time"]
    arrival = [r["time"] for r in rows if r["desc"] == "data arrival time"]
    m = re.search(r"^ +(-?\d+\.\d+) +slack \((MET|VIOLATED)\)$", block, re.M)
    assert m, block
    slack, status = float(m.group(1)), m.group(2)
    # the capture side: CLK arrival, pessimism and the library time add up to the required time
    assert abs(clk["time"] + crpr["delay"] + lib["delay"] - lib["time"]) < TOL, block
    assert len(required) == 2 and all(abs(t - lib["time"]) < TOL for t in required), block
    # the arrival at GATE, and again (negated) in the summary
    assert len(arrival) == 2 and abs(arrival[0] - gate["time"]) < TOL, block
    assert abs(arrival[1] + gate["time"]) < TOL, block
    want = required[0] - gate["time"] if kind == "max" else gate["time"] - required[0]
    assert abs(slack - want) < TOL, (slack, want, block)
    assert status == ("MET" if slack >= 0 else "VIOLATED"), block
    # the library time as the report states it: setup subtracts, hold adds
    value = -lib["delay"] if kind == "max" else lib["delay"]
    return dict(gate_slew=gate["slew"], clk_slew=clk["slew"], value=value, slack=slack, status=status,
                arrival=gate["time"])


def _constraint(lib, timing_type, key):
    """(table group, index_1: GATE slews, index_2: CLK slews, rows) of one of the gate's GATE
    constraint tables."""
    cell = next(g for g in lib.groups("cell") if g.args == [ICG])
    pin = next(p for p in cell.groups("pin") if p.args == ["GATE"])
    timing = [t for t in pin.groups("timing")
              if t.attr("related_pin") == "CLK" and t.attr("timing_type") == timing_type]
    assert len(timing) == 1, (timing_type, pin.groups("timing"))
    [table] = timing[0].groups(key)
    template = next(t for t in lib.groups("lu_table_template") if t.args == table.args)
    assert (template.attr("variable_1"), template.attr("variable_2")) == (
        "constrained_pin_transition", "related_pin_transition"), template.items
    index = [libfile.numbers(table.attr(i) or template.attr(i)) for i in ("index_1", "index_2")]
    rows = [libfile.numbers([row]) for row in table.attr("values")]
    assert len(rows) == len(index[0]) and all(len(r) == len(index[1]) for r in rows), table.items
    return table, index[0], index[1], rows


@pytest.fixture(scope="module")
def liberty():
    return libfile.read(LIB)


@pytest.fixture(scope="module")
def timed():
    rc, text = _sta(RUN / "sta")
    assert rc == 0 and "DONE" in text, text[-3000:]
    return text


def _all_checks(text):
    checks = _checks(text)
    want = {(i, e, k) for i in ("u_icg", "u_icg2") for e in ("rise", "fall") for k in ("min", "max")}
    assert set(checks) == want, sorted(checks)
    return {key: _read_check(*key, block) for key, block in checks.items()}


def test_sta_reads_our_liberty_clean(timed):
    assert problems(timed) == [], problems(timed)


def test_gate_checks_are_the_table_entries(timed, liberty):
    checks = _all_checks(timed)
    for edge in ("rise", "fall"):
        for kind, timing_type in (("max", "setup_rising"), ("min", "hold_rising")):
            c = checks[("u_icg", edge, kind)]
            _, ix1, ix2, rows = _constraint(liberty, timing_type, f"{edge}_constraint")
            # both slews on an index point, on two different ones: the library time is an entry of
            # the table off its diagonal, not a blend, and a table read with its axes swapped differs
            assert c["gate_slew"] in ix1 and c["clk_slew"] in ix2, (c, ix1, ix2)
            assert ix1.index(c["gate_slew"]) != ix2.index(c["clk_slew"]), (c, ix1, ix2)
            entry = rows[ix1.index(c["gate_slew"])][ix2.index(c["clk_slew"])]
            assert abs(c["value"] - entry) < TOL, (edge, kind, c, entry)
            assert c["status"] == "MET", c


def test_gate_checks_interpolate_between_entries(timed, liberty):
    checks = _all_checks(timed)
    for edge in ("rise", "fall"):
        for kind, timing_type in (("max", "setup_rising"), ("min", "hold_rising")):
            c = checks[("u_icg2", edge, kind)]
            table, ix1, _, _ = _constraint(liberty, timing_type, f"{edge}_constraint")
            # the enable latch's output slew lies inside the index, on no point of it
            assert ix1[0] < c["gate_slew"] < ix1[-1] and c["gate_slew"] not in ix1, (c, ix1)
            # bilinear in the table, by the template's variables (char.datasheet, as STA does)
            want = datasheet.lookup(liberty, table, {"constrained_pin_transition": c["gate_slew"],
                                                     "related_pin_transition": c["clk_slew"]})
            assert abs(c["value"] - want) < TOL, (edge, kind, c, want)
            assert c["status"] == "MET", c


def test_gated_clock_reaches_the_latch_through_the_gate(timed):
    block = timed.split("LATCH u_lat\n", 1)[1].split("DONE", 1)[0]
    assert re.search(r"^Endpoint: u_lat \(positive level-sensitive latch clocked by clk\)$", block, re.M), block
    descs = [r["desc"] for r in _rows(block)]
    capture = descs[descs.index("data arrival time") + 1:]
    at = [capture.index(d) for d in ("v clk (in)", f"v u_icg/GCLK ({ICG})", "v u_lat/GATE (ob_dlxtp_1)")]
    assert at == sorted(at) and at[1:] == [at[0] + 1, at[0] + 2], capture
    gclk = next(r for r in _rows(block) if r["desc"] == f"v u_icg/GCLK ({ICG})")
    assert gclk["delay"] > 0, gclk  # the CLK -> GCLK arc's delay


def test_enable_just_past_its_slack_violates(timed, tmp_path):
    base = _all_checks(timed)
    setup = min(base[("u_icg", e, "max")]["slack"] for e in ("rise", "fall"))
    hold = min(base[("u_icg", e, "min")]["slack"] for e in ("rise", "fall"))
    assert setup > PUSH and hold > PUSH, (setup, hold)
    for name, sign, status in (("past", 1, "VIOLATED"), ("inside", -1, "MET")):
        rc, text = _sta(tmp_path / name, EN_MAX + setup + sign * PUSH, EN_MIN - hold - sign * PUSH)
        assert rc == 0 and "DONE" in text and problems(text) == [], text[-3000:]
        now = _all_checks(text)
        for kind, slack in (("max", setup), ("min", hold)):
            for edge in ("rise", "fall"):
                key = ("u_icg", edge, kind)
                # the same library times; the arrival moved by exactly the delay's change
                assert abs(now[key]["value"] - base[key]["value"]) < TOL, (key, now[key], base[key])
                assert abs(now[key]["slack"] - (base[key]["slack"] - slack - sign * PUSH)) < TOL, (key, now[key])
            # the worst edge 10 ps past (VIOLATED) or inside (MET) its limit
            worst = min((now[("u_icg", e, kind)] for e in ("rise", "fall")), key=lambda c: c["slack"])
            assert abs(worst["slack"] + sign * PUSH) < TOL and worst["status"] == status, (name, kind, worst)
        # the gate behind the enable latch does not see en
        for key in base:
            if key[0] == "u_icg2":
                assert now[key] == base[key], (key, now[key], base[key])


# ------------------------------------------------------------------------------------------------
# Without the tools


@pytest.mark.parametrize("tool", ["yosys", "sta"])
def test_missing_tool_is_named(monkeypatch, tmp_path, tool):
    monkeypatch.setenv(f"OBTRACE_{tool.upper()}", str(tmp_path / "missing" / tool))
    with pytest.raises(ToolMissing, match=f"tool not found: {tool}"):
        _yosys(LIB, tmp_path / "y") if tool == "yosys" else _sta(tmp_path / "s")


def test_needs_no_kit(monkeypatch, tmp_path):
    for var in ("PDK_ROOT", "FLOW_HOME", "PDK"):
        monkeypatch.delenv(var, raising=False)
    rc, log, _, _ = _yosys(LIB, tmp_path / "yosys")
    assert rc == 0 and re.search(rf"^{SELECTED}$", log, re.M), log[-3000:]
    rc, text = _sta(tmp_path / "sta")
    assert rc == 0 and "DONE" in text and problems(text) == [], text[-3000:]
