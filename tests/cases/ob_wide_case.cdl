* test case: devices wider than the template's diffusion height are folded into fingers
.SUBCKT ob_wide_case A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 W=1.08 L=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt W=2.24 L=0.15
.ENDS
