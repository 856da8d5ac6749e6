* bench: ob_sdlclkp_post_case, clock gate GCLK = CLK & (M | SCE), M = GATE latched while CLK is high (tests/cases/sim/casesim.py)
* Every check reads GCLK, loaded with 5 fF.  CLK ramps over 1.5 ns on both edges (the slowest table
* slew: the falling-edge race lasts as long as the ramp), GATE over 0.01 ns (the largest step coupled
* into the closed latch).  What it shows, in order: disabled, the rising edge and GATE toggling three
* times while CLK is high leave GCLK low, and so does the falling edge at which the latch re-opens with
* GATE high; enabled, the rising edge passes and GATE toggling while CLK is high leaves GCLK high; the
* falling edge takes GATE = 0 and the next rising edge is blocked; SCE = 1 passes CLK whatever GATE is,
* GATE toggling while CLK is high included; SCE falling hands the gate back to GATE; then hold with CLK
* stopped high, disabled and enabled: GATE toggles twice, then stays 3 ms at the level that leaks
* against X across the off input gate, GCLK within 10 % of its rail throughout (M2 of the
* specification: a glitch is GCLK moving 10 % of the supply off its rail).
* The planted faults: GCLK's pull-down gone; the OAI's SCE nfet gone (test mode no longer passes CLK);
* the latch's phases swapped (transparent while CLK is high: GATE toggling glitches GCLK); the feedback
* gate gone (X floats while CLK is high: caught by the hold slots at 125 C).
Xdut CLK GATE SCE VGND VNB VPB VPWR GCLK ob_sdlclkp_post_case
CGCLK GCLK 0 5f
*@inputs SCE CLK GATE
*@slew 0.01n
*@slew 1.5n CLK
*@row 5n 0 0 0 | GCLK=0       # CLK low, GATE low: the latch is open
*@row 5n 0 1 0 | GCLK~0       # rising edge, disabled: no pulse
*@row 2n 0 1 1 | GCLK~0       # GATE toggles while CLK is high
*@row 2n 0 1 0 | GCLK~0       # GATE toggles
*@row 2n 0 1 1 | GCLK~0       # GATE toggles, ends high
*@row 5n 0 0 1 | GCLK~0       # falling edge: the latch re-opens with GATE high while the OAI still sees CLK
*@row 5n 0 1 1 | GCLK=1       # rising edge, enabled: GCLK rises
*@row 2n 0 1 0 | GCLK~1       # GATE toggles while CLK is high
*@row 2n 0 1 1 | GCLK~1       # GATE toggles
*@row 2n 0 1 0 | GCLK~1       # GATE toggles, ends low
*@row 5n 0 0 0 | GCLK=0       # falling edge: GCLK falls, the latch takes GATE = 0
*@row 5n 0 1 0 | GCLK~0       # the next rising edge is blocked
*@row 5n 0 0 0 | GCLK~0       # falling edge
*@row 5n 1 0 0 | GCLK~0       # SCE rises while CLK is low
*@row 5n 1 1 0 | GCLK=1       # rising edge, test mode, GATE = 0: GCLK rises
*@row 2n 1 1 1 | GCLK~1       # GATE toggles while CLK is high
*@row 2n 1 1 0 | GCLK~1       # GATE toggles
*@row 5n 1 0 0 | GCLK=0       # falling edge
*@row 5n 1 0 1 | GCLK~0       # GATE rises while CLK is low
*@row 5n 1 1 1 | GCLK=1       # rising edge, test mode, GATE = 1
*@row 5n 1 0 1 | GCLK=0       # falling edge
*@row 5n 0 0 1 | GCLK~0       # SCE falls while CLK is low
*@row 5n 0 1 1 | GCLK=1       # rising edge, enabled by GATE
*@row 5n 0 0 1 | GCLK=0       # falling edge
*@row 5n 0 0 0 | GCLK~0       # GATE falls while CLK is low
*@row 5n 0 1 0 | GCLK~0       # CLK stops high, disabled
*@row 2n 0 1 1 | GCLK~0       # GATE toggles
*@row 2n 0 1 0 | GCLK~0       # GATE toggles
*@row 3m 0 1 1 | GCLK~0       # hold 3 ms, GATEB = 0 against X = 1 across the off input gate
*@row 5n 0 0 1 | GCLK~0       # falling edge: the latch takes GATE = 1
*@row 5n 0 1 1 | GCLK=1       # CLK stops high, enabled
*@row 2n 0 1 0 | GCLK~1       # GATE toggles
*@row 2n 0 1 1 | GCLK~1       # GATE toggles
*@row 3m 0 1 0 | GCLK~1       # hold 3 ms, GATEB = 1 against X = 0
*@row 5n 0 0 0 | GCLK=0       # falling edge
*@fault pulldown tt_025C_1v80 MMN9 | falling edge: GCLK falls  # GCLK has no pull-down
*@fault sce tt_025C_1v80 MMN8 | rising edge, test mode  # SCE no longer opens the gate
*@fault phase tt_025C_1v80 MMN2.g=CLK MMP2.g=CLKN MMN5.g=CLKN MMP5.g=CLK | GATE toggles while CLK is high  # the latch is transparent while CLK is high
*@fault feedback ss_125C_1v60 MMN5 MMP5 | hold  # X floats while CLK is high
