# Latch and clock-gate margins on the RC-extracted layout

Written by `python -m char.margins` (do not edit).  Each cell is simulated on the Magic RC extraction of build/cells/<cell>.gds with ngspice and the kit's combined model library, one session per cell and corner.

## Hold with the enable stopped

Q load 5 fF.  Q written while the latch is transparent; the enable closes (slew 0.15 ns) and stays closed 3000 us; from 2 ns after the closing edge D toggles with a period of 20 us (slew 0.01 ns).  Excursion: the largest |Q - rail| from the start of the closing edge to the end, in % of the supply; pass below 10 %.  gmin 1e-17 S.

| cell | corner | Q=0 excursion % | Q=1 excursion % | hold us | verdict |
|---|---|---|---|---|---|
| ob_dlxtp_1 | tt_025C_1v80 | 0.966 | 1.272 | 3000 | pass |
| ob_dlxtp_1 | ss_125C_1v60 | 0.576 | 1.015 | 3000 | pass |
| ob_dlxtp_1 | ff_n40C_1v95 | 1.391 | 1.623 | 3000 | pass |
| ob_dlxtp_1 | ss_n40C_1v60 | 0.709 | 0.809 | 3000 | pass |
| ob_dlxtn_1 | tt_025C_1v80 | 1.019 | 1.347 | 3000 | pass |
| ob_dlxtn_1 | ss_125C_1v60 | 0.638 | 1.051 | 3000 | pass |
| ob_dlxtn_1 | ff_n40C_1v95 | 1.417 | 1.699 | 3000 | pass |
| ob_dlxtn_1 | ss_n40C_1v60 | 0.759 | 0.851 | 3000 | pass |
| ob_dlxtp_1 feedback cut (planted fault) | ss_125C_1v60 | 0.759 | 100.740 | 3000 | FAIL (fault caught) |

## Writability at -40 C

D reaches 50 % exactly the Liberty setup time (rise_constraint for D rising, fall_constraint for D falling) before the closing edge's 50 %, at each of the 3 x 3 points (D slew x enable slew) of the setup table of that corner's Liberty; D returns 1 ns after the enable and D have finished their ramps.  Captured: Q within 10 % of the supply of the new rail 1 ns after D returned.  Smallest capturing setup: bisection (10 steps over 1 ns) at the middle point; margin = Liberty setup - smallest.

| cell | corner | Liberty | D edge | setup used ns (9 points) | captured | setup at middle ns | smallest capturing ns | margin ps |
|---|---|---|---|---|---|---|---|---|
| ob_dlxtp_1 | ff_n40C_1v95 | lib/obtrace_sc/obtrace_sc__ff_n40C_1v95.lib (setup_falling) | rise | -0.3300 .. 0.1080 | yes (9/9) | -0.0017 | -0.0193 | 17.6 |
| ob_dlxtp_1 | ff_n40C_1v95 | lib/obtrace_sc/obtrace_sc__ff_n40C_1v95.lib (setup_falling) | fall | -0.1107 .. 0.5576 | yes (9/9) | 0.1329 | 0.1212 | 11.7 |
| ob_dlxtp_1 | ss_n40C_1v60 | lib/obtrace_sc/obtrace_sc__ss_n40C_1v60.lib (setup_falling) | rise | -0.7837 .. 0.5767 | yes (9/9) | 0.0264 | -0.0322 | 58.6 |
| ob_dlxtp_1 | ss_n40C_1v60 | lib/obtrace_sc/obtrace_sc__ss_n40C_1v60.lib (setup_falling) | fall | -0.0570 .. 1.3171 | yes (9/9) | 0.4458 | 0.4214 | 24.4 |
| ob_dlxtn_1 | ff_n40C_1v95 | lib/obtrace_sc/obtrace_sc__ff_n40C_1v95.lib (setup_rising) | rise | 0.0488 .. 0.2225 | yes (9/9) | 0.0827 | 0.0719 | 10.7 |
| ob_dlxtn_1 | ff_n40C_1v95 | lib/obtrace_sc/obtrace_sc__ff_n40C_1v95.lib (setup_rising) | fall | 0.0912 .. 0.5563 | yes (9/9) | 0.1462 | 0.1335 | 12.7 |
| ob_dlxtn_1 | ss_n40C_1v60 | lib/obtrace_sc/obtrace_sc__ss_n40C_1v60.lib (setup_rising) | rise | -0.0578 .. 0.6825 | yes (9/9) | 0.1721 | 0.1516 | 20.5 |
| ob_dlxtn_1 | ss_n40C_1v60 | lib/obtrace_sc/obtrace_sc__ss_n40C_1v60.lib (setup_rising) | fall | -0.0352 .. 1.2773 | yes (9/9) | 0.4215 | 0.3805 | 41.0 |

