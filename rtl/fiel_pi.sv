// fiel_pi: proportional-integral filter on the bang-bang sign (design review R8, R13, R22, R23), clk_acc domain.
// sign = 1: the feedback edge came first, the DCO is fast: raise the fine word (more capacitance, lower f).
//   integral[n] = sat(integral[n-1] + s alpha),   s = +1 (sign = 1) or -1, alpha in 2^-(FRAC+GUARD) units
//   word[n]     = sat(floor(integral[n] / 2^GUARD) + s beta),            beta in 2^-FRAC units (fractional LSB)
// Decision edge (R13, R23): sign and fb are sampled on clk_acc's FALLING edge. clk_acc is the divider's third
// cell; fb rises on one clk_acc rise and falls on the next, so each falling edge lies about N/4 DCO cycles (4 or
// more for N = 16-18) from any fb edge, and fb is sampled high at one falling edge of a feedback period and low at
// the other. The detector retimes sign on fb's fall, so the falling edge that samples fb low holds the sign just
// retimed; the next rising edge (fb's rise) takes the decision. One decision a feedback period, on the same edge
// whatever the phase of reset: a decision of sign S (fb edge k vs ref edge k, retimed at fb's fall k) sets the
// word at fb's rise k+1; fiel_acc and fiel_fine_decode put it on the DCO at fb's fall k+1.
// Gears (cfg gear): hold (no decisions, the band search), boosted (about 4 units a decision, R22), acquisition,
// tracking. Tracking gains come from the GAIN register (reset: fiel_pkg's values). Phase pull-in (pull = 1, the
// sequencer's boosted phase): the integral is held (alpha 0) until the first reversal of the sign, i.e. until the
// phase error has crossed zero, so that the run of equal signs that pulls in up to a reference period of phase
// (up to ~150 decisions at 250 ps a cycle) does not wind the integral up; from that reversal on it runs (R22).
// pull = 0 rearms it.
// Range (integer >= 1): integral in [1, 2^INT - 2^-(FRAC+GUARD)], word in [1, 2^INT - 2^-FRAC] fine units, so
// that the accumulator's borrow (fiel_acc, R7) always has a thermometer unit to drop.
// near_hi / near_lo: after this edge's decision the integral lies within HOP_NEAR alphas of its top / bottom (band
// hop, R9, R31): a slipping detector's odd wrong sign moves it one alpha off the rail, and the flag stays.
module fiel_pi
  import fiel_pkg::*;
(
  input  logic                        clk,
  input  logic                        rst_n,     // synchronised (fiel_rst_sync)
  input  logic                        sign,      // retimed bang-bang decision (detector, on fb's fall)
  input  logic                        fb,        // the divider's output
  input  logic [1:0]                  gear,      // GEAR_HOLD, GEAR_BOOST, GEAR_ACQ, GEAR_TRK
  input  logic                        pull,      // phase pull-in: alpha 0 until the first sign reversal
  input  logic [7:0]                  trk_beta,  // tracking beta, 2^-FRAC units
  input  logic [7:0]                  trk_alpha, // tracking alpha, 2^-(FRAC+GUARD) units
  input  logic                        load,      // preset: integral <= preset (held while load = 1)
  input  logic [INT+FRAC+GUARD-1:0]   preset,    // 2^-(FRAC+GUARD) units
  output logic [INT+FRAC-1:0]         word,      // fine word, 2^-FRAC units: integer = word[INT+FRAC-1:FRAC]
  output logic [INT+FRAC+GUARD-1:0]   integ,     // integral, 2^-(FRAC+GUARD) units
  output logic                        dec,       // this rising edge takes a decision
  output logic                        sgn,       // the decision's sign (sampled on the falling edge)
  output logic                        near_hi,   // dec and the integral within HOP_NEAR alphas of its top
  output logic                        near_lo    // dec and the integral within HOP_NEAR alphas of its bottom
);
  localparam int WI   = INT + FRAC + GUARD;
  localparam int WW   = INT + FRAC;
  localparam int WS   = WI + 2;                              // signed sums: one bit of sign, one of overflow
  localparam logic signed [WS-1:0] IMIN = WS'(1 << (FRAC + GUARD));
  localparam logic signed [WS-1:0] IMAX = WS'((1 << WI) - 1);
  localparam logic signed [WS-1:0] WMIN = WS'(1 << FRAC);
  localparam logic signed [WS-1:0] WMAX = WS'((1 << WW) - 1);
  localparam logic [WI-1:0] IRST = WI'(1 << (WI - 1));      // mid-range word, 2^(INT-1) units, after reset

  logic                   fb_s;                              // fb sampled on the falling edge
  logic                   pl_any, pl_last, pulled;           // pull-in: a decision seen, its sign, reversed
  logic [WI-1:0]          i_nx, p_sat;
  logic [WW-1:0]          w_nx;
  logic signed [WS-1:0]   alpha, beta, i_sum, w_sum, near_m;

  // sign and fb on clk's falling edge (R23): far from fb's edges, which follow clk's rising edges
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) {sgn, fb_s} <= 2'b01;
    else        {sgn, fb_s} <= {sign, fb};

  always_comb begin
    case (gear)
      2'(GEAR_BOOST): begin beta = WS'(BETA_BOOST); alpha = WS'(ALPHA_BOOST); end
      2'(GEAR_ACQ):   begin beta = WS'(BETA_ACQ);   alpha = WS'(ALPHA_ACQ);   end
      default:        begin beta = WS'(trk_beta);   alpha = WS'(trk_alpha);   end
    endcase
    if (pull && !pulled) alpha = '0;
  end

  assign dec = !load && gear != 2'(GEAR_HOLD) && !fb_s;
  // integral += s alpha, saturating
  assign i_sum  = $signed({2'b00, integ}) + (sgn ? alpha : -alpha);
  assign i_nx   = i_sum < IMIN ? IMIN[WI-1:0] : (i_sum > IMAX ? IMAX[WI-1:0] : i_sum[WI-1:0]);
  // near the rails: the gear's alpha (tracking: the GAIN register's) times HOP_NEAR from either end
  assign near_m  = alpha * WS'(HOP_NEAR);
  assign near_hi = dec && $signed({2'b00, i_nx}) >= IMAX - near_m;
  assign near_lo = dec && $signed({2'b00, i_nx}) <= IMIN + near_m;
  // word = integral without its guard bits + s beta, saturating
  assign w_sum = $signed({{(GUARD + 2){1'b0}}, i_nx[WI-1:GUARD]}) + (sgn ? beta : -beta);
  assign w_nx  = w_sum < WMIN ? WMIN[WW-1:0] : (w_sum > WMAX ? WMAX[WW-1:0] : w_sum[WW-1:0]);
  // a preset below the range is brought into it (the top of the range is the top of the field)
  assign p_sat = preset < IMIN[WI-1:0] ? IMIN[WI-1:0] : preset;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)     {pl_any, pl_last, pulled} <= 3'b000;
    else if (!pull) {pl_any, pl_last, pulled} <= 3'b000;
    else if (dec) begin
      pl_any  <= 1'b1;
      pl_last <= sgn;
      pulled  <= pulled | (pl_any && sgn != pl_last);
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integ <= IRST;
      word  <= IRST[WI-1:GUARD];
    end else if (load) begin
      integ <= p_sat;
      word  <= p_sat[WI-1:GUARD];
    end else if (dec) begin
      integ <= i_nx;
      word  <= w_nx;
    end
endmodule
