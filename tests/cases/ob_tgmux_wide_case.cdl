* test case: 2:1 transmission-gate multiplexer behind strong input buffers, Y = S ? B : A (12 devices)
* Each buffer's pfet (1.00) is wider than a split column's P finger may be (rules.pfet_split_width):
* the transmission gates' columns are split (S on one finger, SN on the other), so a buffer sharing
* its node with a gate of them sits a split step away (obtrace/gaps.py) or across a lane.
*   S -> SN            the second select phase
*   A -> AB, B -> BB   buffered inputs; AB passes to YB while S is low, BB while S is high
*   YB -> Y            the output inverter
.SUBCKT ob_tgmux_wide_case A B S VGND VNB VPB VPWR Y
MN0 SN S VGND VNB nfet_01v8 W=0.42 L=0.15
MP0 SN S VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MN1 AB A VGND VNB nfet_01v8 W=0.42 L=0.15
MP1 AB A VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MN2 BB B VGND VNB nfet_01v8 W=0.42 L=0.15
MP2 BB B VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MN3 YB SN AB VNB nfet_01v8 W=0.42 L=0.15
MP3 YB S AB VPB pfet_01v8_hvt W=0.50 L=0.15
MN4 YB S BB VNB nfet_01v8 W=0.42 L=0.15
MP4 YB SN BB VPB pfet_01v8_hvt W=0.50 L=0.15
MN5 Y YB VGND VNB nfet_01v8 W=0.54 L=0.15
MP5 Y YB VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
