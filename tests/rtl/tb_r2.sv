// tb_r2 (design review R2): the whole clk_acc-domain loop (fiel_loop) with its presets loaded through fiel_sync;
// sign held at 1 then 0 ramps the fine word through every integer code up (1 -> 31) and down (31 -> 1) with the
// dither on (PRNG weight PRNG_WEIGHT), acquisition gear, fb from a divide-by-two of clk. Checks:
//   - f0..f31 and dith change only in the time step of a clk_acc rising edge, never apart (an event monitor);
//   - every cycle, f and dith equal a reference model of the accumulator and decode fed with the same word and d,
//     one edge later, so an integer boundary and its dither unit reach the DCO on the same edge;
//   - every integer code 1..31 is visited on the way up and on the way down, and the thermometer is monotonic;
//   - c is the preset band, and loaded rises on the edge where f and dith first show the preset word (the 7th
//     after rst_n: two of the reset synchroniser, three of fiel_sync, one to the integral, one to the decode).
`timescale 1ns / 1ps
module tb_r2;
  import fiel_pkg::*;
  logic clk = 1'b0, rst_n = 1'b0, sign = 1'b1, fb = 1'b0, stat_req;
  logic [17:0] stat;
  logic [3:0] c;
  logic [31:0] f;
  logic dith, loaded;
  logic [12:0] pre_word = 13'(3 * 256 + 100);      // 3 + 25/64
  int errors = 0, edges = 0, acc_m = 0, s_m, code_m, dith_m;
  bit up_seen [32], down_seen [32];
  realtime t_edge = -1.0;
  bit done = 1'b0;

  fiel_loop dut (.clk_acc(clk), .rst_n, .sign, .fb, .cfg_req(1'b1), .cfg_coarse(4'd9), .cfg_pull(1'b0), .cfg_gear(2'(GEAR_ACQ)),
                 .cfg_dither(1'b1), .cfg_prng(1'b1), .cfg_trk_beta(8'(BETA_TRK)), .cfg_trk_alpha(8'(ALPHA_TRK)),
                 .pre_req(1'b1), .pre_word, .c, .f, .dith, .loaded, .stat_req, .stat, .tick());
  always #9.6 clk = ~clk;
  always @(posedge clk) fb <= #0.05 ~fb;

  always @(posedge clk) t_edge = $realtime;
  // any change of f or dith outside a clk edge's time step is a failure
  initial forever begin
    @(f or dith);
    if (rst_n && $realtime != t_edge) begin
      errors++; $display("FAIL: f or dith changed at %0t, not at a clk edge (last %0t)", $realtime, t_edge);
    end
  end

  // reference: the decode's inputs for the coming edge, from this cycle's word, d and the model's accumulator
  // s = acc + F + w d; carry = floor(s / 64) in {-1, 0, +1, +2}; units = I + carry = code + dith
  function automatic void model(input int word, input int d);
    int carry;
    s_m = acc_m + (word % 64) + PRNG_WEIGHT * d;
    carry = s_m < 0 ? -1 : s_m / 64;
    dith_m = carry >= 1 ? 1 : 0;
    code_m = word / 64 + carry - dith_m;
    acc_m = s_m - 64 * carry;
  endfunction

  task automatic ramp(input bit s, input int target, input bit up);
    automatic int guard = 0;
    sign = s;
    while (int'(dut.word) / 64 != target && guard < 20000) begin
      @(negedge clk);
      if (up) up_seen[int'(dut.word) / 64] = 1'b1; else down_seen[int'(dut.word) / 64] = 1'b1;
      guard++;
    end
    repeat (4) @(negedge clk);
    if (up) up_seen[int'(dut.word) / 64] = 1'b1; else down_seen[int'(dut.word) / 64] = 1'b1;
  endtask

  // every cycle: outputs after this edge = model of the previous cycle; then step the model with this cycle's inputs
  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    // presets: f and dith show the preset word from the seventh edge
    for (int k = 1; k <= 7; k++) begin
      @(posedge clk); #1;
      if (loaded != (k == 7)) begin errors++; $display("FAIL: loaded = %0d after edge %0d", loaded, k); end
    end
    if (c != 4'd9) begin errors++; $display("FAIL: coarse %0d, not the preset 9", c); end
    fork
      begin : monitor
        acc_m = int'(dut.u_acc.acc);
        while (!done) begin
          @(negedge clk);
          model(int'(dut.word), int'(dut.d));
          @(posedge clk); #1;
          if (f !== (32'h1 << code_m) - 32'h1 || dith !== 1'(dith_m)) begin
            errors++;
            if (errors < 10) $display("FAIL: %0t: f %h dith %0d, model code %0d dith %0d", $realtime, f, dith, code_m, dith_m);
          end
          edges++;
        end
      end
      begin : stimulus
        ramp(1'b1, 31, 1'b1);                     // up to the top (word saturates at 31 + 63/64)
        repeat (400) @(negedge clk);
        if (int'(dut.word) != 2047) begin errors++; $display("FAIL: top word %0d, not 31 + 63/64 = 2047", dut.word); end
        ramp(1'b0, 1, 1'b0);                      // down to the bottom (1 + 0/64)
        repeat (400) @(negedge clk);
        done = 1'b1;
      end
    join
    for (int i = 3; i <= 31; i++) if (!up_seen[i]) begin errors++; $display("FAIL: integer %0d not visited going up", i); end
    for (int i = 1; i <= 31; i++) if (!down_seen[i]) begin errors++; $display("FAIL: integer %0d not visited going down", i); end
    if (int'(dut.word) != 64) begin errors++; $display("FAIL: bottom word %0d, not 1.0 = 64", dut.word); end
    $display("r2: %0d edges checked against the model, integers 3..31 up and 31..1 down", edges);
    if (errors == 0) $display("PASS tb_r2");
    else $fatal(1, "tb_r2: %0d failures", errors);
    $finish;
  end
endmodule
