# Obtrace

SKY130 standard cells synthesised from hand-written CDL netlists, with every view a library
maintainer ships: GDS and LEF from the generator, Liberty from our own ngspice runs on the extracted
layout, Verilog with specify blocks read from that Liberty, and sign-off reports.  Kit: sky130A under
`$PDK_ROOT` only.

This release holds five of the six central cells: `ob_inv_1`, `ob_tapvpwrvgnd_1` and `ob_fill_1`
with every view, and the transmission-gate latches `ob_dlxtp_1` (13 sites; hs 16) and `ob_dlxtn_1`
(12 sites; hs 14) drawn and through every layout check (DRC, LVS, XOR, LEF; their Liberty and margins
are next), and a block placed and routed by OpenROAD on our own SITE.  The synthesiser also draws
general cells (gates, muxes, latches, a flip-flop: `tests/cases/`), each signed off in CI.  What is
not met yet: `tests/unmet.toml`.  Areas beside the kit's: `lib/obtrace_sc/area.md` (`make area`).

## Two commands

```
make          # creates .venv, builds every cell and view into build/
make test     # runs every test (what .ci/run calls)
```

A fresh machine needs only what the machine notes list (Python 3.11, Magic, netgen, KLayout, ngspice,
Yosys, OpenROAD, iverilog, `$PDK_ROOT`, `$FLOW_HOME`, `$PYTHON_EXE` with `klayout.db`); `make` installs
the two Python packages the project imports (gdstk, networkx) and pytest into `.venv`.

On this machine (2026-12-16; every step runs on one thread): `make` on a fresh clone takes about
85 s (the test cases included), and `make test` about 11 min (median 10 min 49 s of three runs by
farm-bench on a fresh clone pinned to 2 cores).  CI (`.ci/run`) runs `make test`, then prints
the list of figures not yet met, `tests/unmet.toml`.

## What is where

| path | what |
|---|---|
| `cells/*.cdl` | the hand-written netlists (the source of truth for every view and for LVS) |
| `obtrace/rules.py` | the one rule table: kit rules by name, and the template built from them |
| `obtrace/` | `cdl` -> `fold` -> `order` -> `place` -> `route` -> `pins` -> `cell` -> `gds` / `lef`; `widths` |
| `signoff/` | DRC, LVS, PEX, XOR against the kit, LEF against GDS, test arrangements |
| `char/` | characterisation (Liberty), Verilog models, Liberty and model checks |
| `block/` | the routed block: Yosys, OpenROAD, KLayout merge, DRC, LVS |
| `lib/obtrace_sc/` | the committed views: library LEF, Liberty (tt, ss), Verilog; `area.md` |
| `tests/` | pytest; `tests/cases/` our own test inputs, `tests/fixtures/` inputs taken from elsewhere |

`make update-lib` copies the views built in `build/obtrace_sc/` into `lib/obtrace_sc/`; `make test`
regenerates each view and fails when the committed copy differs (LEF exactly; Liberty within 1 % per
value, or within 0.5 ps for a timing-table value, 0.01 fF for a capacitance, 0.1 fW for a leakage;
everything else in the Liberty exactly; Verilog exactly).

## Commands a maintainer runs by hand

