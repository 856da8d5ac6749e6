# ob_inv_1

Corner **tt_025C_1v80** (models `tt` of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, 25 C, 1.80 V).  Beside it the nearest kit cell, **sky130_fd_sc_hd__inv_1**.  Written by `make datasheet` (char/datasheet.py); `make test` regenerates it and compares.

![layout of ob_inv_1](ob_inv_1.svg)

Layout: `build/cells/ob_inv_1.gds`, layers nwell, diff, tap, poly, licon, li1, mcon, met1 (colours of the kit's KLayout layer properties), pin names at their labels.

## Function

| | ob_inv_1 | sky130_fd_sc_hd__inv_1 |
|---|---|---|
| Y | !A | (!A) |

## Area

| cell | from | width um | height um | area um2 |
|---|---|---|---|---|
| ob_inv_1 | LEF SIZE, `build/cells/ob_inv_1.lef` | 0.960 | 3.330 | 3.1968 |
| sky130_fd_sc_hd__inv_1 | area of the kit Liberty | - | - | 3.7536 |

## Pins

From `build/cells/ob_inv_1.lef`.

| pin | direction | use | layer |
|---|---|---|---|
| A | INPUT | SIGNAL | li1 |
| VGND | INOUT | GROUND | met1 |
| VNB | INOUT | GROUND | met1 |
| VPB | INOUT | POWER | met1 |
| VPWR | INOUT | POWER | met1 |
| Y | OUTPUT | SIGNAL | li1 |

## Figures

Delays 50 % to 50 %, transitions 20-80 %, linear input ramps.  Delays and transitions at input slew 0.05 ns and loads 5, 20 fF; setup and hold at D and enable slews 0.05 ns (rise_constraint: D rising, fall_constraint: D falling); min_pulse_width at enable slew 0.01 ns.  Columns:

- **ours, Liberty**: `lib/obtrace_sc/obtrace_sc__tt_025C_1v80.lib`, tables interpolated as STA does (bilinear);
- **ours, bench**: the characteriser at exactly these points on the Magic RC extraction of `build/cells/ob_inv_1.gds`;
- **hd, Liberty**: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, sky130_fd_sc_hd__inv_1, interpolated the same way;
- **hd, bench**: the same characteriser on the Magic RC extraction of sky130_fd_sc_hd__inv_1 from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds` (simulated only, never copied).

Internal energy: ours is, output rising, the supply energy less C V^2, and output falling, the supply energy.  The kit Liberty splits the load's energy otherwise (its library sets switching_power_split_model: its rise_power grows and its fall_power shrinks with the load by about C V^2 / 2), so our convention is compared on the hd cell by the hd bench column.  The characteriser measures input capacitance at the reference point of its full tables only, so the bench columns of the capacitance rows are empty.

### Delays and transitions

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| A -> Y (combinational) | cell_rise | 5 fF | ps | 76.7 | 76.6 | 63.4 | 83.2 |
| A -> Y (combinational) | cell_rise | 20 fF | ps | 183.7 | 183.7 | 148.6 | 202.3 |
| A -> Y (combinational) | cell_fall | 5 fF | ps | 52.7 | 53.3 | 44.8 | 46.8 |
| A -> Y (combinational) | cell_fall | 20 fF | ps | 119.3 | 119.3 | 95.1 | 98.8 |
| A -> Y (combinational) | rise_transition | 5 fF | ps | 67.9 | 66.9 | 51.8 | 75.6 |
| A -> Y (combinational) | rise_transition | 20 fF | ps | 219.3 | 219.3 | 172.5 | 243.9 |
| A -> Y (combinational) | fall_transition | 5 fF | ps | 40.7 | 39.6 | 30.6 | 33.0 |
| A -> Y (combinational) | fall_transition | 20 fF | ps | 126.9 | 126.4 | 94.5 | 99.7 |

### Internal energy of the output (per transition, load energy excluded)

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| A -> Y (combinational) | rise_power | Y rising, 5 fF | fJ | 7.47 | 7.44 | 14.92 | 7.75 |
| A -> Y (combinational) | rise_power | Y rising, 20 fF | fJ | 7.73 | 7.73 | 39.23 | 8.10 |
| A -> Y (combinational) | fall_power | Y falling, 5 fF | fJ | -0.76 | -0.79 | -9.35 | -0.61 |
| A -> Y (combinational) | fall_power | Y falling, 20 fF | fJ | -0.54 | -0.53 | -33.33 | -0.38 |

### Input capacitance and leakage

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| A | capacitance | - | fF | 2.563 | - | 2.302 | - |
| A | rise_capacitance | - | fF | 2.563 | - | 2.390 | - |
| A | fall_capacitance | - | fF | 2.562 | - | 2.214 | - |
| cell | cell_leakage_power | mean of the states | pW | 1.3893 | 1.3893 | 5.3267 | 1.4567 |

