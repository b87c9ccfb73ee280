// fiel_pi: proportional-integral filter on the bang-bang sign (design review R8), clk_acc domain.
// sign = 1: the feedback edge came first, the DCO is fast: raise the fine word (more capacitance, lower f).
//   integral[n] = sat(integral[n-1] + s alpha),   s = +1 (sign = 1) or -1, alpha in 2^-(FRAC+GUARD) units
//   word[n]     = sat(floor(integral[n] / 2^GUARD) + s beta),            beta in 2^-FRAC units (fractional LSB)
// One decision a feedback period: in lock ck_acc = 2 fref, and sign (retimed on ck_rt, the ck_acc edge half a
// reference period after fb) changes just after one of every two clk edges and is stable at the other; ph picks
// every second edge, and either phase takes each sign once.
// Range (integer >= 1): integral in [1, 2^INT - 2^-(FRAC+GUARD)], word in [1, 2^INT - 2^-FRAC] fine units, so
// that the accumulator's borrow (fiel_acc, R7) always has a thermometer unit to drop.
// Gains (fine units a decision): acquisition beta 32/64, alpha 2/64; tracking beta 4/64 (about 5 ps of feedback
// edge a cycle), alpha 1/256 = beta/16 (R8). GUARD = 2 carries alpha down to 1/4 of a fractional LSB.
module fiel_pi #(
  parameter int INT       = 5,            // integer bits of the fine word (thermometer code)
  parameter int FRAC      = 6,            // fractional bits (accumulator, dither)
  parameter int GUARD     = 2,            // integral-only bits below the fractional LSB
  parameter int BETA_ACQ  = 32,           // 2^-FRAC units
  parameter int ALPHA_ACQ = 8,            // 2^-(FRAC+GUARD) units: 2 fractional LSB
  parameter int BETA_TRK  = 4,            // 2^-FRAC units
  parameter int ALPHA_TRK = 1             // 2^-(FRAC+GUARD) units: 1/4 fractional LSB
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        sign,    // retimed bang-bang decision, clk domain
  input  logic                        gear,    // 0 acquisition, 1 tracking
  input  logic                        load,    // preset: integral <= preset (held while load = 1)
  input  logic [INT+FRAC+GUARD-1:0]   preset,  // 2^-(FRAC+GUARD) units
  output logic [INT+FRAC-1:0]         word     // fine word, 2^-FRAC units: integer = word[INT+FRAC-1:FRAC]
);
  localparam int WI   = INT + FRAC + GUARD;
  localparam int WW   = INT + FRAC;
  localparam int WS   = WI + 2;                              // signed sums: one bit of sign, one of overflow
  localparam logic signed [WS-1:0] IMIN = WS'(1 << (FRAC + GUARD));
  localparam logic signed [WS-1:0] IMAX = WS'((1 << WI) - 1);
  localparam logic signed [WS-1:0] WMIN = WS'(1 << FRAC);
  localparam logic signed [WS-1:0] WMAX = WS'((1 << WW) - 1);
  localparam logic [WI-1:0] IRST = WI'(1 << (WI - 1));      // mid-range word, 2^(INT-1) units, after reset

  logic                   ph;                                // 1: this edge takes a decision
  logic [WI-1:0]          integ, i_nx, p_sat;
  logic [WW-1:0]          w_nx;
  logic signed [WS-1:0]   alpha, beta, i_sum, w_sum;

  assign alpha = gear ? WS'(ALPHA_TRK) : WS'(ALPHA_ACQ);
  assign beta  = gear ? WS'(BETA_TRK)  : WS'(BETA_ACQ);
  // integral += s alpha, saturating
  assign i_sum = $signed({2'b00, integ}) + (sign ? alpha : -alpha);
  assign i_nx  = i_sum < IMIN ? IMIN[WI-1:0] : (i_sum > IMAX ? IMAX[WI-1:0] : i_sum[WI-1:0]);
  // word = integral without its guard bits + s beta, saturating
  assign w_sum = $signed({{(GUARD + 2){1'b0}}, i_nx[WI-1:GUARD]}) + (sign ? beta : -beta);
  assign w_nx  = w_sum < WMIN ? WMIN[WW-1:0] : (w_sum > WMAX ? WMAX[WW-1:0] : w_sum[WW-1:0]);
  // a preset below the range is brought into it (the top of the range is the top of the field)
  assign p_sat = preset < IMIN[WI-1:0] ? IMIN[WI-1:0] : preset;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ph    <= 1'b0;
      integ <= IRST;
      word  <= IRST[WI-1:GUARD];
    end else begin
      ph <= ~ph;
      if (load) begin
        integ <= p_sat;
        word  <= p_sat[WI-1:GUARD];
      end else if (ph) begin
        integ <= i_nx;
        word  <= w_nx;
      end
    end
endmodule
