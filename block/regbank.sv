// Obtrace's block: a two-phase, latch-based register bank of WORDS words of BITS bits.
//
// Clocks phi1 and phi2 do not overlap (block/spec.toml).  Each bit of each word is a master latch on
// phi1 and a slave latch on phi2: the master is open while its word's gated phi1 is high, so a word is
// written only in a phi1 phase where its enable we[i] is set; the slave follows the master while phi2
// is high, so q changes only in phi2 and holds through phi1, as a rising-edge register on phi2 would.
// Two clock gates per word, one per half word, gate that word's write phase (phi1) with we[i],
// latched while phi1 is low (the gate's own latch), so a change of we[i] in phi1 cannot cut a write
// short or glitch the clock.
//
// The library has no buffer: the clocks are spread by trees of inverters.  phi1 reaches the gates
// through two levels (an inverter pair: the gates see phi1 itself); phi2 reaches the slaves through
// three, so the slaves see the inverted phase and are latches open while it is low (ob_dlxtn_1),
// the masters behind the gates latches open while the gated clock is high (ob_dlxtp_1).
//
// Library-neutral: Yosys (block/synth.tcl) maps the latches by dfflibmap, each bank_clkinv's
// inversion and each clock_gate (block/clock_gate.sv, a black box there) by block/cells_map.v.  bank_clkinv stays a module until it is mapped, so no pass folds two inversions.
// GROUP words share one inverter of phi1's last level and of phi2's middle one.

(* keep_hierarchy *)
module bank_clkinv (input logic a, output logic y);
  assign y = ~a;
endmodule

module regbank #(
  parameter int WORDS = 8,
  parameter int BITS = 16,
  parameter int GROUP = 2
) (
  input  logic phi1,
  input  logic phi2,
  input  logic [WORDS-1:0] we,
  input  logic [BITS-1:0] wdata,
  output logic [WORDS*BITS-1:0] q
);
  localparam int NGROUP = (WORDS + GROUP - 1) / GROUP;

  // phi1: an inverter, then one per group of words (two inversions: phi1 at the gates)
  logic phi1_n;
  logic [NGROUP-1:0] phi1_g;
  bank_clkinv u_phi1 (.a(phi1), .y(phi1_n));
  for (genvar g = 0; g < NGROUP; g++) begin : g_phi1
    bank_clkinv u (.a(phi1_n), .y(phi1_g[g]));
  end

  // phi2: an inverter, one per group, then one per half word (three inversions: phi2 low at the
  // slaves)
  logic phi2_n;
  logic [NGROUP-1:0] phi2_g;
  logic [2*WORDS-1:0] phi2_h_n;
  bank_clkinv u_phi2 (.a(phi2), .y(phi2_n));
  for (genvar g = 0; g < NGROUP; g++) begin : g_phi2
    bank_clkinv u (.a(phi2_n), .y(phi2_g[g]));
  end

  // each half word has a clock gate and a phi2 leaf of its own: a 1x gate or inverter that drove a
  // whole word's 16 latches came within 0.01 ns of the max transition limit at ss after route, and
  // went past it once the latches grew a site
  for (genvar w = 0; w < WORDS; w++) begin : g_word
    logic gclk_lo, gclk_hi;
    logic [BITS-1:0] m;
    clock_gate u_icg_lo (.clk(phi1_g[w / GROUP]), .en(we[w]), .gclk(gclk_lo));
    clock_gate u_icg_hi (.clk(phi1_g[w / GROUP]), .en(we[w]), .gclk(gclk_hi));
    bank_clkinv u_phi2_lo (.a(phi2_g[w / GROUP]), .y(phi2_h_n[2*w]));
    bank_clkinv u_phi2_hi (.a(phi2_g[w / GROUP]), .y(phi2_h_n[2*w+1]));
    // masters: phi1, gated; slaves: phi2
    always_latch if (gclk_lo) m[BITS/2-1:0] <= wdata[BITS/2-1:0];
    always_latch if (gclk_hi) m[BITS-1:BITS/2] <= wdata[BITS-1:BITS/2];
    always_latch if (!phi2_h_n[2*w]) q[w*BITS +: BITS/2] <= m[BITS/2-1:0];
    always_latch if (!phi2_h_n[2*w+1]) q[w*BITS+BITS/2 +: BITS/2] <= m[BITS-1:BITS/2];
  end
endmodule
