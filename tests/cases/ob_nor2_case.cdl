* test case: 2-input NOR, parallel N, series P stack (internal node needs no contact)
.SUBCKT ob_nor2_case A B VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 W=0.42 L=0.15
MMN1 Y B VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 p1 A VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMP1 Y B p1 VPB pfet_01v8_hvt W=1.00 L=0.15
.ENDS
