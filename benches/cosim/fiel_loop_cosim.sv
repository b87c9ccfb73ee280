`timescale 1ps / 1ps
// fiel_loop_cosim: bench-side wrapper (not product RTL) that runs fiel_loop inside ngspice as an XSPICE d_cosim
// instance with Icarus Verilog (simulation="ivlng"). ivlng takes the top module's ports in declaration order,
// inputs then outputs, each vector first index first, each port at most 32 bits; c and f are declared ascending so
// that a deck lists them in their natural order:
//   A... [clk_acc sign rst_n fb] [c0 c1 c2 c3 f0 f1 .. f31 dith] MODEL
// fb is the divider's output (fiel_loop samples sign and fb on clk_acc's falling edge and decides at the rising
// edge after the one that saw fb low: design review R13, R23).
// The ticks are this file's 1 ps (ivlng advances Icarus in time units of the top).
//
// Preset, read at time 0 (design review R4: the transistor decks start locked):
//   compile-time defaults  -DPRESET_COARSE=k -DPRESET_WORD=w -DPRESET_GEAR=g -DPRESET_DITHER=e
//   run-time plusargs      +fiel_coarse=k +fiel_word=w +fiel_gear=g +fiel_dither=e   (in the .model's sim_args,
//                          after the .vvp file; a plusarg overrides the define)
//   k: coarse band 0..15; w: integral word in 2^-8 fine units (fine word x 256, 256 .. 8191, i.e. 1.0 .. 31.996);
//   g: 0 acquisition, 1 tracking, 2 boosted gear; e: dither and PRNG enable (accumulator dither and PRNG).
// The presets enter fiel_loop through its fiel_sync qualified loads (req held at 1: one load after rst_n rises).
// Decision log (bench side, for the loop bench's checks): with +fiel_log=1 the wrapper writes, to decisions.txt
// in the run's folder (a number, because ngspice's .model line takes a name after '=' for a parameter), one line a
// decision of fiel_pi, at the clk_acc rising edge that takes it (fb's rise): time (ps), the sign sampled (on the
// falling edge before, where fb was low), the fine word (2^-6 fine units) and the integral (2^-8) before the
// decision. The next line's values are this decision's result.
// Until fiel_loop reports them loaded (its loaded flag, the seventh clk_acc edge after rst_n: two edges of the
// reset synchroniser, three of fiel_sync, two to the decode), the wrapper shows the
// DCO the preset band and the preset word rounded to a thermometer code, dith 0, so the ring runs near the locked
// frequency from time 0 and through reset.
`ifndef PRESET_COARSE
`define PRESET_COARSE 8
`endif
`ifndef PRESET_WORD
`define PRESET_WORD 4096
`endif
`ifndef PRESET_GEAR
`define PRESET_GEAR 1
`endif
`ifndef PRESET_DITHER
`define PRESET_DITHER 1
`endif
module fiel_loop_cosim (
  input  logic        clk_acc,
  input  logic        sign,
  input  logic        rst_n,
  input  logic        fb,
  output logic [0:3]  c,          // c[0] = c0, the LSB
  output logic [0:31] f,          // f[0] = f0
  output logic        dith
);
  int coarse = `PRESET_COARSE, word = `PRESET_WORD, gear = `PRESET_GEAR, dither = `PRESET_DITHER;
  logic [3:0]  c_loop, c_pre;
  logic [31:0] f_loop, f_pre;
  logic        dith_loop, loaded;
  int          n_pre;

  int log_on = 0, log_fd = 0;

  initial begin
    if ($value$plusargs("fiel_log=%d", log_on) && log_on != 0) log_fd = $fopen("decisions.txt", "w");
    void'($value$plusargs("fiel_coarse=%d", coarse));
    void'($value$plusargs("fiel_word=%d", word));
    void'($value$plusargs("fiel_gear=%d", gear));
    void'($value$plusargs("fiel_dither=%d", dither));
    $display("fiel_loop_cosim: preset coarse %0d, word %0d/256 (%0.4f fine units), gear %0d, dither %0d",
             coarse, word, word / 256.0, gear, dither);
  end

  logic [1:0]  gear_cfg;
  logic [17:0] stat;
  logic        stat_req;
  assign gear_cfg = gear == 0 ? 2'(fiel_pkg::GEAR_ACQ) : (gear == 2 ? 2'(fiel_pkg::GEAR_BOOST) : 2'(fiel_pkg::GEAR_TRK));

  fiel_loop u_loop (
    .clk_acc, .rst_n, .sign, .fb,
    .cfg_req(1'b1), .cfg_coarse(4'(coarse)), .cfg_pull(1'b0), .cfg_gear(gear_cfg), .cfg_dither(dither[0]), .cfg_prng(dither[0]),
    .cfg_trk_beta(8'(fiel_pkg::BETA_TRK)), .cfg_trk_alpha(8'(fiel_pkg::ALPHA_TRK)),
    .pre_req(1'b1), .pre_word(13'(word)),
    .c(c_loop), .f(f_loop), .dith(dith_loop), .loaded, .stat_req, .stat, .tick());

  // u_pi takes a decision at the rising edges where its dec is 1 (fiel_pi); read before the edge updates them
  always @(posedge clk_acc)
    if (log_fd != 0 && loaded && u_loop.u_pi.dec)
      begin $fdisplay(log_fd, "%0t %0d %0d %0d", $time, u_loop.u_pi.sgn, u_loop.u_pi.word, u_loop.u_pi.integ); $fflush(log_fd); end

  // before the loop has loaded: the preset band, and the preset word rounded to the nearest thermometer code
  assign n_pre = (word + 128) / 256;
  assign c_pre = 4'(coarse);
  assign f_pre = n_pre >= 32 ? '1 : 32'((64'd1 << n_pre) - 64'd1);

  always_comb
    for (int i = 0; i < 32; i++) begin
      f[i] = loaded ? f_loop[i] : f_pre[i];
      if (i < 4) c[i] = loaded ? c_loop[i] : c_pre[i];
    end
  assign dith = loaded ? dith_loop : 1'b0;
endmodule
