* test case: clocked-CMOS (C2MOS) latch, 12 devices, of the kind of ob_c2mos_keeper_case (a clock
* inverter, a tristate input stage D -> net7, a tristate keeper Q -> net7 and an output inverter
* net7 -> Q), its devices in a random order and their widths drawn on the grid.  Written with 299
* others to look for the held-back latch's li.1 step (none showed it); this one did not build at
* all: the fillers of net Q's li1 (route._fill) opened new slots beside each other a grid step at a
* time and the build did not end in 5 minutes.  The fillers are now bounded by count
* (rules.route_fill_limit); the router refuses that drawing and the build goes on at another width.
.SUBCKT ob_c2mos_fill_case CLK D Q VGND VNB VPB VPWR
MMP0 VPWR CLK_B p1 VPB pfet_01v8_hvt W=0.485 L=0.15
MMN1 net7 CLK n1 VNB nfet_01v8 W=0.475 L=0.15
MMN2 n2 Q VGND VNB nfet_01v8 W=0.510 L=0.15
MMP3 VPWR CLK CLK_B VPB pfet_01v8_hvt W=0.840 L=0.15
MMP4 p2 CLK VPWR VPB pfet_01v8_hvt W=0.775 L=0.15
MMN5 n2 CLK_B net7 VNB nfet_01v8 W=0.640 L=0.15
MMN6 VGND CLK CLK_B VNB nfet_01v8 W=0.440 L=0.15
MMP7 p1 D net7 VPB pfet_01v8_hvt W=0.900 L=0.15
MMP8 net7 Q p2 VPB pfet_01v8_hvt W=0.595 L=0.15
MMN9 Q net7 VGND VNB nfet_01v8 W=0.725 L=0.15
MMP10 VPWR net7 Q VPB pfet_01v8_hvt W=0.865 L=0.15
MMN11 VGND D n1 VNB nfet_01v8 W=0.425 L=0.15
.ENDS
