* test case: two unrelated inverters in one cell; each stack needs one diffusion break
.SUBCKT ob_two_inv_case A B VGND VNB VPB VPWR Y Z
MMN0 Y A VGND VNB nfet_01v8 W=0.54 L=0.15
MMN1 Z B VGND VNB nfet_01v8 W=0.54 L=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
MMP1 Z B VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
