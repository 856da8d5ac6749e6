// Registers with a load enable for the Yosys clock-gating test (tests/test_icg_tools.py): after
// `proc; opt` qa and qb are $dffe on the rising edge of clk (enables en_a and en_b), which
// `clockgate -liberty` turns into plain $dff clocked by one ob_dlclkp_1 each (CLK = clk,
// GATE = the enable).  qf has no enable and stays on clk; qn has an enable but takes the falling
// edge, and our library has no latch_negedge gate, so it keeps its enable and clk.
module icg_enable_reg (
  input  logic       clk,
  input  logic       en_a,
  input  logic       en_b,
  input  logic [3:0] d,
  output logic [3:0] qa,
  output logic [1:0] qb,
  output logic [1:0] qf,
  output logic       qn
);
  always_ff @(posedge clk) if (en_a) qa <= d;
  always_ff @(posedge clk) if (en_b) qb <= d[1:0];
  always_ff @(posedge clk) qf <= d[3:2];
  always_ff @(negedge clk) if (en_a) qn <= d[0];
endmodule
