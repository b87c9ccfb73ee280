// tb_acc (design review R7): with the PRNG on and off, for every fractional code 0..63 at integer codes 1, 2, 15,
// 30 and 31, the mean of units on (code + dith, counted from the registered f0..f31 and dith) over 126 cycles
// equals the word. Exactly: 64 x sum(units) = 126 x word_64 + sum(d) - (acc_end - acc_start) with sum(d) = 0 over
// the PRNG's period, so the error of the mean is |acc_end - acc_start| / (64 x 126) <= 63/8064 of a unit (checked
// both ways: the exact identity and the bound).
`timescale 1ns / 1ps
module tb_acc;
  localparam int P = 126;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b1;
  logic [10:0] word = 11'd64;
  logic signed [1:0] d;
  logic [4:0] code;
  logic dith_c, dith;
  logic [31:0] f;
  int errors = 0, checked = 0, sum_units, sum_d, acc0, acc1, worst = 0, err64;
  int ints [5] = '{1, 2, 15, 30, 31};

  fiel_prng u_prng (.clk, .rst_n, .en, .d);
  fiel_acc  u_acc  (.clk, .rst_n, .word, .d, .code, .dith(dith_c));
  fiel_fine_decode u_dec (.clk, .rst_n, .code(6'(code)), .dith_in(dith_c), .f, .dith);
  always #9.6 clk = ~clk;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int e = 1; e >= 0; e--) begin
      en = 1'(e);
      foreach (ints[i]) for (int fr = 0; fr < 64; fr++) begin
        word = 11'(ints[i] * 64 + fr);
        @(negedge clk); @(negedge clk);          // one cycle of the new word through the decode's flops
        // window: the cycles that start at this negedge's acc (acc0) and the P edges after it
        acc0 = int'(u_acc.acc); sum_units = 0; sum_d = 0;
        for (int t = 0; t < P; t++) begin
          sum_d += int'(d);
          @(negedge clk);
          sum_units += $countones(f) + int'(dith);
        end
        acc1 = int'(u_acc.acc);
        err64 = 64 * sum_units - P * (ints[i] * 64 + fr);
        if (sum_d != 0) begin errors++; $display("FAIL: PRNG sum %0d over %0d cycles", sum_d, P); end
        if (err64 != sum_d - (acc1 - acc0)) begin
          errors++; $display("FAIL: word %0d + %0d/64: 64 sum = %0d, identity gives %0d", ints[i], fr, err64, sum_d - (acc1 - acc0));
        end
        if (err64 > 63 || err64 < -63) begin
          errors++; $display("FAIL: word %0d + %0d/64, PRNG %0d: mean off by %0d/8064", ints[i], fr, e, err64);
        end
        if ((err64 < 0 ? -err64 : err64) > worst) worst = err64 < 0 ? -err64 : err64;
        checked++;
      end
    end
    $display("acc: %0d words checked, worst |64 x 126 x mean error| = %0d (bound 63)", checked, worst);
    if (errors == 0) $display("PASS tb_acc");
    else $fatal(1, "tb_acc: %0d failures", errors);
    $finish;
  end
endmodule
