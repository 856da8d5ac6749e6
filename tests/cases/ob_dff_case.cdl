* test case: transmission-gate master-slave flip-flop, Q = D at the rising edge of CLK (22 devices)
* CK_B and CK from two clock inverters inside.  Master (transparent while CLK low): TG D -> M1,
* inverter M1 -> M2, weak feedback inverter M2 -> M3 and weak feedback TG M3 -> M1 (on while CLK high).
* Slave (transparent while CLK high): TG M2 -> S1, inverter S1 -> S2, weak feedback inverter S2 -> S3
* and weak feedback TG S3 -> S1 (on while CLK low).  Output inverter S1 -> Q (Q = D).
* Every pfet on a transmission-gate net (the TGs and the inverters driving M2, M3, S3) is at most 0.50 um.
.SUBCKT ob_dff_case CLK D Q VGND VNB VPB VPWR
MMN0 CK_B CLK VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 CK_B CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN1 CK CK_B VGND VNB nfet_01v8 W=0.42 L=0.15
MMP1 CK CK_B VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN2 M1 CK_B D VNB nfet_01v8 W=0.42 L=0.15
MMP2 M1 CK D VPB pfet_01v8_hvt W=0.50 L=0.15
MMN3 M2 M1 VGND VNB nfet_01v8 W=0.42 L=0.15
MMP3 M2 M1 VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN4 M3 M2 VGND VNB nfet_01v8 W=0.36 L=0.15
MMP4 M3 M2 VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN5 M1 CK M3 VNB nfet_01v8 W=0.36 L=0.15
MMP5 M1 CK_B M3 VPB pfet_01v8_hvt W=0.42 L=0.15
MMN6 S1 CK M2 VNB nfet_01v8 W=0.42 L=0.15
MMP6 S1 CK_B M2 VPB pfet_01v8_hvt W=0.50 L=0.15
MMN7 S2 S1 VGND VNB nfet_01v8 W=0.42 L=0.15
MMP7 S2 S1 VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN8 S3 S2 VGND VNB nfet_01v8 W=0.36 L=0.15
MMP8 S3 S2 VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN9 S1 CK_B S3 VNB nfet_01v8 W=0.36 L=0.15
MMP9 S1 CK S3 VPB pfet_01v8_hvt W=0.42 L=0.15
MMN10 Q S1 VGND VNB nfet_01v8 W=0.54 L=0.15
MMP10 Q S1 VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
.ENDS
