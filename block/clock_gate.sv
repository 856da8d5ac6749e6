// The generic latch-plus-AND clock gate the blocks' RTL instantiates (block/regbank.sv,
// block/regfile.sv): the enable is latched while clk is low, gclk = clk & latched enable.  Yosys
// keeps it a black box and maps it onto a library's gate (block/cells_map.v, block/regfile_map.v);
// this body is its behaviour, for simulation.
module clock_gate (input logic clk, input logic en, output logic gclk);
  logic en_l;
  always_latch if (!clk) en_l <= en;
  assign gclk = clk & en_l;
endmodule
