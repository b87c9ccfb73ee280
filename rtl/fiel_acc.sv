// fiel_acc: first-order accumulator of the fine word's fraction, with the PRNG's +-1 on the whole word
// (design review R7), clk_acc domain. Each cycle, with I = word's integer, F = its fraction (2^-FRAC units):
//   s = acc + F + d,  d in {-1, 0, +1} (fiel_prng);   s in [-1, 2^(FRAC+1) - 1]
//   carry = floor(s / 2^FRAC) in {-1, 0, +1};  acc <= s mod 2^FRAC
//   units on = I + carry = code + dith:  carry = +1: code I, dith 1;  0: code I, dith 0;  -1 (borrow): code I - 1
// Over K cycles, sum(carry) = (sum(F + d) - (acc_end - acc_start)) / 2^FRAC; with the PRNG's 126-cycle period
// (sum d = 0) the mean of units on over 126 cycles is the word within |acc_end - acc_start| / (2^FRAC x 126).
// A borrow needs s = -1, i.e. acc = 0, F = 0, d = -1; fiel_pi keeps I >= 1, so code >= 0 always (the clamp below
// never acts in the loop; it keeps a stand-alone word of I = 0 from wrapping).
// code and dith are combinational from acc and the word; fiel_fine_decode registers both on the same edge (R2).
module fiel_acc #(
  parameter int INT  = 5,
  parameter int FRAC = 6
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [INT+FRAC-1:0]  word,    // fine word, 2^-FRAC units
  input  logic signed [1:0]    d,       // PRNG: +1, -1 or 0
  output logic [INT-1:0]       code,    // thermometer code I' (units f0..f(I'-1))
  output logic                 dith     // the dither unit
);
  localparam int WS = FRAC + 2;         // s: sign bit, carry bit, FRAC bits

  logic [FRAC-1:0]        acc, frac;
  logic [INT-1:0]         ipart;
  logic signed [WS-1:0]   s;
  logic                   borrow;

  assign ipart  = word[INT+FRAC-1:FRAC];
  assign frac   = word[FRAC-1:0];
  assign s      = $signed({2'b00, acc}) + $signed({2'b00, frac}) + WS'(d);
  assign borrow = s[WS-1];                                       // s = -1
  assign dith   = !s[WS-1] && s[WS-2];                           // s >= 2^FRAC: carry +1
  assign code   = (borrow && ipart != '0) ? ipart - 1'b1 : ipart;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) acc <= '0;
    else        acc <= s[FRAC-1:0];                    // s mod 2^FRAC (two's complement: -1 -> 2^FRAC - 1)
endmodule
