// fiel_prng: balanced +1/-1 sequence of length 126 for the accumulator (fiel_acc), clk_acc domain.
// Two 6-bit Galois LFSRs, a (x^6 + x^5 + 1, mask POLY_A = 6'h30) and b (x^6 + x + 1, mask 6'h21), both of
// period 63:  a <= {0, a[5:1]} ^ (a[0] ? POLY_A : 0), likewise b.
// The seeds are chosen so that a != b on every cycle of the 63 (the test checks it), so one comparator never ties.
// A second comparator (a == SEED_A) toggles ph once per 63 cycles, and a mux swaps the comparator's inputs:
//   d = +1 when (ph ? b > a : a > b), else -1.
// Over 63 cycles a > b holds n times and a < b 63 - n times; with the inputs swapped the next 63 cycles give
// 63 - n and n: exactly 63 x +1 and 63 x -1 in every 126 cycles, and d[t + 63] = -d[t], so the period is 126
// (proved in tests/rtl/tb_prng.sv). en = 0: d = 0 (no randomisation of the dither).
// Recovery (R14): a = 0 or b = 0 is an LFSR's lock-up state (it would stay there): a zero LFSR reloads its seed.
// b is also brought back to its place against a: each time a passes its seed (the comparator that toggles ph),
// b's next state is the successor of SEED_B, which is what b holds then in the designed sequence (so this never
// acts in it). From any state, zero or a mix of two states left by a racing release, a is on its cycle within one
// clock, b in step with it within 64, and the sequence is the balanced one again from there.
// The weight of d in the accumulator (PRNG_WEIGHT, R25) is applied in fiel_acc.
module fiel_prng
  import fiel_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,       // synchronised (fiel_rst_sync)
  input  logic              en,
  output logic signed [1:0] d            // +1, -1, or 0 when disabled
);
  localparam logic [5:0] PA = 6'(POLY_A), SA = 6'(SEED_A), PB = 6'(POLY_B), SB = 6'(SEED_B);
  localparam logic [5:0] SB_NEXT = {1'b0, SB[5:1]} ^ (SB[0] ? PB : 6'h00);
  logic [5:0] a, b;
  logic       ph, gt, a_seed;

  assign a_seed = a == SA;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      a  <= SA;
      b  <= SB;
      ph <= 1'b0;
    end else begin
      a  <= a == 6'h00 ? SA : {1'b0, a[5:1]} ^ (a[0] ? PA : 6'h00);
      b  <= a_seed ? SB_NEXT : (b == 6'h00 ? SB : {1'b0, b[5:1]} ^ (b[0] ? PB : 6'h00));
      if (a_seed) ph <= ~ph;           // once per period of a: the halves are 63 cycles each
    end

  assign gt = ph ? (b > a) : (a > b);
  assign d  = !en ? 2'sd0 : (gt ? 2'sd1 : -2'sd1);
endmodule
