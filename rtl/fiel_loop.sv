// fiel_loop: the DCO control word, all in the clk_acc domain (design review R2): PI filter -> fine word ->
// accumulator with the PRNG's weighted +-1 -> row/column decode, f0..f31 and dith from flops of one edge; the lock
// rule and the band hop's saturation flag on the PI's decisions.
// clk_acc is the divider's third cell (2 x f(fb), 52 MHz in lock). sign (retimed by the detector on fb's fall)
// and fb are sampled on clk_acc's falling edge; the decision is taken at the rising edge after the falling edge
// that saw fb low (fiel_pi, R13, R23). The chip's rst_n enters through this domain's own synchroniser (R14).
// From the clk_ref domain, through fiel_sync qualified loads (source holds the fields, then toggles the req):
//   cfg = {trk_alpha, trk_beta, pull, prng, dither, gear, coarse} with cfg_req; preset integral with pre_req.
// To the clk_ref domain: every STAT_PERIOD clk_acc cycles, stat is loaded and stat_req toggles (the receiving
// fiel_sync needs stat held for 4 of its clocks):
//   stat = {cfg_par, lock, lol, hop_hi, hop_lo, integral[12:0]}, cfg_par = the parity of cfg loads received (equal
//   to cfg_req once the latest cfg is in force; lock, lol and hop restart at each cfg load).
// tick: bit 3 of the status's cycle counter, a flop toggling every 8 clk_acc cycles from the domain's reset
// release: the sign, seen in the clk_ref domain through a fiel_sync, that the ring's clock runs (fiel_seq's wait,
// R40). Its toggles are >= 106 ns apart up to clk_acc = 75 MHz (a 601 MHz DCO): about 2.8 clk_ref periods, so the
// two-flop synchroniser sees every one.
// Latency: the word changes on the edge that takes a decision (fb's rise); f and dith follow on the next edge
// (fb's fall).
module fiel_loop
  import fiel_pkg::*;
(
  input  logic                      clk_acc,
  input  logic                      rst_n,        // chip reset (asynchronous), synchronised here
  input  logic                      sign,         // detector, retimed on fb's fall
  input  logic                      fb,           // divider output
  // clk_ref domain
  input  logic                      cfg_req,      // toggles when cfg_* are valid
  input  logic [3:0]                cfg_coarse,
  input  logic [1:0]                cfg_gear,     // GEAR_HOLD, GEAR_BOOST, GEAR_ACQ, GEAR_TRK
  input  logic                      cfg_pull,     // phase pull-in: the integral held
  input  logic                      cfg_dither,   // accumulator dither on
  input  logic                      cfg_prng,     // PRNG on
  input  logic [7:0]                cfg_trk_beta,
  input  logic [7:0]                cfg_trk_alpha,
  input  logic                      pre_req,      // toggles when pre_word is valid
  input  logic [INT+FRAC+GUARD-1:0] pre_word,     // integral preset, 2^-(FRAC+GUARD) fine units
  // clk_acc domain, to the DCO
  output logic [3:0]                c,
  output logic [31:0]               f,
  output logic                      dith,
  output logic                      loaded,       // c, f, dith show the loaded presets
  // clk_acc domain, to the clk_ref domain
  output logic                      stat_req,
  output logic [17:0]               stat,
  output logic                      tick          // toggles every 8 clk_acc cycles (the ring runs)
);
  localparam int WC = 25;
  localparam logic [WC-1:0] CFG_INIT = {8'(ALPHA_TRK), 8'(BETA_TRK), 1'b0, 1'b0, 1'b0, 2'(GEAR_HOLD), 4'd0};
  logic                  rst_s, cfg_ld, pre_ld, cfg_in, pre_seen, pi_in, cfg_par, dither_en, prng_en, pull;
  logic                  dec, sgn, near_hi, near_lo, lock, lol, hop_hi, hop_lo;
  logic [1:0]            gear;
  logic [7:0]            trk_beta, trk_alpha;
  logic [INT+FRAC+GUARD-1:0] preset, integ;
  logic [INT+FRAC-1:0]   word;
  logic signed [1:0]     d;
  logic [INT:0]          code;
  logic                  dith_c;
  logic [$clog2(STAT_PERIOD)-1:0] stat_cnt;

  fiel_rst_sync u_rst (.clk(clk_acc), .rst_n, .rst_n_sync(rst_s));

  fiel_sync #(.W(WC), .QUAL(1'b1), .INIT(CFG_INIT)) u_sync_cfg (    // after reset: hold, dither off, band 0
    .clk(clk_acc), .rst_n(rst_s), .req(cfg_req),
    .d({cfg_trk_alpha, cfg_trk_beta, cfg_pull, cfg_prng, cfg_dither, cfg_gear, cfg_coarse}),
    .q({trk_alpha, trk_beta, pull, prng_en, dither_en, gear, c}), .ld(cfg_ld));

  fiel_sync #(.W(INT + FRAC + GUARD), .QUAL(1'b1)) u_sync_pre (
    .clk(clk_acc), .rst_n(rst_s), .req(pre_req), .d(pre_word), .q(preset), .ld(pre_ld));

  // The integral takes the preset during the period after the synchronised load (preset is then stable):
  // edge 5 after rst_n (2 of the reset synchroniser, 3 of fiel_sync): preset, c loaded; edge 6: integral, word;
  // edge 7: f, dith show it and loaded rises.
  always_ff @(posedge clk_acc or negedge rst_s)
    if (!rst_s) {cfg_in, pre_seen, pi_in, loaded, cfg_par} <= '0;
    else begin
      cfg_in   <= cfg_in | cfg_ld;                   // c, gear and the enables hold their loaded values
      pre_seen <= pre_ld;
      pi_in    <= pi_in | pre_seen;                  // word = preset from this edge
      loaded   <= loaded | (pi_in & cfg_in);         // f, dith show the preset word from this edge
      cfg_par  <= cfg_par ^ cfg_ld;
    end

  fiel_pi u_pi (
    .clk(clk_acc), .rst_n(rst_s), .sign, .fb, .gear, .pull, .trk_beta, .trk_alpha, .load(pre_seen), .preset,
    .word, .integ, .dec, .sgn, .near_hi, .near_lo);

  fiel_lock u_lock (
    .clk(clk_acc), .rst_n(rst_s), .en(gear == 2'(GEAR_TRK)), .clr(cfg_ld), .dec, .sgn, .near_hi, .near_lo,
    .lock, .lol, .hop_hi, .hop_lo);

  fiel_prng u_prng (.clk(clk_acc), .rst_n(rst_s), .en(prng_en), .d);

  fiel_acc u_acc (.clk(clk_acc), .rst_n(rst_s), .en(dither_en), .word, .d, .code, .dith(dith_c));

  fiel_fine_decode u_dec (.clk(clk_acc), .rst_n(rst_s), .code, .dith_in(dith_c), .f, .dith);

  assign tick = stat_cnt[3];

  // status to clk_ref: loaded and toggled every STAT_PERIOD cycles, held in between
  always_ff @(posedge clk_acc or negedge rst_s)
    if (!rst_s) {stat_cnt, stat_req, stat} <= '0;
    else begin
      stat_cnt <= stat_cnt + 1'b1;
      if (stat_cnt == '1) begin
        stat     <= {cfg_par, lock, lol, hop_hi, hop_lo, integ};
        stat_req <= ~stat_req;
      end
    end
endmodule