## Hold time from the measured leakage of the cut-feedback fault

Planted fault: ob_dlxtp_1 with its feedback transmission gate MMN6 / MMP6 removed from the CDL (14 devices), rebuilt by `obtrace build`; strict LVS of the rebuilt cell against the cut CDL: **PASS**.  Removing the whole gate leaves X on nothing but the off input gate's channel, junctions and the gates of the two inverters it drives while the latch holds; removing one half would leave a pass transistor that still restores one level, and cutting only its FB side would hang a second floating node (more capacitance, a slower decay) on X.  The hold test of the first table must fail on it (its last row).

Measured on the rebuilt cell's RC extraction at ss_125C_1v60 (probe copy with X, node `a_361_55.t3`, as a port; latch closed; gmin 1e-17 S): a DC sweep of X in 10 mV steps gives the current the cell drives into X for D = 0 and D = 1 (the hold test's D spends half its time at each) and Q; a 20 ns ramp of X gives the charge X takes per volt.  Time to fail = sum over the steps from X's rail to the point where Q has moved 10 % of the supply of (charge of the step) / (mean current into X).

| Q held | X starts V | into X at start pA (D=0 / D=1) | C of X fF | X where Q moved 10 % V | time to fail us | simulated: Q moved 10 % at us |
|---|---|---|---|---|---|---|
| 0 | 1.60 | -8.84 / -10.39 | - | - | never: the leakage reverses at X = 1.52 V | no |
| 1 | 0.00 | 12.40 / 10.85 | 5.26 | 0.73 | 1748 | 1700 |

Hold time used for every cell: 3000 us = 1.72 x the shortest time to fail (1748 us); required at least 1.5 x: **met**.

## Glitch of the clock gate's GCLK while CLK is high

ob_dlclkp_1: GCLK = CLK & M, M = GATE latched while CLK is high.  GCLK load 5 fF; CLK slew 1.5 ns (the slowest table slew) on both edges, GATE slew 0.01 ns (the fastest); time step 2.5 ps at most.  CLK rises at 1 ns; from 2 ns after its ramp GATE toggles 7 times, 1 ns apart; CLK falls 2 ns after the last toggle and rises again 3 ns after its falling ramp.  Enabled run: GATE high while CLK is low, so GCLK is high; excursion = largest |GCLK - VPWR| from the end of CLK's rising ramp to the start of its falling ramp.  Disabled run: GATE low while CLK is low and high when it falls (the latch re-opens with GATE high while the NAND still sees CLK); excursion = largest |GCLK| from the start of CLK's rising ramp to the start of the next one.  In % of the supply; pass below 10 %.  Next edge: GCLK 2 ns after the second rising ramp is within 10 % of the level GATE had when the latch re-opened (disabled run: high, enabled run: low), so the falling edge did open the latch.

| cell | corner | disabled: GCLK above 0 % | enabled: GCLK below VPWR % | next edge follows GATE (disabled / enabled) | verdict |
|---|---|---|---|---|---|
| ob_dlclkp_1 | tt_025C_1v80 | 0.169 | 0.195 | yes / yes | pass |
| ob_dlclkp_1 | ss_125C_1v60 | 0.162 | 0.177 | yes / yes | pass |
| ob_dlclkp_1 | ff_n40C_1v95 | 0.200 | 0.183 | yes / yes | pass |
| ob_dlclkp_1 | ss_n40C_1v60 | 0.157 | 0.189 | yes / yes | pass |
| ob_dlclkp_1 GATE and CLK swapped (planted fault) | tt_025C_1v80 | 104.184 | 102.391 | yes / yes | FAIL (fault caught) |
| ob_dlclkp_1 latch phase inverted (planted fault) | tt_025C_1v80 | 102.729 | 101.689 | yes / yes | FAIL (fault caught) |

Planted faults, each a text transform of cells/ob_dlclkp_1.cdl rebuilt by `obtrace build` and extracted, run at tt_025C_1v80 only: both change the cell's logic, not a margin, so the excursion they cause is a full logic swing of GCLK at any corner, and the nominal corner shows it without help from a weak device.  A fault is caught when either run's excursion reaches 10 %.
- GATE and CLK swapped: nets CLK and GATE exchanged on every device (the pins keep their names): the latch is clocked by the GATE pin and latches CLK; 18 devices; strict LVS against its own CDL **PASS**, against cells/ob_dlclkp_1.cdl **FAIL**.
- latch phase inverted: CLK and CLKN exchanged on the gates of the transmission gates MMN3 / MMP3 / MMN6 / MMP6: the latch is transparent while CLK is high; 18 devices; strict LVS against its own CDL **PASS**, against cells/ob_dlclkp_1.cdl **FAIL**.
