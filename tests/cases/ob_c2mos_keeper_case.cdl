* test case: clocked-CMOS (C2MOS) latch, 12 devices: a clock inverter, a tristate input stage D -> net7
* (on while CLK is high), a tristate keeper Q -> net7 (on while CLK is low) and an output inverter net7 -> Q;
* the clocked devices on either side of their stacks, the widths drawn at random on the grid.  One of
* 120 variants of this kind written to look for the held-back latch's li.1 fault: none of them showed it,
* but this one was drawn at bc37a5d (its ordering with a break above a row's minimum) with poly.7,
* poly.11 and difftap.2 violations in Magic and lydrc; kept as a case so that it is signed off in CI.
.SUBCKT ob_c2mos_keeper_case CLK D Q VGND VNB VPB VPWR
MMP0 Q net7 VPWR VPB pfet_01v8_hvt W=1.010 L=0.15
MMP1 VPWR CLK_B p2 VPB pfet_01v8_hvt W=0.535 L=0.15
MMP2 VPWR CLK CLK_B VPB pfet_01v8_hvt W=0.735 L=0.15
MMN3 n1 D net7 VNB nfet_01v8 W=0.650 L=0.15
MMN4 CLK_B CLK VGND VNB nfet_01v8 W=0.550 L=0.15
MMN5 VGND CLK_B n1 VNB nfet_01v8 W=0.650 L=0.15
MMP6 net7 D p1 VPB pfet_01v8_hvt W=0.460 L=0.15
MMN7 VGND Q n2 VNB nfet_01v8 W=0.365 L=0.15
MMP8 VPWR CLK p1 VPB pfet_01v8_hvt W=0.460 L=0.15
MMN9 n2 CLK net7 VNB nfet_01v8 W=0.365 L=0.15
MMN10 VGND net7 Q VNB nfet_01v8 W=0.615 L=0.15
MMP11 p2 Q net7 VPB pfet_01v8_hvt W=0.535 L=0.15
.ENDS
