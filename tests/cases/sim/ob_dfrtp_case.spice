* bench: ob_dfrtp_case, rising-edge flip-flop with active-low asynchronous reset (tests/cases/sim/casesim.py)
* Every check reads Q, loaded with 5 fF.  What it shows, in order: reset with CLK low; Q takes D only at
* the rising edge, both values, and keeps it across D changing while CLK is high or low and across the
* falling edge; reset with CLK high and D = 1 (the master holds a 1) clears Q at once; reset held across
* both CLK edges with D = 1 keeps Q = 0; its release while CLK is high or low moves nothing; reset with
* CLK low clears the slave; then hold with the clock stopped in each of the four states (the slave
* holding Q = 1 and Q = 0 with CLK low, the master holding 0 and 1 with CLK high): D toggles twice, then
* stays 3 ms at the level that leaks against the stored node across the off input gate, Q within
* 10 % of its rail throughout.  3 ms: with the slave's feedback gate removed and D held at the leaking
* level, S1 lost either level within 1-2 ms at ss 125 C (gmin 1e-17 S); at tt 25 C it held 16 ms, so
* only the 125 C hold tells a keeper from none.
* The planted faults: the output pull-down gone (Q never falls); the slave's reset pfet gone (a reset
* with CLK low no longer reaches a slave holding Q = 1); each feedback gate gone (its latch node floats
* while it holds: caught by the hold slots at 125 C).
Xdut CLK D RESET_B VGND VNB VPB VPWR Q ob_dfrtp_case
CQ Q 0 5f
*@inputs RESET_B CLK D
*@slew 0.1n
*@slew 0.2n CLK
*@row 5n 1 0 0          # power-up: the state is unknown
*@row 5n 0 0 0 | Q=0  # reset with CLK low
*@row 5n 1 0 0 | Q~0  # released while CLK is low
*@row 5n 1 0 1 | Q~0  # D = 1 while CLK is low: the master takes it, Q does not
*@row 5n 1 1 1 | Q=1  # rising edge: Q = 1
*@row 5n 1 1 0 | Q~1  # D falls while CLK is high: the master holds
*@row 5n 1 0 0 | Q~1  # falling edge, D = 0: the slave holds
*@row 5n 1 1 0 | Q=0  # rising edge: Q = 0
*@row 5n 1 1 1 | Q~0  # D rises while CLK is high
*@row 5n 1 0 1 | Q~0  # falling edge, D = 1
*@row 5n 1 1 1 | Q=1  # rising edge: Q = 1
*@row 5n 0 1 1 | Q=0  # reset with CLK high and the master holding a 1
*@row 5n 0 0 1 | Q~0  # falling edge with the reset held
*@row 5n 0 1 1 | Q~0  # rising edge with the reset held and D = 1: the reset wins
*@row 5n 1 1 1 | Q~0  # released while CLK is high: Q stays 0
*@row 5n 1 0 1 | Q~0  # falling edge
*@row 5n 1 1 1 | Q=1  # the next rising edge takes D = 1
*@row 5n 1 0 1 | Q~1  # falling edge
*@row 5n 0 0 1 | Q=0  # reset with CLK low and the slave holding a 1
*@row 5n 1 0 1 | Q~0  # released while CLK is low
*@row 5n 1 1 1 | Q=1  # rising edge: Q = 1
*@row 5n 1 0 1 | Q~1  # CLK stops low: the slave holds Q = 1 (S1 = 0)
*@row 5n 1 0 0 | Q~1  # D toggles through the open master
*@row 5n 1 0 1 | Q~1  # D toggles
*@row 3m 1 0 0 | Q~1  # hold 3 ms, M2 = 1 against S1 = 0 across the off slave input gate
*@row 5n 1 1 0 | Q=0  # rising edge: Q = 0
*@row 5n 1 0 0 | Q~0  # CLK stops low: the slave holds Q = 0 (S1 = 1)
*@row 5n 1 0 1 | Q~0  # D toggles
*@row 5n 1 0 0 | Q~0  # D toggles
*@row 3m 1 0 1 | Q~0  # hold 3 ms, M2 = 0 against S1 = 1
*@row 5n 1 0 0 | Q~0  # D falls while CLK is low
*@row 5n 1 1 0 | Q~0  # CLK stops high: the master holds M1 = 0
*@row 5n 1 1 1 | Q~0  # D toggles at the closed master
*@row 5n 1 1 0 | Q~0  # D toggles
*@row 3m 1 1 1 | Q~0  # hold 3 ms, D = 1 against M1 = 0 across the off master input gate
*@row 5n 1 0 1 | Q~0  # falling edge, D = 1
*@row 5n 1 1 1 | Q=1  # CLK stops high: the master holds M1 = 1
*@row 5n 1 1 0 | Q~1  # D toggles
*@row 5n 1 1 1 | Q~1  # D toggles
*@row 3m 1 1 0 | Q~1  # hold 3 ms, D = 0 against M1 = 1
*@fault pulldown tt_025C_1v80 MMN12 | rising edge: Q = 0  # Q has no pull-down
*@fault slave_reset tt_025C_1v80 MMP10 | reset with CLK low and the slave  # the slave NAND cannot be forced: reset with CLK low lost
*@fault slave_feedback ss_125C_1v60 MMN11 MMP11 | hold  # S1 floats while CLK is low
*@fault master_feedback ss_125C_1v60 MMN6 MMP6 | hold  # M1 floats while CLK is high
