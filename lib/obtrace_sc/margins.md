# Latch margins on the RC-extracted layout

Written by `python -m char.margins` (do not edit).  Each cell is simulated on the Magic RC extraction of build/cells/<cell>.gds with ngspice and the kit's combined model library, one session per cell and corner.

## Hold with the enable stopped

Q load 5 fF.  Q written while the latch is transparent; the enable closes (slew 0.15 ns) and stays closed 3000 us; from 2 ns after the closing edge D toggles with a period of 20 us (slew 0.01 ns).  Excursion: the largest |Q - rail| from the start of the closing edge to the end, in % of the supply; pass below 10 %.  gmin 1e-17 S.

| cell | corner | Q=0 excursion % | Q=1 excursion % | hold us | verdict |
|---|---|---|---|---|---|
| ob_dlxtp_1 | tt_025C_1v80 | 0.174 | 0.234 | 3000 | pass |
| ob_dlxtp_1 | ss_125C_1v60 | 0.168 | 0.220 | 3000 | pass |
| ob_dlxtp_1 | ff_n40C_1v95 | 0.179 | 0.251 | 3000 | pass |
| ob_dlxtp_1 | ss_n40C_1v60 | 0.176 | 0.240 | 3000 | pass |
| ob_dlxtn_1 | tt_025C_1v80 | 0.177 | 0.246 | 3000 | pass |
| ob_dlxtn_1 | ss_125C_1v60 | 0.184 | 0.259 | 3000 | pass |
| ob_dlxtn_1 | ff_n40C_1v95 | 0.196 | 0.277 | 3000 | pass |
| ob_dlxtn_1 | ss_n40C_1v60 | 0.182 | 0.268 | 3000 | pass |
| ob_dlxtp_1 feedback cut (planted fault) | ss_125C_1v60 | 0.125 | 100.065 | 3000 | FAIL (fault caught) |

## Writability at -40 C

D reaches 50 % exactly the Liberty setup time (rise_constraint for D rising, fall_constraint for D falling) before the closing edge's 50 %, at each of the 3 x 3 points (D slew x enable slew) of the setup table of that corner's Liberty; D returns 1 ns after the enable and D have finished their ramps.  Captured: Q within 10 % of the supply of the new rail 1 ns after D returned.  Smallest capturing setup: bisection (10 steps over 1 ns) at the middle point; margin = Liberty setup - smallest.

| cell | corner | Liberty | D edge | setup used ns (9 points) | captured | setup at middle ns | smallest capturing ns | margin ps |
|---|---|---|---|---|---|---|---|---|
| ob_dlxtp_1 | ff_n40C_1v95 | lib/obtrace_sc/obtrace_sc__ff_n40C_1v95.lib (setup_falling) | rise | -0.3359 .. 0.1273 | yes (9/9) | 0.0063 | -0.0123 | 18.6 |
| ob_dlxtp_1 | ff_n40C_1v95 | lib/obtrace_sc/obtrace_sc__ff_n40C_1v95.lib (setup_falling) | fall | -0.1001 .. 0.5893 | yes (9/9) | 0.1482 | 0.1394 | 8.8 |
| ob_dlxtp_1 | ss_n40C_1v60 | lib/obtrace_sc/obtrace_sc__ss_n40C_1v60.lib (setup_falling) | rise | -0.7871 .. 0.5886 | yes (9/9) | 0.0273 | -0.0215 | 48.8 |
| ob_dlxtp_1 | ss_n40C_1v60 | lib/obtrace_sc/obtrace_sc__ss_n40C_1v60.lib (setup_falling) | fall | -0.0345 .. 1.3681 | yes (9/9) | 0.4938 | 0.4781 | 15.6 |
| ob_dlxtn_1 | ff_n40C_1v95 | lib/obtrace_sc/obtrace_sc__ff_n40C_1v95.lib (setup_rising) | rise | 0.0567 .. 0.2444 | yes (9/9) | 0.0923 | 0.0835 | 8.8 |
| ob_dlxtn_1 | ff_n40C_1v95 | lib/obtrace_sc/obtrace_sc__ff_n40C_1v95.lib (setup_rising) | fall | 0.1078 .. 0.6020 | yes (9/9) | 0.1642 | 0.1534 | 10.7 |
| ob_dlxtn_1 | ss_n40C_1v60 | lib/obtrace_sc/obtrace_sc__ss_n40C_1v60.lib (setup_rising) | rise | -0.0375 .. 0.7176 | yes (9/9) | 0.1921 | 0.1736 | 18.6 |
| ob_dlxtn_1 | ss_n40C_1v60 | lib/obtrace_sc/obtrace_sc__ss_n40C_1v60.lib (setup_rising) | fall | 0.0291 .. 1.3471 | yes (9/9) | 0.4887 | 0.4565 | 32.2 |

## Hold time from the measured leakage of the cut-feedback fault

Planted fault: ob_dlxtp_1 with its feedback transmission gate MMN6 / MMP6 removed from the CDL (14 devices), rebuilt by `obtrace build`; strict LVS of the rebuilt cell against the cut CDL: **PASS**.  Removing the whole gate leaves X on nothing but the off input gate's channel, junctions and the gates of the two inverters it drives while the latch holds; removing one half would leave a pass transistor that still restores one level, and cutting only its FB side would hang a second floating node (more capacitance, a slower decay) on X.  The hold test of the first table must fail on it (its last row).

Measured on the rebuilt cell's RC extraction at ss_125C_1v60 (probe copy with X, node `a_303_55.t2`, as a port; latch closed; gmin 1e-17 S): a DC sweep of X in 10 mV steps gives the current the cell drives into X for D = 0 and D = 1 (the hold test's D spends half its time at each) and Q; a 20 ns ramp of X gives the charge X takes per volt.  Time to fail = sum over the steps from X's rail to the point where Q has moved 10 % of the supply of (charge of the step) / (mean current into X).

| Q held | X starts V | into X at start pA (D=0 / D=1) | C of X fF | X where Q moved 10 % V | time to fail us | simulated: Q moved 10 % at us |
|---|---|---|---|---|---|---|
| 0 | 1.60 | -6.62 / -8.16 | - | - | never: the leakage reverses at X = 1.53 V | no |
| 1 | 0.00 | 10.36 / 8.82 | 5.84 | 0.73 | 1795 | 1860 |

Hold time used for every cell: 3000 us = 1.67 x the shortest time to fail (1795 us); required at least 1.5 x: **met**.
