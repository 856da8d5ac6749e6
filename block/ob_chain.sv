// Obtrace test block: an inverter chain plus a binary fanout tree of inverters.
// Pure inversions only: our library's one logic cell is ob_inv_1, and abc aborts on any AND/OR
// (kit-notes B.1).  Each inverter is its own ob_chain_inv instance, kept as a hierarchy level
// through synthesis, so that abc cannot fold pairs of inversions away; synth.tcl flattens after abc.
(* keep_hierarchy *)
module ob_chain_inv (input logic a, output logic y);
  assign y = ~a;
endmodule

module ob_chain #(
  parameter int CHAIN_A = 28,  // stages from a to ya
  parameter int CHAIN_C = 7,   // stages from c to yc
  parameter int DEPTH = 4      // fanout tree levels from b: 1, 2, 4, 8 inverters -> yb[7:0]
) (
  input  logic a,
  input  logic b,
  input  logic c,
  output logic ya,
  output logic yc,
  output logic [(1 << (DEPTH - 1)) - 1:0] yb
);
  logic [CHAIN_A:0] sa;
  logic [CHAIN_C:0] sc;
  assign sa[0] = a;
  assign sc[0] = c;
  for (genvar i = 0; i < CHAIN_A; i++) begin : g_a
    ob_chain_inv u (.a(sa[i]), .y(sa[i + 1]));
  end
  for (genvar i = 0; i < CHAIN_C; i++) begin : g_c
    ob_chain_inv u (.a(sc[i]), .y(sc[i + 1]));
  end
  assign ya = sa[CHAIN_A];
  assign yc = sc[CHAIN_C];

  // tree node k (heap order, root 1) is driven by node k/2, the root by b
  logic [(1 << DEPTH) - 1:1] t;
  ob_chain_inv u_root (.a(b), .y(t[1]));
  for (genvar k = 2; k < (1 << DEPTH); k++) begin : g_t
    ob_chain_inv u (.a(t[k / 2]), .y(t[k]));
  end
  assign yb = t[(1 << DEPTH) - 1:(1 << (DEPTH - 1))];
endmodule
