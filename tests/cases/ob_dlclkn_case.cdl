* test case: OR-type clock gate for falling-edge logic, GCLK = CLK | !M, M = GATE latched while CLK is low (20 devices)
* The mirror of the AND-type gate: the enable latch is transparent while CLK is high and holds while
* CLK is low, the phase in which the gated clock's low pulse passes; a disabled gate holds GCLK high.
* The latch is a static multiplexer latch (Rabaey, Digital Integrated Circuits, 7.2.3): a
* transmission gate passes the buffered GATE to the storage node X while CLK is high, a second one
* closes X -> M -> FB -> X while CLK is low.  The OR is a NOR of CLK and MB = !M, and an inverter.
*   CLK -> CLKN        the second clock phase, made inside; CLK drives the other phase and the NOR
*   GATE -> GATEB -> (TG, CLK high) -> X -> M -> FB -> (TG, CLK low) -> X
*   M -> MB            the latched enable inverted, buffered from the loop for the NOR
*   NOR(CLK, MB) -> GCLKN -> GCLK
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   GATE buffer MMN1/MMP1 and input gate MMN2/MMP2 0.42/0.50: writability at -40 C, where the hvt
*     pfet is weakest; 0.50 is the library's largest transmission-gate pfet
*   forward inverter MMN3/MMP3 0.42/0.50 drives the feedback inverter and the MB inverter
*   feedback inverter MMN4/MMP4 and feedback gate MMN5/MMP5 at the minimum 0.36/0.42: hold only has
*     to beat the leakage of the off input gate
*   MB inverter MMN6/MMP6 0.42/0.50 drives one NOR input (1.42 um)
*   NOR MMN7/MMN8 0.42 in parallel and MMP7/MMP8 1.00 in series (CLK next to GCLKN, the late input
*     nearest the output): the series pair pulls GCLKN up about as hard as one 0.50 pfet, into the
*     output inverter's 1.66 um of gate
*   output inverter MMN9/MMP9 0.54/1.12, a 1x drive
*   clock inverter MMN0/MMP0 0.42/0.64: CLKN drives one gate of each transmission gate
* No glitch: while CLK is low the input gate is off and GATE may move freely; at the rising edge the
* latch opens while the NOR already sees CLK high, which holds GCLKN low whatever MB does.
.SUBCKT ob_dlclkn_case CLK GATE VGND VNB VPB VPWR GCLK
MMN0 CLKN CLK VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 CLKN CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN1 GATEB GATE VGND VNB nfet_01v8 W=0.42 L=0.15
MMP1 GATEB GATE VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN2 X CLK GATEB VNB nfet_01v8 W=0.42 L=0.15
MMP2 X CLKN GATEB VPB pfet_01v8_hvt W=0.50 L=0.15
MMN3 M X VGND VNB nfet_01v8 W=0.42 L=0.15
MMP3 M X VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN4 FB M VGND VNB nfet_01v8 W=0.36 L=0.15
MMP4 FB M VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN5 X CLKN FB VNB nfet_01v8 W=0.36 L=0.15
MMP5 X CLK FB VPB pfet_01v8_hvt W=0.42 L=0.15
MMN6 MB M VGND VNB nfet_01v8 W=0.42 L=0.15
MMP6 MB M VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN7 GCLKN CLK VGND VNB nfet_01v8 W=0.42 L=0.15
MMN8 GCLKN MB VGND VNB nfet_01v8 W=0.42 L=0.15
MMP7 GCLKN CLK PS VPB pfet_01v8_hvt W=1.00 L=0.15
MMP8 PS MB VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMN9 GCLK GCLKN VGND VNB nfet_01v8 W=0.54 L=0.15
MMP9 GCLK GCLKN VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
