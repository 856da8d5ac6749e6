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
| D -> Q (combinational) | cell_rise | 5 fF | ps | 203.7 | 203.9 | 339.2 | 362.9 |
| D -> Q (combinational) | cell_rise | 20 fF | ps | 327.4 | 328.4 | 435.9 | 484.1 |
| D -> Q (combinational) | cell_fall | 5 fF | ps | 334.6 | 334.5 | 237.1 | 255.5 |
| D -> Q (combinational) | cell_fall | 20 fF | ps | 439.7 | 443.1 | 291.7 | 314.1 |
| D -> Q (combinational) | rise_transition | 5 fF | ps | 89.3 | 89.3 | 60.9 | 78.2 |
| D -> Q (combinational) | rise_transition | 20 fF | ps | 246.3 | 245.4 | 195.0 | 249.5 |
| D -> Q (combinational) | fall_transition | 5 fF | ps | 97.8 | 97.8 | 36.8 | 41.7 |
| D -> Q (combinational) | fall_transition | 20 fF | ps | 181.4 | 181.4 | 99.3 | 108.7 |
| GATE_N -> Q (falling_edge) | cell_rise | 5 fF | ps | 296.9 | 296.7 | 404.7 | 434.2 |
| GATE_N -> Q (falling_edge) | cell_rise | 20 fF | ps | 420.7 | 421.3 | 501.7 | 555.3 |
| GATE_N -> Q (falling_edge) | cell_fall | 5 fF | ps | 386.6 | 386.4 | 262.7 | 283.9 |
| GATE_N -> Q (falling_edge) | cell_fall | 20 fF | ps | 491.2 | 494.5 | 317.4 | 342.5 |
| GATE_N -> Q (falling_edge) | rise_transition | 5 fF | ps | 89.5 | 89.5 | 61.0 | 78.3 |
| GATE_N -> Q (falling_edge) | rise_transition | 20 fF | ps | 246.4 | 245.5 | 195.4 | 249.5 |
| GATE_N -> Q (falling_edge) | fall_transition | 5 fF | ps | 96.9 | 96.9 | 37.1 | 42.1 |
| GATE_N -> Q (falling_edge) | fall_transition | 20 fF | ps | 180.9 | 181.0 | 99.4 | 108.8 |

### Setup, hold, pulse width

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D vs GATE_N (setup_rising) | rise_constraint | D rising | ps | 112.7 | 107.5 | 156.9 | 173.1 |
| D vs GATE_N (setup_rising) | fall_constraint | D falling | ps | 205.6 | 201.2 | 119.7 | 127.1 |
| D vs GATE_N (hold_rising) | rise_constraint | D rising | ps | -80.6 | -76.8 | -146.9 | -162.4 |
| D vs GATE_N (hold_rising) | fall_constraint | D falling | ps | -156.5 | -153.1 | -106.4 | -117.7 |
| GATE_N (min_pulse_width) | fall_constraint | low pulse | ps | 231.5 | 231.7 | 139.0 | 237.5 |

### Internal energy of the output (per transition, load energy excluded)

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D -> Q (combinational) | rise_power | Q rising, 5 fF | fJ | 20.07 | 20.06 | 27.76 | 21.20 |
| D -> Q (combinational) | rise_power | Q rising, 20 fF | fJ | 20.38 | 20.40 | 51.99 | 21.32 |
| D -> Q (combinational) | fall_power | Q falling, 5 fF | fJ | 29.77 | 29.76 | 13.32 | 28.33 |
| D -> Q (combinational) | fall_power | Q falling, 20 fF | fJ | 30.13 | 30.16 | -10.52 | 28.49 |
| GATE_N -> Q (falling_edge) | rise_power | Q rising, 5 fF | fJ | 35.48 | 35.46 | 27.32 | 34.32 |
| GATE_N -> Q (falling_edge) | rise_power | Q rising, 20 fF | fJ | 35.79 | 35.80 | 51.60 | 34.44 |
| GATE_N -> Q (falling_edge) | fall_power | Q falling, 5 fF | fJ | 40.50 | 40.48 | 11.94 | 34.14 |
| GATE_N -> Q (falling_edge) | fall_power | Q falling, 20 fF | fJ | 40.86 | 40.87 | -11.86 | 34.30 |

### Input capacitance and leakage

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D | capacitance | - | fF | 1.815 | - | 1.797 | - |
| D | rise_capacitance | - | fF | 1.815 | - | 1.889 | - |
| D | fall_capacitance | - | fF | 1.815 | - | 1.705 | - |
| GATE_N | capacitance | - | fF | 1.950 | - | 1.745 | - |
| GATE_N | rise_capacitance | - | fF | 1.950 | - | 1.824 | - |
| GATE_N | fall_capacitance | - | fF | 1.950 | - | 1.665 | - |
| cell | cell_leakage_power | mean of the states | pW | 12.7527 | 12.7527 | 8.1245 | 9.0106 |

