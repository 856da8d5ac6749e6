* test case: 2:1 multiplexer into a D latch, Q = (S ? A1 : A0) while GATE is high, held while GATE is low (22 devices)
* The multiplexer is two tristate inverters on one node: A0's is on while S is low, A1's while S is high,
* so MB = !(S ? A1 : A0) is always driven by exactly one of them.  MB is passed to the storage node X while
* GATE is high (a transmission gate, as in Rabaey, Digital Integrated Circuits, 7.2.3); while GATE is low
* a clocked inverter (the C2MOS keeper of 7.3.2) closes the loop X -> XB -> X.  X = !M, Q = !X = M.
* The keeper is off while the input gate writes, apart from its nfet for one inverter delay after
* GATE rises (GN, which enables it, lags GATE): a minimum keeper, so the write wins that race.
*   S -> SN            the multiplexer's second select phase
*   GATE -> GN         the second clock phase, made inside; GATE itself drives the other phase
*   tristate(A0; S low), tristate(A1; S high) -> MB -> (TG, GATE high) -> X -> XB
*   XB -> (clocked inverter, GATE low) -> X;  X -> Q
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   tristate nfets MMN1-MMN4 0.64 and pfets MMP1-MMP4 1.00, two in series on every path (select
*     devices next to MB, so a branch that turns off leaves its inner node on its data input): about
*     one 0.32 nfet and one 0.50 pfet, the input-buffer pfet of the library's latches
*   input gate MMN6/MMP6 0.42/0.50: writability at -40 C, where the hvt pfet is weakest; 0.50 is the
*     library's largest transmission-gate pfet
*   XB inverter MMN7/MMP7 and the clocked inverter MMN8/MMN9/MMP8/MMP9 at the minimum 0.36/0.42: the
*     loop drives nothing else (Q's inverter hangs on X), and hold with GATE stopped low at 125 C only
*     has to beat the leakage of the off input gate
*   S inverter MMN0/MMP0 0.42/0.50 drives one nfet and one pfet select gate (1.64 um)
*   output inverter MMN10/MMP10 0.54/1.12, a 1x drive
*   clock inverter MMN5/MMP5 0.42/0.64: GN drives the input gate's pfet and the keeper's nfet
.SUBCKT ob_muxlat_case A0 A1 GATE S VGND VNB VPB VPWR Q
MMN0 SN S VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 SN S VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMP1 PA A0 VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMP2 MB S PA VPB pfet_01v8_hvt W=1.00 L=0.15
MMN1 MB SN NA VNB nfet_01v8 W=0.64 L=0.15
MMN2 NA A0 VGND VNB nfet_01v8 W=0.64 L=0.15
MMP3 PB A1 VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMP4 MB SN PB VPB pfet_01v8_hvt W=1.00 L=0.15
MMN3 MB S NB VNB nfet_01v8 W=0.64 L=0.15
MMN4 NB A1 VGND VNB nfet_01v8 W=0.64 L=0.15
MMN5 GN GATE VGND VNB nfet_01v8 W=0.42 L=0.15
MMP5 GN GATE VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN6 X GATE MB VNB nfet_01v8 W=0.42 L=0.15
MMP6 X GN MB VPB pfet_01v8_hvt W=0.50 L=0.15
MMN7 XB X VGND VNB nfet_01v8 W=0.36 L=0.15
MMP7 XB X VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMP8 PF XB VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMP9 X GATE PF VPB pfet_01v8_hvt W=0.42 L=0.15
MMN8 X GN NF VNB nfet_01v8 W=0.36 L=0.15
MMN9 NF XB VGND VNB nfet_01v8 W=0.36 L=0.15
MMN10 Q X VGND VNB nfet_01v8 W=0.54 L=0.15
MMP10 Q X VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
