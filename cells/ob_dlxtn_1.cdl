* ob_dlxtn_1: D latch, transparent while GATE_N is low; Q = D then, held while GATE_N is high.
* The static multiplexer latch of Rabaey, Digital Integrated Circuits, section 7.2.3 (fig. 7.12):
* a transmission gate passes the data to the storage
* node X while the latch is transparent, a second one closes the feedback loop X -> XB -> FB -> X
* while it holds.  The feedback is never overridden (its gate is off while the input gate is on), so
* sizes set speed and margins, not function.
*   GATE_N -> G -> GN clock phases made inside: GATE_N sees one inverter's gates only
*   D -> DB           D buffered: D sees gate capacitance only, and DB drives X
*   X -> Q            Q buffered: its load never touches the storage loop
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   feedback inverter MMN5/MMP5 and feedback gate MMN6/MMP6 at the minimum 0.36/0.42: hold at 125 C
*     only has to beat the leakage of the off input gate into X (nA against the uA of a minimum
*     device), and a small loop keeps X light for the write
*   D buffer MMN2/MMP2 0.42/0.80 and input gate MMN3/MMP3 0.42/0.50: D falling (X rising) is the
*     slow edge at every corner and sets the setup time, and the buffer's hvt pfet MMP2, charging DB
*     and through the input gate X, is its strongest lever (the sizing study on ob_dlxtp_1 extracted,
*     lib/obtrace_sc/sizing.md, worst setup at ss -40 C: the buffer at 0.36/0.50 442 ps, at 0.42/0.80
*     315, at 0.54/1.00 291, the kit's hd dlxtp_1 384 on the same bench; at 0.80 every corner's setup
*     and D->Q is under hd's, and D's capacitance stays near hd's, 2.1 fF against 1.8; the input gate's
*     pfet is held to rules.pfet_split_width by its split column and gains little).  MMP2 sits a
*     split step from the input gate's column (obtrace/gaps.py) in the same 12 sites
*   forward inverter MMN4/MMP4 0.42/0.50 drives the feedback inverter only
*   output inverter MMN7/MMP7 0.54/1.12, the drive of ob_inv_1
*   clock inverters 0.42/0.64: G and GN each drive two transmission gates
* Checked on the RC-extracted layout at the four corners: hold with the enable stopped and
* writability (lib/obtrace_sc/margins.md), setup, hold and D->Q beside the hd cell (the datasheet page).
.SUBCKT ob_dlxtn_1 D GATE_N VGND VNB VPB VPWR Q
MMN0 G GATE_N VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 G GATE_N VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN1 GN G VGND VNB nfet_01v8 W=0.42 L=0.15
MMP1 GN G VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN2 DB D VGND VNB nfet_01v8 W=0.42 L=0.15
MMP2 DB D VPWR VPB pfet_01v8_hvt W=0.80 L=0.15
MMN3 X G DB VNB nfet_01v8 W=0.42 L=0.15
MMP3 X GN DB VPB pfet_01v8_hvt W=0.50 L=0.15
MMN4 XB X VGND VNB nfet_01v8 W=0.42 L=0.15
MMP4 XB X VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN5 FB XB VGND VNB nfet_01v8 W=0.36 L=0.15
MMP5 FB XB VPWR VPB pfet_01v8_hvt W=0.42 L=0.15
MMN6 X GN FB VNB nfet_01v8 W=0.36 L=0.15
MMP6 X G FB VPB pfet_01v8_hvt W=0.42 L=0.15
MMN7 Q X VGND VNB nfet_01v8 W=0.54 L=0.15
MMP7 Q X VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
