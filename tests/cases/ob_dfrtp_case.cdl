* test case: master-slave flip-flop with active-low asynchronous reset, Q = D at the rising CLK edge, Q = 0 while RESET_B is low (26 devices)
* Two static multiplexer latches (Rabaey, Digital Integrated Circuits, 7.2.3) in series, with the reset
* in the master's forward path and in the slave's feedback path.  Master, transparent while CLK is low:
* TG D -> M1, NAND(M1, RESET_B) -> M2, minimum feedback inverter M2 -> M3 and feedback TG M3 -> M1 (on
* while CLK is high).  Slave, transparent while CLK is high: TG M2 -> S1, minimum inverter S1 -> S2,
* NAND(S2, RESET_B) -> S3 and feedback TG S3 -> S1 (on while CLK is low).  Output inverter S1 -> Q.
* RESET_B high: both NANDs are inverters, M1 = D, M2 = S1 = !D, Q = D.  RESET_B low: M2 = 1 and S3 = 1,
* so S1 = 1 whichever of its two gates is on, and Q = 0 at once in either phase of CLK; with CLK high
* the master's loop settles on M3 = 0 -> M1 = 0, which agrees with M2 = 1 once RESET_B rises again,
* and with CLK low the slave's loop holds S1 = 1 by itself, so releasing the reset moves nothing.
* The reset never fights a keeper: each NAND is forced by its own reset pfet.
*   CLK -> CKN -> CK   both clock phases made inside: CLK sees one inverter's gates only
*   D -> (TG, CLK low) -> M1 -> NAND -> M2 -> M3 -> (TG, CLK high) -> M1
*   M2 -> (TG, CLK high) -> S1 -> S2 -> NAND -> S3 -> (TG, CLK low) -> S1;  S1 -> Q
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   master input gate MMN2/MMP2 and slave input gate MMN7/MMP7 0.42/0.50: writability at -40 C,
*     where the hvt pfet is weakest; 0.50 is the library's largest transmission-gate pfet; neither
*     gate ever meets a keeper that is on (each feedback gate is off while its input gate is on)
*   master NAND MMN3/MMN4 0.64 in series (M1 next to M2, the late input nearest the output) and the
*     M1 pfet MMP3 0.50: the forward stage of the master, it drives the slave's input gate and the
*     master's feedback inverter; the series pair (about one 0.32 nfet) pulls M2 down faster than the
*     0.50 hvt pfet pulls it up
*   master reset pfet MMP4 0.42, the minimum: it only pulls M2 up while RESET_B is low, against
*     nothing (the NAND's nfet stack is cut by MMN4), and the reset is not timed
*   feedback inverters MMN5/MMP5 (master) and MMN8/MMP8 (slave: S2 drives the slave NAND alone), the
*     slave NAND MMN9/MMN10/MMP9/MMP10 and the feedback gates MMN6/MMP6, MMN11/MMP11 at the minimum
*     0.36/0.42: hold with the clock stopped at 125 C only has to beat the leakage of the off input
*     gate, and a light loop keeps M1 and S1 quick to write; the slave NAND's reset pfet MMP10 charges
*     S1 through the feedback gate while CLK is low, when the slave's input gate is off
*   output inverter MMN12/MMP12 0.54/1.12, a 1x drive
*   clock inverters MMN0/MMP0, MMN1/MMP1 0.42/0.64: CKN and CK each drive four transmission-gate gates
.SUBCKT ob_dfrtp_case CLK D RESET_B VGND VNB VPB VPWR Q
MMN0 CKN CLK VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 CKN CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN1 CK CKN VGND VNB nfet_01v8 W=0.42 L=0.15
MMP1 CK CKN VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN2 M1 CKN D VNB nfet_01v8 W=0.42 L=0.15
MMP2 M1 CK D VPB pfet_01v8_hvt W=0.50 L=0.15
MMN3 M2 M1 NM VNB nfet_01v8 W=0.64 L=0.15
MMN4 NM RESET_B VGND VNB nfet_01v8 W=0.64 L=0.15
MMP3 M2 M1 VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMP4 M2 RESET_B VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN5 M3 M2 VGND VNB nfet_01v8 W=0.36 L=0.15
MMP5 M3 M2 VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN6 M1 CK M3 VNB nfet_01v8 W=0.36 L=0.15
MMP6 M1 CKN M3 VPB pfet_01v8_hvt W=0.42 L=0.15
MMN7 S1 CK M2 VNB nfet_01v8 W=0.42 L=0.15
MMP7 S1 CKN M2 VPB pfet_01v8_hvt W=0.50 L=0.15
MMN8 S2 S1 VGND VNB nfet_01v8 W=0.36 L=0.15
MMP8 S2 S1 VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN9 S3 S2 NS VNB nfet_01v8 W=0.36 L=0.15
MMN10 NS RESET_B VGND VNB nfet_01v8 W=0.36 L=0.15
MMP9 S3 S2 VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMP10 S3 RESET_B VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN11 S1 CKN S3 VNB nfet_01v8 W=0.36 L=0.15
MMP11 S1 CK S3 VPB pfet_01v8_hvt W=0.42 L=0.15
MMN12 Q S1 VGND VNB nfet_01v8 W=0.54 L=0.15
MMP12 Q S1 VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
