* bench: ob_muxlat_case, 2:1 multiplexer into a D latch transparent while GATE is high, Q = S ? A1 : A0 (tests/cases/sim/casesim.py)
* Every check reads Q, loaded with 5 fF.  What it shows, in order: with the latch open, all eight
* states of (S, A0, A1), Q following the selected input both ways and standing still while the other
* one moves; closed, each of A0, A1 and S moving leaves Q alone, holding 1 and holding 0; then hold with
* GATE stopped low, Q = 1 and Q = 0: the selected input toggles twice, then stays 3 ms at the level
* that leaks against X across the off input gate, Q within 10 % of its rail throughout.
* The planted faults: Q's pull-down gone; the A1 tristate's select nfet gone (A1 = 1 no longer pulls
* MB down); the keeper's clock pfet gone (nothing holds X high while the latch is closed) and its clock
* nfet gone (nothing holds X low): each caught by its hold slot at 125 C.
Xdut A0 A1 GATE S VGND VNB VPB VPWR Q ob_muxlat_case
CQ Q 0 5f
*@inputs S GATE A0 A1
*@slew 0.1n
*@slew 0.2n GATE
*@row 5n 0 1 0 1 | Q=0        # open, S = 0: Q = A0 = 0
*@row 5n 0 1 1 1 | Q=1        # A0 rises: Q follows
*@row 5n 0 1 1 0 | Q~1        # A1 falls: not selected, Q stands
*@row 5n 0 1 0 0 | Q=0        # A0 falls: Q follows
*@row 5n 0 1 0 1 | Q~0        # A1 rises: not selected
*@row 5n 1 1 0 1 | Q=1        # S rises: Q = A1 = 1
*@row 5n 1 1 1 1 | Q~1        # A0 rises: not selected
*@row 5n 1 1 1 0 | Q=0        # A1 falls: Q follows
*@row 5n 1 1 0 0 | Q~0        # A0 falls: not selected
*@row 5n 1 1 0 1 | Q=1        # A1 rises: Q follows
*@row 5n 1 1 1 1 | Q~1        # A0 rises: not selected
*@row 5n 1 1 1 0 | Q=0        # A1 falls
*@row 5n 0 1 1 0 | Q=1        # S falls: Q = A0 = 1
*@row 5n 0 0 1 0 | Q~1        # closes holding 1
*@row 5n 0 0 0 0 | Q~1        # A0 falls while closed
*@row 5n 0 0 0 1 | Q~1        # A1 rises while closed
*@row 5n 1 0 0 1 | Q~1        # S rises while closed
*@row 5n 1 0 0 0 | Q~1        # A1 falls while closed
*@row 5n 1 1 0 0 | Q=0        # opens: Q = A1 = 0
*@row 5n 1 0 0 0 | Q~0        # closes holding 0
*@row 5n 1 0 0 1 | Q~0        # A1 rises while closed
*@row 5n 1 0 1 1 | Q~0        # A0 rises while closed
*@row 5n 0 0 1 1 | Q~0        # S falls while closed
*@row 5n 0 1 1 1 | Q=1        # opens: Q = A0 = 1
*@row 5n 0 0 1 1 | Q~1        # GATE stops low holding 1
*@row 5n 0 0 0 1 | Q~1        # A0 toggles
*@row 5n 0 0 1 1 | Q~1        # A0 toggles
*@row 3m 0 0 0 1 | Q~1        # hold 3 ms, MB = 1 against X = 0 across the off input gate
*@row 5n 0 1 0 1 | Q=0        # opens: Q = 0
*@row 5n 0 0 0 1 | Q~0        # GATE stops low holding 0
*@row 5n 0 0 1 1 | Q~0        # A0 toggles
*@row 5n 0 0 0 1 | Q~0        # A0 toggles
*@row 3m 0 0 1 1 | Q~0        # hold 3 ms, MB = 0 against X = 1
*@fault pulldown tt_025C_1v80 MMN10 | A0 falls: Q follows  # Q has no pull-down
*@fault a1_select tt_025C_1v80 MMN3 | A1 rises: Q follows  # the A1 tristate cannot pull MB down
*@fault keeper_pfet ss_125C_1v60 MMP9 | hold  # the keeper no longer holds X high
*@fault keeper_nfet ss_125C_1v60 MMN8 | hold  # the keeper no longer holds X low
