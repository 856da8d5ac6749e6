# ob_dlxtp_1

Corner **tt_025C_1v80** (models `tt` of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, 25 C, 1.80 V).  Beside it the nearest kit cell, **sky130_fd_sc_hd__dlxtp_1**.  Written by `make datasheet` (char/datasheet.py); `make test` regenerates it and compares.

![layout of ob_dlxtp_1](ob_dlxtp_1.svg)

Layout: `build/cells/ob_dlxtp_1.gds`, layers nwell, diff, tap, poly, licon, li1, mcon, met1 (colours of the kit's KLayout layer properties), pin names at their labels.

## Function

| | ob_dlxtp_1 | sky130_fd_sc_hd__dlxtp_1 |
|---|---|---|
| latch | IQ, IQ_N: data_in D, enable GATE | IQ, IQ_N: data_in D, enable GATE |
| Q | IQ | IQ |

## Area

| cell | from | width um | height um | area um2 |
|---|---|---|---|---|
| ob_dlxtp_1 | LEF SIZE, `build/cells/ob_dlxtp_1.lef` | 5.760 | 3.330 | 19.1808 |
| sky130_fd_sc_hd__dlxtp_1 | area of the kit Liberty | - | - | 15.0144 |

## Pins

From `build/cells/ob_dlxtp_1.lef`.

| pin | direction | use | layer |
|---|---|---|---|
| D | INPUT | SIGNAL | li1 |
| GATE | INPUT | SIGNAL | li1 |
| Q | OUTPUT | SIGNAL | li1 |
| VGND | INOUT | GROUND | met1 |
| VNB | INOUT | GROUND | met1 |
| VPB | INOUT | POWER | met1 |
| VPWR | INOUT | POWER | met1 |

## Figures

Delays 50 % to 50 %, transitions 20-80 %, linear input ramps.  Delays and transitions at input slew 0.05 ns and loads 5, 20 fF; setup and hold at D and enable slews 0.05 ns (rise_constraint: D rising, fall_constraint: D falling); min_pulse_width at enable slew 0.01 ns.  Columns:

- **ours, Liberty**: `lib/obtrace_sc/obtrace_sc__tt_025C_1v80.lib`, tables interpolated as STA does (bilinear);
- **ours, bench**: the characteriser at exactly these points on the Magic RC extraction of `build/cells/ob_dlxtp_1.gds`;
- **hd, Liberty**: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, sky130_fd_sc_hd__dlxtp_1, interpolated the same way;
- **hd, bench**: the same characteriser on the Magic RC extraction of sky130_fd_sc_hd__dlxtp_1 from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds` (simulated only, never copied).

Internal energy: ours is, output rising, the supply energy less C V^2, and output falling, the supply energy.  The kit Liberty splits the load's energy otherwise (its library sets switching_power_split_model: its rise_power grows and its fall_power shrinks with the load by about C V^2 / 2), so our convention is compared on the hd cell by the hd bench column.  The characteriser measures input capacitance at the reference point of its full tables only, so the bench columns of the capacitance rows are empty.

### Delays and transitions

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D -> Q (combinational) | cell_rise | 5 fF | ps | 192.4 | 192.7 | 337.1 | 361.3 |
| D -> Q (combinational) | cell_rise | 20 fF | ps | 312.5 | 313.1 | 435.2 | 482.5 |
| D -> Q (combinational) | cell_fall | 5 fF | ps | 310.9 | 310.8 | 234.6 | 254.3 |
| D -> Q (combinational) | cell_fall | 20 fF | ps | 412.9 | 416.1 | 288.8 | 312.7 |
| D -> Q (combinational) | rise_transition | 5 fF | ps | 87.8 | 87.8 | 61.6 | 78.2 |
| D -> Q (combinational) | rise_transition | 20 fF | ps | 248.2 | 247.6 | 197.9 | 249.4 |
| D -> Q (combinational) | fall_transition | 5 fF | ps | 96.4 | 96.4 | 36.4 | 41.5 |
| D -> Q (combinational) | fall_transition | 20 fF | ps | 181.5 | 181.6 | 98.9 | 108.7 |
| GATE -> Q (rising_edge) | cell_rise | 5 fF | ps | 279.3 | 279.6 | 319.7 | 340.9 |
| GATE -> Q (rising_edge) | cell_rise | 20 fF | ps | 400.0 | 400.7 | 417.9 | 462.1 |
| GATE -> Q (rising_edge) | cell_fall | 5 fF | ps | 342.2 | 342.5 | 277.7 | 293.4 |
| GATE -> Q (rising_edge) | cell_fall | 20 fF | ps | 444.5 | 448.1 | 332.0 | 351.8 |
| GATE -> Q (rising_edge) | rise_transition | 5 fF | ps | 87.8 | 87.8 | 61.7 | 78.3 |
| GATE -> Q (rising_edge) | rise_transition | 20 fF | ps | 248.1 | 247.5 | 197.9 | 249.4 |
| GATE -> Q (rising_edge) | fall_transition | 5 fF | ps | 94.8 | 94.8 | 36.6 | 41.6 |
| GATE -> Q (rising_edge) | fall_transition | 20 fF | ps | 180.2 | 180.4 | 99.2 | 108.7 |

### Setup, hold, pulse width

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D vs GATE (setup_falling) | rise_constraint | D rising | ps | 37.4 | 36.9 | 194.6 | 199.1 |
| D vs GATE (setup_falling) | fall_constraint | D falling | ps | 199.0 | 196.0 | 36.2 | 44.0 |
| D vs GATE (hold_falling) | rise_constraint | D rising | ps | 14.1 | 12.4 | -182.5 | -188.7 |
| D vs GATE (hold_falling) | fall_constraint | D falling | ps | -137.5 | -136.9 | -25.0 | -33.1 |
| GATE (min_pulse_width) | rise_constraint | high pulse | ps | 208.1 | 208.0 | 177.5 | 172.3 |

### Internal energy of the output (per transition, load energy excluded)

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D -> Q (combinational) | rise_power | Q rising, 5 fF | fJ | 18.97 | 18.95 | 28.25 | 21.20 |
| D -> Q (combinational) | rise_power | Q rising, 20 fF | fJ | 18.86 | 18.84 | 52.46 | 21.33 |
| D -> Q (combinational) | fall_power | Q falling, 5 fF | fJ | 27.58 | 27.57 | 12.32 | 27.97 |
| D -> Q (combinational) | fall_power | Q falling, 20 fF | fJ | 27.51 | 27.50 | -11.56 | 28.13 |
| GATE -> Q (rising_edge) | rise_power | Q rising, 5 fF | fJ | 30.19 | 30.17 | 26.88 | 27.91 |
| GATE -> Q (rising_edge) | rise_power | Q rising, 20 fF | fJ | 30.22 | 30.20 | 51.14 | 28.04 |
| GATE -> Q (rising_edge) | fall_power | Q falling, 5 fF | fJ | 32.16 | 32.14 | 12.07 | 28.51 |
| GATE -> Q (rising_edge) | fall_power | Q falling, 20 fF | fJ | 32.34 | 32.34 | -11.79 | 28.66 |

### Input capacitance and leakage

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D | capacitance | - | fF | 1.806 | - | 1.774 | - |
| D | rise_capacitance | - | fF | 1.807 | - | 1.850 | - |
| D | fall_capacitance | - | fF | 1.806 | - | 1.698 | - |
| GATE | capacitance | - | fF | 1.922 | - | 1.751 | - |
| GATE | rise_capacitance | - | fF | 1.920 | - | 1.822 | - |
| GATE | fall_capacitance | - | fF | 1.924 | - | 1.680 | - |
| cell | cell_leakage_power | mean of the states | pW | 12.7576 | 12.7576 | 7.9282 | 9.0525 |

