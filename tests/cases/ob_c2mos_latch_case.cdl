* test case: clocked-CMOS (C2MOS) latch Q = D while CLK is high, held while CLK is low (two clocked stacks)
* CLK_B from an inverter inside; C2MOS input stage D -> X (on while CLK high); weak C2MOS feedback
* Q -> X (on while CLK low); output inverter X -> Q.  Clocked-stage pfets at most 0.50 um.  12 devices.
.SUBCKT ob_c2mos_latch_case CLK D Q VGND VNB VPB VPWR
MMN0 CLK_B CLK VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 CLK_B CLK VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN1 n1 D VGND VNB nfet_01v8 W=0.42 L=0.15
MMN2 X CLK n1 VNB nfet_01v8 W=0.42 L=0.15
MMP1 p1 D VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMP2 X CLK_B p1 VPB pfet_01v8_hvt W=0.50 L=0.15
MMN3 n2 Q VGND VNB nfet_01v8 W=0.36 L=0.15
MMN4 X CLK_B n2 VNB nfet_01v8 W=0.36 L=0.15
MMP3 p2 Q VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMP4 X CLK p2 VPB pfet_01v8_hvt W=0.42 L=0.15
MMN5 Q X VGND VNB nfet_01v8 W=0.54 L=0.15
MMP5 Q X VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
.ENDS
