* ob_dlclkp_1: integrated clock gate, GCLK = CLK & M, where M is GATE latched while CLK is high.
* The enable latch is the static multiplexer latch of ob_dlxtp_1 (Rabaey, Digital Integrated Circuits,
* section 7.2.3, fig. 7.12), transparent while CLK is
* low: a transmission gate passes GATE (buffered) to the storage node X, a second one closes the loop
* X -> M -> FB -> X while CLK is high.  The AND is a NAND of CLK and M and an inverter.  While CLK is
* high the input gate is off, so GATE may move freely and M, and with it GCLK, does not: no glitch.
*   CLK -> CLKN        the latch's second clock phase, made inside; CLK itself is the other phase
*                      (input gate's pfet, feedback gate's nfet) and the NAND's clock input, so CLK
*                      sees four gates and one inverter
*   GATE -> GATEB      GATE buffered: GATE sees gate capacitance only, and GATEB drives X
*   X -> M             the latched enable (Liberty internal pin M), buffered from the loop's node
*   NAND(CLK, M) -> GCLKN -> GCLK
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   feedback inverter MMN5/MMP5 and feedback gate MMN6/MMP6 at the minimum 0.36/0.42: hold at 125 C
*     only has to beat the leakage of the off input gate into X (nA against the uA of a minimum
*     device), and a small loop keeps X light for the write
*   GATE buffer MMN2/MMP2 0.60/0.80, input gate MMN3/MMP3 0.42/0.50, forward inverter MMN4/MMP4
*     0.42/0.50 (drives the feedback inverter and one NAND input): GATE falling (M falling, the gate
*     to block) sets the worst setup at every corner, and the buffer's hvt pfet charging GATEB, and
*     through the input gate X, is its lever (the sizing study on the extracted cell,
*     lib/obtrace_sc/sizing.md: the buffer at 0.42/0.50 288 / 391 / 510 / 222 ps at tt / ss 125 C /
*     ss -40 C / ff -40 C, at 0.60/0.80 250 / 325 / 425 / 200, at the folding widths 0.745/1.12
*     (1.87 um of gate on GATE, the kit's cell 1.06) 234 / 300 / 385 / 190; a larger forward inverter
*     speeds GATE rising but slows GATE falling, the worse edge).  It stays above the kit's hd
*     dlclkp_1 at every corner on the same bench (189 / 269 / 394 / 146 ps): the feedback gate's nfet
*     MMN6 turns on with CLK itself while the input gate's nfet turns off one inverter later, so near
*     the edge the stale FB fights the write, where hd's latch closes on delayed clocks; what is over
*     is a row of tests/unmet.toml.  The input gate's pfet is held to rules.pfet_split_width by its
*     split column
*   NAND MMN7/MMN8/MMP8/MMP9 0.42/0.64 (the kit's hd dlclkp_1 NAND): the series nfets (CLK next to
*     GCLKN, the late input nearest the output) pull GCLKN down about as fast as one 0.64 hvt pfet
*     pulls it up, into the output inverter's 1.66 um of gate
*   output inverter MMN9/MMP10 0.54/1.12, the drive of ob_inv_1
*   clock inverter MMN0/MMP0 0.42/0.64: CLKN drives one gate of each transmission gate
* Glitch-free clock gating: at the rising CLK edge M is already settled (GATE setup); while CLK is
* high the input gate is off; at the falling edge the latch opens while the NAND still sees CLK, but
* its CLK pfet is then on hard and the CLK nfet barely on, so a rising M cannot pull GCLKN down.
* Checked on the RC-extracted layout at the four corners: hold with CLK stopped, writability and the
* glitch test (GATE toggled while CLK is high, the latch re-opening with GATE high at the falling
* edge; lib/obtrace_sc/margins.md), setup, hold and CLK->GCLK beside the hd cell (the datasheet page).
.SUBCKT ob_dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
MMN0 CLKN CLK VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 CLKN CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN2 GATEB GATE VGND VNB nfet_01v8 W=0.60 L=0.15
MMP2 GATEB GATE VPWR VPB pfet_01v8_hvt W=0.80 L=0.15
MMN3 X CLKN GATEB VNB nfet_01v8 W=0.42 L=0.15
MMP3 X CLK GATEB VPB pfet_01v8_hvt W=0.50 L=0.15
MMN4 M X VGND VNB nfet_01v8 W=0.42 L=0.15
MMP4 M X VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN5 FB M VGND VNB nfet_01v8 W=0.36 L=0.15
MMP5 FB M VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN6 X CLK FB VNB nfet_01v8 W=0.36 L=0.15
MMP6 X CLKN FB VPB pfet_01v8_hvt W=0.42 L=0.15
MMN7 GCLKN CLK NS VNB nfet_01v8 W=0.42 L=0.15
MMN8 NS M VGND VNB nfet_01v8 W=0.42 L=0.15
MMP8 GCLKN CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMP9 GCLKN M VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN9 GCLK GCLKN VGND VNB nfet_01v8 W=0.54 L=0.15
MMP10 GCLK GCLKN VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
