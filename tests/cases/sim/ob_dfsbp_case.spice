* bench: ob_dfsbp_case, rising-edge flip-flop with active-low asynchronous set, Q and Q_N (tests/cases/sim/casesim.py)
* Q and Q_N each loaded with 5 fF, and both checked in every slot after power-up: they must be
* complements at full swing.  What it shows, in order: set with CLK low; both D values taken only at
* the rising edge and kept across D changing while CLK is high or low and across the falling edge;
* set with CLK high while the master holds a 0 sets Q at once; set held across both CLK edges with
* D = 0 keeps Q = 1; its release while CLK is high or low moves nothing; set with CLK low while the
* slave holds a 0; then hold with the clock stopped in each of the four states (the slave holding
* Q = 1 and Q = 0 with CLK low, the master holding 1 and 0 with CLK high): D toggles twice, then
* stays 3 ms at the level that leaks against the stored node across the off input gate, Q and Q_N
* within 10 % of their rails throughout.
* The planted faults: Q_N's pull-down gone; the slave's set pfet gone (a set with CLK low no longer
* reaches a slave holding Q = 0); each feedback gate gone (caught by the hold slots at 125 C).
Xdut CLK D SET_B VGND VNB VPB VPWR Q Q_N ob_dfsbp_case
CQ Q 0 5f
CQN Q_N 0 5f
*@inputs SET_B CLK D
*@slew 0.1n
*@slew 0.2n CLK
*@row 5n 1 0 1                # power-up: the state is unknown
*@row 5n 0 0 1 | Q=1 Q_N=0    # set with CLK low
*@row 5n 1 0 1 | Q~1 Q_N~0    # released while CLK is low
*@row 5n 1 0 0 | Q~1 Q_N~0    # D = 0 while CLK is low: the master takes it, Q does not
*@row 5n 1 1 0 | Q=0 Q_N=1    # rising edge: Q = 0
*@row 5n 1 1 1 | Q~0 Q_N~1    # D rises while CLK is high: the master holds
*@row 5n 1 0 1 | Q~0 Q_N~1    # falling edge, D = 1: the slave holds
*@row 5n 1 1 1 | Q=1 Q_N=0    # rising edge: Q = 1
*@row 5n 1 1 0 | Q~1 Q_N~0    # D falls while CLK is high
*@row 5n 1 0 0 | Q~1 Q_N~0    # falling edge, D = 0
*@row 5n 1 1 0 | Q=0 Q_N=1    # rising edge: Q = 0
*@row 5n 0 1 0 | Q=1 Q_N=0    # set with CLK high and the master holding a 0
*@row 5n 0 0 0 | Q~1 Q_N~0    # falling edge with the set held
*@row 5n 0 1 0 | Q~1 Q_N~0    # rising edge with the set held and D = 0: the set wins
*@row 5n 1 1 0 | Q~1 Q_N~0    # released while CLK is high: Q stays 1
*@row 5n 1 0 0 | Q~1 Q_N~0    # falling edge
*@row 5n 1 1 0 | Q=0 Q_N=1    # the next rising edge takes D = 0
*@row 5n 1 0 0 | Q~0 Q_N~1    # falling edge
*@row 5n 0 0 0 | Q=1 Q_N=0    # set with CLK low and the slave holding a 0
*@row 5n 1 0 0 | Q~1 Q_N~0    # released while CLK is low
*@row 5n 1 0 1 | Q~1 Q_N~0    # D rises while CLK is low
*@row 5n 1 1 1 | Q~1 Q_N~0    # rising edge: Q stays 1
*@row 5n 1 0 1 | Q~1 Q_N~0    # CLK stops low: the slave holds Q = 1 (S1 = 1)
*@row 5n 1 0 0 | Q~1 Q_N~0    # D toggles through the open master
*@row 5n 1 0 1 | Q~1 Q_N~0    # D toggles
*@row 3m 1 0 0 | Q~1 Q_N~0    # hold 3 ms, M2 = 0 against S1 = 1 across the off slave input gate
*@row 5n 1 1 0 | Q=0 Q_N=1    # rising edge: Q = 0
*@row 5n 1 0 0 | Q~0 Q_N~1    # CLK stops low: the slave holds Q = 0 (S1 = 0)
*@row 5n 1 0 1 | Q~0 Q_N~1    # D toggles
*@row 5n 1 0 0 | Q~0 Q_N~1    # D toggles
*@row 3m 1 0 1 | Q~0 Q_N~1    # hold 3 ms, M2 = 1 against S1 = 0
*@row 5n 1 0 0 | Q~0 Q_N~1    # D falls while CLK is low
*@row 5n 1 1 0 | Q~0 Q_N~1    # CLK stops high: the master holds M1 = 1 (D = 0)
*@row 5n 1 1 1 | Q~0 Q_N~1    # D toggles at the closed master
*@row 5n 1 1 0 | Q~0 Q_N~1    # D toggles
*@row 3m 1 1 1 | Q~0 Q_N~1    # hold 3 ms, DB = 0 against M1 = 1 across the off master input gate
*@row 5n 1 0 1 | Q~0 Q_N~1    # falling edge, D = 1
*@row 5n 1 1 1 | Q=1 Q_N=0    # CLK stops high: the master holds M1 = 0 (D = 1)
*@row 5n 1 1 0 | Q~1 Q_N~0    # D toggles
*@row 5n 1 1 1 | Q~1 Q_N~0    # D toggles
*@row 3m 1 1 0 | Q~1 Q_N~0    # hold 3 ms, DB = 1 against M1 = 0
*@fault pulldown tt_025C_1v80 MMN13 | set with CLK low  # Q_N has no pull-down
*@fault slave_set tt_025C_1v80 MMP10 | set with CLK low and the slave  # the slave NAND cannot be forced: set with CLK low lost
*@fault slave_feedback ss_125C_1v60 MMN11 MMP11 | hold  # S1 floats while CLK is low
*@fault master_feedback ss_125C_1v60 MMN6 MMP6 | hold  # M1 floats while CLK is high
