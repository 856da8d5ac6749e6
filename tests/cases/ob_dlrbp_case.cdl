* test case: D latch with active-low asynchronous reset, Q and Q_N, transparent while GATE is high (22 devices)
* RESET_B low forces Q = 0, Q_N = 1 whether the latch is open or closed.  The latch is a static
* multiplexer latch (Rabaey, Digital Integrated Circuits, 7.2.3) with a NAND in the input path and a
* NAND in the loop: DB = NAND(D, RESET_B) is passed to the storage node X while GATE is high, and
* FB = NAND(XB, RESET_B) is passed back to X while GATE is low.  With RESET_B low both NANDs give 1,
* so X = 1 in either phase and the two never disagree across a GATE edge; with RESET_B high they are
* inverters and the cell is a plain latch, X = !D.
*   GATE -> GN -> G    clock phases made inside: GATE sees one inverter's gates only
*   NAND(D, RESET_B) -> DB -> (TG, GATE high) -> X -> XB -> NAND(XB, RESET_B) -> FB -> (TG, GATE low) -> X
*   X -> Q, XB -> Q_N  each output buffered from the loop
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   input NAND MMN2/MMN3 0.64 in series (D next to DB, the late input nearest the output) and
*     MMP2/MMP3 0.50: the series pair (about one 0.32 nfet) still pulls DB down faster than one
*     0.50 hvt pfet pulls it up; the pfets match the 0.50 input-buffer pfet of the library's latches
*   input gate MMN4/MMP4 0.42/0.50: writability at -40 C; 0.50 is the library's largest
*     transmission-gate pfet
*   forward inverter MMN5/MMP5 0.42/0.50 drives the loop NAND and the Q_N inverter
*   loop NAND MMN6/MMN7/MMP6/MMP7 and feedback gate MMN8/MMP8 at the minimum 0.36/0.42, as keepers:
*     the feedback gate is off while the input gate writes, so nothing fights the write; the loop
*     NAND's reset pfet MMP7 only has to charge X through the feedback gate while the latch is closed
*   output inverters MMN9/MMP9 (Q) and MMN10/MMP10 (Q_N) 0.54/1.12, a 1x drive
*   clock inverters 0.42/0.64: G and GN each drive two transmission gates
.SUBCKT ob_dlrbp_case D GATE RESET_B VGND VNB VPB VPWR Q Q_N
MMN0 GN GATE VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 GN GATE VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN1 G GN VGND VNB nfet_01v8 W=0.42 L=0.15
MMP1 G GN VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN2 DB D NI VNB nfet_01v8 W=0.64 L=0.15
MMN3 NI RESET_B VGND VNB nfet_01v8 W=0.64 L=0.15
MMP2 DB D VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMP3 DB RESET_B VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN4 X G DB VNB nfet_01v8 W=0.42 L=0.15
MMP4 X GN DB VPB pfet_01v8_hvt W=0.50 L=0.15
MMN5 XB X VGND VNB nfet_01v8 W=0.42 L=0.15
MMP5 XB X VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN6 FB XB NF VNB nfet_01v8 W=0.36 L=0.15
MMN7 NF RESET_B VGND VNB nfet_01v8 W=0.36 L=0.15
MMP6 FB XB VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMP7 FB RESET_B VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN8 X GN FB VNB nfet_01v8 W=0.36 L=0.15
MMP8 X G FB VPB pfet_01v8_hvt W=0.42 L=0.15
MMN9 Q X VGND VNB nfet_01v8 W=0.54 L=0.15
MMP9 Q X VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
MMN10 Q_N XB VGND VNB nfet_01v8 W=0.54 L=0.15
MMP10 Q_N XB VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
