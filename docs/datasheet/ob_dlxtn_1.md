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
| ob_dlxtn_1 | LEF SIZE, `build/cells/ob_dlxtn_1.lef` | 6.240 | 3.330 | 20.7792 |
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
| D -> Q (combinational) | cell_rise | 5 fF | ps | 194.2 | 194.5 | 339.2 | 362.9 |
| D -> Q (combinational) | cell_rise | 20 fF | ps | 318.1 | 319.2 | 435.9 | 484.1 |
| D -> Q (combinational) | cell_fall | 5 fF | ps | 314.2 | 314.1 | 237.1 | 255.5 |
| D -> Q (combinational) | cell_fall | 20 fF | ps | 416.7 | 419.8 | 291.7 | 314.1 |
| D -> Q (combinational) | rise_transition | 5 fF | ps | 88.6 | 88.6 | 60.9 | 78.2 |
| D -> Q (combinational) | rise_transition | 20 fF | ps | 247.4 | 246.5 | 195.0 | 249.5 |
| D -> Q (combinational) | fall_transition | 5 fF | ps | 94.1 | 94.1 | 36.8 | 41.7 |
| D -> Q (combinational) | fall_transition | 20 fF | ps | 176.7 | 176.5 | 99.3 | 108.7 |
| GATE_N -> Q (falling_edge) | cell_rise | 5 fF | ps | 290.5 | 290.3 | 404.7 | 434.2 |
| GATE_N -> Q (falling_edge) | cell_rise | 20 fF | ps | 414.5 | 415.2 | 501.7 | 555.3 |
| GATE_N -> Q (falling_edge) | cell_fall | 5 fF | ps | 378.1 | 377.9 | 262.7 | 283.9 |
| GATE_N -> Q (falling_edge) | cell_fall | 20 fF | ps | 480.4 | 483.4 | 317.4 | 342.5 |
| GATE_N -> Q (falling_edge) | rise_transition | 5 fF | ps | 88.9 | 88.9 | 61.0 | 78.3 |
| GATE_N -> Q (falling_edge) | rise_transition | 20 fF | ps | 247.5 | 246.6 | 195.4 | 249.5 |
| GATE_N -> Q (falling_edge) | fall_transition | 5 fF | ps | 93.5 | 93.5 | 37.1 | 42.1 |
| GATE_N -> Q (falling_edge) | fall_transition | 20 fF | ps | 176.4 | 176.3 | 99.4 | 108.8 |

### Setup, hold, pulse width

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D vs GATE_N (setup_rising) | rise_constraint | D rising | ps | 103.5 | 98.4 | 156.9 | 173.1 |
| D vs GATE_N (setup_rising) | fall_constraint | D falling | ps | 187.3 | 182.9 | 119.7 | 127.1 |
| D vs GATE_N (hold_rising) | rise_constraint | D rising | ps | -72.5 | -69.0 | -146.9 | -162.4 |
| D vs GATE_N (hold_rising) | fall_constraint | D falling | ps | -138.6 | -135.4 | -106.4 | -117.7 |
| GATE_N (min_pulse_width) | fall_constraint | low pulse | ps | 227.0 | 227.0 | 139.0 | 237.5 |

### Internal energy of the output (per transition, load energy excluded)

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D -> Q (combinational) | rise_power | Q rising, 5 fF | fJ | 19.93 | 19.92 | 27.76 | 21.20 |
| D -> Q (combinational) | rise_power | Q rising, 20 fF | fJ | 20.24 | 20.26 | 51.99 | 21.32 |
| D -> Q (combinational) | fall_power | Q falling, 5 fF | fJ | 27.72 | 27.71 | 13.32 | 28.33 |
| D -> Q (combinational) | fall_power | Q falling, 20 fF | fJ | 28.09 | 28.11 | -10.52 | 28.49 |
| GATE_N -> Q (falling_edge) | rise_power | Q rising, 5 fF | fJ | 35.32 | 35.30 | 27.32 | 34.32 |
| GATE_N -> Q (falling_edge) | rise_power | Q rising, 20 fF | fJ | 35.64 | 35.65 | 51.60 | 34.44 |
| GATE_N -> Q (falling_edge) | fall_power | Q falling, 5 fF | fJ | 39.43 | 39.41 | 11.94 | 34.14 |
| GATE_N -> Q (falling_edge) | fall_power | Q falling, 20 fF | fJ | 39.78 | 39.80 | -11.86 | 34.30 |

### Input capacitance and leakage

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D | capacitance | - | fF | 1.809 | - | 1.797 | - |
| D | rise_capacitance | - | fF | 1.809 | - | 1.889 | - |
| D | fall_capacitance | - | fF | 1.809 | - | 1.705 | - |
| GATE_N | capacitance | - | fF | 1.960 | - | 1.745 | - |
| GATE_N | rise_capacitance | - | fF | 1.960 | - | 1.824 | - |
| GATE_N | fall_capacitance | - | fF | 1.960 | - | 1.665 | - |
| cell | cell_leakage_power | mean of the states | pW | 12.7054 | 12.7054 | 8.1245 | 9.0104 |

