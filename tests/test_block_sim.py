"""The register bank as Yosys maps it (block/synth.tcl) does what block/regbank.sv says, under Icarus
with the library's Verilog models: the netlist the block flow places is checked for function here,
where STA and LVS (tests/test_block.py) check only its timing and its layout.

tests/cases/regbank_tb.v drives the spec's two phases (block/spec.toml: period 10 ns, phi1 high 0-4,
phi2 high 5-9) for CYCLES cycles, the first writing every word (the bank has no reset), the others
with we and wdata from $random with a fixed seed, and compares all 128 bits of q with its own copy
of the words in both gaps where the clocks are low: after phi1 (q still holds: a slave must not
open in phi1) and after phi2 (q shows the words written in the cycle).  The synthesised netlist
passes: every check made ((2 CYCLES - 1) x 128), no mismatch, no X or Z once the words are written,
no timing violation printed, the run finished; and the sequence covers what it is meant to (every
word written often, cycles with no enable and with several, a word unwritten for 40 cycles, bits
that a stray write would flip).  Two faults planted in copies of the netlist each fail, on their
own word only: the slave latch of q[0] with its GATE_N on phi1 (it opens as phi1 falls, so q[0]
changes a phase early: only the check after phi1 sees it), and word 2's clock gate with its GATE on
we[5] (word 2 written in word 5's cycles).  A slave moved onto another word's phi2 net would pass:
those nets carry the same wave (one phase through other inverters), so the move changes only loads
and skew, STA's part.

The models' $setuphold and $width would set Q to X on a violation, but Icarus 13 does not run timing
checks (one 'Timing checks are not supported' note per check, the only text iverilog may print), so
no violation can be printed here: the bank's setup, hold and pulse widths are OpenSTA's, at every
corner (tests/test_block.py).  The vvp output is still searched for 'violation' for a simulator that
runs them.  Needs Yosys and iverilog, not the kit; a missing tool is named.  Two seconds."""

import re
import shutil
import tomllib

import pytest

from block import run_block, spec as block_spec
from char import charlib
from conftest import REPO
from obtrace.errors import ToolMissing
from obtrace.tools import run

BLOCK = REPO / "block"
LIBDIR = REPO / "lib" / "obtrace_sc"
LIB = charlib.lib_path(LIBDIR, "tt_025C_1v80")
MODEL = LIBDIR / "obtrace_sc.v"
TB = REPO / "tests" / "cases" / "regbank_tb.v"
RUN = REPO / "build" / "tests" / "block_sim"
TOP = "regbank"
WORDS, BITS = 8, 16  # the testbench's bank
CYCLES = 100  # cycle 0, which writes every word, included
CHECKS = (2 * CYCLES - 1) * WORDS * BITS  # after every phi2 pulse and every phi1 pulse but the first
# what the sequence must cover (the testbench's coverage line)
MIN_WRITES, MIN_IDLE, MIN_MULTI, MIN_HOLD = 2, 1, 1, 40
NOTE = "warning: Timing checks are not supported."
SUMMARY = re.compile(r"^TB checks (\d+) mismatches (\d+) xs (\d+)$", re.M)
WORD_MISSES = re.compile(r"^TB words((?: \d+)+)$", re.M)
COVERAGE = re.compile(r"^TB coverage min_writes (\d+) idle (\d+) multi (\d+) longest_hold (\d+) "
                      r"held_bits (\d+)$", re.M)
INSTANCE = re.compile(r"^  (ob_\w+) (\S+) +\((.*?)\);", re.M | re.S)


def synthesise(out):
    """block/synth.tcl into folder out, with block/run_block.py's environment; the netlist."""
    net = out / f"{TOP}_syn.v"
    bank = run_block.VARIANTS["bank"]
    env = run_block.synth_env(bank, block_spec.load(), LIB, net)
    assert (env["WORDS"], env["BITS"]) == (str(WORDS), str(BITS)), env  # the testbench's bank
    run(["yosys", "-c", BLOCK / bank.synth], cwd=out, log=out / "yosys.log", env=env)
    return net


def simulate(netlist, out):
    """The testbench on `netlist` in folder out: (iverilog's text, vvp's text)."""
    out.mkdir(parents=True, exist_ok=True)
    comp = run(["iverilog", "-g2005", "-gspecify", f"-Pregbank_tb.CYCLES={CYCLES}", "-s", "regbank_tb",
                "-o", "tb.vvp", TB, netlist, MODEL], cwd=out, log=out / "iverilog.log")
    sim = run(["vvp", "-n", "tb.vvp"], cwd=out, log=out / "vvp.log")
    return comp.stdout + comp.stderr, sim.stdout + sim.stderr


def results(text):
    """(checks, mismatches, xs), mismatches per word, coverage numbers, from the testbench's lines."""
    summary, words, coverage = SUMMARY.search(text), WORD_MISSES.search(text), COVERAGE.search(text)
    assert summary and words and coverage and re.search(r"^TB_DONE$", text, re.M), text[-3000:]
    return (tuple(map(int, summary.groups())), list(map(int, words.group(1).split())),
            tuple(map(int, coverage.groups())))


