// A latch register file as a user of the library builds it: our latches and clock gates for the
// storage, the kit's sky130_fd_sc_hs cells for the logic around them.  WORDS words of BITS bits, one
// write port and two read ports, on the register bank's two phases (block/spec.toml).
//
// Write: the address and data are launched by phi2; the decoder (plain logic) makes one enable per
// word, and the word's clock gate passes phi1 to its latches when its enable is set, latched while
// phi1 is low; each bit is a latch open while its word's gated clock is high.  Read: two
// multiplexers (plain logic) choose a word each by their address; they show a word being written
// while phi1 is high.
//
// Library-neutral: Yosys (block/synth_regfile.tcl) maps the latches by dfflibmap onto ours, each
// clock_gate (block/clock_gate.sv, a black box there) onto ob_dlclkp_1, and the logic onto hs cells
// by abc.

module regfile #(
  parameter int WORDS = 8,
  parameter int BITS = 16,
  localparam int AW = $clog2(WORDS)
) (
  input  logic phi1,
  input  logic we,
  input  logic [AW-1:0] waddr,
  input  logic [BITS-1:0] wdata,
  input  logic [AW-1:0] raddr0,
  input  logic [AW-1:0] raddr1,
  output logic [BITS-1:0] rdata0,
  output logic [BITS-1:0] rdata1
);
  logic [BITS-1:0] mem [WORDS];

  for (genvar w = 0; w < WORDS; w++) begin : g_word
    logic gclk;
    clock_gate u_icg (.clk(phi1), .en(we && waddr == AW'(w)), .gclk(gclk));
    always_latch if (gclk) mem[w] <= wdata;
  end

  assign rdata0 = mem[raddr0];
  assign rdata1 = mem[raddr1];
endmodule
