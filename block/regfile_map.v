// Yosys techmap of the register file's clock gate (block/synth_regfile.tcl): ours, or with -D HS the
// kit's, for the version built with hs storage that the report compares areas with.
module clock_gate (input clk, input en, output gclk);
`ifdef HS
  sky130_fd_sc_hs__dlclkp_1 _TECHMAP_REPLACE_ (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
  ob_dlclkp_1 _TECHMAP_REPLACE_ (.CLK(clk), .GATE(en), .GCLK(gclk));
`endif
endmodule
