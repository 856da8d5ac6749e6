* test case: transmission-gate 2:1 mux X = S ? A1 : A0 (split-gate columns: S on one half, S_B on the other)
* A0 and A1 are buffered (inverted) so they see only gate capacitance; S_B from an inverter inside;
* the output inverter restores the polarity and drives X.  The input inverters' pfets share diffusion
* with the transmission-gate pfets, so they are kept at 0.50 um like them.  12 devices.
.SUBCKT ob_mux2_case A0 A1 S VGND VNB VPB VPWR X
MMN0 S_B S VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 S_B S VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN1 A0_B A0 VGND VNB nfet_01v8 W=0.42 L=0.15
MMP1 A0_B A0 VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN2 A1_B A1 VGND VNB nfet_01v8 W=0.42 L=0.15
MMP2 A1_B A1 VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN3 M S_B A0_B VNB nfet_01v8 W=0.42 L=0.15
MMP3 M S A0_B VPB pfet_01v8_hvt W=0.50 L=0.15
MMN4 M S A1_B VNB nfet_01v8 W=0.42 L=0.15
MMP4 M S_B A1_B VPB pfet_01v8_hvt W=0.50 L=0.15
MMN5 X M VGND VNB nfet_01v8 W=0.54 L=0.15
MMP5 X M VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
.ENDS