```
.venv/bin/obtrace build cells/ob_inv_1.cdl --out DIR   # DIR/ob_inv_1.gds and DIR/ob_inv_1.lef
.venv/bin/obtrace order cells/ob_inv_1.cdl            # order of the P and N rows and their columns, JSON
make drc CELL=ob_inv_1        # Magic drc(full) + sky130A_mr.drc + sky130A.lydrc (FEOL on): the cell
                              # between two taps, and the three-row abutment array of all cells
make lvs CELL=ob_inv_1        # Magic extraction vs cells/ob_inv_1.cdl in netgen, strict verdict, and
                              # the probe checks on a second extraction (see below)
make pex CELL=ob_inv_1        # C and RC (extresist) netlists
make xor CELL=ob_inv_1        # XOR of diff/poly/li1/met1 against every hd and hs kit cell, aligned on
                              # the drawn diff+poly in four orientations (not on the 81/4 box)
make lefcheck CELL=ob_inv_1   # every LEF pin on its labelled GDS shape
make lib                      # Liberty tt 25 C 1.80 V and ss 125 C 1.60 V, and the Verilog
make temp                     # adds ff -40 C 1.95 V and ss -40 C 1.60 V
make libcheck                 # OpenSTA and Yosys read the Liberty with no warning; regeneration agrees
make modelcheck CELL=ob_inv_1 # Verilog model vs ngspice on the RC-extracted cell, and one arc
make block                    # the routed block and its report, build/block/report.md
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
`build/block/report.md`).

## The synthesiser

`obtrace build` turns any CDL of nfet_01v8 / pfet_01v8_hvt devices into a cell; nothing in it is
specific to a cell.

1. **Fold** devices taller than the template's diffusion into equal on-grid fingers.
2. **Order** (`obtrace order CDL`, JSON with `columns` and `aligned`): every sequence of each row with
   its minimum of diffusion breaks (Euler paths; a search by count), then the two rows together: fewest
   gate columns, then most columns with the same input on both halves (one poly strip), then the lowest
   net density across the cell, then the most straight N-to-P tracks.  A column whose N and P gates
   differ is a split column, legal only where its pfet and the pfets sharing its diffusion are at most
   `pfet_split_width` (0.50 um) wide: its P gate is contacted one routing level above the N gate's pad.
3. **Place**: gate columns on the site edges, diffusion contacts on the li1 tracks between them.
4. **Route** (`obtrace/route.py`): a networkx grid of li1 (on the tracks and over the gate columns),
   met1 and mcon at the met1 track levels, the diffusion contacts and every legal gate pad (on the gate
   or jogged beside it, tall or wide li1).  Every node and edge carries its shapes; shapes closer than
   their layer's rule conflict.  Negotiated congestion (PathFinder: present sharing and history, a
   fixed number of rounds, fixed tie-breaks); li1 costs less than met1.  Slots of one net narrower than
   the spacing rule are filled.  A cell that does not route gets one empty column at its most shared
   track and is routed again, up to `route_widen_tries`; the last failure names the net and the spot.
   The `route_arrangements` best arrangements are routed this way within `route_attempts` routings
   (a later one only at a width below the best so far), and the narrowest cell is kept.
5. **Pins** on li1, each with the via spot the router kept free: an mcon and a 0.29 um met1 landing
   fit there without coming within m1.2 of any met1 of the cell.

Test inputs in `tests/cases/` (NAND2, NOR2, NAND3, AOI21, OAI22, a TG mux, a C2MOS latch, a TG
master-slave flip-flop, a folded AND2 x4, ...) are built and signed off in CI like cells: both DRC
tools at zero between taps and in one mixed mirrored array, strict LVS, two builds identical.
`make cases` builds them into `build/cells`, where `make drc` / `make lvs CELL=<case>` take them.
Their widths beside the hs cells: `tests/cases/widths.md` (`make widths`).  Building the largest,
`ob_dff_case` (22 devices, 20 sites), takes 18.9 s (median of 3 by farm-bench on one core; the aim of
2 s is in the unmet list); the TG mux 5.6 s, the latches 9.3 s (ob_dlxtp_1) and 7.8 s, the gates
under 1.5 s.

## Template (numbers in `obtrace/rules.py`)

Rows 3.33 um (9 met1 pitches of 0.37 um); SITE `obcore` 0.48 um wide; VPWR/VGND met1 rails 0.48 um
wide on the cell edges; signal pins on li1 holding a via spot at a li1-track / met1-track crossing;
nwell, implant and hvtp edges at fixed heights; taps straddle the rails in the separate tap cell;
areaid.standardc (81/4) over every cell; gate contacts on the routing levels (the common row inside
a fixed npc band, others in their own npc); rail
contacts on the li1 track grid so that mirrored rows sharing a rail agree.  Devices: nfet_01v8 and
pfet_01v8_hvt, L 0.15 um.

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
