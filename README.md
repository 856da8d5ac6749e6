# Obtrace

SKY130 standard cells synthesised from hand-written CDL netlists, with every view a library
maintainer ships: GDS and LEF from the generator, Liberty from our own ngspice runs on the extracted
layout, Verilog with specify blocks read from that Liberty, and sign-off reports.  Kit: sky130A under
`$PDK_ROOT` only.

This release holds the six central cells with every view: `ob_inv_1`, the transmission-gate
latches `ob_dlxtp_1` and `ob_dlxtn_1` (13 and 13 sites; hs 16 and 14), the integrated clock gate
`ob_dlclkp_1` (13 sites; hs 14), `ob_tapvpwrvgnd_1` and `ob_fill_1`: GDS, LEF, Liberty at tt 25 C,
ss 125 C, ff -40 C and ss -40 C (the gate as an ICG that Yosys' `clockgate` and OpenSTA's gating checks
take), Verilog, margins on the extracted latches and the gate's glitch test
(`lib/obtrace_sc/margins.md`) and a datasheet beside the kit's hd cell (`docs/datasheet/`); and the
block that uses all six, a two-phase latch register bank with a clock gate per word, mapped by Yosys,
timed by OpenSTA at tt and ss before and after route, placed and routed by OpenROAD on our own SITE,
DRC- and LVS-clean (`make block`, below).  Every cell shares
rows with the kit's 3.33 um `sky130_fd_sc_hs` cells: it abuts any of them on either side, flipped or
not, in rows sharing either rail (`make mixcheck`), and its LEF and Liberty read beside theirs with
no warning.  The synthesiser also draws general cells (gates,
muxes, latches, clock gates and flip-flops of up to 28 devices, and generated netlists:
`tests/cases/`), each signed off in CI but twelve that do not route yet (`tests/unmet.toml`).  What is not met yet:
`tests/unmet.toml`, one row per item of the brief still open (`tests/brief_met.toml` names the tests
of the items met).  Areas and in-cell met1 beside the kit's: `lib/obtrace_sc/area.md` (`make area`).

## Two commands

```
make          # creates .venv, builds every cell and view: build/, the datasheet pages in docs/
make test     # runs every test (what .ci/run calls)
```

A fresh machine needs only what the machine notes list (Python 3.11, Magic, netgen, KLayout, ngspice
with its shared library libngspice, Yosys, OpenROAD, iverilog, `$PDK_ROOT`, `$FLOW_HOME`, `$PYTHON_EXE` with `klayout.db`); `make` installs
the two Python packages the project imports (gdstk, networkx), pytest and pytest-xdist into `.venv`.

