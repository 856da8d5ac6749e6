// The synthesised register bank (block/synth.tcl on block/regbank.sv, 8 words x 16 bits) under
// Icarus with the library models (lib/obtrace_sc/obtrace_sc.v): tests/test_block_sim.py.
//
// Clocks as block/spec.toml: period 10 ns, phi1 high 0-4, phi2 high 5-9.  we and wdata change 1 ns
// after phi2 rises (the spec's input delay lies between 0.5 and 2 ns after it), so a gate's enable is
// settled 4 ns before phi1 rises and held through its pulse, and the data through the masters' phase.
// The bank has no reset: q is unknown until a word is written, so cycle 0 writes every word; each
// later cycle draws we (each bit set one time in four) and wdata from $random with a fixed seed, word
// HELD excepted from cycle HOLD_FROM to HOLD_TO (a word that keeps its value for 40 cycles).
//
// The testbench keeps its own copy of the words and compares every bit of q twice a cycle, in the
// gaps where both clocks are low: after phi1 (q must still hold the words as they were before the
// cycle: a slave must not open in phi1) and after phi2 (q shows the words written in the cycle).
// A mismatch is q !== the copy, so an X or Z on q is one too (counted as well, in xs).  Checks:
// 128 bits after each of the CYCLES phi2 pulses and after each phi1 pulse but cycle 0's, where q is
// not yet written.  Last lines:
//   TB checks N mismatches M xs X
//   TB words m0 m1 .. m7            (mismatches per word)
//   TB coverage min_writes A idle B multi C longest_hold D held_bits E
//   TB_DONE
// min_writes: the fewest writes of any word after cycle 0; idle / multi: cycles with no enable / with
// two or more; longest_hold: the longest run of cycles a word went unwritten; held_bits: bits of
// unwritten words that differed from wdata in their cycle (each a bit that a stray write would flip).
`timescale 1ns / 1ps

module regbank_tb;
  parameter CYCLES = 100;
  parameter SEED = 20261217;
  parameter HELD = 5;
  parameter HOLD_FROM = 30;
  parameter HOLD_TO = 69;
  localparam WORDS = 8;
  localparam BITS = 16;
  localparam SHOWN = 10;  // mismatches printed one a line

  reg phi1, phi2;
  reg [WORDS-1:0] we;
  reg [BITS-1:0] wdata;
  wire [WORDS*BITS-1:0] q;

  regbank dut (.phi1(phi1), .phi2(phi2), .we(we), .wdata(wdata), .q(q));

  reg [WORDS*BITS-1:0] words;  // the testbench's copy
  integer seed, cyc, w, i, n;
  integer checks, mismatches, xs, idle, multi, held_bits;
  integer word_miss [0:WORDS-1];
  integer writes [0:WORDS-1];
  integer unwritten [0:WORDS-1];  // cycles since the word's last write
  integer longest_hold, min_writes;
  reg [31:0] r1, r2;

  // we and wdata of cycle c
  task draw;
    input integer c;
    begin
      r1 = $random(seed);
      r2 = $random(seed);
      if (c == 0)
        we = {WORDS{1'b1}};
      else begin
        we = r1[WORDS-1:0] & r2[WORDS-1:0];
        if (c >= HOLD_FROM && c <= HOLD_TO) we[HELD] = 1'b0;
      end
      wdata = r1[31:16] ^ r2[23:8];
    end
  endtask

  // every bit of q against the copy
  task compare;
    input [8*5-1:0] phase;
    begin
      for (i = 0; i < WORDS * BITS; i = i + 1) begin
        checks = checks + 1;
        if (q[i] === 1'bx || q[i] === 1'bz) xs = xs + 1;
        if (q[i] !== words[i]) begin
          mismatches = mismatches + 1;
          word_miss[i / BITS] = word_miss[i / BITS] + 1;
          if (mismatches <= SHOWN)
            $display("TB mismatch cycle %0d after %0s word %0d bit %0d q %b expected %b",
                     cyc, phase, i / BITS, i % BITS, q[i], words[i]);
        end
      end
    end
  endtask

  // the copy after this cycle's writes, and what the cycle covers
  task write_copy;
    begin
      n = 0;
      for (w = 0; w < WORDS; w = w + 1)
        if (we[w]) begin
          words[w*BITS +: BITS] = wdata;
          n = n + 1;
          if (cyc > 0) writes[w] = writes[w] + 1;
          unwritten[w] = 0;
        end else begin
          unwritten[w] = unwritten[w] + 1;
          if (unwritten[w] > longest_hold) longest_hold = unwritten[w];
          for (i = 0; i < BITS; i = i + 1)
            if (words[w*BITS + i] !== wdata[i]) held_bits = held_bits + 1;
        end
      if (n == 0) idle = idle + 1;
      if (n > 1) multi = multi + 1;
    end
  endtask

  initial begin
    seed = SEED;
    checks = 0; mismatches = 0; xs = 0; idle = 0; multi = 0; held_bits = 0; longest_hold = 0;
    for (w = 0; w < WORDS; w = w + 1) begin
      word_miss[w] = 0; writes[w] = 0; unwritten[w] = 0;
    end
    words = {WORDS*BITS{1'bx}};
    phi1 = 1'b0; phi2 = 1'b0; we = {WORDS{1'b0}}; wdata = {BITS{1'b0}};
    // lead-in: one phi2 pulse, in which cycle 0's inputs are set
    #5 phi2 = 1'b1;
    #1 draw(0);
    #3 phi2 = 1'b0;
    #1;
    for (cyc = 0; cyc < CYCLES; cyc = cyc + 1) begin  // each cycle starts at phi1's rise
      phi1 = 1'b1;
      #4 phi1 = 1'b0;
      #0.9 if (cyc > 0) compare("phi1");
      write_copy;
      #0.1 phi2 = 1'b1;
      #1 if (cyc + 1 < CYCLES) draw(cyc + 1);
         else we = {WORDS{1'b0}};
      #3 phi2 = 1'b0;
      #0.6 compare("phi2");
      #0.4;
    end
    min_writes = writes[0];
    for (w = 1; w < WORDS; w = w + 1)
      if (writes[w] < min_writes) min_writes = writes[w];
    $display("TB checks %0d mismatches %0d xs %0d", checks, mismatches, xs);
    $display("TB words %0d %0d %0d %0d %0d %0d %0d %0d", word_miss[0], word_miss[1], word_miss[2],
             word_miss[3], word_miss[4], word_miss[5], word_miss[6], word_miss[7]);
    $display("TB coverage min_writes %0d idle %0d multi %0d longest_hold %0d held_bits %0d",
             min_writes, idle, multi, longest_hold, held_bits);
    $display("TB_DONE");
    $finish;
  end
endmodule
