// tb_pi: fiel_pi's word steps for sign sequences in both gears, one decision every second clk edge (either phase
// takes each sign of a reference period once), saturation at both ends of the range (integer >= 1).
// The expected words are computed here from the equations in fiel_pi.sv and checked against hand values.
`timescale 1ns / 1ps
module tb_pi;
  localparam int WI = 13, WW = 11;
  logic clk = 1'b0, rst_n = 1'b0, sign = 1'b0, gear = 1'b0, load = 1'b0;
  logic [WI-1:0] preset = '0;
  logic [WW-1:0] word;
  int errors = 0, integ_m, word_m, n_taken = 0;
  realtime t_change [17], t_taken [64];
  bit s_taken [64];

  // every decision the filter takes: the edges with ph = 1 (values before the edge)
  always @(posedge clk)
    if (rst_n && !load && dut.ph && n_taken < 64) begin
      t_taken[n_taken] = $realtime; s_taken[n_taken] = sign; n_taken++;
    end

  fiel_pi dut (.clk, .rst_n, .sign, .gear, .load, .preset, .word);
  always #9.6 clk = ~clk;

  // the equations, for the expected words
  function automatic void decide(input bit s, input bit g);
    int alpha = g ? 1 : 8, beta = g ? 4 : 32;
    integ_m = integ_m + (s ? alpha : -alpha);
    integ_m = integ_m < 256 ? 256 : (integ_m > 8191 ? 8191 : integ_m);
    word_m = (integ_m >> 2) + (s ? beta : -beta);
    word_m = word_m < 64 ? 64 : (word_m > 2047 ? 2047 : word_m);
  endfunction

  task automatic do_load(input int p);
    @(negedge clk); preset = WI'(p); load = 1'b1;
    @(negedge clk); load = 1'b0;
    integ_m = p < 256 ? 256 : p; word_m = integ_m >> 2;
    if (int'(word) != word_m) begin errors++; $display("FAIL: preset %0d gives word %0d, not %0d", p, word, word_m); end
    if (dut.ph) @(negedge clk);                    // next edge takes a decision (ph = 1)
  endtask

  // one decision (two clk edges), then compare with the model and, if given, with a hand value
  task automatic step(input bit s, input int hand);
    sign = s;
    @(negedge clk); @(negedge clk);
    decide(s, gear);
    if (int'(word) != word_m) begin errors++; $display("FAIL: gear %0d sign %0d: word %0d, model %0d", gear, s, word, word_m); end
    if (hand >= 0 && int'(word) != hand) begin errors++; $display("FAIL: gear %0d sign %0d: word %0d, hand value %0d", gear, s, word, hand); end
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    if (int'(word) != 1024) begin errors++; $display("FAIL: reset word %0d, not 16.0 = 1024", word); end
    // acquisition: integral 10.0 = 2560/256; word = integral/4 +- 32
    gear = 1'b0; do_load(2560);
    step(1'b1, (2568 >> 2) + 32);                  // 674: 10 + 34/64
    step(1'b1, (2576 >> 2) + 32);                  // 676
    step(1'b0, (2568 >> 2) - 32);                  // 610: a sign flip steps 2 beta + alpha/4 = 66/64
    step(1'b0, (2560 >> 2) - 32);                  // 608
    // tracking: beta 4/64, alpha 1/256
    gear = 1'b1; do_load(2560);
    step(1'b1, (2561 >> 2) + 4);                   // 644
    step(1'b1, (2562 >> 2) + 4);                   // 644
    step(1'b1, (2563 >> 2) + 4);                   // 644
    step(1'b1, (2564 >> 2) + 4);                   // 645: four decisions make one fractional LSB
    step(1'b0, (2563 >> 2) - 4);                   // 636: a sign flip steps 2 beta = 8/64 (about 10 ps)
    for (int k = 0; k < 200; k++) step(1'(k % 3 == 0), -1);   // mixed signs, model only
    // saturation: integer >= 1 at the bottom, 31 + 63/64 at the top, both gears
    for (int g = 0; g < 2; g++) begin
      gear = 1'(g); do_load(300);
      for (int k = 0; k < 80; k++) step(1'b0, -1);
      if (int'(word) != 64 || int'(dut.integ) != 256) begin errors++; $display("FAIL: bottom: word %0d integ %0d", word, dut.integ); end
      do_load(8100);
      for (int k = 0; k < 120; k++) step(1'b1, -1);
      if (int'(word) != 2047 || int'(dut.integ) != 8191) begin errors++; $display("FAIL: top: word %0d integ %0d", word, dut.integ); end
    end
    // a preset below 1.0 is brought to 1.0
    gear = 1'b1; do_load(10);
    // one decision a reference period: sign changes just after one of every two edges (E_k) and holds until just
    // after E_k+1 = E_k + 2 edges; for both alignments of E_k to ph, each sign must be taken exactly once, on one
    // of the two edges (E_k, E_k+1]
    for (int align = 0; align < 2; align++) begin
      gear = 1'b0; do_load(2560);
      if (align == 1) @(negedge clk);              // E_k now a decision edge instead of the edge before one
      n_taken = 0;
      for (int k = 0; k <= 16; k++) begin
        @(posedge clk); t_change[k] = $realtime;
        #0.2 sign = 1'(k % 2);                     // changes just after E_k
        @(posedge clk);
      end
      for (int k = 0; k < 16; k++) begin
        automatic int hits = 0;
        for (int j = 0; j < n_taken; j++)
          if (t_taken[j] > t_change[k] && t_taken[j] <= t_change[k + 1]) begin
            hits++;
            if (s_taken[j] != 1'(k % 2)) begin errors++; $display("FAIL: alignment %0d: period %0d took the wrong sign", align, k); end
          end
        if (hits != 1) begin errors++; $display("FAIL: alignment %0d: period %0d took %0d decisions", align, k, hits); end
      end
    end
    if (errors == 0) $display("PASS tb_pi");
    else $fatal(1, "tb_pi: %0d failures", errors);
    $finish;
  end
endmodule
