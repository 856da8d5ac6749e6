* test case: AND2 at drive 4, NAND2 then a wide output inverter folded into equal full-height fingers
* (nfet 2.18 um -> 4 x 0.545, pfet 4.96 um -> 4 x 1.24: exactly at the fold widths).  12 fingers.
.SUBCKT ob_and2_4_case A B VGND VNB VPB VPWR X
MMN0 n0 A n1 VNB nfet_01v8 W=0.54 L=0.15
MMN1 n1 B VGND VNB nfet_01v8 W=0.54 L=0.15
MMP0 n0 A VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMP1 n0 B VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMN2 X n0 VGND VNB nfet_01v8 W=2.18 L=0.15
MMP2 X n0 VPWR VPB pfet_01v8_hvt W=4.96 L=0.15
.ENDS
