* bad input: a device line with a missing node
.SUBCKT bad_malformed A VGND VNB VPB VPWR Y
MMN0 Y A VGND nfet_01v8 W=0.54 L=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
