// tb_pi: fiel_pi's word steps for sign sequences in every gear (boosted, with and without pull-in, acquisition,
// tracking at the package's gains and at register values), no change in hold, saturation at both ends of the range (integer >= 1) with the
// near flags (the integral within HOP_NEAR alphas of a rail, R31; also with a slipping detector's odd wrong sign at the
// rail), and the decision edge (R13, R23): sign and fb sampled on clk's falling edge, exactly one decision a
// feedback period, at fb's rise, taking the sign that the detector retimed at fb's fall before it.
// The expected words are computed here from the equations in fiel_pi.sv and checked against hand values.
`timescale 1ns / 1ps
module tb_pi;
  import fiel_pkg::*;
  localparam int WI = 13, WW = 11;
  logic clk = 1'b0, rst_n = 1'b0, sign = 1'b0, fb = 1'b0, load = 1'b0, pull = 1'b0;
  logic [1:0] gear = 2'(GEAR_HOLD);
  logic [7:0] trk_beta = 8'(BETA_TRK), trk_alpha = 8'(ALPHA_TRK);
  logic [WI-1:0] preset = '0, integ;
  logic [WW-1:0] word;
  logic dec, sgn, near_hi, near_lo;
  int errors = 0, integ_m, word_m, near_m, n_dec = 0, n_fbrise = 0, n_bad_edge = 0;
  bit sign_at_fall;

  fiel_pi dut (.clk, .rst_n, .sign, .fb, .gear, .pull, .trk_beta, .trk_alpha, .load, .preset, .word, .integ, .dec, .sgn,
               .near_hi, .near_lo);
  always #9.6 clk = ~clk;
  always @(posedge clk) fb <= #0.05 ~fb;             // the divider: fb toggles one TSPC delay after clk's rise

  // every rising edge: a decision only where fb rises, with the sign retimed at the fall before
  always @(posedge clk) if (rst_n) begin
    if (!fb) n_fbrise++;                            // fb is low just before the edge that raises it
    if (dec) begin
      n_dec++;
      if (fb) begin n_bad_edge++; $display("FAIL: decision at %0t, an edge where fb falls", $realtime); end
      if (sgn != sign_at_fall) begin errors++; $display("FAIL: decision at %0t took sign %0d, retimed %0d", $realtime, sgn, sign_at_fall); end
    end
  end

  function automatic void decide(input bit s, input int g);
    int alpha = g == GEAR_BOOST ? ALPHA_BOOST : (g == GEAR_ACQ ? ALPHA_ACQ : int'(trk_alpha));
    int beta  = g == GEAR_BOOST ? BETA_BOOST  : (g == GEAR_ACQ ? BETA_ACQ  : int'(trk_beta));
    if (g == GEAR_HOLD) return;
    integ_m = integ_m + (s ? alpha : -alpha);
    integ_m = integ_m < 256 ? 256 : (integ_m > 8191 ? 8191 : integ_m);
    near_m = integ_m >= 8191 - HOP_NEAR * alpha ? 1 : (integ_m <= 256 + HOP_NEAR * alpha ? -1 : 0);
    word_m = (integ_m >> 2) + (s ? beta : -beta);
    word_m = word_m < 64 ? 64 : (word_m > 2047 ? 2047 : word_m);
  endfunction

  // load at the fb fall after a decision; returns just after that fall (the moment the detector retimes a sign)
  task automatic do_load(input int p);
    @(posedge fb); #1 preset = WI'(p); load = 1'b1;
    @(negedge fb); #0.3 load = 1'b0;
    integ_m = p < 256 ? 256 : p; word_m = integ_m >> 2;
    if (int'(word) != word_m) begin errors++; $display("FAIL: preset %0d gives word %0d, not %0d", p, word, word_m); end
  endtask

  // one feedback period, called just after fb's fall: the detector retimes s now; the decision lands at fb's rise
  task automatic step(input bit s, input int hand);
    sign = s; sign_at_fall = s;
    @(posedge fb); #1;
    decide(s, int'(gear));
    if (int'(word) != word_m || int'(integ) != integ_m) begin
      errors++; $display("FAIL: gear %0d sign %0d: word %0d integ %0d, model %0d %0d", gear, s, word, integ, word_m, integ_m);
    end
    if (hand >= 0 && int'(word) != hand) begin errors++; $display("FAIL: gear %0d sign %0d: word %0d, hand value %0d", gear, s, word, hand); end
    @(negedge fb); #0.3;
  endtask

  // pull-in: the integral stays, the word is integral / 4 +- beta
  task automatic step_pull(input bit s, input int hand, input int hand_i);
    sign = s; sign_at_fall = s;
    @(posedge fb); #1;
    if (int'(word) != hand || int'(integ) != hand_i) begin
      errors++; $display("FAIL: pull-in sign %0d: word %0d integ %0d, expected %0d %0d", s, word, integ, hand, hand_i);
    end
    @(negedge fb); #0.3;
  endtask

  // the same, with the near flags of the decision read just before it (after the falling edge that saw fb low)
  task automatic step_sat(input bit s);
    sign = s; sign_at_fall = s;
    @(negedge clk); #0.1;
    decide(s, int'(gear));
    if (near_hi != (near_m == 1) || near_lo != (near_m == -1)) begin
      errors++; $display("FAIL: near flags %0d %0d, model %0d (integral %0d)", near_hi, near_lo, near_m, integ_m);
    end
    @(posedge fb); #1;
    if (int'(word) != word_m) begin errors++; $display("FAIL: saturating step: word %0d, model %0d", word, word_m); end
    @(negedge fb); #0.3;
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    if (int'(word) != 1024) begin errors++; $display("FAIL: reset word %0d, not 16.0 = 1024", word); end
    // hold: no decisions
    gear = 2'(GEAR_HOLD); do_load(2560);
    for (int k = 0; k < 4; k++) step(1'(k % 2), 640);
    // boosted gear: beta 4 units, alpha 1/8 unit
    gear = 2'(GEAR_BOOST); do_load(2560);
    step(1'b1, (2592 >> 2) + 256);                 // 904: 14.125 units
    step(1'b0, (2560 >> 2) - 256);                 // 384: a flip steps 2 beta + alpha = 8.125 units
    // pull-in (boosted gear, pull): the integral held until the first sign reversal, then running (alpha 1/8)
    gear = 2'(GEAR_BOOST); do_load(2560);
    pull = 1'b1;                                   // armed now: the next decision is the first of the pull-in
    step_pull(1'b1, 640 + 256, 2560);
    step_pull(1'b1, 640 + 256, 2560);
    step_pull(1'b0, 640 - 256, 2560);              // the reversal itself is still held
    step_pull(1'b0, (2528 >> 2) - 256, 2528);      // from here the integral runs
    step_pull(1'b1, (2560 >> 2) + 256, 2560);
    pull = 1'b0;
    // acquisition: integral 10.0 = 2560/256; word = integral/4 +- 32
    gear = 2'(GEAR_ACQ); do_load(2560);
    step(1'b1, (2568 >> 2) + 32);                  // 674: 10 + 34/64
    step(1'b1, (2576 >> 2) + 32);                  // 676
    step(1'b0, (2568 >> 2) - 32);                  // 610: a sign flip steps 2 beta + alpha/4 = 66/64
    step(1'b0, (2560 >> 2) - 32);                  // 608
    // tracking: beta 4/64, alpha 1/256
    gear = 2'(GEAR_TRK); do_load(2560);
    step(1'b1, (2561 >> 2) + 4);                   // 644
    step(1'b1, (2562 >> 2) + 4);                   // 644
    step(1'b1, (2563 >> 2) + 4);                   // 644
    step(1'b1, (2564 >> 2) + 4);                   // 645: four decisions make one fractional LSB
    step(1'b0, (2563 >> 2) - 4);                   // 636: a sign flip steps 2 beta = 8/64 (about 10 ps)
    for (int k = 0; k < 200; k++) step(1'(k % 3 == 0), -1);   // mixed signs, model only
    // tracking at register gains: beta 8/64, alpha 2/256
    trk_beta = 8'd8; trk_alpha = 8'd2; do_load(2560);
    step(1'b1, (2562 >> 2) + 8);                   // 648
    step(1'b0, (2560 >> 2) - 8);                   // 632
    trk_beta = 8'(BETA_TRK); trk_alpha = 8'(ALPHA_TRK);
    // saturation: integer >= 1 at the bottom, 31 + 63/64 at the top, every active gear, with the near flags; at
    // each rail a slipping detector's wrong sign every fifth decision (the flag must stay: R31)
    for (int g = 1; g < 4; g++) begin
      gear = 2'(g); do_load(300);
      for (int k = 0; k < 60; k++) step_sat(1'b0);
      if (int'(word) != 64 || int'(dut.integ) != 256) begin errors++; $display("FAIL: bottom: word %0d integ %0d", word, dut.integ); end
      for (int k = 0; k < 20; k++) begin            // step_sat checks the RTL's flags against near_m
        step_sat(1'(k % 5 == 4));
        if (near_m != -1) begin errors++; $display("FAIL: gear %0d: not near the bottom after a wrong sign", g); end
      end
      do_load(8100);
      for (int k = 0; k < 100; k++) step_sat(1'b1);
      if (int'(word) != 2047 || int'(dut.integ) != 8191) begin errors++; $display("FAIL: top: word %0d integ %0d", word, dut.integ); end
      for (int k = 0; k < 20; k++) begin
        step_sat(1'(k % 5 != 4));
        if (near_m != 1) begin errors++; $display("FAIL: gear %0d: not near the top after a wrong sign", g); end
      end
    end
    // a preset below 1.0 is brought to 1.0
    gear = 2'(GEAR_TRK); do_load(10);
    repeat (8) @(negedge clk);
    $display("pi: %0d decisions at %0d fb rises, %0d on fb falls", n_dec, n_fbrise, n_bad_edge);
    if (n_bad_edge != 0) errors++;
    if (errors == 0) $display("PASS tb_pi");
    else $fatal(1, "tb_pi: %0d failures", errors);
    $finish;
  end
endmodule
