// fiel_acc: first-order accumulator of the fine word's fraction, with the PRNG's +-1 at weight PRNG_WEIGHT on the
// whole word (design review R7, R25), clk_acc domain. Each cycle, with I = word's integer, F = its fraction
// (2^-FRAC units), w = PRNG_WEIGHT (1..8):
//   s = acc + F + w d,  d in {-1, 0, +1} (fiel_prng);   s in [-w, 2^(FRAC+1) - 2 + w]
//   carry = floor(s / 2^FRAC);  acc <= s mod 2^FRAC;  units on (code + dith) = I + carry
//   carry -1 (borrow, s < 0):  code I - 1, dith 0
//   carry  0:                  code I,     dith 0
//   carry +1:                  code I,     dith 1
//   carry +2 (s >= 2^(FRAC+1), only for w >= 2, when acc + F >= 128 - w): code I + 1, dith 1
// With w = 1 the carry stays in {-1, 0, +1} (R7); a weight w >= 2 can also need the double carry at fractions
// near 63/64, the mirror of the borrow near 0, so that the mean stays exact at every fraction.
// Over K cycles, sum(carry) = (sum(F + w d) - (acc_end - acc_start)) / 2^FRAC; with the PRNG's 126-cycle period
// (sum d = 0) the mean of units on over 126 cycles is the word within |acc_end - acc_start| / (2^FRAC x 126).
// A borrow needs acc + F < w; fiel_pi keeps I >= 1, so code >= 0 always (the clamp below never acts in the loop;
// it keeps a stand-alone word of I = 0 from wrapping). I <= 31 keeps code + dith <= 33 (f0..f31 and dith).
// en = 0 (dither off): code I, dith 0, acc cleared (the band search counts at whole fine codes).
// code and dith are combinational from acc and the word; fiel_fine_decode registers both on the same edge (R2).
module fiel_acc
  import fiel_pkg::*;
#(
  parameter int WEIGHT = PRNG_WEIGHT    // 1..8 (the tests sweep it; the loop uses the package's value)
) (
  input  logic                 clk,
  input  logic                 rst_n,   // synchronised (fiel_rst_sync)
  input  logic                 en,      // dither on
  input  logic [INT+FRAC-1:0]  word,    // fine word, 2^-FRAC units
  input  logic signed [1:0]    d,       // PRNG: +1, -1 or 0
  output logic [INT:0]         code,    // thermometer code (units f0..f(code-1)), 0..32
  output logic                 dith     // the dither unit
);
  localparam int WS = FRAC + 3;         // s: sign bit, two carry bits, FRAC bits

  logic [FRAC-1:0]        acc, frac;
  logic [INT-1:0]         ipart;
  logic signed [WS-1:0]   s, wd;
  logic signed [2:0]      carry;

  assign ipart = word[INT+FRAC-1:FRAC];
  assign frac  = word[FRAC-1:0];
  assign wd    = d == 2'sd1 ? WS'(WEIGHT) : (d == -2'sd1 ? -WS'(WEIGHT) : '0);
  assign s     = $signed({3'b000, acc}) + $signed({3'b000, frac}) + wd;
  assign carry = s[WS-1:FRAC];                                   // floor(s / 2^FRAC): -1, 0, +1, +2

  always_comb begin
    dith = 1'b0;
    code = {1'b0, ipart};
    if (en)
      case (carry)
        -3'sd1:  code = ipart != '0 ? {1'b0, ipart} - 1'b1 : '0;
        3'sd1:   dith = 1'b1;
        3'sd2:   begin code = {1'b0, ipart} + 1'b1; dith = 1'b1; end
        default: ;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)   acc <= '0;
    else if (!en) acc <= '0;
    else          acc <= s[FRAC-1:0];                  // s mod 2^FRAC (two's complement: -1 -> 2^FRAC - 1)
endmodule
