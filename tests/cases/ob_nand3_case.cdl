* test case: 3-input NAND, three-high series N stack (two internal nodes), three parallel P
.SUBCKT ob_nand3_case A B C VGND VNB VPB VPWR Y
MMN0 Y A n1 VNB nfet_01v8 W=0.54 L=0.15
MMN1 n1 B n2 VNB nfet_01v8 W=0.54 L=0.15
MMN2 n2 C VGND VNB nfet_01v8 W=0.54 L=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt W=0.74 L=0.15
MMP1 Y B VPWR VPB pfet_01v8_hvt W=0.74 L=0.15
MMP2 Y C VPWR VPB pfet_01v8_hvt W=0.74 L=0.15
.ENDS
