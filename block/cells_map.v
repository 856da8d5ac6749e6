// Yosys techmap onto our cells (block/synth.tcl).  The inversion by techmap, not abc: abc -liberty
// refuses a library with one combinational cell ("Library with only 1 cell classes cannot be used").
// The clock gate by instance: clockgate -liberty finds ob_dlclkp_1 but gates only flip-flops with an
// enable, and the bank has latches (kit-notes B.1).
module \$_NOT_ (input A, output Y);
  ob_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module clock_gate (input clk, input en, output gclk);
  ob_dlclkp_1 _TECHMAP_REPLACE_ (.CLK(clk), .GATE(en), .GCLK(gclk));
endmodule
