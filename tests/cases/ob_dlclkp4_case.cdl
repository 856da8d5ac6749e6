* test case: integrated clock gate with a 4x output, GCLK = CLK & M, M = GATE latched while CLK is high (18 devices)
* The AND-type gate of ob_dlclkp_1 with a 4x driver: an enable latch transparent while CLK is low
* (static multiplexer latch, Rabaey, Digital Integrated Circuits, 7.2.3), then a NAND of CLK and M
* and an output inverter.  The wide output devices are written as one device each; the synthesiser
* folds them into fingers.
*   CLK -> CLKN; GATE -> GATEB -> (TG, CLK low) -> X -> M -> FB -> (TG, CLK high) -> X
*   NAND(CLK, M) -> GCLKN -> GCLK
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   output inverter MMN9/MMP9 2.16/4.48: four times the 0.54/1.12 of a 1x output, 6.64 um of gate
*   NAND MMN7/MMN8 0.84 in series and MMP7/MMP8 1.28: twice the 1x NAND (0.42/0.64), so the stage
*     effort steps about 2x then 3x from the NAND's inputs to GCLK instead of 4x in one stage
*   forward inverter MMN4/MMP4 0.64/0.84, the NAND's M driver: its load grows from 1.84 um (1x NAND
*     plus feedback inverter) to 2.90 um, so it grows about 1.5x
*   GATE buffer MMN2/MMP2 and input gate MMN3/MMP3 0.42/0.50: writability at -40 C; 0.50 is the
*     library's largest transmission-gate pfet; X now carries 1.48 um of forward-inverter gate
*   feedback inverter MMN5/MMP5 and feedback gate MMN6/MMP6 at the minimum 0.36/0.42: hold only has
*     to beat the leakage of the off input gate
*   clock inverter MMN0/MMP0 0.42/0.64: CLKN drives one gate of each transmission gate
* No glitch: while CLK is high the input gate is off; at the falling edge the latch opens while the
* NAND already sees CLK low.
.SUBCKT ob_dlclkp4_case CLK GATE VGND VNB VPB VPWR GCLK
MMN0 CLKN CLK VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 CLKN CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN2 GATEB GATE VGND VNB nfet_01v8 W=0.42 L=0.15
MMP2 GATEB GATE VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN3 X CLKN GATEB VNB nfet_01v8 W=0.42 L=0.15
MMP3 X CLK GATEB VPB pfet_01v8_hvt W=0.50 L=0.15
MMN4 M X VGND VNB nfet_01v8 W=0.64 L=0.15
MMP4 M X VPWR VPB pfet_01v8_hvt W=0.84 L=0.15
MMN5 FB M VGND VNB nfet_01v8 W=0.36 L=0.15
MMP5 FB M VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN6 X CLK FB VNB nfet_01v8 W=0.36 L=0.15
MMP6 X CLKN FB VPB pfet_01v8_hvt W=0.42 L=0.15
MMN7 GCLKN CLK NS VNB nfet_01v8 W=0.84 L=0.15
MMN8 NS M VGND VNB nfet_01v8 W=0.84 L=0.15
MMP7 GCLKN CLK VPWR VPB pfet_01v8_hvt W=1.28 L=0.15
MMP8 GCLKN M VPWR VPB pfet_01v8_hvt W=1.28 L=0.15
MMN9 GCLK GCLKN VGND VNB nfet_01v8 W=2.16 L=0.15
MMP9 GCLK GCLKN VPWR VPB pfet_01v8_hvt W=4.48 L=0.15
.ENDS
