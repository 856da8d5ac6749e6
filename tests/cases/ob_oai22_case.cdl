* test case: OR-AND-invert Y = !((A1|A2)&(B1|B2)): two parallel pairs in series (N), two series pairs in parallel (P)
.SUBCKT ob_oai22_case A1 A2 B1 B2 VGND VNB VPB VPWR Y
MMN0 Y A1 n1 VNB nfet_01v8 W=0.54 L=0.15
MMN1 Y A2 n1 VNB nfet_01v8 W=0.54 L=0.15
MMN2 n1 B1 VGND VNB nfet_01v8 W=0.54 L=0.15
MMN3 n1 B2 VGND VNB nfet_01v8 W=0.54 L=0.15
MMP0 p1 A1 VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMP1 Y A2 p1 VPB pfet_01v8_hvt W=1.00 L=0.15
MMP2 p2 B1 VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMP3 Y B2 p2 VPB pfet_01v8_hvt W=1.00 L=0.15
.ENDS
