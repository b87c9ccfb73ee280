// fiel_ctrl: the logic's top, three clocks and the chip's reset (architecture, Logic).
//   clk_ref domain (26 MHz reference): fiel_regs (registers, watchdog), fiel_seq (sequencer with the band search
//     and the band hop).
//   clk_acc domain (divider's third cell): fiel_loop (PI filter, PRNG, accumulator, decode, lock rule), which
//     drives the DCO's c0..c3, f0..f31 and dith.
//   ck_cnt (divider's first cell): fiel_count, the band search's counter, gated from clk_ref.
// Every crossing is an instance of fiel_sync: cfg and preset (clk_ref -> clk_acc, qualified, inside fiel_loop),
// the status (clk_acc -> clk_ref, qualified), the loop's tick (clk_acc -> clk_ref, two flops), the gate
// (clk_ref -> ck_cnt, two flops, inside fiel_count), the count (ck_cnt -> clk_ref, qualified). Each domain takes
// rst_n through its own fiel_rst_sync (asynchronous assert, synchronous release, R14).
// Outputs to the analog blocks: c, f, dith (DCO, clk_acc domain flops), byp (the DCO's head-gate bypass, from
// fiel_seq: high in reset, from en through the start-up wait, low before the band search's first count, high at
// once when en falls; R27, P4), p (divider modulus N = 16 + p, static register), bias_en (BIAS and LDO enable =
// the CTRL register's en); lock and fail for the chip (clk_ref domain).
module fiel_ctrl
  import fiel_pkg::*;
(
  input  logic        clk_ref,
  input  logic        rst_n,        // chip reset, asynchronous, active low
  input  logic        clk_acc,      // divider's third cell
  input  logic        ck_cnt,       // divider's first cell
  input  logic        sign,         // detector, retimed on fb's fall
  input  logic        fb,           // divider's output
  // register bus (clk_ref domain): see fiel_regs
  input  logic [2:0]  reg_addr,
  input  logic        reg_wr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  // to the DCO (clk_acc domain)
  output logic [3:0]  c,
  output logic [31:0] f,
  output logic        dith,
  output logic        byp,          // the DCO's head-gate bypass (clk_ref domain, glitch-free: see fiel_seq)
  // to the divider and the bias (clk_ref domain, static)
  output logic [3:0]  p,
  output logic        bias_en,
  // status (clk_ref domain)
  output logic        lock,
  output logic        fail
);
  logic        rst_r, en, dither_en, prng_en, search_fail, search_tmo, ring_fail, hop_fail, wd_arm;
  logic [7:0]  trk_beta, trk_alpha;
  logic [15:0] cfg_trk;
  logic        tick, tick_r, tick_ld;
  logic        cfg_req, cfg_dither, cfg_prng, cfg_pull, pre_req, loaded, stat_req, stat_ld, gate, cnt_req, cnt_ld;
  logic [3:0]  cfg_coarse;
  logic [1:0]  cfg_gear;
  logic [12:0] pre_word, search_preset;
  logic [17:0] stat, stat_r;
  logic [11:0] cnt, cnt_r, search_count;
  logic [2:0]  state;
  logic        stat_new, cnt_new;

  fiel_rst_sync u_rst (.clk(clk_ref), .rst_n, .rst_n_sync(rst_r));

  fiel_regs u_regs (
    .clk(clk_ref), .rst_n(rst_r), .reg_addr, .reg_wr, .reg_wdata, .reg_rdata, .en, .dither_en, .prng_en, .p,
    .trk_beta, .trk_alpha, .lock, .search_fail, .search_tmo, .ring_fail, .hop_fail, .state, .band(cfg_coarse),
    .integ(stat_r[12:0]), .preset(search_preset), .count(search_count), .wd_arm, .stat_ld(stat_new), .fail);

  assign bias_en = en;
  assign wd_arm  = state != 3'd0 && state != 3'd1;      // past the wait (which ends only once the ring runs), R30

  fiel_seq u_seq (
    .clk(clk_ref), .rst_n(rst_r), .en, .dither_en, .prng_en, .half_n(4'd8 + {1'b0, p[3:1]}),
    .trk({trk_alpha, trk_beta}), .tick_ld, .stat_ld(stat_new), .stat(stat_r[17:13]), .gate, .cnt_ld(cnt_new), .cnt(cnt_r),
    .cfg_req, .cfg_coarse, .cfg_gear, .cfg_pull, .cfg_dither, .cfg_prng, .cfg_trk, .pre_req, .pre_word, .byp,
    .state, .lock, .search_fail, .search_tmo, .ring_fail, .hop_fail, .search_preset, .search_count);

  fiel_loop u_loop (
    .clk_acc, .rst_n, .sign, .fb, .cfg_req, .cfg_coarse, .cfg_gear, .cfg_pull, .cfg_dither, .cfg_prng,
    .cfg_trk_beta(cfg_trk[7:0]), .cfg_trk_alpha(cfg_trk[15:8]), .pre_req, .pre_word, .c, .f, .dith, .loaded,
    .stat_req, .stat, .tick);

  fiel_count u_count (.ck_cnt, .rst_n, .gate, .count(cnt), .req(cnt_req));

  // crossings into clk_ref
  fiel_sync #(.W(18), .QUAL(1'b1)) u_sync_stat (
    .clk(clk_ref), .rst_n(rst_r), .req(stat_req), .d(stat), .q(stat_r), .ld(stat_ld));
  fiel_sync #(.W(12), .QUAL(1'b1)) u_sync_cnt (
    .clk(clk_ref), .rst_n(rst_r), .req(cnt_req), .d(cnt), .q(cnt_r), .ld(cnt_ld));
  fiel_sync #(.W(1), .QUAL(1'b0)) u_sync_tick (           // the ring runs (fiel_seq's wait, R40)
    .clk(clk_ref), .rst_n(rst_r), .req(1'b0), .d(tick), .q(tick_r), .ld(tick_ld));

  // fiel_sync's q takes d at the end of the ld cycle: the new status and count are read the cycle after
  always_ff @(posedge clk_ref or negedge rst_r)
    if (!rst_r) {stat_new, cnt_new} <= 2'b00;
    else        {stat_new, cnt_new} <= {stat_ld, cnt_ld};

  // only the tick's changes count, not its level; the loop's loaded flag serves the benches that run fiel_loop alone
  logic unused;
  assign unused = tick_r ^ loaded;
endmodule
