* test case: AND-OR-invert Y = !((A1&A2)|B1): series-parallel N, parallel-series P, asymmetric inputs
.SUBCKT ob_aoi21_case A1 A2 B1 VGND VNB VPB VPWR Y
MMN0 Y A1 n1 VNB nfet_01v8 W=0.54 L=0.15
MMN1 n1 A2 VGND VNB nfet_01v8 W=0.54 L=0.15
MMN2 Y B1 VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 p1 A1 VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMP1 p1 A2 VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMP2 Y B1 p1 VPB pfet_01v8_hvt W=1.00 L=0.15
.ENDS
