// Our clock gate in OpenSTA (tests/cases/icg_sta.tcl, tests/test_icg_tools.py).  u_icg's enable
// comes from the input en, u_icg2's from u_en, a latch transparent while clk is low (the usual
// arrangement in front of an ICG); each gate clocks one of our latches.
module icg_sta (clk, en, en_n, d, q, q2);
  input clk, en, en_n, d;
  output q, q2;
  wire gclk, gclk2, en_l;
  ob_dlclkp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));
  ob_dlxtp_1 u_lat (.D(d), .GATE(gclk), .Q(q));
  ob_dlxtn_1 u_en (.D(en_n), .GATE_N(clk), .Q(en_l));
  ob_dlclkp_1 u_icg2 (.CLK(clk), .GATE(en_l), .GCLK(gclk2));
  ob_dlxtp_1 u_lat2 (.D(d), .GATE(gclk2), .Q(q2));
endmodule
