* test case: an inverter beside a transmission gate that shares no net with it: one break per stack
.SUBCKT ob_break_case A D G GB Q VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 W=0.54 L=0.15
MMN1 Q G D VNB nfet_01v8 W=0.42 L=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
MMP1 Q GB D VPB pfet_01v8_hvt W=0.84 L=0.15
.ENDS
