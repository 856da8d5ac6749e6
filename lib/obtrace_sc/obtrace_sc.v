// obtrace_sc: behavioural models, written by char/verilog.py; do not edit.
// Specify delays (ns) are cell_rise / cell_fall of obtrace_sc__tt_025C_1v80.lib
// at input slew 0.15 ns and load 0.005 pF.
// Power pins are ports only with USE_POWER_PINS; tap and fill cells are empty modules.
`timescale 1ns / 1ps

`celldefine
module ob_inv_1 (
  output Y,
  input A
`ifdef USE_POWER_PINS
  ,
  inout VPWR,
  inout VGND,
  inout VPB,
  inout VNB
`endif
);
  assign Y = ~A;
  specify
    (A => Y) = (0.122, 0.083);
  endspecify
endmodule
`endcelldefine

`celldefine
module ob_tapvpwrvgnd_1 (
`ifdef USE_POWER_PINS
  inout VPWR,
  inout VGND
`endif
);
endmodule
`endcelldefine

`celldefine
module ob_fill_1 (
`ifdef USE_POWER_PINS
  inout VPWR,
  inout VGND,
  inout VPB,
  inout VNB
`endif
);
endmodule
`endcelldefine
