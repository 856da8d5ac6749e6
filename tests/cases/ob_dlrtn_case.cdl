* test case: D latch with active-low asynchronous reset, transparent while GATE_N is low (20 devices)
* RESET_B low forces Q = 0 whether the latch is open or closed.  The latch is a static multiplexer latch
* (Rabaey, Digital Integrated Circuits, 7.2.3) whose forward stage is a NOR: DB = !D is passed to the
* storage node X while GATE_N is low, Y = NOR(X, R) with R = !RESET_B, W = !Y, and W is passed back to X
* while GATE_N is high.  RESET_B high: Y = !X = D, W = !D = X, Q = !W = D.  RESET_B low: Y = 0 at once,
* so W = 1 and Q = 0 in either phase; while the latch is closed the loop settles on X = W = 1, which
* agrees with Y = NOR(1, 0) = 0 once RESET_B rises again, so releasing the reset moves nothing.  The
* reset never fights a keeper: it acts on the forward gate, not on the stored node.
*   GATE_N -> G -> GN  clock phases made inside: GATE_N sees one inverter's gates only
*   D -> DB -> (TG, GATE_N low) -> X -> NOR(X, R) -> Y -> W -> (TG, GATE_N high) -> X;  W -> Q
*   RESET_B -> R
* Sizes (nfet_01v8, pfet_01v8_hvt, L 0.15):
*   D buffer MMN2/MMP2 and input gate MMN4/MMP4 0.42/0.50: writability at -40 C, where the hvt pfet
*     is weakest; 0.50 is the library's largest transmission-gate pfet; the feedback gate is off while
*     the input gate writes, so nothing fights the write
*   NOR MMN5/MMN6 0.42 each (in parallel, each alone pulls Y down like a 0.42 inverter) and
*     MMP5/MMP6 1.00 each (in series, the pair about one 0.50 pfet, the forward pfet of the library's
*     latches); X is on the pfet next to Y, as it is the late input, R is static
*   W inverter MMN7/MMP7 0.42/0.50 drives the feedback gate and Q's inverter
*   feedback gate MMN8/MMP8 at the minimum 0.36/0.42: hold with GATE_N stopped high at 125 C only has to
*     beat the leakage of the off input gate, and a light gate keeps X quick to write
*   reset inverter MMN3/MMP3 0.42/0.50 drives the NOR's R pair (1.42 um of gate); the reset is not timed
*   output inverter MMN9/MMP9 0.54/1.12, a 1x drive
*   clock inverters MMN0/MMP0, MMN1/MMP1 0.42/0.64: G and GN each drive two transmission-gate gates
.SUBCKT ob_dlrtn_case D GATE_N RESET_B VGND VNB VPB VPWR Q
MMN0 G GATE_N VGND VNB nfet_01v8 W=0.42 L=0.15
MMP0 G GATE_N VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN1 GN G VGND VNB nfet_01v8 W=0.42 L=0.15
MMP1 GN G VPWR VPB pfet_01v8_hvt W=0.64 L=0.15
MMN2 DB D VGND VNB nfet_01v8 W=0.42 L=0.15
MMP2 DB D VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN3 R RESET_B VGND VNB nfet_01v8 W=0.42 L=0.15
MMP3 R RESET_B VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN4 X G DB VNB nfet_01v8 W=0.42 L=0.15
MMP4 X GN DB VPB pfet_01v8_hvt W=0.50 L=0.15
MMN5 Y X VGND VNB nfet_01v8 W=0.42 L=0.15
MMN6 Y R VGND VNB nfet_01v8 W=0.42 L=0.15
MMP5 Y X PY VPB pfet_01v8_hvt W=1.00 L=0.15
MMP6 PY R VPWR VPB pfet_01v8_hvt W=1.00 L=0.15
MMN7 W Y VGND VNB nfet_01v8 W=0.42 L=0.15
MMP7 W Y VPWR VPB pfet_01v8_hvt W=0.50 L=0.15
MMN8 X GN W VNB nfet_01v8 W=0.36 L=0.15
MMP8 X G W VPB pfet_01v8_hvt W=0.42 L=0.15
MMN9 Q W VGND VNB nfet_01v8 W=0.54 L=0.15
MMP9 Q W VPWR VPB pfet_01v8_hvt W=1.12 L=0.15
.ENDS
