* test case: master-slave flip-flop with active-low asynchronous set, Q = D and Q_N = !D at the rising CLK edge, Q = 1 while SET_B is low (28 devices)
* Two static multiplexer latches (Rabaey, Digital Integrated Circuits, 7.2.3) in series behind a D
* buffer, the set in the master's forward path and in the slave's feedback path.  Master, transparent
* while CLK is low: TG DB -> M1, NAND(M1, SET_B) -> M2, minimum feedback inverter M2 -> M3 and feedback
* TG M3 -> M1 (on while CLK is high).  Slave, transparent while CLK is high: TG M2 -> S1, inverter
* S1 -> S2, minimum NAND(S2, SET_B) -> S3 and feedback TG S3 -> S1 (on while CLK is low).
* SET_B high: DB = M1 = !D, M2 = S1 = D, S2 = !D, so Q = !S2 = D and Q_N = !S1 = !D.  SET_B low: M2 = 1
* and S3 = 1, so S1 = 1 whichever of its gates is on: Q = 1, Q_N = 0 at once in either phase of CLK;
* with CLK high the master's loop settles on M3 = 0 -> M1 = 0, which agrees with M2 = 1 once SET_B
* rises, and with CLK low the slave's loop holds S1 = 1 by itself, so releasing the set moves nothing.
* Each NAND is forced by its own set pfet: no fight with a keeper.
* One clock inverter only: CLK itself drives one gate of every transmission gate and CLKN the other.
*   CLK -> CLKN;  D -> DB -> (TG, CLK low) -> M1 -> NAND -> M2 -> M3 -> (TG, CLK high) -> M1
*   M2 -> (TG, CLK high) -> S1 -> S2 -> NAND -> S3 -> (TG, CLK low) -> S1;  S2 -> Q, S1 -> Q_N
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   D buffer MMN1/MMP1 and the input gates MMN2/MMP2 (master), MMN7/MMP7 (slave) 0.42/0.50:
*     writability at -40 C, where the hvt pfet is weakest; 0.50 is the library's largest
*     transmission-gate pfet; no input gate ever meets a keeper that is on
*   master NAND MMN3/MMN4 0.64 in series (M1 next to M2, the late input nearest the output) and the
*     M1 pfet MMP3 0.50: it drives the slave's input gate and the master's feedback inverter; the
*     series pair (about one 0.32 nfet) pulls M2 down faster than the 0.50 hvt pfet pulls it up
*   master set pfet MMP4 0.42, the minimum: it pulls M2 up against nothing (MMN4 cuts the stack)
*   slave forward inverter MMN8/MMP8 0.42/0.50 drives Q's inverter and the slave NAND
*   master feedback inverter MMN5/MMP5, slave NAND MMN9/MMN10/MMP9/MMP10 and the feedback gates
*     MMN6/MMP6, MMN11/MMP11 at the minimum 0.36/0.42: hold with the clock stopped at 125 C only has to
*     beat the leakage of the off input gate; the slave NAND's set pfet MMP10 charges S1 through the
*     feedback gate while CLK is low, when the slave's input gate is off
*   output inverters MMN12/MMP12 (Q) and MMN13/MMP13 (Q_N) 0.54/1.12, a 1x drive
*   clock inverter MMN0/MMP0 0.42/0.64: CLKN drives four transmission-gate gates
.SUBCKT ob_dfsbp_case CLK D SET_B VGND VNB VPB VPWR Q Q_N
MMN0 CLKN CLK VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 CLKN CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN1 DB D VGND VNB nfet_01v8 W=0.42 L=0.15
MMP1 DB D VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN2 M1 CLKN DB VNB nfet_01v8 W=0.42 L=0.15
MMP2 M1 CLK DB VPB pfet_01v8_hvt W=0.50 L=0.15
MMN3 M2 M1 NM VNB nfet_01v8 W=0.64 L=0.15
MMN4 NM SET_B VGND VNB nfet_01v8 W=0.64 L=0.15
MMP3 M2 M1 VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMP4 M2 SET_B VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN5 M3 M2 VGND VNB nfet_01v8 W=0.36 L=0.15
MMP5 M3 M2 VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN6 M1 CLK M3 VNB nfet_01v8 W=0.36 L=0.15
MMP6 M1 CLKN M3 VPB pfet_01v8_hvt W=0.42 L=0.15
MMN7 S1 CLK M2 VNB nfet_01v8 W=0.42 L=0.15
MMP7 S1 CLKN M2 VPB pfet_01v8_hvt W=0.50 L=0.15
MMN8 S2 S1 VGND VNB nfet_01v8 W=0.42 L=0.15
MMP8 S2 S1 VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN9 S3 S2 NS VNB nfet_01v8 W=0.36 L=0.15
MMN10 NS SET_B VGND VNB nfet_01v8 W=0.36 L=0.15
MMP9 S3 S2 VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMP10 S3 SET_B VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN11 S1 CLKN S3 VNB nfet_01v8 W=0.36 L=0.15
MMP11 S1 CLK S3 VPB pfet_01v8_hvt W=0.42 L=0.15
MMN12 Q S2 VGND VNB nfet_01v8 W=0.54 L=0.15
MMP12 Q S2 VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
MMN13 Q_N S1 VGND VNB nfet_01v8 W=0.54 L=0.15
MMP13 Q_N S1 VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
