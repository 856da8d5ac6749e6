# ob_dlxtn_1

Corner **tt_025C_1v80** (models `tt` of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, 25 C, 1.80 V).  Beside it the nearest kit cell, **sky130_fd_sc_hd__dlxtn_1**.  Written by `make datasheet` (char/datasheet.py); `make test` regenerates it and compares.

![layout of ob_dlxtn_1](ob_dlxtn_1.svg)

Layout: `build/cells/ob_dlxtn_1.gds`, layers nwell, diff, tap, poly, licon, li1, mcon, met1 (colours of the kit's KLayout layer properties), pin names at their labels.

## Function

| | ob_dlxtn_1 | sky130_fd_sc_hd__dlxtn_1 |
|---|---|---|
| latch | IQ, IQ_N: data_in D, enable !GATE_N | IQ, IQ_N: data_in D, enable !GATE_N |
| Q | IQ | IQ |

## Area

| cell | from | width um | height um | area um2 |
|---|---|---|---|---|
| ob_dlxtn_1 | LEF SIZE, `build/cells/ob_dlxtn_1.lef` | 5.760 | 3.330 | 19.1808 |
| sky130_fd_sc_hd__dlxtn_1 | area of the kit Liberty | - | - | 15.0144 |

## Pins

From `build/cells/ob_dlxtn_1.lef`.

| pin | direction | use | layer |
|---|---|---|---|
| D | INPUT | SIGNAL | li1 |
| GATE_N | INPUT | SIGNAL | li1 |
| Q | OUTPUT | SIGNAL | li1 |
| VGND | INOUT | GROUND | met1 |
| VNB | INOUT | GROUND | met1 |
| VPB | INOUT | POWER | met1 |
| VPWR | INOUT | POWER | met1 |

## Figures

Delays 50 % to 50 %, transitions 20-80 %, linear input ramps.  Delays and transitions at input slew 0.05 ns and loads 5, 20 fF; setup and hold at D and enable slews 0.05 ns (rise_constraint: D rising, fall_constraint: D falling); min_pulse_width at enable slew 0.01 ns.  Columns:

- **ours, Liberty**: `lib/obtrace_sc/obtrace_sc__tt_025C_1v80.lib`, tables interpolated as STA does (bilinear);
- **ours, bench**: the characteriser at exactly these points on the Magic RC extraction of `build/cells/ob_dlxtn_1.gds`;
- **hd, Liberty**: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, sky130_fd_sc_hd__dlxtn_1, interpolated the same way;
- **hd, bench**: the same characteriser on the Magic RC extraction of sky130_fd_sc_hd__dlxtn_1 from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds` (simulated only, never copied).

Internal energy: ours is, output rising, the supply energy less C V^2, and output falling, the supply energy.  The kit Liberty splits the load's energy otherwise (its library sets switching_power_split_model: its rise_power grows and its fall_power shrinks with the load by about C V^2 / 2), so our convention is compared on the hd cell by the hd bench column.  The characteriser measures input capacitance at the reference point of its full tables only, so the bench columns of the capacitance rows are empty.

### Delays and transitions

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D -> Q (combinational) | cell_rise | 5 fF | ps | 188.5 | 188.8 | 339.2 | 362.9 |
| D -> Q (combinational) | cell_rise | 20 fF | ps | 301.1 | 301.8 | 435.9 | 484.1 |
| D -> Q (combinational) | cell_fall | 5 fF | ps | 247.8 | 247.8 | 237.1 | 255.5 |
| D -> Q (combinational) | cell_fall | 20 fF | ps | 339.7 | 342.1 | 291.7 | 314.1 |
| D -> Q (combinational) | rise_transition | 5 fF | ps | 82.8 | 82.8 | 60.9 | 78.2 |
| D -> Q (combinational) | rise_transition | 20 fF | ps | 232.4 | 231.8 | 195.0 | 249.5 |
| D -> Q (combinational) | fall_transition | 5 fF | ps | 83.1 | 83.1 | 36.8 | 41.7 |
| D -> Q (combinational) | fall_transition | 20 fF | ps | 166.1 | 165.7 | 99.3 | 108.7 |
| GATE_N -> Q (falling_edge) | cell_rise | 5 fF | ps | 287.8 | 287.7 | 404.7 | 434.2 |
| GATE_N -> Q (falling_edge) | cell_rise | 20 fF | ps | 401.4 | 401.8 | 501.7 | 555.3 |
| GATE_N -> Q (falling_edge) | cell_fall | 5 fF | ps | 341.0 | 340.9 | 262.7 | 283.9 |
| GATE_N -> Q (falling_edge) | cell_fall | 20 fF | ps | 432.8 | 435.1 | 317.4 | 342.5 |
| GATE_N -> Q (falling_edge) | rise_transition | 5 fF | ps | 83.0 | 82.9 | 61.0 | 78.3 |
| GATE_N -> Q (falling_edge) | rise_transition | 20 fF | ps | 232.4 | 231.8 | 195.4 | 249.5 |
| GATE_N -> Q (falling_edge) | fall_transition | 5 fF | ps | 82.1 | 82.1 | 37.1 | 42.1 |
| GATE_N -> Q (falling_edge) | fall_transition | 20 fF | ps | 165.4 | 165.1 | 99.4 | 108.8 |

### Setup, hold, pulse width

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D vs GATE_N (setup_rising) | rise_constraint | D rising | ps | 100.7 | 95.4 | 156.9 | 173.1 |
| D vs GATE_N (setup_rising) | fall_constraint | D falling | ps | 121.2 | 116.2 | 119.7 | 127.1 |
| D vs GATE_N (hold_rising) | rise_constraint | D rising | ps | -70.9 | -67.5 | -146.9 | -162.4 |
| D vs GATE_N (hold_rising) | fall_constraint | D falling | ps | -81.9 | -79.3 | -106.4 | -117.7 |
| GATE_N (min_pulse_width) | fall_constraint | low pulse | ps | 187.7 | 187.7 | 139.0 | 237.5 |

### Internal energy of the output (per transition, load energy excluded)

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D -> Q (combinational) | rise_power | Q rising, 5 fF | fJ | 18.56 | 18.53 | 27.76 | 21.20 |
| D -> Q (combinational) | rise_power | Q rising, 20 fF | fJ | 18.44 | 18.41 | 51.99 | 21.32 |
| D -> Q (combinational) | fall_power | Q falling, 5 fF | fJ | 28.33 | 28.32 | 13.32 | 28.33 |
| D -> Q (combinational) | fall_power | Q falling, 20 fF | fJ | 28.41 | 28.41 | -10.52 | 28.49 |
| GATE_N -> Q (falling_edge) | rise_power | Q rising, 5 fF | fJ | 36.16 | 36.13 | 27.32 | 34.32 |
| GATE_N -> Q (falling_edge) | rise_power | Q rising, 20 fF | fJ | 36.27 | 36.26 | 51.60 | 34.44 |
| GATE_N -> Q (falling_edge) | fall_power | Q falling, 5 fF | fJ | 40.63 | 40.60 | 11.94 | 34.14 |
| GATE_N -> Q (falling_edge) | fall_power | Q falling, 20 fF | fJ | 40.82 | 40.81 | -11.86 | 34.30 |

### Input capacitance and leakage

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D | capacitance | - | fF | 2.095 | - | 1.797 | - |
| D | rise_capacitance | - | fF | 2.095 | - | 1.889 | - |
| D | fall_capacitance | - | fF | 2.095 | - | 1.705 | - |
| GATE_N | capacitance | - | fF | 1.961 | - | 1.745 | - |
| GATE_N | rise_capacitance | - | fF | 1.961 | - | 1.824 | - |
| GATE_N | fall_capacitance | - | fF | 1.961 | - | 1.665 | - |
| cell | cell_leakage_power | mean of the states | pW | 12.4853 | 12.4853 | 8.1245 | 9.0104 |

### Worst setup and delay at every corner (second bench)

The larger of the two edges' figures at each corner of the committed Liberty files (`lib/obtrace_sc/obtrace_sc__<corner>.lib`), from the second bench (char/crosscheck.py) at slews 0.15 ns and 5 fF: setup of D, the smallest lead of its 50 % over GATE_N's rising 50 % for which Q crosses 50 % within 1.1 x the transparent D -> Q delay after it and ends within 10 % of VDD of the new rail; delay D -> Q transparent, 50 % to 50 %.  Both cells on the same bench and on the same Magic RC extractions as the bench columns above.

| corner | unit | ours worst setup | hd worst setup | ours worst delay | hd worst delay |
|---|---|---|---|---|---|
| tt_025C_1v80 | ps | 133.8 | 163.6 | 292.9 | 388.9 |
| ss_125C_1v60 | ps | 178.7 | 267.1 | 428.6 | 596.0 |
| ss_n40C_1v60 | ps | 280.5 | 356.4 | 540.1 | 718.8 |
| ff_n40C_1v95 | ps | 116.0 | 126.5 | 215.0 | 275.3 |

