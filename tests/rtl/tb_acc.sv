// tb_acc (design review R7, R25): at every PRNG weight w = 1..8 (eight accumulators fed the same word and d), with
// the PRNG on, for every fractional code 0..63 at integer codes 1, 2, 15, 30 and 31, the mean of units on
// (code + dith, counted from the registered f0..f31 and dith) over 126 cycles equals the word. Exactly:
// 64 x sum(units) = 126 x word_64 + w x sum(d) - (acc_end - acc_start) with sum(d) = 0 over the PRNG's period,
// so the error of the mean is |acc_end - acc_start| / (64 x 126) <= 63/8064 of a unit (checked both ways: the
// exact identity and the bound). Also: units = I + carry with carry in {-1, 0, +1, +2} on every cycle, the borrow
// (carry -1) and the double carry (+2, only for w >= 2) seen; with the PRNG off, the same at weight 4; with the
// dither off, units = I on every cycle.
`timescale 1ns / 1ps
module tb_acc;
  localparam int P = 126, NW = 8;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b1, den = 1'b1;
  logic [10:0] word = 11'd64;
  logic signed [1:0] d;
  logic [5:0] code [NW];
  logic dith_c [NW], dith [NW];
  logic [31:0] f [NW];
  int errors = 0, checked = 0, worst = 0, n_borrow [NW], n_double [NW];
  int sum_units [NW], acc0 [NW], acc1 [NW], err64, sum_d;
  int ints [5] = '{1, 2, 15, 30, 31};

  fiel_prng u_prng (.clk, .rst_n, .en, .d);
  for (genvar w = 0; w < NW; w++) begin : g_w
    fiel_acc #(.WEIGHT(w + 1)) u_acc (.clk, .rst_n, .en(den), .word, .d, .code(code[w]), .dith(dith_c[w]));
    fiel_fine_decode u_dec (.clk, .rst_n, .code(code[w]), .dith_in(dith_c[w]), .f(f[w]), .dith(dith[w]));
  end
  always #9.6 clk = ~clk;

  function automatic int acc_of(input int w);
    case (w)
      0: return int'(g_w[0].u_acc.acc); 1: return int'(g_w[1].u_acc.acc);
      2: return int'(g_w[2].u_acc.acc); 3: return int'(g_w[3].u_acc.acc);
      4: return int'(g_w[4].u_acc.acc); 5: return int'(g_w[5].u_acc.acc);
      6: return int'(g_w[6].u_acc.acc); default: return int'(g_w[7].u_acc.acc);
    endcase
  endfunction

  // one word: P cycles, every weight; mode 0: PRNG on, 1: PRNG off, 2: dither off
  task automatic one_word(input int i, input int fr, input int mode);
    automatic int units, carry;
    word = 11'(i * 64 + fr);
    @(negedge clk); @(negedge clk);            // one cycle of the new word through the decode's flops
    for (int w = 0; w < NW; w++) begin acc0[w] = acc_of(w); sum_units[w] = 0; end
    sum_d = 0;
    for (int t = 0; t < P; t++) begin
      sum_d += int'(d);
      @(negedge clk);
      for (int w = 0; w < NW; w++) begin
        units = $countones(f[w]) + int'(dith[w]);
        sum_units[w] += units;
        carry = units - i;
        if (mode == 2 && carry != 0) begin errors++; $display("FAIL: dither off, word %0d + %0d/64: units %0d", i, fr, units); end
        if (carry < -1 || carry > 2) begin errors++; $display("FAIL: w %0d word %0d + %0d/64: carry %0d", w + 1, i, fr, carry); end
        if (carry == -1) n_borrow[w]++;
        if (carry == 2) n_double[w]++;
      end
    end
    if (sum_d != 0) begin errors++; $display("FAIL: PRNG sum %0d over %0d cycles", sum_d, P); end
    for (int w = 0; w < NW; w++) begin
      acc1[w] = acc_of(w);
      err64 = 64 * sum_units[w] - P * (i * 64 + (mode == 2 ? 0 : fr));
      if (mode != 2 && err64 != (w + 1) * sum_d - (acc1[w] - acc0[w])) begin
        errors++; $display("FAIL: w %0d word %0d + %0d/64: 64 sum = %0d, identity gives %0d", w + 1, i, fr, err64, (w + 1) * sum_d - (acc1[w] - acc0[w]));
      end
      if (err64 > 63 || err64 < -63) begin
        errors++; $display("FAIL: w %0d word %0d + %0d/64, mode %0d: mean off by %0d/8064", w + 1, i, fr, mode, err64);
      end
      if ((err64 < 0 ? -err64 : err64) > worst) worst = err64 < 0 ? -err64 : err64;
      checked++;
    end
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    foreach (ints[i]) for (int fr = 0; fr < 64; fr++) one_word(ints[i], fr, 0);
    for (int w = 0; w < NW; w++) begin
      $display("acc: weight %0d: %0d borrows, %0d double carries", w + 1, n_borrow[w], n_double[w]);
      if (n_borrow[w] == 0) begin errors++; $display("FAIL: weight %0d: no borrow seen", w + 1); end
      if ((w == 0) != (n_double[w] == 0)) begin errors++; $display("FAIL: weight %0d: %0d double carries", w + 1, n_double[w]); end
    end
    en = 1'b0;
    foreach (ints[i]) for (int fr = 0; fr < 64; fr++) one_word(ints[i], fr, 1);
    den = 1'b0;
    foreach (ints[i]) for (int fr = 0; fr < 64; fr += 7) one_word(ints[i], fr, 2);
    $display("acc: %0d word-weight pairs checked, worst |64 x 126 x mean error| = %0d (bound 63)", checked, worst);
    if (errors == 0) $display("PASS tb_acc");
    else $fatal(1, "tb_acc: %0d failures", errors);
    $finish;
  end
endmodule
