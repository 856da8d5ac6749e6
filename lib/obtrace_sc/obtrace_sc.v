// obtrace_sc: behavioural models, written by char/verilog.py; do not edit.
// Specify delays (ns) are cell_rise / cell_fall of obtrace_sc__tt_025C_1v80.lib
// at input slew 0.15 ns and load 0.005 pF.
// Latches: parameters SETUP_* / HOLD_* are setup / hold (D rising, D falling) at D slew
// 0.15 ns and enable slew 0.15 ns, MIN_PULSE_WIDTH the enable's min_pulse_width.
// Clock gates: SETUP_* / HOLD_* of the enable (rising, falling) at enable slew
// 0.15 ns and clock slew 0.15 ns, MIN_PULSE_WIDTH_HIGH / _LOW the clock's min_pulse_width.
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
    (A => Y) = (0.122, 0.084);
  endspecify
endmodule
`endcelldefine

`celldefine
module ob_dlxtp_1 (
  output Q,
  input D,
  input GATE
`ifdef USE_POWER_PINS
  ,
  inout VPWR,
  inout VGND,
  inout VPB,
  inout VNB
`endif
);
  // ns, from obtrace_sc__tt_025C_1v80.lib; a testbench of another corner sets them from that corner's Liberty
  parameter real DQ_RISE = 0.221, DQ_FALL = 0.292;  // D -> Q while transparent
  parameter real EQ_RISE = 0.311, EQ_FALL = 0.339;  // GATE opening -> Q
  parameter real SETUP_RISE = 0.021, HOLD_RISE = 0.026;  // D rising against the closing edge
  parameter real SETUP_FALL = 0.153, HOLD_FALL = -0.099;  // D falling
  parameter real MIN_PULSE_WIDTH = 0.179;
  // The latch keeps D as it was in the middle of the setup/hold window (C_* after the closing
  // edge; negative when the window lies before it): DC is D that much later than the enable
  // EC, so data changing outside the window is taken or not as by the cell.
  localparam real C_RISE = (HOLD_RISE - SETUP_RISE) / 2.0, C_FALL = (HOLD_FALL - SETUP_FALL) / 2.0;
  localparam real LATE = C_RISE > C_FALL ? (C_RISE > 0.0 ? C_RISE : 0.0) : (C_FALL > 0.0 ? C_FALL : 0.0);
  wire DC, EC;
  reg IQ;
  reg notifier;  // toggled by a simulator that runs the timing checks: Q becomes unknown
  assign #(LATE - C_RISE, LATE - C_FALL) DC = D;  // inertial: no pulse comes out reordered
  assign #(LATE) EC = GATE;
  always @* begin
    if (EC === 1'b1) IQ = DC;
    else if (EC !== 1'b0 && IQ !== DC) IQ = 1'bx;  // enable unknown
  end
  always @(notifier) IQ = 1'bx;
  assign Q = IQ;
  specify
    (D => Q) = (DQ_RISE, DQ_FALL);
    (posedge GATE => (Q +: D)) = (EQ_RISE, EQ_FALL);
    $setuphold(negedge GATE, posedge D, SETUP_RISE, HOLD_RISE, notifier);
    $setuphold(negedge GATE, negedge D, SETUP_FALL, HOLD_FALL, notifier);
    $width(posedge GATE, MIN_PULSE_WIDTH, 0, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module ob_dlxtn_1 (
  output Q,
  input D,
  input GATE_N
`ifdef USE_POWER_PINS
  ,
  inout VPWR,
  inout VGND,
  inout VPB,
  inout VNB
`endif
);
  // ns, from obtrace_sc__tt_025C_1v80.lib; a testbench of another corner sets them from that corner's Liberty
  parameter real DQ_RISE = 0.221, DQ_FALL = 0.293;  // D -> Q while transparent
  parameter real EQ_RISE = 0.333, EQ_FALL = 0.386;  // GATE_N opening -> Q
  parameter real SETUP_RISE = 0.112, HOLD_RISE = -0.084;  // D rising against the closing edge
  parameter real SETUP_FALL = 0.134, HOLD_FALL = -0.098;  // D falling
  parameter real MIN_PULSE_WIDTH = 0.188;
  // The latch keeps D as it was in the middle of the setup/hold window (C_* after the closing
  // edge; negative when the window lies before it): DC is D that much later than the enable
  // EC, so data changing outside the window is taken or not as by the cell.
  localparam real C_RISE = (HOLD_RISE - SETUP_RISE) / 2.0, C_FALL = (HOLD_FALL - SETUP_FALL) / 2.0;
  localparam real LATE = C_RISE > C_FALL ? (C_RISE > 0.0 ? C_RISE : 0.0) : (C_FALL > 0.0 ? C_FALL : 0.0);
  wire DC, EC;
  reg IQ;
  reg notifier;  // toggled by a simulator that runs the timing checks: Q becomes unknown
  assign #(LATE - C_RISE, LATE - C_FALL) DC = D;  // inertial: no pulse comes out reordered
  assign #(LATE) EC = GATE_N;
  always @* begin
    if (EC === 1'b0) IQ = DC;
    else if (EC !== 1'b1 && IQ !== DC) IQ = 1'bx;  // enable unknown
  end
  always @(notifier) IQ = 1'bx;
  assign Q = IQ;
  specify
    (D => Q) = (DQ_RISE, DQ_FALL);
    (negedge GATE_N => (Q +: D)) = (EQ_RISE, EQ_FALL);
    $setuphold(posedge GATE_N, posedge D, SETUP_RISE, HOLD_RISE, notifier);
    $setuphold(posedge GATE_N, negedge D, SETUP_FALL, HOLD_FALL, notifier);
    $width(negedge GATE_N, MIN_PULSE_WIDTH, 0, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module ob_dlclkp_1 (
  output GCLK,
  input CLK,
  input GATE
`ifdef USE_POWER_PINS
  ,
  inout VPWR,
  inout VGND,
  inout VPB,
  inout VNB
`endif
);
  // ns, from obtrace_sc__tt_025C_1v80.lib; a testbench of another corner sets them from that corner's Liberty
  parameter real CQ_RISE = 0.169, CQ_FALL = 0.181;  // CLK -> GCLK, the gate enabled
  parameter real SETUP_RISE = 0.192, HOLD_RISE = -0.102;  // GATE rising, against CLK rising
  parameter real SETUP_FALL = 0.250, HOLD_FALL = -0.232;  // GATE falling
  parameter real MIN_PULSE_WIDTH_HIGH = 0.144, MIN_PULSE_WIDTH_LOW = 0.145;  // CLK pulses
  // The latch keeps GATE as it was in the middle of the setup/hold window (C_* after the closing
  // edge; negative when the window lies before it): EC is GATE that much later than the clock
  // CC that opens and closes the latch, so an enable changing outside the window is taken or not
  // as by the cell.  The AND sees CLK itself.
  localparam real C_RISE = (HOLD_RISE - SETUP_RISE) / 2.0, C_FALL = (HOLD_FALL - SETUP_FALL) / 2.0;
  localparam real LATE = C_RISE > C_FALL ? (C_RISE > 0.0 ? C_RISE : 0.0) : (C_FALL > 0.0 ? C_FALL : 0.0);
  wire EC, CC;
  reg M;
  reg notifier;  // toggled by a simulator that runs the timing checks: M becomes unknown
  assign #(LATE - C_RISE, LATE - C_FALL) EC = GATE;  // inertial: no pulse comes out reordered
  assign #(LATE) CC = CLK;
  always @* begin
    if (CC === 1'b0) M = EC;
    else if (CC !== 1'b1 && M !== EC) M = 1'bx;  // clock unknown
  end
  always @(notifier) M = 1'bx;
  // GCLK falls CQ_FALL after CLK here already; the specify path, timed from the same CLK
  // edge, adds nothing to it.  So that fall reaches the path after the rise of a CLK high pulse
  // narrower than CQ_RISE has come out, instead of overtaking it there (path delays are inertial).
  assign #(0, CQ_FALL) GCLK = CLK & M;
  specify
    (CLK => GCLK) = (CQ_RISE, CQ_FALL);
    $setuphold(posedge CLK, posedge GATE, SETUP_RISE, HOLD_RISE, notifier);
    $setuphold(posedge CLK, negedge GATE, SETUP_FALL, HOLD_FALL, notifier);
    $width(posedge CLK, MIN_PULSE_WIDTH_HIGH, 0, notifier);
    $width(negedge CLK, MIN_PULSE_WIDTH_LOW, 0, notifier);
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
