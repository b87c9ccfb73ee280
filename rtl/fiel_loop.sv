// fiel_loop: the DCO control word, all in the clk_acc domain (design review R2): PI filter -> fine word ->
// accumulator with the PRNG's +-1 -> row/column decode, f0..f31 and dith from flops of one edge.
// clk_acc is the divider's third cell (2 x f(fb), 52 MHz in lock). sign arrives retimed on ck_rt (the ck_acc edge
// half a reference period after fb) and is sampled here directly.
// From the clk_ref domain, through fiel_sync qualified loads (static presets in this issue; the band search and the
// sequencer drive them later):
//   cfg = {dither_en, gear, coarse[3:0]} with cfg_req;  preset word with pre_req (loads fiel_pi's integral).
// Latency: the word changes on the edge that takes a decision; f and dith follow on the next edge (one clk_acc
// period, half a reference period in lock).
module fiel_loop #(
  parameter int INT   = 5,
  parameter int FRAC  = 6,
  parameter int GUARD = 2
) (
  input  logic                      clk_acc,
  input  logic                      rst_n,
  input  logic                      sign,
  // clk_ref domain
  input  logic                      cfg_req,     // toggles when cfg_* are valid
  input  logic [3:0]                cfg_coarse,
  input  logic                      cfg_gear,    // 0 acquisition, 1 tracking
  input  logic                      cfg_dither,  // PRNG enable
  input  logic                      pre_req,     // toggles when pre_word is valid
  input  logic [INT+FRAC+GUARD-1:0] pre_word,    // integral preset, 2^-(FRAC+GUARD) fine units
  // clk_acc domain, to the DCO
  output logic [3:0]                c,
  output logic [31:0]               f,
  output logic                      dith,
  output logic                      loaded       // status: c, f, dith show the loaded presets
);
  logic                  gear, dither_en, cfg_ld, pre_ld, cfg_in, pre_seen, pi_in;
  logic [INT+FRAC+GUARD-1:0] preset;
  logic [INT+FRAC-1:0]   word;
  logic signed [1:0]     d;
  logic [INT-1:0]        code;
  logic                  dith_c;

  fiel_sync #(.W(6), .QUAL(1'b1), .INIT(6'b01_0000)) u_sync_cfg (   // after reset: tracking, dither off, band 0
    .clk(clk_acc), .rst_n, .req(cfg_req), .d({cfg_dither, cfg_gear, cfg_coarse}),
    .q({dither_en, gear, c}), .ld(cfg_ld));

  fiel_sync #(.W(INT + FRAC + GUARD), .QUAL(1'b1)) u_sync_pre (
    .clk(clk_acc), .rst_n, .req(pre_req), .d(pre_word), .q(preset), .ld(pre_ld));

  // The integral takes the preset during the period after the synchronised load (preset is then stable):
  // edge 3 after rst_n: preset, c loaded; edge 4: integral, word; edge 5: f, dith show it and loaded rises.
  always_ff @(posedge clk_acc or negedge rst_n)
    if (!rst_n) {cfg_in, pre_seen, pi_in, loaded} <= '0;
    else begin
      cfg_in   <= cfg_in | cfg_ld;                   // c, gear and dither enable hold their loaded values
      pre_seen <= pre_ld;
      pi_in    <= pi_in | pre_seen;                  // word = preset from this edge
      loaded   <= loaded | (pi_in & cfg_in);         // f, dith show the preset word from this edge
    end

  fiel_pi #(.INT(INT), .FRAC(FRAC), .GUARD(GUARD)) u_pi (
    .clk(clk_acc), .rst_n, .sign, .gear, .load(pre_seen), .preset, .word);

  fiel_prng u_prng (.clk(clk_acc), .rst_n, .en(dither_en), .d);

  fiel_acc #(.INT(INT), .FRAC(FRAC)) u_acc (.clk(clk_acc), .rst_n, .word, .d, .code, .dith(dith_c));

  fiel_fine_decode u_dec (.clk(clk_acc), .rst_n, .code(6'(code)), .dith_in(dith_c), .f, .dith);
endmodule
