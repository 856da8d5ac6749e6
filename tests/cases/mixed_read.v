// Our cells and hs cells side by side, for tests/test_mixed_read.py: hs drives ours and ours drives
// hs, through both latch polarities.  Read by OpenSTA (mixed_read_sta.tcl) and placed in two rows,
// the second mirrored, by OpenROAD (mixed_read_openroad.tcl).
module mixed_read (d, g, gn, q1, q2);
  input d, g, gn;
  output q1, q2;
  wire a, b, c, e;
  sky130_fd_sc_hs__inv_1 u_hs_inv (.A(d), .Y(a));
  ob_dlxtp_1 u_ob_lat (.D(a), .GATE(g), .Q(b));
  ob_inv_1 u_ob_inv (.A(b), .Y(c));
  sky130_fd_sc_hs__dlxtn_1 u_hs_lat (.D(c), .GATE_N(gn), .Q(e));
  ob_dlxtn_1 u_ob_latn (.D(e), .GATE_N(gn), .Q(q1));
  sky130_fd_sc_hs__inv_1 u_hs_inv2 (.A(e), .Y(q2));
endmodule
