# Latch and clock-gate margins on the RC-extracted layout

Written by `python -m char.margins` (do not edit).  Each cell is simulated on the Magic RC extraction of build/cells/<cell>.gds with ngspice and the kit's combined model library, one session per cell and corner.

## Hold with the enable stopped

Q load 5 fF.  Q written while the latch is transparent; the enable closes (slew 0.15 ns) and stays closed 3000 us; from 2 ns after the closing edge D toggles with a period of 20 us (slew 0.01 ns).  Excursion: the largest |Q - rail| from the start of the closing edge to the end, in % of the supply; pass below 10 %.  gmin 1e-17 S.

| cell | corner | Q=0 excursion % | Q=1 excursion % | hold us | verdict |
|---|---|---|---|---|---|
| ob_dlxtp_1 | tt_025C_1v80 | 1.032 | 1.015 | 3000 | pass |
| ob_dlxtp_1 | ss_125C_1v60 | 0.652 | 0.809 | 3000 | pass |
| ob_dlxtp_1 | ff_n40C_1v95 | 1.450 | 1.146 | 3000 | pass |
| ob_dlxtp_1 | ss_n40C_1v60 | 0.778 | 0.694 | 3000 | pass |
| ob_dlxtn_1 | tt_025C_1v80 | 1.065 | 1.054 | 3000 | pass |
| ob_dlxtn_1 | ss_125C_1v60 | 0.667 | 0.829 | 3000 | pass |
| ob_dlxtn_1 | ff_n40C_1v95 | 1.461 | 1.188 | 3000 | pass |
| ob_dlxtn_1 | ss_n40C_1v60 | 0.808 | 0.685 | 3000 | pass |
| ob_dlxtp_1 feedback cut (planted fault) | ss_125C_1v60 | 0.656 | 100.451 | 3000 | FAIL (fault caught) |

## Writability at -40 C

D reaches 50 % exactly the Liberty setup time (rise_constraint for D rising, fall_constraint for D falling) before the closing edge's 50 %, at each of the 3 x 3 points (D slew x enable slew) of the setup table of that corner's Liberty; D returns 1 ns after the enable and D have finished their ramps.  Captured: Q within 10 % of the supply of the new rail 1 ns after D returned.  Smallest capturing setup: bisection (10 steps over 1 ns) at the middle point; margin = Liberty setup - smallest.

| cell | corner | Liberty | D edge | setup used ns (9 points) | captured | setup at middle ns | smallest capturing ns | margin ps |
|---|---|---|---|---|---|---|---|---|
| ob_dlxtp_1 | ff_n40C_1v95 | lib/obtrace_sc/obtrace_sc__ff_n40C_1v95.lib (setup_falling) | rise | -0.3298 .. 0.1124 | yes (9/9) | -0.0014 | -0.0180 | 16.6 |
| ob_dlxtp_1 | ff_n40C_1v95 | lib/obtrace_sc/obtrace_sc__ff_n40C_1v95.lib (setup_falling) | fall | -0.1161 .. 0.4580 | yes (9/9) | 0.1033 | 0.0897 | 13.7 |
| ob_dlxtp_1 | ss_n40C_1v60 | lib/obtrace_sc/obtrace_sc__ss_n40C_1v60.lib (setup_falling) | rise | -0.7857 .. 0.5768 | yes (9/9) | 0.0252 | -0.0294 | 54.7 |
| ob_dlxtp_1 | ss_n40C_1v60 | lib/obtrace_sc/obtrace_sc__ss_n40C_1v60.lib (setup_falling) | fall | -0.1500 .. 1.1572 | yes (9/9) | 0.3152 | 0.2928 | 22.5 |
| ob_dlxtn_1 | ff_n40C_1v95 | lib/obtrace_sc/obtrace_sc__ff_n40C_1v95.lib (setup_rising) | rise | 0.0502 .. 0.2316 | yes (9/9) | 0.0841 | 0.0743 | 9.8 |
| ob_dlxtn_1 | ff_n40C_1v95 | lib/obtrace_sc/obtrace_sc__ff_n40C_1v95.lib (setup_rising) | fall | 0.0651 .. 0.4621 | yes (9/9) | 0.1159 | 0.1012 | 14.6 |
| ob_dlxtn_1 | ss_n40C_1v60 | lib/obtrace_sc/obtrace_sc__ss_n40C_1v60.lib (setup_rising) | rise | -0.0539 .. 0.6872 | yes (9/9) | 0.1742 | 0.1547 | 19.5 |
| ob_dlxtn_1 | ss_n40C_1v60 | lib/obtrace_sc/obtrace_sc__ss_n40C_1v60.lib (setup_rising) | fall | -0.1352 .. 1.1202 | yes (9/9) | 0.2803 | 0.2422 | 38.1 |

