* bad input: an nfet narrower than difftap.2 allows even under areaid.standardc
.SUBCKT bad_narrow A VGND VNB VPB VPWR Y

MMN0 Y A VGND VNB nfet_01v8 W=0.30 L=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
