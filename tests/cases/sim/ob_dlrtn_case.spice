* bench: ob_dlrtn_case, D latch transparent while GATE_N is low, active-low asynchronous reset (tests/cases/sim/casesim.py)
* Every check reads Q, loaded with 5 fF.  What it shows, in order: reset while the latch is open and D = 1;
* released, Q follows D both ways while GATE_N is low; closing keeps each value while D moves; reset
* while the latch is closed and holds a 1; reset held across opening and closing with D = 1 keeps Q = 0;
* release while closed moves nothing and the next opening takes D; then hold with GATE_N stopped high,
* Q = 1 and Q = 0: D toggles twice, then stays 3 ms at the level that leaks against X across the off
* input gate, Q within 10 % of its rail throughout.
* The planted faults: Q's pull-down gone; the NOR's reset nfet gone (the reset no longer forces Y); the
* feedback gate gone (X floats while the latch holds: caught by the hold slots at 125 C).
Xdut D GATE_N RESET_B VGND VNB VPB VPWR Q ob_dlrtn_case
CQ Q 0 5f
*@inputs RESET_B GATE_N D
*@slew 0.1n
*@slew 0.2n GATE_N
*@row 5n 1 1 1                # power-up: the state is unknown
*@row 5n 1 0 1 | Q=1          # open: Q = D = 1
*@row 5n 0 0 1 | Q=0          # reset while open and D = 1: the reset wins
*@row 5n 1 0 1 | Q=1          # released while open: Q follows D again
*@row 5n 1 0 0 | Q=0          # D falls: Q follows
*@row 5n 1 0 1 | Q=1          # D rises: Q follows
*@row 5n 1 1 1 | Q~1          # closes holding 1
*@row 5n 1 1 0 | Q~1          # D falls while closed
*@row 5n 1 1 1 | Q~1          # D rises while closed
*@row 5n 1 1 0 | Q~1          # D falls while closed
*@row 5n 1 0 0 | Q=0          # opens: Q = 0
*@row 5n 1 1 0 | Q~0          # closes holding 0
*@row 5n 1 1 1 | Q~0          # D rises while closed
*@row 5n 1 1 0 | Q~0          # D falls while closed
*@row 5n 1 1 1 | Q~0          # D rises while closed
*@row 5n 1 0 1 | Q=1          # opens: Q = 1
*@row 5n 1 1 1 | Q~1          # closes holding 1
*@row 5n 0 1 1 | Q=0          # reset while closed and holding a 1
*@row 5n 0 0 1 | Q~0          # opens with the reset held and D = 1: the reset wins
*@row 5n 0 1 1 | Q~0          # closes with the reset held
*@row 5n 1 1 1 | Q~0          # released while closed: Q stays 0
*@row 5n 1 0 1 | Q=1          # the next opening takes D = 1
*@row 5n 1 1 1 | Q~1          # GATE_N stops high holding 1
*@row 5n 1 1 0 | Q~1          # D toggles
*@row 5n 1 1 1 | Q~1          # D toggles
*@row 3m 1 1 0 | Q~1          # hold 3 ms, DB = 1 against X = 0 across the off input gate
*@row 5n 1 0 0 | Q=0          # opens: Q = 0
*@row 5n 1 1 0 | Q~0          # GATE_N stops high holding 0
*@row 5n 1 1 1 | Q~0          # D toggles
*@row 5n 1 1 0 | Q~0          # D toggles
*@row 3m 1 1 1 | Q~0          # hold 3 ms, DB = 0 against X = 1
*@fault pulldown tt_025C_1v80 MMN9 | D falls: Q follows  # Q has no pull-down
*@fault reset tt_025C_1v80 MMN6 | reset while open  # the reset no longer pulls Y down
*@fault feedback ss_125C_1v60 MMN8 MMP8 | hold  # X floats while GATE_N is high
