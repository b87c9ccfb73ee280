// fiel_prng: balanced +1/-1 sequence of length 126 for the accumulator (fiel_acc), clk_acc domain.
// Two 6-bit Galois LFSRs, a (x^6 + x^5 + 1, mask 6'h30) and b (x^6 + x + 1, mask 6'h21), both of period 63:
//   a <= {0, a[5:1]} ^ (a[0] ? POLY_A : 0), likewise b.
// The seeds are chosen so that a != b on every cycle of the 63 (the test checks it), so one comparator never ties.
// A second comparator (a == SEED_A) toggles ph once per 63 cycles, and a mux swaps the comparator's inputs:
//   d = +1 when (ph ? b > a : a > b), else -1.
// Over 63 cycles a > b holds n times and a < b 63 - n times; with the inputs swapped the next 63 cycles give
// 63 - n and n: exactly 63 x +1 and 63 x -1 in every 126 cycles, and d[t + 63] = -d[t], so the period is 126
// (proved in tests/rtl/tb_prng.sv). en = 0: d = 0 (no randomisation of the dither).
module fiel_prng #(
  parameter logic [5:0] POLY_A = 6'h30,
  parameter logic [5:0] SEED_A = 6'h01,
  parameter logic [5:0] POLY_B = 6'h21,
  parameter logic [5:0] SEED_B = 6'h32   // no tie with a (63 of 63 cycles); runs of equal d at most 7
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              en,
  output logic signed [1:0] d          // +1, -1, or 0 when disabled
);
  logic [5:0] a, b;
  logic       ph, gt;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      a  <= SEED_A;
      b  <= SEED_B;
      ph <= 1'b0;
    end else begin
      a  <= {1'b0, a[5:1]} ^ (a[0] ? POLY_A : 6'h00);
      b  <= {1'b0, b[5:1]} ^ (b[0] ? POLY_B : 6'h00);
      if (a == SEED_A) ph <= ~ph;      // once per period of a: the halves are 63 cycles each
    end

  assign gt = ph ? (b > a) : (a > b);
  assign d  = !en ? 2'sd0 : (gt ? 2'sd1 : -2'sd1);
endmodule
