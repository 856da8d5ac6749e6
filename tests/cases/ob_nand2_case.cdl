* test case: 2-input NAND, series N stack (internal node needs no contact), parallel P
.SUBCKT ob_nand2_case A B VGND VNB VPB VPWR Y
MMN0 Y A n1 VNB nfet_01v8 W=0.54 L=0.15
MMN1 n1 B VGND VNB nfet_01v8 W=0.54 L=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt W=0.84 L=0.15
MMP1 Y B VPWR VPB pfet_01v8_hvt W=0.84 L=0.15
.ENDS
