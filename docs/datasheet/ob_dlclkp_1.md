# ob_dlclkp_1

Corner **tt_025C_1v80** (models `tt` of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, 25 C, 1.80 V).  Beside it the nearest kit cell, **sky130_fd_sc_hd__dlclkp_1**.  Written by `make datasheet` (char/datasheet.py); `make test` regenerates it and compares.

![layout of ob_dlclkp_1](ob_dlclkp_1.svg)

Layout: `build/cells/ob_dlclkp_1.gds`, layers nwell, diff, tap, poly, licon, li1, mcon, met1 (colours of the kit's KLayout layer properties), pin names at their labels.

## Function

| | ob_dlclkp_1 | sky130_fd_sc_hd__dlclkp_1 |
|---|---|---|
| clock_gating_integrated_cell | latch_posedge | latch_posedge |
| statetable | CLK GATE ; M: L L : - : L, L H : - : H, H - : - : N | CLK GATE ; M0: L L : - : L,L H : - : H,H - : - : N |
| GCLK | CLK & M | (CLK*M0) |

## Area

| cell | from | width um | height um | area um2 |
|---|---|---|---|---|
| ob_dlclkp_1 | LEF SIZE, `build/cells/ob_dlclkp_1.lef` | 6.240 | 3.330 | 20.7792 |
| sky130_fd_sc_hd__dlclkp_1 | area of the kit Liberty | - | - | 17.5168 |

## Pins

From `build/cells/ob_dlclkp_1.lef`.

| pin | direction | use | layer |
|---|---|---|---|
| CLK | INPUT | SIGNAL | li1 |
| GATE | INPUT | SIGNAL | li1 |
| GCLK | OUTPUT | SIGNAL | li1 |
| VGND | INOUT | GROUND | met1 |
| VNB | INOUT | GROUND | met1 |
| VPB | INOUT | POWER | met1 |
| VPWR | INOUT | POWER | met1 |

## Figures

Delays 50 % to 50 %, transitions 20-80 %, linear input ramps.  Delays and transitions at input slew 0.05 ns and loads 5, 20 fF; setup and hold at GATE and CLK slews 0.05 ns (rise_constraint: GATE rising, fall_constraint: GATE falling); min_pulse_width at CLK slew 0.01 ns.  Columns:

- **ours, Liberty**: `lib/obtrace_sc/obtrace_sc__tt_025C_1v80.lib`, tables interpolated as STA does (bilinear);
- **ours, bench**: the characteriser at exactly these points on the Magic RC extraction of `build/cells/ob_dlclkp_1.gds`;
- **hd, Liberty**: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, sky130_fd_sc_hd__dlclkp_1, interpolated the same way;
- **hd, bench**: the same characteriser on the Magic RC extraction of sky130_fd_sc_hd__dlclkp_1 from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds` (simulated only, never copied).

Internal energy: ours is, output rising, the supply energy less C V^2, and output falling, the supply energy.  The kit Liberty splits the load's energy otherwise (its library sets switching_power_split_model: its rise_power grows and its fall_power shrinks with the load by about C V^2 / 2), so our convention is compared on the hd cell by the hd bench column.  The characteriser measures input capacitance at the reference point of its full tables only, so the bench columns of the capacitance rows are empty.

Clock gate (char/gatechar.py): setup and hold of GATE against CLK rising at 5 fF on GCLK; a value passes when the GCLK pulse that GATE enables comes at full height with its CLK -> GCLK delay pushed out by at most 10 %, and the one it disables stays within 10 % of VDD of 0 V.  min_pulse_width: high, the narrowest CLK high pulse after which an enabled GCLK reached within 10 % of VDD; low, the narrowest CLK low pulse that writes either value of GATE into the latch.

The kit Liberty of sky130_fd_sc_hd__dlclkp_1 states no CLK (min_pulse_width) rise_constraint (high pulse): - in its column.

### Delays and transitions

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| CLK -> GCLK (combinational) | cell_rise | 5 fF | ps | 136.2 | 136.3 | 137.5 | 151.7 |
| CLK -> GCLK (combinational) | cell_rise | 20 fF | ps | 246.2 | 246.5 | 240.9 | 280.3 |
| CLK -> GCLK (combinational) | cell_fall | 5 fF | ps | 136.5 | 136.3 | 134.2 | 139.8 |
| CLK -> GCLK (combinational) | cell_fall | 20 fF | ps | 206.3 | 206.4 | 190.5 | 199.8 |
| CLK -> GCLK (combinational) | rise_transition | 5 fF | ps | 76.4 | 76.4 | 66.7 | 85.6 |
| CLK -> GCLK (combinational) | rise_transition | 20 fF | ps | 229.4 | 229.1 | 208.8 | 265.1 |
| CLK -> GCLK (combinational) | fall_transition | 5 fF | ps | 49.8 | 49.8 | 39.4 | 44.7 |
| CLK -> GCLK (combinational) | fall_transition | 20 fF | ps | 133.9 | 133.4 | 102.4 | 111.4 |

### Setup, hold, pulse width

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| GATE vs CLK (setup_rising) | rise_constraint | GATE rising | ps | 202.0 | 197.3 | 105.7 | 138.0 |
| GATE vs CLK (setup_rising) | fall_constraint | GATE falling | ps | 220.1 | 213.3 | 129.8 | 177.1 |
| GATE vs CLK (hold_rising) | rise_constraint | GATE rising | ps | -109.3 | -107.4 | -60.3 | -60.7 |
| GATE vs CLK (hold_rising) | fall_constraint | GATE falling | ps | -191.6 | -186.1 | -124.7 | -159.6 |
| CLK (min_pulse_width) | rise_constraint | high pulse | ps | 144.1 | 144.1 | - | 169.6 |
| CLK (min_pulse_width) | fall_constraint | low pulse | ps | 172.6 | 172.6 | 132.8 | 248.6 |

### Internal energy of the output (per transition, load energy excluded)

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| CLK -> GCLK (combinational) | rise_power | GCLK rising, 5 fF | fJ | 5.66 | 5.61 | 19.26 | 16.72 |
| CLK -> GCLK (combinational) | rise_power | GCLK rising, 20 fF | fJ | 5.74 | 5.71 | 43.35 | 16.84 |
| CLK -> GCLK (combinational) | fall_power | GCLK falling, 5 fF | fJ | 23.96 | 23.92 | 0.63 | 26.66 |
| CLK -> GCLK (combinational) | fall_power | GCLK falling, 20 fF | fJ | 24.18 | 24.15 | -23.21 | 26.76 |

### Input capacitance and leakage

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| CLK | capacitance | - | fF | 6.715 | - | 4.151 | - |
| CLK | rise_capacitance | - | fF | 6.719 | - | 4.301 | - |
| CLK | fall_capacitance | - | fF | 6.711 | - | 4.002 | - |
| GATE | capacitance | - | fF | 2.002 | - | 1.778 | - |
| GATE | rise_capacitance | - | fF | 2.002 | - | 1.725 | - |
| GATE | fall_capacitance | - | fF | 2.002 | - | 1.830 | - |
| cell | cell_leakage_power | mean of the states | pW | 13.9935 | 13.9935 | 8.8108 | 9.9023 |
| cell | leakage_power | when !CLK&!GATE&!GCLK | pW | 5.9698 | 5.9698 | 10.9370 | 8.1632 |
| cell | leakage_power | when !CLK&GATE&!GCLK | pW | 18.0948 | 18.0948 | 8.8174 | 9.8233 |
| cell | leakage_power | when CLK&GATE&GCLK | pW | 21.3473 | 21.3473 | 4.8565 | 12.4719 |
| cell | leakage_power | when CLK&!GATE&GCLK | pW | 15.2223 | 15.2223 | 5.0974 | 12.4713 |
| cell | leakage_power | when CLK&!GATE&!GCLK | pW | 8.5430 | 8.5430 | 11.3947 | 8.2176 |
| cell | leakage_power | when CLK&GATE&!GCLK | pW | 14.7840 | 14.7840 | 11.7618 | 8.2664 |

