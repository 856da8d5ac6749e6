* test case: scan flip-flop, Q = (SCE ? SCD : D) at the rising CLK edge (28 devices)
* A transmission-gate scan multiplexer in front of a transmission-gate master-slave flip-flop made
* of two static multiplexer latches (Rabaey, Digital Integrated Circuits, 7.2.3).  Mux: TG D -> MX
* while SCE is low, TG SCD -> MX while SCE is high; exactly one is on, so MX is never left floating.
* Master, transparent while CLK is low: TG MX -> M1, inverter M1 -> M2, minimum feedback inverter
* M2 -> M3, feedback TG M3 -> M1 (on while CLK is high).  Slave, transparent while CLK is high: TG
* M2 -> S1, inverter S1 -> S2, minimum feedback inverter S2 -> S3, feedback TG S3 -> S1 (on while CLK
* is low).  Output inverter S1 -> Q: M1 = MX, M2 = S1 = !MX, Q = !S1 = MX.
*   SCE -> SCEN        the mux's second select phase
*   CLK -> CKN -> CK   both clock phases made inside: CLK sees one inverter's gates only
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   mux gates MMN1/MMP1, MMN2/MMP2 and the master's input gate MMN5/MMP5 0.42/0.50: two gates in
*     series write M1, which no keeper fights (the master's feedback gate is off); 0.50 is the
*     library's largest transmission-gate pfet
*   SCE inverter MMN0/MMP0 0.42/0.50 drives two transmission-gate gates
*   forward inverters MMN6/MMP6 (drives the slave's input gate and the master's feedback inverter)
*     and MMN10/MMP10 0.42/0.50; slave input gate MMN9/MMP9 0.42/0.50
*   feedback inverters and feedback gates at the minimum 0.36/0.42: hold only has to beat the leakage
*     of the off input gate
*   output inverter MMN13/MMP13 0.54/1.12, a 1x drive
*   clock inverters MMN3/MMP3, MMN4/MMP4 0.42/0.64: CKN and CK each drive four transmission-gate gates
.SUBCKT ob_sdff_case CLK D SCD SCE VGND VNB VPB VPWR Q
MMN0 SCEN SCE VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 SCEN SCE VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN1 MX SCEN D VNB nfet_01v8 W=0.42 L=0.15
MMP1 MX SCE D VPB pfet_01v8_hvt W=0.50 L=0.15
MMN2 MX SCE SCD VNB nfet_01v8 W=0.42 L=0.15
MMP2 MX SCEN SCD VPB pfet_01v8_hvt W=0.50 L=0.15
MMN3 CKN CLK VGND VNB nfet_01v8 W=0.42 L=0.15
MMP3 CKN CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN4 CK CKN VGND VNB nfet_01v8 W=0.42 L=0.15
MMP4 CK CKN VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN5 M1 CKN MX VNB nfet_01v8 W=0.42 L=0.15
MMP5 M1 CK MX VPB pfet_01v8_hvt W=0.50 L=0.15
MMN6 M2 M1 VGND VNB nfet_01v8 W=0.42 L=0.15
MMP6 M2 M1 VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN7 M3 M2 VGND VNB nfet_01v8 W=0.36 L=0.15
MMP7 M3 M2 VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN8 M1 CK M3 VNB nfet_01v8 W=0.36 L=0.15
MMP8 M1 CKN M3 VPB pfet_01v8_hvt W=0.42 L=0.15
MMN9 S1 CK M2 VNB nfet_01v8 W=0.42 L=0.15
MMP9 S1 CKN M2 VPB pfet_01v8_hvt W=0.50 L=0.15
MMN10 S2 S1 VGND VNB nfet_01v8 W=0.42 L=0.15
MMP10 S2 S1 VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN11 S3 S2 VGND VNB nfet_01v8 W=0.36 L=0.15
MMP11 S3 S2 VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN12 S1 CKN S3 VNB nfet_01v8 W=0.36 L=0.15
MMP12 S1 CK S3 VPB pfet_01v8_hvt W=0.42 L=0.15
MMN13 Q S1 VGND VNB nfet_01v8 W=0.54 L=0.15
MMP13 Q S1 VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