## Hold time from the measured leakage of the cut-feedback fault

Planted fault: ob_dlxtp_1 with its feedback transmission gate MMN6 / MMP6 removed from the CDL (14 devices), rebuilt by `obtrace build`; strict LVS of the rebuilt cell against the cut CDL: **PASS**.  Removing the whole gate leaves X on nothing but the off input gate's channel, junctions and the gates of the two inverters it drives while the latch holds; removing one half would leave a pass transistor that still restores one level, and cutting only its FB side would hang a second floating node (more capacitance, a slower decay) on X.  The hold test of the first table must fail on it (its last row).

Measured on the rebuilt cell's RC extraction at ss_125C_1v60 (probe copy with X, node `a_165_300.t2`, as a port; latch closed; gmin 1e-17 S): a DC sweep of X in 10 mV steps gives the current the cell drives into X for D = 0 and D = 1 (the hold test's D spends half its time at each) and Q; a 20 ns ramp of X gives the charge X takes per volt.  Time to fail = sum over the steps from X's rail to the point where Q has moved 10 % of the supply of (charge of the step) / (mean current into X).

| Q held | X starts V | into X at start pA (D=0 / D=1) | C of X fF | X where Q moved 10 % V | time to fail us | simulated: Q moved 10 % at us |
|---|---|---|---|---|---|---|
| 0 | 1.60 | -8.84 / -10.39 | - | - | never: the leakage reverses at X = 1.52 V | no |
| 1 | 0.00 | 12.40 / 10.85 | 5.42 | 0.73 | 1800 | 1620 |

Hold time used for every cell: 3000 us = 1.67 x the shortest time to fail (1800 us); required at least 1.5 x: **met**.

## Glitch of the clock gate's GCLK while CLK is high

ob_dlclkp_1: GCLK = CLK & M, M = GATE latched while CLK is high.  GCLK load 5 fF; CLK slew 1.5 ns (the slowest table slew) on both edges, GATE slew 0.01 ns (the fastest); time step 2.5 ps at most.  CLK rises at 1 ns; from 2 ns after its ramp GATE toggles 7 times, 1 ns apart; CLK falls 2 ns after the last toggle and rises again 3 ns after its falling ramp.  Enabled run: GATE high while CLK is low, so GCLK is high; excursion = largest |GCLK - VPWR| from the end of CLK's rising ramp to the start of its falling ramp.  Disabled run: GATE low while CLK is low and high when it falls (the latch re-opens with GATE high while the NAND still sees CLK); excursion = largest |GCLK| from the start of CLK's rising ramp to the start of the next one.  In % of the supply; pass below 10 %.  Next edge: GCLK 2 ns after the second rising ramp is within 10 % of the level GATE had when the latch re-opened (disabled run: high, enabled run: low), so the falling edge did open the latch.

| cell | corner | disabled: GCLK above 0 % | enabled: GCLK below VPWR % | next edge follows GATE (disabled / enabled) | verdict |
|---|---|---|---|---|---|
| ob_dlclkp_1 | tt_025C_1v80 | 0.231 | 0.268 | yes / yes | pass |
| ob_dlclkp_1 | ss_125C_1v60 | 0.243 | 0.267 | yes / yes | pass |
| ob_dlclkp_1 | ff_n40C_1v95 | 0.200 | 0.242 | yes / yes | pass |
| ob_dlclkp_1 | ss_n40C_1v60 | 0.240 | 0.279 | yes / yes | pass |
| ob_dlclkp_1 GATE and CLK swapped (planted fault) | tt_025C_1v80 | 104.203 | 102.407 | yes / yes | FAIL (fault caught) |
| ob_dlclkp_1 latch phase inverted (planted fault) | tt_025C_1v80 | 102.747 | 101.695 | yes / yes | FAIL (fault caught) |

Planted faults, each a text transform of cells/ob_dlclkp_1.cdl rebuilt by `obtrace build` and extracted, run at tt_025C_1v80 only: both change the cell's logic, not a margin, so the excursion they cause is a full logic swing of GCLK at any corner, and the nominal corner shows it without help from a weak device.  A fault is caught when either run's excursion reaches 10 %.
- GATE and CLK swapped: nets CLK and GATE exchanged on every device (the pins keep their names): the latch is clocked by the GATE pin and latches CLK; 18 devices; strict LVS against its own CDL **PASS**, against cells/ob_dlclkp_1.cdl **FAIL**.
- latch phase inverted: CLK and CLKN exchanged on the gates of the transmission gates MMN3 / MMP3 / MMN6 / MMP6: the latch is transparent while CLK is high; 18 devices; strict LVS against its own CDL **PASS**, against cells/ob_dlclkp_1.cdl **FAIL**.
