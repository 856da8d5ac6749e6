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
| D -> Q (combinational) | cell_rise | 5 fF | ps | 189.4 | 189.7 | 339.2 | 362.9 |
| D -> Q (combinational) | cell_rise | 20 fF | ps | 308.6 | 309.3 | 435.9 | 484.1 |
| D -> Q (combinational) | cell_fall | 5 fF | ps | 306.9 | 306.8 | 237.1 | 255.5 |
| D -> Q (combinational) | cell_fall | 20 fF | ps | 407.5 | 410.5 | 291.7 | 314.1 |
| D -> Q (combinational) | rise_transition | 5 fF | ps | 86.5 | 86.5 | 60.9 | 78.2 |
| D -> Q (combinational) | rise_transition | 20 fF | ps | 245.7 | 245.2 | 195.0 | 249.5 |
| D -> Q (combinational) | fall_transition | 5 fF | ps | 95.1 | 95.1 | 36.8 | 41.7 |
| D -> Q (combinational) | fall_transition | 20 fF | ps | 179.9 | 180.0 | 99.3 | 108.7 |
| GATE_N -> Q (falling_edge) | cell_rise | 5 fF | ps | 291.0 | 290.8 | 404.7 | 434.2 |
| GATE_N -> Q (falling_edge) | cell_rise | 20 fF | ps | 411.2 | 411.6 | 501.7 | 555.3 |
| GATE_N -> Q (falling_edge) | cell_fall | 5 fF | ps | 377.0 | 376.8 | 262.7 | 283.9 |
| GATE_N -> Q (falling_edge) | cell_fall | 20 fF | ps | 477.6 | 480.6 | 317.4 | 342.5 |
| GATE_N -> Q (falling_edge) | rise_transition | 5 fF | ps | 86.7 | 86.7 | 61.0 | 78.3 |
| GATE_N -> Q (falling_edge) | rise_transition | 20 fF | ps | 245.7 | 245.2 | 195.4 | 249.5 |
| GATE_N -> Q (falling_edge) | fall_transition | 5 fF | ps | 93.8 | 93.7 | 37.1 | 42.1 |
| GATE_N -> Q (falling_edge) | fall_transition | 20 fF | ps | 179.0 | 179.1 | 99.4 | 108.8 |

### Setup, hold, pulse width

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D vs GATE_N (setup_rising) | rise_constraint | D rising | ps | 99.1 | 94.0 | 156.9 | 173.1 |
| D vs GATE_N (setup_rising) | fall_constraint | D falling | ps | 176.8 | 172.2 | 119.7 | 127.1 |
| D vs GATE_N (hold_rising) | rise_constraint | D rising | ps | -68.7 | -65.5 | -146.9 | -162.4 |
| D vs GATE_N (hold_rising) | fall_constraint | D falling | ps | -130.3 | -127.5 | -106.4 | -117.7 |
| GATE_N (min_pulse_width) | fall_constraint | low pulse | ps | 219.6 | 219.7 | 139.0 | 237.5 |

### Internal energy of the output (per transition, load energy excluded)

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D -> Q (combinational) | rise_power | Q rising, 5 fF | fJ | 18.80 | 18.78 | 27.76 | 21.20 |
| D -> Q (combinational) | rise_power | Q rising, 20 fF | fJ | 18.70 | 18.68 | 51.99 | 21.32 |
| D -> Q (combinational) | fall_power | Q falling, 5 fF | fJ | 27.21 | 27.20 | 13.32 | 28.33 |
| D -> Q (combinational) | fall_power | Q falling, 20 fF | fJ | 27.15 | 27.13 | -10.52 | 28.49 |
| GATE_N -> Q (falling_edge) | rise_power | Q rising, 5 fF | fJ | 36.13 | 36.10 | 27.32 | 34.32 |
| GATE_N -> Q (falling_edge) | rise_power | Q rising, 20 fF | fJ | 36.24 | 36.23 | 51.60 | 34.44 |
| GATE_N -> Q (falling_edge) | fall_power | Q falling, 5 fF | fJ | 40.40 | 40.38 | 11.94 | 34.14 |
| GATE_N -> Q (falling_edge) | fall_power | Q falling, 20 fF | fJ | 40.52 | 40.50 | -11.86 | 34.30 |

### Input capacitance and leakage

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D | capacitance | - | fF | 1.842 | - | 1.797 | - |
| D | rise_capacitance | - | fF | 1.842 | - | 1.889 | - |
| D | fall_capacitance | - | fF | 1.841 | - | 1.705 | - |
| GATE_N | capacitance | - | fF | 1.962 | - | 1.745 | - |
| GATE_N | rise_capacitance | - | fF | 1.962 | - | 1.824 | - |
| GATE_N | fall_capacitance | - | fF | 1.962 | - | 1.665 | - |
| cell | cell_leakage_power | mean of the states | pW | 12.7064 | 12.7064 | 8.1245 | 9.0106 |

