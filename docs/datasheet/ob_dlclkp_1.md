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
| CLK -> GCLK (combinational) | cell_rise | 5 fF | ps | 136.0 | 136.2 | 137.5 | 151.7 |
| CLK -> GCLK (combinational) | cell_rise | 20 fF | ps | 246.1 | 246.3 | 240.9 | 280.3 |
| CLK -> GCLK (combinational) | cell_fall | 5 fF | ps | 136.4 | 136.2 | 134.2 | 139.8 |
| CLK -> GCLK (combinational) | cell_fall | 20 fF | ps | 206.1 | 206.3 | 190.5 | 199.8 |
| CLK -> GCLK (combinational) | rise_transition | 5 fF | ps | 76.4 | 76.3 | 66.7 | 85.6 |
| CLK -> GCLK (combinational) | rise_transition | 20 fF | ps | 229.3 | 229.1 | 208.8 | 265.1 |
| CLK -> GCLK (combinational) | fall_transition | 5 fF | ps | 49.8 | 49.7 | 39.4 | 44.7 |
| CLK -> GCLK (combinational) | fall_transition | 20 fF | ps | 133.8 | 133.4 | 102.4 | 111.4 |

### Setup, hold, pulse width

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| GATE vs CLK (setup_rising) | rise_constraint | GATE rising | ps | 191.8 | 187.7 | 105.7 | 138.0 |
| GATE vs CLK (setup_rising) | fall_constraint | GATE falling | ps | 180.4 | 173.9 | 129.8 | 177.1 |
| GATE vs CLK (hold_rising) | rise_constraint | GATE rising | ps | -97.3 | -96.0 | -60.3 | -60.7 |
| GATE vs CLK (hold_rising) | fall_constraint | GATE falling | ps | -156.3 | -151.4 | -124.7 | -159.6 |
| CLK (min_pulse_width) | rise_constraint | high pulse | ps | 143.8 | 143.8 | - | 169.6 |
| CLK (min_pulse_width) | fall_constraint | low pulse | ps | 144.9 | 144.9 | 132.8 | 248.6 |

### Internal energy of the output (per transition, load energy excluded)

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| CLK -> GCLK (combinational) | rise_power | GCLK rising, 5 fF | fJ | 5.43 | 5.38 | 19.26 | 16.72 |
| CLK -> GCLK (combinational) | rise_power | GCLK rising, 20 fF | fJ | 5.52 | 5.48 | 43.35 | 16.84 |
| CLK -> GCLK (combinational) | fall_power | GCLK falling, 5 fF | fJ | 24.02 | 23.97 | 0.63 | 26.66 |
| CLK -> GCLK (combinational) | fall_power | GCLK falling, 20 fF | fJ | 24.24 | 24.21 | -23.21 | 26.76 |

### Input capacitance and leakage

| arc | quantity | condition | unit | ours, Liberty | ours, bench | hd, Liberty | hd, bench |
|---|---|---|---|---|---|---|---|
| CLK | capacitance | - | fF | 6.654 | - | 4.151 | - |
| CLK | rise_capacitance | - | fF | 6.658 | - | 4.301 | - |
| CLK | fall_capacitance | - | fF | 6.651 | - | 4.002 | - |
| GATE | capacitance | - | fF | 2.470 | - | 1.778 | - |
| GATE | rise_capacitance | - | fF | 2.470 | - | 1.725 | - |
| GATE | fall_capacitance | - | fF | 2.470 | - | 1.830 | - |
| cell | cell_leakage_power | mean of the states | pW | 13.8263 | 13.8263 | 8.8108 | 9.9023 |
| cell | leakage_power | when !CLK&!GATE&!GCLK | pW | 6.1072 | 6.1072 | 10.9370 | 8.1632 |
| cell | leakage_power | when !CLK&GATE&!GCLK | pW | 17.6226 | 17.6226 | 8.8174 | 9.8233 |
| cell | leakage_power | when CLK&GATE&GCLK | pW | 20.8794 | 20.8794 | 4.8565 | 12.4719 |
| cell | leakage_power | when CLK&!GATE&GCLK | pW | 15.3610 | 15.3610 | 5.0974 | 12.4713 |
| cell | leakage_power | when CLK&!GATE&!GCLK | pW | 8.6779 | 8.6779 | 11.3947 | 8.2176 |
| cell | leakage_power | when CLK&GATE&!GCLK | pW | 14.3100 | 14.3100 | 11.7618 | 8.2664 |

### Worst setup and delay at every corner (second bench)

The larger of the two edges' figures at each corner of the committed Liberty files (`lib/obtrace_sc/obtrace_sc__<corner>.lib`), from the second bench (char/crosscheck.py) at slews 0.15 ns and 5 fF: setup of GATE, the smallest lead of its 50 % over CLK's rising 50 % for which GCLK, where the gate must pass that CLK pulse, stays at or above 50 % of VDD from CLK's 50 % + 1.1 x the enabled CLK -> GCLK rising delay to the end of the high phase and ends within 10 % of VDD of VDD, and where it must block it never rises above 10 % of VDD; delay CLK -> GCLK enabled, 50 % to 50 %.  Both cells on the same bench and on the same Magic RC extractions as the bench columns above.

| corner | unit | ours worst setup | hd worst setup | ours worst delay | hd worst delay |
|---|---|---|---|---|---|
| tt_025C_1v80 | ps | 249.8 | 189.2 | 181.3 | 185.8 |
| ss_125C_1v60 | ps | 324.5 | 268.8 | 249.1 | 272.0 |
| ss_n40C_1v60 | ps | 425.3 | 393.8 | 287.8 | 301.3 |
| ff_n40C_1v95 | ps | 199.5 | 146.2 | 143.1 | 148.1 |

