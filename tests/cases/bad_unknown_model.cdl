* bad input: a model the template does not draw
.SUBCKT bad_unknown_model A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 W=0.54 L=0.15
MMP0 Y A VPWR VPB pfet_01v8_lvt W=1.12 L=0.15
.ENDS
