* ob_inv_1: Y = !A
* Wp/Wn ~ 2 because the pfet is the high-Vt device (pfet_01v8_hvt).
.SUBCKT ob_inv_1 A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 W=0.54 L=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
