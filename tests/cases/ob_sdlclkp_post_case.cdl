* test case: integrated clock gate with the scan enable after the latch, GCLK = CLK & (M | SCE), M = GATE latched while CLK is high (20 devices)
* Unlike a gate that ORs SCE into the latch's input, here only GATE is latched; SCE, a static test-mode
* pin, opens the gate directly: GCLKN = !(CLK & (M | SCE)) is one OR-AND-invert gate, then an inverter.
* The enable latch is a static multiplexer latch (Rabaey, Digital Integrated Circuits, 7.2.3): a
* transmission gate passes GATEB = !GATE to the storage node X while CLK is low, a second one closes
* X -> M -> FB -> X while CLK is high.
*   CLK -> CLKN        the second clock phase, made inside; CLK itself drives the other phase
*   GATE -> GATEB -> (TG, CLK low) -> X -> M -> FB -> (TG, CLK high) -> X
*   OAI21(M, SCE; CLK) -> GCLKN -> GCLK
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   GATE buffer MMN1/MMP1 and input gate MMN2/MMP2 0.42/0.50: writability at -40 C, where the hvt
*     pfet is weakest; 0.50 is the library's largest transmission-gate pfet
*   forward inverter MMN3/MMP3 0.42/0.50 drives the feedback inverter and one OAI input pair
*   feedback inverter MMN4/MMP4 and feedback gate MMN5/MMP5 at the minimum 0.36/0.42: hold with CLK
*     stopped high at 125 C only has to beat the leakage of the off input gate
*   OAI nfets MMN6 (CLK, next to GCLKN: the late input nearest the output), MMN7 (M) and MMN8 (SCE)
*     0.42: the enabled pull-down is two 0.42 in series, as in the library's 1x NAND
*   OAI CLK pfet MMP6 0.64, as in the 1x NAND: it alone raises GCLKN at every falling CLK edge
*   OAI M and SCE pfets MMP7/MMP8 at the minimum 0.42 in series: they only keep GCLKN high while CLK is
*     high and the gate is disabled, as M cannot move then (the latch is closed) and SCE is static;
*     they never raise GCLKN in use, and their one load is the charge GCLKN shares with NS when CLK
*     rises on a disabled gate (the bench's disabled rising edge: GCLK stays low)
*   output inverter MMN9/MMP9 0.54/1.12, a 1x drive
*   clock inverter MMN0/MMP0 0.42/0.64: CLKN drives one gate of each transmission gate
* No glitch: while CLK is high the input gate is off and GATE may move freely; at the falling edge the
* latch opens while the OAI already sees CLK low.  SCE must not move while CLK is high.
.SUBCKT ob_sdlclkp_post_case CLK GATE SCE VGND VNB VPB VPWR GCLK
MMN0 CLKN CLK VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 CLKN CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN1 GATEB GATE VGND VNB nfet_01v8 W=0.42 L=0.15
MMP1 GATEB GATE VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN2 X CLKN GATEB VNB nfet_01v8 W=0.42 L=0.15
MMP2 X CLK GATEB VPB pfet_01v8_hvt W=0.50 L=0.15
MMN3 M X VGND VNB nfet_01v8 W=0.42 L=0.15
MMP3 M X VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN4 FB M VGND VNB nfet_01v8 W=0.36 L=0.15
MMP4 FB M VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN5 X CLK FB VNB nfet_01v8 W=0.36 L=0.15
MMP5 X CLKN FB VPB pfet_01v8_hvt W=0.42 L=0.15
MMN6 GCLKN CLK NS VNB nfet_01v8 W=0.42 L=0.15
MMN7 NS M VGND VNB nfet_01v8 W=0.42 L=0.15
MMN8 NS SCE VGND VNB nfet_01v8 W=0.42 L=0.15
MMP6 GCLKN CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMP7 GCLKN M PS VPB pfet_01v8_hvt W=0.42 L=0.15
MMP8 PS SCE VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN9 GCLK GCLKN VGND VNB nfet_01v8 W=0.54 L=0.15
MMP9 GCLK GCLKN VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
