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
| D -> Q (combinational) | cell_rise | 5 fF | ps | 188.5 | 188.7 | 337.1 | 361.3 |
| D -> Q (combinational) | cell_rise | 20 fF | ps | 301.3 | 302.0 | 435.2 | 482.5 |
| D -> Q (combinational) | cell_fall | 5 fF | ps | 247.5 | 247.5 | 234.6 | 254.3 |
| D -> Q (combinational) | cell_fall | 20 fF | ps | 340.2 | 342.6 | 288.8 | 312.7 |
| D -> Q (combinational) | rise_transition | 5 fF | ps | 82.9 | 82.9 | 61.6 | 78.2 |
| D -> Q (combinational) | rise_transition | 20 fF | ps | 232.7 | 232.1 | 197.9 | 249.4 |
| D -> Q (combinational) | fall_transition | 5 fF | ps | 83.3 | 83.3 | 36.4 | 41.5 |
| D -> Q (combinational) | fall_transition | 20 fF | ps | 167.1 | 166.8 | 98.9 | 108.7 |
| GATE -> Q (rising_edge) | cell_rise | 5 fF | ps | 277.1 | 277.4 | 319.7 | 340.9 |
| GATE -> Q (rising_edge) | cell_rise | 20 fF | ps | 390.6 | 391.4 | 417.9 | 462.1 |
| GATE -> Q (rising_edge) | cell_fall | 5 fF | ps | 305.6 | 305.9 | 277.7 | 293.4 |
| GATE -> Q (rising_edge) | cell_fall | 20 fF | ps | 398.5 | 401.3 | 332.0 | 351.8 |
| GATE -> Q (rising_edge) | rise_transition | 5 fF | ps | 82.9 | 82.9 | 61.7 | 78.3 |
| GATE -> Q (rising_edge) | rise_transition | 20 fF | ps | 232.7 | 232.1 | 197.9 | 249.4 |
| GATE -> Q (rising_edge) | fall_transition | 5 fF | ps | 82.2 | 82.1 | 36.6 | 41.6 |
| GATE -> Q (rising_edge) | fall_transition | 20 fF | ps | 166.3 | 166.0 | 99.2 | 108.7 |

### Setup, hold, pulse width

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D vs GATE (setup_falling) | rise_constraint | D rising | ps | 36.7 | 36.0 | 194.6 | 199.1 |
| D vs GATE (setup_falling) | fall_constraint | D falling | ps | 142.5 | 139.2 | 36.2 | 44.0 |
| D vs GATE (hold_falling) | rise_constraint | D rising | ps | 13.4 | 12.0 | -182.5 | -188.7 |
| D vs GATE (hold_falling) | fall_constraint | D falling | ps | -91.4 | -91.1 | -25.0 | -33.1 |
| GATE (min_pulse_width) | rise_constraint | high pulse | ps | 178.8 | 178.7 | 177.5 | 172.3 |

### Internal energy of the output (per transition, load energy excluded)

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D -> Q (combinational) | rise_power | Q rising, 5 fF | fJ | 18.57 | 18.54 | 28.25 | 21.20 |
| D -> Q (combinational) | rise_power | Q rising, 20 fF | fJ | 18.45 | 18.41 | 52.46 | 21.33 |
| D -> Q (combinational) | fall_power | Q falling, 5 fF | fJ | 28.38 | 28.37 | 12.32 | 27.97 |
| D -> Q (combinational) | fall_power | Q falling, 20 fF | fJ | 28.45 | 28.44 | -11.56 | 28.13 |
| GATE -> Q (rising_edge) | rise_power | Q rising, 5 fF | fJ | 31.06 | 31.04 | 26.88 | 27.91 |
| GATE -> Q (rising_edge) | rise_power | Q rising, 20 fF | fJ | 31.10 | 31.08 | 51.14 | 28.04 |
| GATE -> Q (rising_edge) | fall_power | Q falling, 5 fF | fJ | 32.80 | 32.78 | 12.07 | 28.51 |
| GATE -> Q (rising_edge) | fall_power | Q falling, 20 fF | fJ | 33.05 | 33.05 | -11.79 | 28.66 |

### Input capacitance and leakage

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| D | capacitance | - | fF | 2.093 | - | 1.774 | - |
| D | rise_capacitance | - | fF | 2.093 | - | 1.850 | - |
| D | fall_capacitance | - | fF | 2.094 | - | 1.698 | - |
| GATE | capacitance | - | fF | 1.917 | - | 1.751 | - |
| GATE | rise_capacitance | - | fF | 1.915 | - | 1.822 | - |
| GATE | fall_capacitance | - | fF | 1.919 | - | 1.680 | - |
| cell | cell_leakage_power | mean of the states | pW | 12.4824 | 12.4824 | 7.9282 | 9.0525 |

### Worst setup and delay at every corner (second bench)

The larger of the two edges' figures at each corner of the committed Liberty files (`lib/obtrace_sc/obtrace_sc__<corner>.lib`), from the second bench (char/crosscheck.py) at slews 0.15 ns and 5 fF: setup of D, the smallest lead of its 50 % over GATE's falling 50 % for which Q crosses 50 % within 1.1 x the transparent D -> Q delay after it and ends within 10 % of VDD of the new rail; delay D -> Q transparent, 50 % to 50 %.  Both cells on the same bench and on the same Magic RC extractions as the bench columns above.

| corner | unit | ours worst setup | hd worst setup | ours worst delay | hd worst delay |
|---|---|---|---|---|---|
| tt_025C_1v80 | ps | 153.1 | 191.2 | 292.6 | 387.3 |
| ss_125C_1v60 | ps | 238.5 | 326.2 | 428.0 | 593.6 |
| ss_n40C_1v60 | ps | 315.2 | 384.0 | 539.2 | 716.2 |
| ff_n40C_1v95 | ps | 103.5 | 120.4 | 214.9 | 274.2 |