On this machine (2026-12-18; every step runs on one thread): `.ci/run` on a fresh clone with an empty
HOME, pinned to 2 cores with nothing else running, timed from outside as a whole process: 25 min 39 s
at bb99fe5 (`make test`: the cells and the test cases built side by side, then 846 tests on two
workers, 23 min 2 s of them) and 25 min 16 s at d4af955 just before it (the same tests, and every
case, not only the sequential ones, between hs cells).  That is CI's time on two cores, which spec R2
bounds at 60 minutes (later runs on a faster host: 15 min 12 s at b140810, 22 min 48 s and 22 min 46 s at 04c7b9f with 31 more test cases, below; 45 min 9 s at 018a578 on 2026-12-19's slower host with nothing else running, 70 min 6 s and 70 min 27 s at d1c2a10, the lanes, side by side with other runs, and 97 min 23 s at b7b713a, the ordering for lanes, beside characterisation and sizing runs on the other six cores, below); the CI-budget figure of 25 minutes is missed (`tests/unmet.toml`).  Before the
test cases of 18-28 devices, at 0b9b55c, two runs took 17 min 56 s and 18 min 13 s; cc2466f, before
the changes below, took 31 min 10 s.  `make` on a fresh clone of 0b9b55c took 10 min 10 s pinned to 2 cores (the cells, the test
cases, the Liberty at the four corners, the Verilog and the datasheets; a CI run on two other cores
beside it; 32 min 48 s at 372689b).  Characterising one sequential cell at one corner on one core,
extraction included (`python -m char.charlib tt_025C_1v80 --cells <cell>`, pinned to one core, three
runs each in turn with e2dabc2's, medians, at ae7f905, before the models were cut: a CI run and
another timing on other cores): `ob_dlxtp_1` 44.5 s against 147.5 s (0.30), `ob_dlclkp_1` 49.3 s
against 145.5 s (0.34), peak memory 108 MB against 1.2 GB.  CI (`.ci/run`) runs `make test`, then
prints the list of what is not met yet, `tests/unmet.toml`.

## CI on two cores

`make test` builds the cells side by side (one `obtrace build` per cell under `make -j`, as many jobs
as the cores the process may use), writes the library LEF from the cells' own LEF files, and runs
pytest with one worker per core (pytest-xdist, `-n auto`).  `tests/schedule.py` hands the workers
units: a test module, or the tests of one `xdist_group` that read one long result (the Liberty
regeneration, `tests/conftest.py` lib_regen).  A unit runs whole on one worker, so a module's
fixtures are made once; units go out in the order of spec R2 (`tests/conftest.py` ORDER), one at a
time, so that no worker holds a unit queued while the other has nothing to do.  Every test reads the
cells `make cells` built (`build/cells`); `tests/test_synth.py` builds them once more and finds the
same bytes.  What each test cost is written to `build/tests/durations` (`tests/timing.py`: its
pytest durations and its CPU time, its children's included), and `make budget` turns the last
session's into the table below (`tests/budget.py`).

Four changes made each cell's tests cheaper without changing what they check:

| change | before | now | shown by |
|---|---|---|---|
| one build of each cell, read by every test | each central cell built 7 times per CI run (`make cells`, `make lef`, a session fixture, four tests of `tests/test_synth.py`), each test case 4 times (`tests/test_cases_signoff.py`) | twice: once for every test (`make cells`, and `make cases` for the cases, both side by side on every core before the tests), once by the determinism test, which compares its build with that one byte for byte (for the cases, the build of `tests/test_cases_build.py`'s module fixture, which its other tests read) | `test_two_builds_are_byte_identical` of `tests/test_synth.py` (a copy of `build/cells` with one GDS byte changed or one LEF gone is caught) and of `tests/test_cases_build.py`, `test_committed_library_lef_is_regenerated` |
| the kit's models cut to the netlist's transistors (`char/models.py`) | every ngspice session loaded the whole combined library, 5.5 s, 2 MB of transistor models of which our cells call two subcircuits | the section's files as the kit has them, `continuous/models_fet.spice` cut to the subcircuits the netlist calls, the kit's lines unchanged: 0.3 s | `tests/test_char_models.py` (the same delays and current to every digit ngspice prints; a section or include the kit lacks is refused); every planted fault of the margins, model check and second bench still caught |
| both KLayout decks in flat mode (`signoff/klayout_drc.py`) | the decks' `deep` mode: on a routed block lydrc's licon.12 (a 5.7 um width of the diffusion) spans the neighbouring instances; register bank 174 s, register file 511 s | KLayout's flat mode, every rule on the whole layout, every marker in the top cell's coordinates: 22 s and 24 s (mr 11 s where it took 8 s), zero items either way | `tests/test_signoff_drc.py` (the switch lines, a deck without them refused), the planted faults of `tests/test_block.py`, `tests/test_mixed_abutment.py`, `tests/test_drc_limits.py` |
| every cell between taps in one run of each DRC tool (`signoff/arrays.py --batch`, `signoff/drc.py --regions`) | one run of Magic and both decks per cell, 12 s, most of it the tools' start | the tapped cells in one column, 20 um apart (`rules.drc_batch_gap`, past every rule's reach), one run of each tool, each violation counted in its cell's region: 14 s for the six central cells | `test_batch_gives_each_cell_its_own_verdict` (a met1 square planted in one cell fails that cell's region alone; one beside the column is counted outside every region), `test_garbled_regions_file_is_refused` |

<!-- budget: written by `make budget`, do not edit -->
This session: 154.6 min of CPU on 2 workers in 86.3 min of wall time (9.0 min more than half the CPU: a worker waiting for the other's last unit).

| kind | per cell | CPU s now | of it fixed | per logic cell | per sequential cell | per physical cell | projected CPU s (22 cells, both blocks) |
|---|---|---|---|---|---|---|---|
| build | yes | 143 | 0 | 0 | 48 | 0 | 618 |
| characterisation | yes | 793 | 105 | 0 | 229 | - | 3085 |
| sign-off | yes | 372 | 179 | 6 | 59 | 5 | 996 |
| model check | yes | 69 | 29 | 0 | 13 | - | 202 |
| second bench | yes | 264 | 0 | - | 88 | - | 1144 |
| margins | yes | 286 | 75 | - | 70 | - | 987 |
| datasheet | yes | 95 | 0 | 0 | 32 | - | 410 |
| blocks | no | 528 | 528 | - | - | - | 528 |
| synthesiser cases | no | 6363 | 6363 | - | - | - | 6363 |
| tool limits and checkers | no | 366 | 366 | - | - | - | 366 |
| all | | 9277 | 7645 | | | | 14699 |

Projection on 2 cores: 245.0 min of CPU / 2 + the same 9.0 min of waiting = **131.5 min** of tests, and `make cells` before them (one build of each of the 22 cells, as the build kind's test rebuilds the central ones, on both cores: 5.1 min): **136.7 min**, the virtual environment's set-up aside.
<!-- /budget -->

The table is `make budget` (`python3 tests/budget.py --durations` on the run's `build/tests/durations`)
on a fresh-clone run of b7b713a (the ordering for lanes, the commit this section was last measured
at), pinned to 2 cores of the 8-core host while characterisation, sizing and block runs shared the
other six: green, 1754 passed and 33 xfailed, 97 min 23 s in all (pytest 86 min 26 s), past spec
R2's 60 minutes.  Every kind took more CPU than in the run before it (the tool limits and checkers,
whose code did not change, 371 -> 366 s, about the same; the synthesiser cases 5684 -> 6363 s, the
characterisation 700 -> 793 s): the host was busier still.  An earlier run of the same work, before
it was one commit, took 81 min 28 s beside two other CI runs (projection 117.5 min).  The projection
above is 136.7 min.

The table before it was `make budget` on the first of two fresh-clone runs of d1c2a10 (the lanes),
each pinned to 2 cores, side by side, with a third run on four other cores and then a `make` there
beside them: both green, 1728 passed and 40 xfailed, 70 min 6 s and 70 min 27 s in all (pytest 62
min 18 s and 62 min 40 s), projection 97.1 min.  The run before, of 018a578 on the same host with
nothing else running, took 45 min 9 s (1694 passed, 48 xfailed); two runs of 78caabe, side by side
with timed builds and a `make` on the host, took 46 min 13 s and 44 min 32 s.  This host is slower
than 04c7b9f's (every kind's CPU 1.7 to 2.1 times that run's, the characterisation and the blocks,
whose code did not change, among them).

The table before it, on the faster host, was `make budget` on the first of two fresh-clone runs of 04c7b9f (`python3 tests/budget.py
--durations` on its `build/tests/durations`): `HOME=$(mktemp -d) CI=true bash .ci/run`, each pinned to
2 cores of an 8-core host, the two side by side (and a `make` on four other cores for their first 8
minutes): both green, 1630 passed and 47 xfailed, 22 min 48 s and 22 min 46 s in all (pytest 20 min
57 s and 20 min 54 s).  The run before, of b140810 on the same host, took 15 min 12 s (pytest 14 min
3 s): the synthesiser cases' kind went from 386 s to 1395 s of CPU with the 31 cases added since (the
six bench-checked sequential ones, the 24 generated, the C2MOS keeper), of which 12 do not route and
are built once more each as a strict expected failure (`tests/test_cases_build.py`, 645 s of CPU in
all); the Euler property test (`tests/test_euler_property.py`, 600 netlists) takes 14 s.  That host
is faster than the one of the earlier figures (bb99fe5's kinds took 35-50 % more CPU there, the kinds
whose code did not change among them), so the CI-budget row of `tests/unmet.toml` keeps those figures
beside these.  The 22 cells are those of spec C1-C20 and the single cells of phase 2 (P1, P2): 5
logic, 13 sequential, 4 physical.  What `.ci/run` did before the tests (the virtual environment, the
cells and the test cases built side by side, the library LEF) took 111 s in that run (its whole time
less pytest's), which brings the projection for the 22 cells and both blocks to 41.3 min on that host.  `make` on a fresh clone of 04c7b9f
with an empty HOME, pinned to 4 other cores beside those two runs: green, 8 min 19 s.

## What is where

| path | what |
|---|---|
| `cells/*.cdl` | the hand-written netlists (the source of truth for every view and for LVS) |
| `obtrace/rules.py` | the one rule table: kit rules by name, and the template built from them |
| `obtrace/` | `cdl` -> `fold` -> `order` -> `place` -> `route` -> `pins` -> `cell` -> `gds` / `lef`; `widths` |
| `signoff/` | DRC, LVS, PEX, XOR against the kit, LEF against GDS, test arrangements |
| `char/` | characterisation (Liberty), Verilog models, Liberty and model checks |
| `block/` | the routed block: RTL, timing spec, Yosys, OpenSTA, OpenROAD, OpenRCX, KLayout merge, DRC, LVS |
| `lib/obtrace_sc/` | the committed views: library LEF, Liberty (four corners), Verilog; `area.md`, `margins.md` |
| `docs/datasheet/` | a page per cell beside the nearest hd cell (`make datasheet`) |
| `tests/` | pytest; `tests/cases/` our own test inputs, `tests/fixtures/` inputs taken from elsewhere |

`make update-lib` copies the views built in `build/obtrace_sc/` into `lib/obtrace_sc/`; `make test`
regenerates each view and fails when the committed copy differs (LEF exactly; Liberty within 1 % per
value, or within 0.5 ps for a timing-table value, 0.01 fF for a capacitance, 0.01 fJ for an internal
energy, 0.1 fW for a leakage; everything else in the Liberty exactly; Verilog exactly).  CI regenerates
the two CI corners, one session at a time, on one test worker (`tests/conftest.py`, lib_regen); the
-40 C files are regenerated by hand (`make temp`) and read by the margin tests.

## Commands a maintainer runs by hand

```
.venv/bin/obtrace build cells/ob_inv_1.cdl --out DIR   # DIR/ob_inv_1.gds and DIR/ob_inv_1.lef
.venv/bin/obtrace order cells/ob_inv_1.cdl            # order of the P and N rows and their columns, JSON
.venv/bin/obtrace lef DIR/ob_inv_1.lef DIR/ob_fill_1.lef --out FILE   # a library LEF of built cells (or of CDLs)
make drc CELL=ob_inv_1        # Magic drc(full) + sky130A_mr.drc + sky130A.lydrc (FEOL on, flat): the cell
                              # between two taps, and the three-row abutment array of all cells
make mixcheck                 # every library cell between hs cells (signoff/mixed.py), and the same
                              # array of hs cells alone: the three DRC totals of each, all at zero
make lvs CELL=ob_inv_1        # Magic extraction vs cells/ob_inv_1.cdl in netgen, strict verdict, and
                              # the probe checks on a second extraction (see below)
make pex CELL=ob_inv_1        # C and RC (extresist) netlists
make xor CELL=ob_inv_1        # XOR of diff/poly/li1/met1 against every hd and hs kit cell, aligned on
                              # the drawn diff+poly in four orientations (not on the 81/4 box)
make lefcheck CELL=ob_inv_1   # every LEF pin on its labelled GDS shape
make lib                      # Liberty tt 25 C 1.80 V and ss 125 C 1.60 V, and the Verilog
make temp                     # adds ff -40 C 1.95 V and ss -40 C 1.60 V
make libcheck                 # OpenSTA and Yosys read the Liberty with no warning; regeneration agrees
make modelcheck CELL=ob_dlxtp_1 # Verilog model vs ngspice on the RC-extracted cell at tt and ss: input
                              # vectors (gates) or event sequences with data 20 ps outside the setup/hold
                              # window (latches, the clock gate), and the A->Y / D->Q / CLK->GCLK arc at
                              # 0.15 ns, 5 fF
make datasheet                # docs/datasheet/: each cell's page (layout, pins, arcs) beside the nearest
                              # hd cell at tt, the hd cell simulated on its own Magic extraction, and a
                              # latch's or clock gate's worst setup and delay at every corner beside hd's
make sizing                   # the latch and the clock gate with one group of devices resized at a
                              # time, each drawn, extracted and timed by the second bench at the four
                              # corners beside the hd cell: lib/obtrace_sc/sizing.md (about 20 minutes on
                              # 3 jobs; not run in CI)
make crosscheck               # every Liberty entry type of tt and ss re-simulated by a second bench
make settlecheck              # what keeps a characterisation run short, each set the long way at
                              # ss -40 C: no value moves by more than 0.1 ps or 0.1 % (make update-settle
                              # rewrites lib/obtrace_sc/settle.md)
make margins                  # latches: hold with the enable stopped (4 corners, 3 ms), writability at
                              # -40 C, the cut-feedback fault; the clock gate's glitch test (4 corners)
                              # and its faults; compared with lib/obtrace_sc/margins.md
make block                    # the register bank from RTL to a signed-off GDS, build/block/report.md
make mixed                    # the register file of our latches and gates with hs logic, and the
                              # same RTL with hs's latch and gate, build/mixed/report.md
```

A DRC run counts only if it ran to its end: Magic printed its total; KLayout exited 0 with no error in
its log, every section the switches turn on logged the end marker that `signoff/klayout_drc.py` adds to
its run-time copy of the deck, and the report holds every rule those sections always write.  Otherwise
`drc.md` says "not counted" and why, and the step fails.  netgen checks nothing in a cell without
devices, nor where a rail ends, so `make lvs` also extracts a copy of the cell with text-only probe
labels (`signoff/probes.py`): each rail one node from edge to edge, the n-well on VPB (on VPWR in the
tap) and the substrate on VNB (VGND), and in a tap or fill no device and no node without exactly one
port.

Reports are short Markdown tables under `build/` (`build/signoff/<step>/`, `build/char/<corner>/`,
`build/char/crosscheck/report.md`, `build/char/margins/margins.md`, `build/block/report.md`).

## Characterisation (`char/`)

Every Liberty value comes from ngspice on the Magic RC extraction of the drawn cell, one session per cell
and corner, each corner's library named after it as the kit names its (`obtrace_sc__tt_025C_1v80`), so
that STA loads two corners, ours and hs's, side by side (models loaded once; table points by `alter` and `tran` inside the session), one thread.
Latches (`char/latchchar.py`): D->Q while transparent (combinational, positive_unate) and enable->Q on
the opening edge (rising_edge / falling_edge, non_unate) over 5 slews x 6 loads (to 0.17 pF, the kit's
max_capacitance of a 1x cell; max_capacitance and max_transition stated on every pin, so that STA never
reads a table past its end); setup and hold against the closing edge over 3 D slews x 3 enable slews,
each found to 0.25 ps (below): setup passes when Q reaches the new value within 1.1 x the transparent
D->Q delay, hold while Q stays within 10 % of VDD of its rail; min_pulse_width is the narrowest enable
pulse (slew 0.01 ns) that writes either value, Q at it 2 ns after the pulse, the larger of the two;
internal energy from VPWR+VPB (output rising less C_load VDD^2); leakage per (D, enable, Q) state, each
reached by a transient and averaged while settled.  Clock gates (`char/gatechar.py`, `latch_posedge`):
the ICG attributes, the enable latch as a `statetable` on an internal pin M with GCLK's `state_function
"CLK & M"` (M carries no related power or ground pin, the kit's hd modelling error,
google/skywater-pdk#183), CLK->GCLK (combinational, positive_unate, 5 x 6), GATE setup_rising and
hold_rising against CLK (3 x 3, rise and fall), each found to 0.25 ps, the pass criterion the value the
gate must take at that edge: an enabled pulse crosses 50 % within 1.1 x the CLK->GCLK delay, never falls
back and ends at full height, a disabled one stays within 10 % of VDD of 0 V through a high phase of
2 ns after the edges; CLK min_pulse_width high (full-height GCLK) and low (the latch written, GCLK
telling it 2 ns after CLK's return); power of CLK with the gate disabled and of GATE with the latch open
and closed; leakage per (CLK, GATE, GCLK) state.  What the characterisers share lies in `char/bench.py`,
below them and the Liberty writer (`char/libfile.py`), none of which imports another's internals.  The
Liberty header states the same.

A sequential cell's session is driven from Python through ngspice's shared library (`char/session.py`,
libngspice beside the ngspice binary): the models and the cell load once, each run is one command, its
vectors are destroyed once read (ngspice otherwise keeps them all, and a time point grows dearer with the
session's memory), and the session writes a deck that replays every run under `ngspice -b`, each
search trial's verdict written beside it.  Each constraint is a search (`char/search.py`): a run judged
by the criterion also gives its margin, a number of the verdict's sign that is continuous through the
boundary (the push-out of Q's 50 % crossing past the allowed 10 %, in logarithms, for setup;
ln(10 % / Q's peak excursion) for hold; the delay of a latch's decision against its window for a
disabled gate and for the pulse widths), and the margin's line (regula falsi, secant, a three-point
power law, or Newton with the slope the last search of its kind ended with) chooses the next run.  A
search ends when a passing and a failing run lie within 0.25 ps, or the line through measured runs
less than 50 ps apart puts the boundary within 0.25 ps of one of them; a decision a latch takes (a
disabled gate, a pulse width), whose margin follows its law only near the boundary, ends by the two
runs alone.  Setup and hold of one table point and data edge share their runs (one axis: the data's
offset from the reference edge), and each search starts where the points found before it point: a
latch's row above shifted by the transparent D->Q delay's change with the D slew, the sum of the row and
column changes inside the table, the setup + hold window for hold, the other data edge for the first
point.  Runs are placed by their own trial: a search run starts with its first ramp 0.05 ns in (the
operating point before it is idle) and stops 1 ns after its last edge or deadline (a decision: 2 ns
and 0.5 ns more to look past it, or where the output has shown it); a table run's step follows its
output's transition where that is longer than its input's ramp (5 ps at most), an input-power run's
a slow ramp (1/400 of it).  `make settlecheck` sets each of these the long way on one point per kind
at ss -40 C, the slowest corner, and every value stays within 0.1 ps or 0.1 %
(`lib/obtrace_sc/settle.md`, which `tests/test_char_settle.py` reads; the check takes about 15 minutes
and is not run in CI).  The run report (`build/char/<corner>/report.md`) gives each cell's transient
runs, the time they simulated and their time points.  At this commit (`make lib`, `make temp`):

| cell | transient runs tt / ss 125 C / ff -40 C / ss -40 C | at e2dabc2 | time points at tt (e2dabc2) |
|---|---|---|---|
| ob_dlxtp_1 | 201 / 208 / 213 / 215 | 525 | 267 820 (801 676) |
| ob_dlxtn_1 | 213 / 217 / 211 / 223 | 525 | 276 753 (804 748) |
| ob_dlclkp_1 | 292 / 285 / 279 / 277 | 507 | 276 603 (707 749) |

A third of e2dabc2's count, the cost at which all 22 cells would fit CI's hour (spec R2), is not reached
(`tests/unmet.toml`): `tests/test_char_cost.py` holds it as an expected failure and bounds each count
at what it reached (210, 230, 310 at the CI corners); a copy with the old 12-step bisection
(`tests/cases/old_bisection.patch`, a deliberate test bug) is stopped by that bound.

Three checks stand beside the characteriser:
`char/crosscheck.py`, a second bench with its own decks that re-simulates one point of every entry type
(a latch's setup and hold at two enable slews, 0.15 and 0.01 ns: at one of them a rise and fall pair
can meet, as ob_dlxtn_1's setup does at ss 125 C once its D buffer was sized, 178.1 / 178.7 ps, where a
swap would pass; timing 5 % or 2 ps, the rest 10 %); `char/model_vs_spice.py` (the Verilog model against the extracted
cell); `char/margins.py` (hold with the enable stopped, writability at -40 C, the cut-feedback fault,
the clock gate's glitch test).  `tests/test_icg_tools.py` shows Yosys' `clockgate -liberty` picking
`ob_dlclkp_1` and OpenSTA reporting its GATE setup and hold checks with the Liberty's values.

### The latches and the clock gate sized (`make sizing`, `lib/obtrace_sc/sizing.md`)

Spec T3 sizes the keepers and feedback inverters for hold at 125 C and writing at -40 C; the library
cells are also to be no slower to set up, and no slower from D (CLK) to Q (GCLK), than the kit's hd
cells at every corner.  `char/sizing.py` draws a cell with one group of devices resized at a time
(the input buffer, the input gate, the forward inverter, the feedback inverter, the feedback gate, a
latch's output inverter), each point built by the synthesiser, Magic RC-extracted and timed by the
second bench's timing runs (delay at 0.15 ns and 5 fF, setup and hold at 0.15 ns on both pins) at the
four corners, the hd cell extracted from the kit GDS and timed on the same bench beside it.  A latch's
setup is set by D falling (X rising through the input gate) at every corner, and the D buffer's hvt
pfet is its lever: 0.50 -> 0.80 um took ob_dlxtp_1's worst setup at ss -40 C from 446 ps (the cell
before, timed the same way on its layout) to 315 (hd 384), and at every corner both latches' worst setup and D->Q are now under hd's.  The wider pfet
shares its node with the input gate's split column, which the ordering used to refuse (a split step,
below).  The clock gate's GATE buffer went 0.42/0.50 -> 0.60/0.80: worst setup 288 / 391 / 510 / 222
-> 250 / 325 / 425 / 200 ps at tt / ss 125 C / ss -40 C / ff -40 C, still over hd's 189 / 269 / 394 /
146 (four rows of `tests/unmet.toml`; its feedback gate's nfet turns on with CLK itself, while hd's
latch closes on delayed clocks); CLK->GCLK is under hd's everywhere.  Each size is argued in its CDL;
no cell got wider (12, 12, 13 sites).  Hold with the enable stopped, writability and the glitch test
pass at the four corners (`lib/obtrace_sc/margins.md`).  Every latch and clock-gate datasheet page
(`docs/datasheet/`) ends with the worst setup and delay at every corner beside the hd cell's, from
the second bench; `tests/test_datasheet.py` holds each of ours at most hd's, or a row of
`tests/unmet.toml` with both values.  Figures of this commit (`make sizing`, `make datasheet`):

| cell | worst setup tt / ss 125 C / ss -40 C / ff -40 C, ps | hd | worst delay, ps | hd |
|---|---|---|---|---|
| ob_dlxtp_1 | 153.1 / 238.5 / 315.2 / 103.5 | 191.2 / 326.2 / 384.0 / 120.4 | 292.6 / 428.0 / 539.2 / 214.9 | 387.3 / 593.6 / 716.2 / 274.2 |
| ob_dlxtn_1 | 133.8 / 178.7 / 280.5 / 116.0 | 163.6 / 267.1 / 356.4 / 126.5 | 292.9 / 428.6 / 540.1 / 215.0 | 388.9 / 596.0 / 718.8 / 275.3 |
| ob_dlclkp_1 | 249.8 / 324.5 / 425.3 / 199.5 | 189.2 / 268.8 / 393.8 / 146.2 | 181.3 / 249.1 / 287.8 / 143.1 | 185.8 / 272.0 / 301.3 / 148.1 |

## The block (`block/`)

`block/regbank.sv` is a register bank of 8 words of 16 bits on two non-overlapping clocks.  Each bit
is a master latch (`ob_dlxtp_1`) open while its word's gated phi1 is high and a slave latch
(`ob_dlxtn_1`) open while phi2 is high, so a word is written in a phi1 phase where its enable is set
and q changes only in phi2, as a register on phi2 would.  One `ob_dlclkp_1` per half word gates phi1
with `we[w]`, latched while phi1 is low.  The library has no buffer, so the clocks are spread by
trees of `ob_inv_1`: two levels for phi1 (the gates see phi1), three for phi2 (the slaves see its
inverse, hence the GATE_N latch), the last one an inverter per half word; two words share each
inverter of the level above.  (A gate or leaf inverter per whole word, driving 16 latches, came
within 0.01 ns of the max transition limit at ss after route and went past it, by 0.044 and 0.115 ns,
once the latches and the gate grew a site; the spec's `gates` counts the gates whose checks STA must
report.)  Taps and fills are placed by OpenROAD: every library cell is used, and
a test fails if the routed netlist lacks one.

`block/spec.toml` is the one place for the block's numbers: size, floorplan, period 10 ns with phi1
high 0-4 ns and phi2 5-9 ns (1 ns non-overlap each side), uncertainty 0.10 / 0.05 ns, inputs launched
by phi2 (2.0 / 0.5 ns max / min), outputs captured by phi1 (1.0 / 0 ns), derates 1.05 late and 0.95
early, max transition 0.75 ns and max capacitance 0.10 pF, and the corners: tt_025C_1v80 with the
kit's nominal OpenRCX rules, ss_125C_1v60 with the maximum ones (`rules.openrcx.sky130A.*.calibre`).
`block/spec.py` writes the SDC, each corner's OpenSTA script and its extraction script from it;
`tests/test_block.py` parses them back and compares them with the spec, and damaged copies are caught.

`make block` (`block/run_block.py`) runs: Yosys (`block/synth.tcl`: latches by `dfflibmap -liberty`,
the gates by instance, the inversions by techmap onto `ob_inv_1`, since abc refuses a library with
one combinational cell; `check -assert`; anything but a library cell left stops it); OpenSTA on the
mapped netlist at both corners; OpenROAD (`block/pnr.tcl`: floorplan at 45 %, taps every 14 um,
the hs PDN whose followpins lie on our rails, placement, global and detailed route with `-or_seed 1`
on one thread, fills, antenna check, no CTS as there is no buffer); per corner OpenRCX with its rules
and OpenSTA on the routed netlist with that SPEF; the KLayout merge; Magic drc(full) and both kit
KLayout decks; Magic extraction against the routed netlist in netgen (strict verdict), and the same
with one latch input moved, which must fail.  OpenSTA's checks (`block/sta_checks.tcl`): every clock
gate's enable against its clock (the gate's setup_rising / hold_rising arcs, which OpenSTA reports as
the clock-gating check of an integrated gate; `report_check_types -clock_gating_*` lists only gates it
infers on plain AND/OR cells, of which the bank has none), both latches' setup and hold, the outputs,
the two limits, and `check_setup` (nothing unconstrained but the supply ports after route).  A copy of
the SDC with phi2 moved just past the worst gating setup slack, or the inputs' min delay cut just past
the hold slack, is reported VIOLATED by 10 ps, 10 ps inside MET (tt and ss).

Figures of `build/block/report.md` (2026-12-20, this commit, the latches and the clock gate sized;
the wire lengths at b7b713a, the commit before, and at 193e732, from the README of each):

| item | value |
|---|---|
| cells | 128 ob_dlxtp_1, 128 ob_dlxtn_1, 16 ob_dlclkp_1, 26 ob_inv_1, 119 taps, 3781 fills |
| die, core, utilisation | 122.11 x 122.11 um, 108.48 x 106.56 um, 46.1 % |
| detailed route, antenna | 0 violations; 0 nets |
| DRC Magic / mr / lydrc | 0 / 0 / 0 |
| LVS | match (strict); a moved latch input fails |
| worst slack, ns (tt before / after route, ss before / after) | gating setup 2.967 / 3.061 / 2.985 / 3.136; gating hold 5.179 / 5.060 / 5.087 / 4.892; latch hold 0.840 / 0.581 / 0.598 / 0.193; outputs setup 3.128 / 2.816 / 2.759 / 2.243 |
| limits (slack) | max transition 0.310 ns at ss after route, max capacitance 0.047 pF |
| wire met1 / met2 / met3 / met4, this commit | 2665 / 5503 / 2042 / 17 um |
| wire met1 / met2 / met3 / met4 at b7b713a | 2744 / 5553 / 1849 / 10 um |
| wire met1 / met2 / met3 / met4 at 193e732 | 2296 / 5398 / 2373 / 1 um |
| time, peak memory | 122 s on one core (OpenROAD 59 s, DRC 52 s), 545 MB |

The thinnest margin is the masters' hold at ss after route (the gated phi1 falls about 1 ns after
phi1, against inputs held 0.5 ns past phi2's rise): a buffer in the library (spec C9, ob_buf_2) or
the clock gate at twice the drive (spec C17) would widen it.  The mapped bank is also simulated with our
Verilog models (`tests/test_block_sim.py`): every word written and held over 100 cycles.

## The register file with hs logic (`make mixed`)

Users do not build from our cells alone: `block/regfile.sv` is a latch register file of 8 words of 16
bits with one write port and two read ports, clocked by phi1 (the spec's phases; its inputs come
from phi2, a virtual clock there).  Yosys (`block/synth_regfile.tcl`) maps its latches onto
`ob_dlxtp_1` by dfflibmap, its clock gate per word onto `ob_dlclkp_1`, and the write decoder and the
read multiplexers onto the kit's hs cells by `abc -liberty` with hs's Liberty read where the flow
keeps it.  OpenROAD places it on rows of our site with hs rows on the same lines (made after the taps,
so that `tapcell` staggers over our rows alone), and, hs buffers being at hand, buffers the input
ports, repairs loads and slews (20 % margins) and builds the gated clocks' trees with hs clock
buffers; fills of both libraries.  LVS treats the hs cells as black boxes matched by their pins: no
schematic of theirs is here (the report names them).  The limits bind after route, where the flow
repairs them (before, an address bit drives a select of every read multiplexer).  The hs platform
here has Liberty at tt only, so the ss corner is not timed (`tests/unmet.toml`).  `make mixed` also
runs the same RTL with hs's dlxtp_1 and dlclkp_1 (`--design regfile_hs`) and sets its area beside.
CI runs the register file on one test worker while the other goes on with other tests
(`tests/test_mixed.py`, `tests/schedule.py`).

Figures (`build/mixed/report.md`, 2026-12-20, tt, this commit; the last figures, at b7b713a's cells
(the commit before the latches and the clock gate were sized), beside ours):

| item | ours + hs logic | ours, last figures | hs alone |
|---|---|---|---|
| cells | 128 ob_dlxtp_1, 8 ob_dlclkp_1, 109 hs logic, 76 hs buffers | the same, 72 hs buffers | 128 dlxtp_1, 8 dlclkp_1, the same 109 logic, 71 buffers |
| logic cell area | 6135 um2 (88.2 %) | 6159 um2 (88.5 %) | 6956 um2 |
| core | 107.04 x 106.56 um | the same | 115.68 x 113.22 um |
| wire met1 / met2 / met3 / met4 | 4376 / 5846 / 1343 / 0 um | 4239 / 5956 / 1392 / 14 um | 5339 / 5860 / 373 / 42 um |
| detailed route, DRC Magic / mr / lydrc, LVS | 0; 0 / 0 / 0; match | the same | 0; 0 / 0 / 0; match |
| antenna check (reported only: no diode in the library) | 1 net | 1 net, 1 pin | 0 |
| worst slack after route: gating setup / hold, latch setup / hold, outputs setup | 2.409 / 5.509, 3.373 / 0.828, 0.821 ns | 2.453 / 5.528, 3.380 / 0.798, 0.695 ns | 2.606 / 5.290, 3.370 / 0.789, 0.740 ns |
| time (one core, beside other runs), peak memory | 148 s (OpenROAD 93 s, DRC 40 s), 601 MB | 240 s, 602 MB | 217 s, 601 MB |

Our register file is 11.8 % smaller in cell area but uses 3.6 times the met3 of the hs one (3.7
times with the last figures): our latches' in-cell met1 (12.6 % of the area between the rails for
ob_dlxtp_1, 12.9 % for the clock gate, `lib/obtrace_sc/area.md`, against 0.0 % in hs's) still holds
about 2 um2 of met1 per latch that the block router cannot use.  Sizing the latches' D buffer and the
gate's GATE buffer moved the routing little: met1 rose by 137 um, met3 fell by 49 um.

## The synthesiser

`obtrace build` turns any CDL of nfet_01v8 / pfet_01v8_hvt devices into a cell; nothing in it is
specific to a cell.

1. **Fold** devices taller than the template's diffusion into equal on-grid fingers.
2. **Order** (`obtrace order CDL`, JSON with each row's fingers, their left and right diffusion nets
   and breaks, and the cell's `columns`, `aligned`, `sites`, `apart` and `crossed`): each row keeps
   its minimum of diffusion breaks (Euler paths), a constraint never traded for a column (spec T4).
   Sequences of each row at that minimum come from two searches by count, one keeping the first found
   and one sharing its count over every branch, so that they begin with every finger that can begin
   one; they are paired at the fewest gate columns; then the two rows are improved together by a
   hill-climb over moves of either row that keep it at its minimum (a run reversed or moved, the
   offset shifted), judged for lanes (`order.lanes_key`): the fewest columns, then the fewest nets
   contacted in both rows in no common gap (`apart`: where both rows contact a net in one gap, the
   placement draws a lane), then the fewest lanes the other nets cross (`crossed`: a lane is a li1
   wall from N to P, and every net whose contacts and gates reach past one crosses it on met1), then
   the width in um (the sum of the gaps' pitches, `obtrace/gaps.py`, the account the placement reads
   too), the fewest nets crossing one li1 track and the most aligned columns: devices that share nets
   stay in nearby columns and joined nets meet in one gap, where each row's own minimum alone
   scatters a latch across the cell.  `tests/test_order_columns.py` checks the first three terms
   against a brute force on every case of 8 fingers or fewer; a test shows the ordering for lanes
   leaving fewer nets apart than the ordering before lanes on three cells; on three cases the climb
   finds nothing below what the pairing search hands it on the first three terms (`tests/unmet.toml`).  Where none of the arrangements
   ordered for lanes routes within `route_attempts_first` (20) routings, the search routes those
   ordered as before lanes (`order.tracks_key`: columns, then the fewest nets crossing one li1
   track, then the most aligned columns) with what is left of the build's 40.
   `tests/test_euler_property.py` checks the breaks on 600 generated netlists
   of 2-8 devices (`tests/cases/euler/`, `python3 tests/gen_netlists.py euler`, a fixed seed)
   against a brute force over every permutation and orientation of each row: 600 of 600 at the
   minimum at this commit, 484 at bc37a5d, whose climb let a row take a break more where that cost
   the cell no column.  A deliberate test bug that brings that back
   (`tests/cases/order_above_minimum.patch`) fails it.  A column whose N and P gates
   differ is a split column, legal only where its pfet is at most `pfet_split_width` (0.605 um) wide:
   its P gate is contacted one routing level above the N gate's pad, below its P diffusion.  A wider
   pfet may share diffusion with it a split step away (below), which the latches' D buffer takes.
3. **Place** (`obtrace/place.py`, `obtrace place CDL` prints it as JSON): the one place the
   ordering's integer columns become micrometres.  Each gap between two columns (or a column and the
   cell edge) holds, per row, a row's end contact, a shared contacted node, an uncontacted series
   node, a node between fingers of two widths, or nothing, and the rule table gives the gate pitch
   each kind needs from its kit rules (`gap_pitch`, `edge_pitch`: 0.48 / 0.43 / 0.42 / 0.48 / 0.42 um;
   licon.11, poly.2 beside a licon.8 pad, poly.7 and poly.4 at a width step, half of difftap.3 at a
   break), the wider row setting the gap, gates on a 0.01 um sub-grid, the cell rounded up to whole
   sites.  A gap where both rows contact one net is a lane (0.68 um: li.3 from a tall li1 pad on the
   gate each side): both contacts sit in its middle and one straight li1 wire joins them, so that the
   nets that join N and P do so in li1 (spec T2).  A P gap between a split column and a pfet wider
   than `pfet_split_width` sharing its diffusion is a split step (0.65 um: poly.7 past the wider gate,
   then licon.9 + psdm.5a to the split gate's P pad licon, which lies level with the wider
   diffusion); a lane is wide enough for it already.  Before, the ordering refused a wider neighbour
   outright, so a latch whose D buffer pfet passed 0.605 um was drawn five sites wider or not at all;
   with the split step the ordering's width in um weighs it, eight test cases came out narrower (one
   to three sites), three wider (one to three), and ob_sdlxtp_case routes (21 sites; it did not within
   the build's 40 routings before).  A test places each kind one sub-grid step under its pitch and
   shows the rule it then breaks; another keeps every other module from reading a pitch.
4. **Route** (`obtrace/route/`, a module per concern: `fixed`, `grid`, `pads`, `negotiate`, `draw`,
   `shapes`; the search for the narrowest cell in `obtrace/search.py`): a networkx grid of li1 (on
   the tracks, over the gate columns, the gaps' middles and the contacts, every x from the placement),
   met1 and mcon at the met1 track levels, the diffusion contacts (a lane's two as one) and every legal
   gate pad (on the gate or jogged into a gap beside it that no lane holds, tall or wide li1, slid
   `pad_slide` off its level only where li.3 to a contact needs it).  Every node and edge carries its shapes; shapes closer than
   their layer's rule conflict.  Negotiated congestion (PathFinder: present sharing and history, a
   fixed number of rounds); nets are taken with the most pieces first, then the shortest span of
   their contacts and gates, then the leftmost, so that the layout follows the placement and never
   the nets' names (a test renames the nets of a case and compares the shapes); li1 costs less than
   met1; met1 is drawn m1.1 wide (0.14 um), and an mcon brings its landing (m1.4 across the track,
   m1.5 along it).  Slots of one net narrower than
   the spacing rule are filled.  Two pads' npc boxes that meet sharing less than npc.1 across both
   ways would draw a neck narrower than npc.1 (the split steps' new arrangements showed it in
   ob_gen07_case, npc.1 in both kit decks): their bounding box fills it where that keeps npc.4 and
   licon.13, else the two conflict like npc corners.  A cell that does not route gets one empty column and is routed
   again, up to `route_widen_tries`: at each width the tracks most shared in the last round and those
   where the rounds left most history are tried.  The `route_arrangements` best arrangements are
   routed this way (a later one only where its gaps take no more sites than the best so far, and of
   equal widths the one with less met1 kept), the narrowest cell is kept,
   and its empty columns are taken out again one at a time while it still routes.  Every routing,
   the shrinking included, spends one of `route_attempts` (40): a count kept exactly, which a test
   shows.  The narrowest placement is then routed again at each pair of `route_met1_costs_final`
   (a met1 cost over the lanes, and how many times that elsewhere: 3 and 1, 5 and 1, 4 and 4, 4 and 8)
   while the count lasts, and the routing with the least met1 between the rails is kept: met1 dear
   off the lanes makes a net that must cross a lane bridge it on met1 and come back to li1 past it.  The last failure names the net and the spot.
5. **Pins** on li1, each with the via spot the router kept free: an mcon and a 0.29 um met1 landing
   fit there without coming within m1.2 of any met1 of the cell.

Test inputs in `tests/cases/` are built and signed off in CI like cells: the three DRC tools at zero
between taps and in one mixed mirrored array (and, for the sequential cases of 18 devices or more,
between hs cells in shared rows), strict LVS, XOR against every kit cell, two builds identical, in-cell
met1 read from the GDS.  They are of three kinds:

- hand-written gates and cells: NAND2, NOR2, NAND3, AOI21, OAI22, a TG mux, a C2MOS latch, a TG
  master-slave flip-flop, a folded AND2 x4, and, written before the router was changed for them and
  never edited since, six of 18-28 devices (a clock gate with a scan enable, an OR-type clock gate, a
  clock gate with a 4x output, a latch with reset and Q/Q_N, a flip-flop with Q_N, a scan-mux
  flip-flop), and a 12-device C2MOS latch with a tristate keeper that bc37a5d drew with poly.7,
  poly.11 and difftap.2 faults (one of 120 variants of its kind written to look for a li.1 fault
  another latch of the kind showed at review; none of the 120 shows it on this code);
- six more of the sequential class, 20-28 devices, each with an ngspice bench beside it in
  `tests/cases/sim/` that was committed and run before the layout was drawn: a flip-flop with reset,
  one with set and Q_N, a latch with reset on GATE_N, a scan latch, a clock gate with its test pin
  ORed after the latch, a mux into a latch.  `tests/test_cases_sim.py` runs every bench at tt in CI
  and 22 broken copies at their corners; `make casesim` runs them at tt, ss 125 C and ff -40 C;
- 24 generated netlists of 6-28 devices (`python3 tests/gen_netlists.py gen --out tests/cases`, a
  fixed seed): chains of CMOS stages, transmission gates and tristates on a clock, some closing a loop
  as a keeper.  They found two geometry faults, both mended with a scene of their own in
  `tests/test_synth.py` and `tests/test_bad_input.py`: a shared node across two or more empty columns
  drawn as two diffusions (an open), and an nfet folded into fingers below 0.42 (extracted as another
  device), now refused with the line.
- Two 12-device clocked-CMOS latches (a clock inverter, a tristate input stage, a tristate keeper, an
  output inverter), two of the random variants of this kind built outside CI: `ob_c2mos_keeper_case`,
  drawn with poly.7, poly.11 and difftap.2 faults at bc37a5d, and `ob_c2mos_fill_case`, whose build
  did not end (the li1 fillers of its output net opened new slots beside each other a grid step at a
  time), now bounded by `rules.route_fill_limit`.  A li.1 step reported in a held-back latch of this
  kind was not reproduced; the corner filler that draws such a step (a block meeting each shape corner
  to corner) was found by reading the router and mended, and every routing is now held to the width
  rule of each layer, corner to corner too, before it is kept (`tests/test_route_widths.py`, beside
  Magic and both kit decks at the limit).

Of the 50 cases, 42 build and sign off clean (41 before the ordering for lanes: ob_gen19_case now
routes; 38 before the gate pitch followed each gap; none that built before fails); the 8 that do not
route (the benches' scan latch, seven generated ones of 20-28 devices) stay in `tests/cases/` with a
row each of `tests/unmet.toml`: `make cases` builds the others into
`build/cells` and names what it left out, `tests/test_cases_build.py` holds their builds as strict
expected failures, and `make drc` / `make lvs CELL=<case>` take the rest.  Their widths beside the
lower bound and the hs cells, and their in-cell met1: `tests/cases/widths.md` (`make widths`).  That
table and `lib/obtrace_sc/area.md` hold the widths drawn now beside those drawn at bc37a5d, before
each row was kept at its minimum of breaks.  `tests/cases/digests.md` (`make digests`) holds each built cell's and case's GDS and LEF
sha256, sites, in-cell met1, li1 crossings of the channel and nets on met1; `tests/test_digests.py`
compares it with what `make cases` built, so a change that moves a layout shows which.

At d1c2a10, each gap at the pitch its node needs, with li1 lanes where both rows contact one net,
moved every layout but ob_inv_1's and the tap's and fill's (`tests/cases/digests.md` against the commit before,
ca331e7).  In-cell met1 fell in each library cell and sequential case, and the nets that join the rows
now do so in li1 (li1 crossings of the channel up, nets on met1 down):

| cell | sites, before / now | hs cell (sites) | in-cell met1, before / now | li1 crossings | nets on met1 |
|---|---|---|---|---|---|
| ob_dlxtp_1 | 13 / 13 | 16 | 23.8 / 17.0 % | 0 / 6 | 7 / 4 |
| ob_dlxtn_1 | 12 / 13 | 14 | 24.4 / 17.0 % | 1 / 6 | 6 / 4 |
| ob_dlclkp_1 | 12 / 13 | 14 | 33.5 / 22.5 % | 0 / 5 | 8 / 5 |

The sequential cases, in-cell met1 before / now: ob_c2mos_fill_case 16.9 / 16.3 %, ob_c2mos_keeper_case
19.1 / 14.0, ob_c2mos_latch_case 16.3 / 10.7, ob_dfbbp_case 23.7 / 17.9, ob_dff_case 30.3 / 21.2,
ob_dlclkn_case 29.4 / 13.6, ob_dlclkp4_case 32.0 / 26.4, ob_dlrbp_case 35.8 / 30.6, ob_dlrtn_case
36.1 / 23.8, ob_muxlat_case 35.4 / 32.1, ob_sdlclkp_case 39.0 / 28.2, ob_sdlclkp_post_case 32.8 / 22.3;
three that did not route now do (ob_dfrtp_case 34.2 %, ob_dfsbp_case 28.9 %, ob_sdff_case 34.0 %).
Five grew a site or more (ob_c2mos_latch_case 8 to 9, ob_dlclkn_case 14 to 17, ob_dlrbp_case 18 to 20,
ob_muxlat_case 23 to 25, ob_sdlclkp_case 16 to 17); two latches and the clock gate are one site wider
than before, within the hs cells' widths (rows of `tests/unmet.toml`).  Three combinational cases
rose (ob_mux2_case 31.9 to 37.7 %, ob_gen07_case 32.0 to 34.9, ob_gen11_case 32.6 to 33.4, the last
five sites narrower).  A lane is a li1 wall no other net crosses: the nets that cross lanes still
climb to met1, which the ordering for lanes (next) cuts in part (`tests/unmet.toml`, in-cell met1 at
most 15 %).
The ordering for lanes (each joined net's two contacts in one gap where the ordering can, the lanes
other nets must cross counted, `order.lanes_key`), met1 dear off the lanes in two of the four final
routings (a net that crosses a lane bridges it and comes back to li1), and met1 drawn m1.1 wide
(0.14 um) with the mcon's landing only where an mcon is, moved every layout but those of ob_inv_1,
the tap, the fill and the three cases that hold no met1 (`tests/cases/digests.md` against 193e732,
the commit before, whose layouts are d1c2a10's).  Each library cell is now within spec T2's 15 % and no wider than at
bc37a5d:

| cell | sites, before / now | hs cell (sites) | in-cell met1, before / now | li1 crossings | nets on met1 |
|---|---|---|---|---|---|
| ob_dlxtp_1 | 13 / 12 | 16 | 17.0 / 12.4 % | 6 / 6 | 4 / 4 |
| ob_dlxtn_1 | 13 / 12 | 14 | 17.0 / 13.9 % | 6 / 6 | 4 / 3 |
| ob_dlclkp_1 | 13 / 13 | 14 | 22.5 / 13.4 % | 5 / 6 | 5 / 4 |

How much of that is the ordering and the bridges, and how much the narrower met1: the same code with
met1 drawn 0.23 um wide (every met1 node a via landing, as before) drew the three in 12, 12 and 13
sites with 18.7, 18.7 and 18.0 % (builds from outside the checkout, not committed).  The cases, sites
and in-cell met1 before / now: ob_c2mos_fill_case 12 / 12 and 16.3 / 9.8 %, ob_c2mos_keeper_case 12 / 12
and 14.0 / 10.0, ob_c2mos_latch_case 9 / 10 and 10.7 / 5.5, ob_dfbbp_case 22 / 21 and 17.9 / 13.9,
ob_dff_case 18 / 18 and 21.2 / 17.1, ob_dfrtp_case 28 / 23 and 34.2 / 22.7, ob_dfsbp_case 22 / 22 and
28.9 / 19.6, ob_dlclkn_case 17 / 16 and 13.6 / 19.5, ob_dlclkp4_case 17 / 17 and 26.4 / 18.1,
ob_dlrbp_case 20 / 18 and 30.6 / 21.9, ob_dlrtn_case 16 / 16 and 23.8 / 15.4, ob_muxlat_case 25 / 20
and 32.1 / 21.3, ob_sdff_case 27 / 26 and 34.0 / 23.8, ob_sdlclkp_case 17 / 16 and 28.2 / 23.2,
ob_sdlclkp_post_case 15 / 15 and 22.3 / 11.2; ob_mux2_case 9 / 9 and 37.7 / 20.0; the generated ones
ob_gen00-15_case 6.6-34.9 % before, 3.4-26.8 % now, ob_gen01 6 to 7 sites, ob_gen07 12 to 13, ob_gen13
20 to 23, ob_gen10, 11 and 15 a site narrower; ob_gen19_case (new) 23 sites, 22.6 %.  Two rose:
ob_dlclkn_case (13.6 to 19.5 %, a site narrower) and ob_gen15_case (17.7 to 18.4 %, a site narrower).
19 cases stay above 15 % (`tests/unmet.toml`): in ob_dff_case and ob_dlrbp_case the ordering still
leaves 15 and 19 lanes to cross.  ob_dfrtp_case and ob_dfsbp_case route only with the arrangements ordered as before
lanes (the search's second group): ordered for lanes they did not route within the build's routings.
On the extracted latches, Q moves up to 1.7 % of the supply while D toggles with the enable stopped
(`lib/obtrace_sc/margins.md`; 0.27 % before, the limit 10 %), and the smallest writability margin at
-40 C rose from 7.8 to 10.7 ps.

A test sweeps one device of two cases up by grid steps:
the width grows by at most a site per step.

Build times, `obtrace build` of one CDL at this commit beside the same builds at ca331e7, the commit
before it: the median wall time of 3 runs after one warm-up, each run pinned to one core (`taskset -c
K /usr/bin/time -f %e .venv/bin/python -m obtrace.cli build CDL --out DIR`, run from outside the
checkout with `PYTHONPATH` at each commit's `obtrace/`); the ratio is the median of the three runs'
ratios.  Measured 2026-12-19 on 8 cores, four of them running `make test` beside; this commit's runs
took turns with a first series of ca331e7's that ran this commit's package (the checkout's came first
on the path) and was discarded, and ca331e7's were then run on the same four cores.  The last table's
figures (78caabe) are beside them; the aim of 2 s for the largest case is in the unmet list.  The
ratios run 0.17-9.98, median 1.89: every build that routes now routes its narrowest placement four
times more (`route_met1_costs_final`); the cells that needed added columns before and route at their
first width now (the latches, the clock gate, ob_dff_case) build 3-6 times faster, and those the
lanes leave needing more columns (ob_gen10_case, ob_c2mos_latch_case) up to 10 times slower:

| cell or case | devices | sites | build s | at ca331e7 | ratio | last table |
|---|---|---|---|---|---|---|
| ob_dfrtp_case | 26 | 28 | 108.80 | 49.17 (does not route) | 2.186 | - |
| ob_muxlat_case | 22 | 25 | 108.66 | 38.07 | 2.525 | 30.28 |
| ob_sdff_case | 28 | 27 | 98.28 | 47.39 (does not route) | 2.114 | 40.34 |
| ob_dfsbp_case | 28 | 22 | 93.99 | 43.52 (does not route) | 2.159 | - |
| ob_gen11_case | 16 | 19 | 82.88 | 35.24 | 2.207 | 34.73 |
| ob_dlrbp_case | 22 | 20 | 76.98 | 31.30 | 2.242 | 26.84 |
| ob_dfbbp_case | 26 | 22 | 31.07 | 36.23 | 0.677 | 32.58 |
| ob_dlclkp4_case | 18 | 17 | 28.83 | 31.99 | 0.887 | 25.16 |
| ob_sdlclkp_case | 20 | 17 | 27.93 | 11.47 | 2.435 | 8.06 |
| ob_gen10_case | 14 | 15 | 27.71 | 2.85 | 9.980 | 2.37 |
| ob_gen15_case | 20 | 17 | 19.25 | 6.50 | 2.962 | 5.51 |
| ob_dlclkn_case | 20 | 17 | 14.90 | 8.24 | 1.928 | 6.26 |
| ob_c2mos_latch_case | 12 | 9 | 14.80 | 2.96 | 4.378 | 2.28 |
| ob_gen13_case | 18 | 20 | 14.71 | 29.45 | 0.559 | 25.27 |
| ob_gen14_case | 18 | 17 | 14.60 | 34.37 | 0.417 | 23.32 |
| ob_gen12_case | 16 | 16 | 12.42 | 8.22 | 1.449 | 6.45 |
| ob_gen07_case | 12 | 12 | 9.42 | 3.23 | 2.646 | 2.92 |
| ob_dff_case | 22 | 18 | 7.92 | 37.49 | 0.179 | 30.40 |
| ob_gen08_case | 12 | 13 | 7.90 | 2.58 | 3.062 | 2.40 |
| ob_dlrtn_case | 20 | 16 | 7.70 | 23.71 | 0.305 | 18.18 |
| ob_gen09_case | 14 | 13 | 7.65 | 8.95 | 0.911 | 5.84 |
| ob_c2mos_fill_case | 12 | 12 | 6.94 | 3.65 | 1.548 | 2.88 |
| ob_c2mos_keeper_case | 12 | 12 | 5.70 | 1.07 | 4.657 | 0.86 |
| ob_sdlclkp_post_case | 20 | 15 | 5.61 | 22.33 | 0.261 | 18.34 |
| ob_oai22_case | 8 | 6 | 4.17 | 0.56 | 7.446 | 0.67 |
| ob_dlclkp_1 | 18 | 13 | 4.09 | 13.45 | 0.294 | 13.23 |
| ob_gen06_case | 10 | 11 | 4.03 | 2.61 | 1.515 | 1.76 |
| ob_gen05_case | 10 | 10 | 3.84 | 0.93 | 4.987 | 0.77 |
| ob_gen03_case | 8 | 9 | 3.81 | 6.02 | 0.532 | 7.11 |
| ob_mux2_case | 12 | 9 | 3.70 | 9.84 | 0.481 | 6.59 |
| ob_dlxtp_1 | 16 | 13 | 3.05 | 18.35 | 0.169 | 14.52 |
| ob_dlxtn_1 | 16 | 13 | 3.02 | 15.82 | 0.178 | 23.08 |
| ob_break_case | 4 | 6 | 2.80 | 1.78 | 1.398 | 1.49 |
| ob_gen04_case | 8 | 9 | 2.27 | 0.63 | 3.603 | 0.56 |
| ob_and2_4_case | 6 | 9 | 2.16 | 0.62 | 3.387 | 0.83 |
| ob_nand3_case | 6 | 4 | 2.00 | 0.59 | 3.390 | 0.47 |
| ob_gen00_case | 6 | 8 | 1.92 | 0.97 | 1.979 | 0.66 |
| ob_aoi21_case | 6 | 4 | 1.71 | 0.68 | 2.515 | 0.50 |
| ob_gen02_case | 6 | 6 | 1.66 | 1.01 | 1.644 | 0.76 |
| ob_gen01_case | 6 | 6 | 1.62 | 0.89 | 1.486 | 0.79 |
| ob_two_inv_case | 4 | 4 | 1.27 | 0.98 | 1.505 | 0.83 |
| ob_nor2_case | 4 | 3 | 1.22 | 0.63 | 1.889 | 0.45 |
| ob_nand2_case | 4 | 3 | 1.07 | 0.56 | 2.054 | 0.64 |
| ob_wide_case | 2 | 4 | 0.83 | 0.63 | 1.349 | 0.46 |
| ob_inv_1 | 2 | 2 | 0.74 | 0.48 | 1.208 | 0.44 |

Each routing of a sequential cell takes 0.5-1.5 s (40 rounds of Python Dijkstra searches); a build of
the larger cells spends most of its 40 routings on widths that do not route.

## Template (numbers in `obtrace/rules.py`)

Rows 3.33 um (9 met1 pitches of 0.37 um); SITE `obcore` 0.48 um wide; signal pins on li1 holding a via
spot at a li1-track / met1-track crossing; areaid.standardc (81/4) over every cell; gate contacts on
the routing levels (the common row inside an npc band, others in their own npc, joined to the band
when nearer than npc.2); devices nfet_01v8 and pfet_01v8_hvt, L 0.15 um.

The edges are those of the kit's `sky130_fd_sc_hs` cells, so that either may stand beside the other
(`hs_*` in rules.py, measured over the 390 hs cells of `$FLOW_HOME/platforms/sky130hs`, and checked at
both edges of every one of them by `tests/test_hs_edges.py`): met1 rails 0.49 um wide and li1 rails
0.17 um wide from edge to edge, an mcon on every li1 track between them; the n-well from 1.66 um to
0.19 um past the top, left and right edges (one grid lower, its overhang comes within difftap.9 of
the n-diffusion of hs and3_1, o211a_1, a21bo_1 and maj3_1); nsdm from 0.19 um below the cell to 1.66,
psdm from there to 0.19 um above it; hvtp (hs has none) 0.19 um inside the left and right edges,
where it keeps lvtn.9 from hs's lvtn, and hvtp.2 / 2 below the top; an npc band between the rows as
tall as npc.4 lets it (1.11-1.75 um), which overlaps every hs npc band at a shared edge by npc.1.
Every other shape keeps half its spacing rule from the left and right edges (npc, which hs draws to
its edges, the whole rule).  The tap cell holds its p-tap and n-tap inside the cell, each in its own
implant box kept nsd.2/psd.2 from the bands of any neighbour, hs's included.  The diffusion rows
follow: N 0.275-1.02 um, P 1.84-2.96 um; a device wider is folded into the fewest fingers that fit,
their widths on the grid and at most one grid apart.

## Tool versions used

| tool | version |
|---|---|
| Magic | 8.3.629 |
| netgen | 1.5.321 |
| KLayout | 0.30.8 |
| ngspice | 45 |
| Yosys | 0.69 |
| OpenROAD | 26Q2 |
| OpenSTA | 3.1.0 |
| Icarus Verilog | 13.0 |
| Python | 3.11.7 (gdstk 1.0.2, networkx 3.6.1, pytest 8.3.4) |
| sky130A kit | `$PDK_ROOT/sky130A` (sky130_fd_pr models through libs.tech/combined/sky130.lib.spice) |
