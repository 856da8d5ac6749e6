* bench: ob_sdlxtp_case, scan D latch transparent while GATE is high, Q = SCE ? SCD : D (tests/cases/sim/casesim.py)
* Every check reads Q, loaded with 5 fF.  What it shows, in order: with the latch open, all eight
* states of (SCE, D, SCD), Q following the selected input both ways and standing still while the other
* one moves; closed, each of D, SCD and SCE moving leaves Q alone, holding 1 and holding 0; then hold with
* GATE stopped low, Q = 1 and Q = 0: D toggles twice, then stays 3 ms at the level that leaks against X
* across the off input gate, Q within 10 % of its rail throughout.
* The planted faults: Q's pull-down gone; the D term's select nfet gone (D = 1 no longer pulls MB
* down); the feedback gate gone (X floats while the latch holds: caught by the hold slots at 125 C).
Xdut D GATE SCD SCE VGND VNB VPB VPWR Q ob_sdlxtp_case
CQ Q 0 5f
*@inputs SCE GATE D SCD
*@slew 0.1n
*@slew 0.2n GATE
*@row 5n 0 1 0 1 | Q=0        # open, SCE = 0: Q = D = 0
*@row 5n 0 1 1 1 | Q=1        # D rises: Q follows
*@row 5n 0 1 1 0 | Q~1        # SCD falls: not selected, Q stands
*@row 5n 0 1 0 0 | Q=0        # D falls: Q follows
*@row 5n 0 1 0 1 | Q~0        # SCD rises: not selected
*@row 5n 1 1 0 1 | Q=1        # SCE rises: Q = SCD = 1
*@row 5n 1 1 1 1 | Q~1        # D rises: not selected
*@row 5n 1 1 1 0 | Q=0        # SCD falls: Q follows
*@row 5n 1 1 0 0 | Q~0        # D falls: not selected
*@row 5n 1 1 0 1 | Q=1        # SCD rises: Q follows
*@row 5n 1 1 1 1 | Q~1        # D rises: not selected
*@row 5n 1 1 1 0 | Q=0        # SCD falls
*@row 5n 0 1 1 0 | Q=1        # SCE falls: Q = D = 1
*@row 5n 0 0 1 0 | Q~1        # closes holding 1
*@row 5n 0 0 0 0 | Q~1        # D falls while closed
*@row 5n 0 0 0 1 | Q~1        # SCD rises while closed
*@row 5n 1 0 0 1 | Q~1        # SCE rises while closed
*@row 5n 1 0 0 0 | Q~1        # SCD falls while closed
*@row 5n 1 1 0 0 | Q=0        # opens: Q = SCD = 0
*@row 5n 1 0 0 0 | Q~0        # closes holding 0
*@row 5n 1 0 0 1 | Q~0        # SCD rises while closed
*@row 5n 1 0 1 1 | Q~0        # D rises while closed
*@row 5n 0 0 1 1 | Q~0        # SCE falls while closed
*@row 5n 0 1 1 1 | Q=1        # opens: Q = D = 1
*@row 5n 0 0 1 1 | Q~1        # GATE stops low holding 1
*@row 5n 0 0 0 1 | Q~1        # D toggles
*@row 5n 0 0 1 1 | Q~1        # D toggles
*@row 3m 0 0 0 1 | Q~1        # hold 3 ms, MB = 1 against X = 0 across the off input gate
*@row 5n 0 1 0 1 | Q=0        # opens: Q = 0
*@row 5n 0 0 0 1 | Q~0        # GATE stops low holding 0
*@row 5n 0 0 1 1 | Q~0        # D toggles
*@row 5n 0 0 0 1 | Q~0        # D toggles
*@row 3m 0 0 1 1 | Q~0        # hold 3 ms, MB = 0 against X = 1
*@fault pulldown tt_025C_1v80 MMN11 | D falls: Q follows  # Q has no pull-down
*@fault d_select tt_025C_1v80 MMN2 | D rises: Q follows  # the D term cannot pull MB down
*@fault feedback ss_125C_1v60 MMN10 MMP10 | hold  # X floats while GATE is low
