* test case: scan D latch, Q = (SCE ? SCD : D) while GATE is high, held while GATE is low (24 devices)
* The scan multiplexer is an and-or-invert gate in front of a static multiplexer latch (Rabaey, Digital
* Integrated Circuits, 7.2.3): MB = !(D & SCEN | SCD & SCE), with SCEN = !SCE, is passed to the
* storage node X while GATE is high; the loop X -> XB -> FB -> X is closed by a second transmission gate
* while GATE is low.  MB is always driven (one of its two and-terms selects), so the latch never
* samples a floating input.  X = !M and Q = !X = M, M = SCE ? SCD : D.
*   SCE -> SCEN        the multiplexer's second select phase
*   GATE -> GN -> G    clock phases made inside: GATE sees one inverter's gates only
*   AOI22(D, SCEN, SCD, SCE) -> MB -> (TG, GATE high) -> X -> XB -> FB -> (TG, GATE low) -> X;  X -> Q
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   AOI nfets MMN1-MMN4 0.64, in two series pairs (D next to MB in its pair, SCD in the other: the data
*     are late, the select is static in use): each pair is about one 0.32 nfet, still pulling MB down
*     faster than the pull-up network pulls it up
*   AOI pfets MMP1-MMP4 1.00: every pull-up path is two in series, about one 0.50 pfet, the
*     input-buffer pfet of the library's latches; D and SCEN next to MB
*   input gate MMN7/MMP7 0.42/0.50: writability at -40 C, where the hvt pfet is weakest; 0.50 is the
*     library's largest transmission-gate pfet; the feedback gate is off while it writes
*   loop inverters MMN8/MMP8 (XB) and MMN9/MMP9 (FB) and feedback gate MMN10/MMP10 at the minimum
*     0.36/0.42: neither inverter drives anything outside the loop (Q's inverter hangs on X), and hold
*     with GATE stopped low at 125 C only has to beat the leakage of the off input gate
*   SCE inverter MMN0/MMP0 0.42/0.50 drives one nfet and one pfet of the AOI (1.64 um of gate)
*   output inverter MMN11/MMP11 0.54/1.12, a 1x drive
*   clock inverters MMN5/MMP5, MMN6/MMP6 0.42/0.64: G and GN each drive two transmission-gate gates
.SUBCKT ob_sdlxtp_case D GATE SCD SCE VGND VNB VPB VPWR Q
MMN0 SCEN SCE VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 SCEN SCE VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN1 MB D N1 VNB nfet_01v8 W=0.64 L=0.15
MMN2 N1 SCEN VGND VNB nfet_01v8 W=0.64 L=0.15
MMN3 MB SCD N2 VNB nfet_01v8 W=0.64 L=0.15
MMN4 N2 SCE VGND VNB nfet_01v8 W=0.64 L=0.15
MMP1 MB D PM VPB pfet_01v8_hvt W=1.00 L=0.15
MMP2 MB SCEN PM VPB pfet_01v8_hvt W=1.00 L=0.15
MMP3 PM SCD VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMP4 PM SCE VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMN5 GN GATE VGND VNB nfet_01v8 W=0.42 L=0.15
MMP5 GN GATE VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN6 G GN VGND VNB nfet_01v8 W=0.42 L=0.15
MMP6 G GN VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN7 X G MB VNB nfet_01v8 W=0.42 L=0.15
MMP7 X GN MB VPB pfet_01v8_hvt W=0.50 L=0.15
MMN8 XB X VGND VNB nfet_01v8 W=0.36 L=0.15
MMP8 XB X VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN9 FB XB VGND VNB nfet_01v8 W=0.36 L=0.15
MMP9 FB XB VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN10 X GN FB VNB nfet_01v8 W=0.36 L=0.15
MMP10 X G FB VPB pfet_01v8_hvt W=0.42 L=0.15
MMN11 Q X VGND VNB nfet_01v8 W=0.54 L=0.15
MMP11 Q X VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
