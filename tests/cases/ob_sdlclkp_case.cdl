* test case: scan-enable integrated clock gate, GCLK = CLK & (GATE | SCE) latched while CLK is high (20 devices)
* The enable is GATE OR SCE (scan enable opens the gate in test mode).  A NOR of GATE and SCE takes the
* place of a plain input buffer: its output EB = !(GATE | SCE) is the latch's inverted input, a
* transmission gate passes EB to the storage node X while CLK is low, and the forward inverter turns
* X back into M = GATE | SCE.  The latch is a static multiplexer latch (Rabaey, Digital Integrated
* Circuits, 7.2.3): a second transmission gate closes X -> M -> FB -> X while CLK is high, when the
* input gate is off, so the feedback never fights the write.  GCLK = CLK & M is a NAND and an inverter.
*   CLK -> CLKN        the second clock phase, made inside; CLK itself drives the other phase
*   NOR(GATE, SCE) -> EB -> (TG, CLK low) -> X -> M -> FB -> (TG, CLK high) -> X
*   NAND(CLK, M) -> GCLKN -> GCLK
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   NOR MMN1/MMN2 0.42 each (in parallel, each one alone pulls EB down like a 0.42 buffer) and
*     MMP1/MMP2 1.00 each (in series, the pair about one 0.50 pfet, the input-buffer pfet of the
*     library's latches); GATE is on the pfet next to EB, as it is the late input, SCE is static
*   input gate MMN3/MMP3 0.42/0.50: writability at -40 C, where the hvt pfet is weakest; 0.50 is
*     the library's largest transmission-gate pfet
*   forward inverter MMN4/MMP4 0.42/0.50 drives the feedback inverter and one NAND input
*   feedback inverter MMN5/MMP5 and feedback gate MMN6/MMP6 at the minimum 0.36/0.42: hold only has
*     to beat the leakage of the off input gate, and a light loop keeps X fast to write
*   NAND MMN7/MMN8 0.42 in series (CLK next to GCLKN, the late input nearest the output) and
*     MMP7/MMP8 0.64, into the output inverter's 1.66 um of gate
*   output inverter MMN9/MMP9 0.54/1.12, a 1x drive
*   clock inverter MMN0/MMP0 0.42/0.64: CLKN drives one gate of each transmission gate
* No glitch: while CLK is high the input gate is off and GATE/SCE may move freely; at the falling
* edge the latch opens while the NAND already sees CLK low.
.SUBCKT ob_sdlclkp_case CLK GATE SCE VGND VNB VPB VPWR GCLK
MMN0 CLKN CLK VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 CLKN CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN1 EB GATE VGND VNB nfet_01v8 W=0.42 L=0.15
MMN2 EB SCE VGND VNB nfet_01v8 W=0.42 L=0.15
MMP1 EB GATE PS VPB pfet_01v8_hvt W=1.00 L=0.15
MMP2 PS SCE VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMN3 X CLKN EB VNB nfet_01v8 W=0.42 L=0.15
MMP3 X CLK EB VPB pfet_01v8_hvt W=0.50 L=0.15
MMN4 M X VGND VNB nfet_01v8 W=0.42 L=0.15
MMP4 M X VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN5 FB M VGND VNB nfet_01v8 W=0.36 L=0.15
MMP5 FB M VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN6 X CLK FB VNB nfet_01v8 W=0.36 L=0.15
MMP6 X CLKN FB VPB pfet_01v8_hvt W=0.42 L=0.15
MMN7 GCLKN CLK NS VNB nfet_01v8 W=0.42 L=0.15
MMN8 NS M VGND VNB nfet_01v8 W=0.42 L=0.15
MMP7 GCLKN CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMP8 GCLKN M VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN9 GCLK GCLKN VGND VNB nfet_01v8 W=0.54 L=0.15
MMP9 GCLK GCLKN VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
