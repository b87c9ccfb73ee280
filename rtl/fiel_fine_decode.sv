// fiel_fine_decode: row/column thermometer decode of the fine code into f0..f31, clk_acc domain.
// Code n (0..32) turns on f0..f(n-1): unit k = 8 r + c (row r = 0..3, column c = 0..7) is on when
//   row r is full (r < n / 8), or r is the active row (r = n / 8) and c < n mod 8.
// Monotonic by construction: raising n by one turns on exactly one more unit and turns none off.
// f and dith leave flops of the same clk edge, so the DCO's control word changes all at once (design review R2):
// an integer boundary and its dither unit never reach the ring apart.
module fiel_fine_decode (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  code,     // 0..32 (above 32: all on)
  input  logic        dith_in,
  output logic [31:0] f,
  output logic        dith
);
  logic [2:0]  row, col;
  logic [3:0]  row_full, row_act;
  logic [7:0]  col_on;
  logic [31:0] unit_on;

  assign row = code[5:3];
  assign col = code[2:0];
  always_comb begin
    for (int r = 0; r < 4; r++) begin
      row_full[r] = code > 6'(8 * r + 7);                  // n >= 8 (r + 1)
      row_act[r]  = row == 3'(r);
    end
    for (int c = 0; c < 8; c++) col_on[c] = col > 3'(c);
    for (int k = 0; k < 32; k++) unit_on[k] = row_full[k / 8] | (row_act[k / 8] & col_on[k % 8]);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {dith, f} <= '0;
    else        {dith, f} <= {dith_in, unit_on};
endmodule