def rewire(text, cell, pick, pin, net):
    """The netlist text with `pin` of the one `cell` instance whose pins satisfy pick(pins) moved onto
    `net` (pick also sees the instance's name as pins['_name']): (text, description)."""
    hits = []
    for m in INSTANCE.finditer(text):
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", m.group(3)))
        if m.group(1) == cell and pick({**pins, "_name": m.group(2).lstrip("\\")}):
            hits.append((m, pins))
    assert len(hits) == 1, f"{len(hits)} {cell} instances picked"
    m, pins = hits[0]
    assert pins[pin] != net, (pin, net)
    body = m.group(3).replace(f".{pin}({pins[pin]})", f".{pin}({net})")
    name = m.group(2).lstrip("\\")
    return text[:m.start(3)] + body + text[m.end(3):], f"{name}.{pin}: {pins[pin]} -> {net}"


@pytest.fixture(scope="module")
def run_dir():
    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    return RUN


@pytest.fixture(scope="module")
def netlist(run_dir):
    return synthesise(run_dir)


@pytest.fixture(scope="module")
def good(netlist, run_dir):
    return simulate(netlist, run_dir / "good")


def test_testbench_is_the_spec_bank():
    spec = tomllib.loads((BLOCK / "spec.toml").read_text())
    assert (spec["design"]["words"], spec["design"]["bits"]) == (WORDS, BITS)
    clocks = spec["clocks"]
    assert (clocks["period"], clocks["phi1"], clocks["phi2"]) == (10.0, [0.0, 4.0], [5.0, 9.0])
    assert spec["io"]["input_clock"] == "phi2"
    assert spec["io"]["input_delay_min"] <= 1.0 <= spec["io"]["input_delay_max"]  # the tb's 1 ns


def test_synthesised_bank_passes(good):
    comp, sim = good
    # iverilog: only its note on each timing check of the models, which it does not run
    assert all(NOTE in line for line in comp.strip().splitlines()), comp
    (checks, mismatches, xs), per_word, _ = results(sim)
    assert (checks, mismatches, xs) == (CHECKS, 0, 0), sim[-3000:]
    assert per_word == [0] * WORDS
    assert not re.search(r"violation", sim, re.I), sim[-3000:]


def test_sequence_covers_the_cases(good):
    min_writes, idle, multi, longest_hold, held_bits = results(good[1])[2]
    assert min_writes >= MIN_WRITES
    assert idle >= MIN_IDLE and multi >= MIN_MULTI
    assert longest_hold >= MIN_HOLD and held_bits > 0


def _faulty(netlist, run_dir, name, master, where, pin, net):
    """The testbench on a copy of the netlist with one pin moved: (mismatches, per word, sim text)."""
    text, what = rewire(netlist.read_text(), master, where, pin, net)
    bad = run_dir / name
    bad.mkdir()
    (bad / netlist.name).write_text(text)
    _, sim = simulate(bad / netlist.name, bad)
    (_, mismatches, _), per_word, _ = results(sim)
    return mismatches, per_word, f"{what}\n{sim[-3000:]}"


def test_slave_on_phi1_fails(netlist, run_dir):
    """q[0]'s slave latch opens while phi1 is low: it takes the master's new value as phi1 falls."""
    mismatches, per_word, sim = _faulty(netlist, run_dir, "slave_phi1", "ob_dlxtn_1",
                                        lambda p: p.get("Q") == "q[0]", "GATE_N", "phi1")
    assert mismatches > 0 and per_word == [mismatches] + [0] * (WORDS - 1), sim
    shown = re.findall(r"^TB mismatch cycle \d+ after (\w+) word (\d+) bit (\d+) ", sim, re.M)
    assert shown and set(shown) == {("phi1", "0", "0")}, (shown, sim)


def test_gate_on_another_enable_fails(netlist, run_dir):
    """The clock gate of word 2's low half enabled by we[5]: word 2 is written in word 5's cycles, not
    in its own."""
    def low_half_of_word_2(p):
        return p.get("GATE") == "we[2]" and p["_name"].endswith("u_icg_lo")

    mismatches, per_word, sim = _faulty(netlist, run_dir, "gate_we5", "ob_dlclkp_1", low_half_of_word_2,
                                        "GATE", "we[5]")
    assert mismatches > 0 and per_word == [0, 0, mismatches] + [0] * (WORDS - 3), sim


def test_needs_no_kit(monkeypatch, tmp_path):
    for var in ("PDK_ROOT", "FLOW_HOME", "PDK"):
        monkeypatch.delenv(var, raising=False)
    (checks, mismatches, xs), _, _ = results(simulate(synthesise(tmp_path), tmp_path)[1])
    assert (checks, mismatches, xs) == (CHECKS, 0, 0)


@pytest.mark.parametrize("tool", ["yosys", "iverilog", "vvp"])
def test_missing_tool_is_named(monkeypatch, tmp_path, netlist, tool):
    monkeypatch.setenv(f"OBTRACE_{tool.upper()}", str(tmp_path / "missing" / tool))
    with pytest.raises(ToolMissing, match=f"tool not found: {tool}"):
        simulate(synthesise(tmp_path) if tool == "yosys" else netlist, tmp_path / "sim")
