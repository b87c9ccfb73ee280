// tb_prng: fiel_prng gives a balanced +1/-1 sequence of period 126 (exactly 63 +1 and 63 -1 a period), its two
// LFSRs never tie, and en = 0 gives 0. Prints PASS or FAIL lines; exit status non-zero on failure.
`timescale 1ns / 1ps
module tb_prng;
  localparam int P = 126, NPER = 4;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b1;
  logic signed [1:0] d;
  int seq [P * NPER];
  int errors = 0, plus, minus, period;

  fiel_prng dut (.clk, .rst_n, .en, .d);
  always #9.6 clk = ~clk;               // 52 MHz

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int t = 0; t < P * NPER; t++) begin
      @(negedge clk);                     // mid-cycle: d from this cycle's state
      if (dut.a == dut.b) begin errors++; $display("FAIL: LFSRs tie at cycle %0d (a = b = %0d)", t, dut.a); end
      if (d != 2'sd1 && d != -2'sd1) begin errors++; $display("FAIL: d = %0d at cycle %0d", d, t); end
      seq[t] = int'(d);
      @(posedge clk);
    end
    // balance in every window of P consecutive cycles (any start), not only from reset
    for (int s = 0; s <= P * (NPER - 1); s++) begin
      plus = 0; minus = 0;
      for (int t = s; t < s + P; t++) if (seq[t] > 0) plus++; else minus++;
      if (plus != 63 || minus != 63) begin
        errors++; $display("FAIL: window from %0d: %0d x +1, %0d x -1", s, plus, minus);
      end
    end
    // smallest period: the least p with seq[t + p] = seq[t] for every t observed
    period = 0;
    for (int p = 1; p <= P && period == 0; p++) begin
      automatic bit same = 1'b1;
      for (int t = 0; t + p < P * NPER; t++) if (seq[t + p] != seq[t]) same = 1'b0;
      if (same) period = p;
    end
    $display("prng: period %0d, 63 +1 and 63 -1 checked in %0d windows", period, P * (NPER - 1) + 1);
    if (period != P) begin errors++; $display("FAIL: period %0d, not %0d", period, P); end
    // disabled: 0, every cycle
    en = 1'b0;
    repeat (P) begin @(negedge clk); if (d != 2'sd0) begin errors++; $display("FAIL: d = %0d with en = 0", d); end end
    if (errors == 0) $display("PASS tb_prng");
    else $fatal(1, "tb_prng: %0d failures", errors);
    $finish;
  end
endmodule
