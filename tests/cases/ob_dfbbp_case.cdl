* test case: transmission-gate master-slave flip-flop, rising edge, Q = D and Q_N = !D at the rising CLK edge (26 devices)
* Two static multiplexer latches (Rabaey, Digital Integrated Circuits, 7.2.3) in series.  Master,
* transparent while CLK is low: TG DB -> M1, inverter M1 -> M2, minimum feedback inverter M2 -> M3 and
* feedback TG M3 -> M1 (on while CLK is high).  Slave, transparent while CLK is high: TG M2 -> S1,
* inverter S1 -> S2, minimum feedback inverter S2 -> S3 and feedback TG S3 -> S1 (on while CLK is low).
* Each feedback gate is off while its input gate is on, so no write fights a keeper.
*   CLK -> CKN -> CK   both clock phases made inside: CLK sees one inverter's gates only, and the
*                      two phases of every transmission gate are close in time
*   D -> DB            D buffered: D sees gate capacitance only; its delay also adds hold margin
*   S2 -> Q, S1 -> Q_N both outputs buffered from the slave loop: DB = M1 = !D, M2 = S1 = D, S2 = !D,
*                      so Q = !S2 = D and Q_N = !S1 = !D
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   D buffer MMN2/MMP2 and the input gates MMN3/MMP3, MMN7/MMP7 0.42/0.50: writability at -40 C,
*     where the hvt pfet is weakest; 0.50 is the library's largest transmission-gate pfet
*   forward inverters MMN4/MMP4 (drives the slave's input gate and the master's feedback inverter) and
*     MMN8/MMP8 (drives Q's inverter and the slave's feedback inverter) 0.42/0.50
*   feedback inverters and feedback gates at the minimum 0.36/0.42: hold only has to beat the leakage
*     of the off input gate
*   output inverters MMN11/MMP11 (Q) and MMN12/MMP12 (Q_N) 0.54/1.12, a 1x drive
*   clock inverters 0.42/0.64: CKN and CK each drive four transmission-gate gates
.SUBCKT ob_dfbbp_case CLK D VGND VNB VPB VPWR Q Q_N
MMN0 CKN CLK VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 CKN CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN1 CK CKN VGND VNB nfet_01v8 W=0.42 L=0.15
MMP1 CK CKN VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN2 DB D VGND VNB nfet_01v8 W=0.42 L=0.15
MMP2 DB D VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN3 M1 CKN DB VNB nfet_01v8 W=0.42 L=0.15
MMP3 M1 CK DB VPB pfet_01v8_hvt W=0.50 L=0.15
MMN4 M2 M1 VGND VNB nfet_01v8 W=0.42 L=0.15
MMP4 M2 M1 VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN5 M3 M2 VGND VNB nfet_01v8 W=0.36 L=0.15
MMP5 M3 M2 VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN6 M1 CK M3 VNB nfet_01v8 W=0.36 L=0.15
MMP6 M1 CKN M3 VPB pfet_01v8_hvt W=0.42 L=0.15
MMN7 S1 CK M2 VNB nfet_01v8 W=0.42 L=0.15
MMP7 S1 CKN M2 VPB pfet_01v8_hvt W=0.50 L=0.15
MMN8 S2 S1 VGND VNB nfet_01v8 W=0.42 L=0.15
MMP8 S2 S1 VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN9 S3 S2 VGND VNB nfet_01v8 W=0.36 L=0.15
MMP9 S3 S2 VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN10 S1 CKN S3 VNB nfet_01v8 W=0.36 L=0.15
MMP10 S1 CK S3 VPB pfet_01v8_hvt W=0.42 L=0.15
MMN11 Q S2 VGND VNB nfet_01v8 W=0.54 L=0.15
MMP11 Q S2 VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
MMN12 Q_N S1 VGND VNB nfet_01v8 W=0.54 L=0.15
MMP12 Q_N S1 VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
