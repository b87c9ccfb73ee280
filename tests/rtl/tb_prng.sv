// tb_prng: fiel_prng gives a balanced +1/-1 sequence of period 126 (exactly 63 +1 and 63 -1 a period), its two
// LFSRs never tie, and en = 0 gives 0. Recovery (design review R14): each LFSR forced to zero reloads its seed on
// the next edge, and from every mixed state that a racing reset release can leave (each bit of a from SEED_A or
// its successor, each bit of b from SEED_B or its successor, ph 0 or 1: 8 x 16 x 2 states, a = 0 among them) the
// sequence is back in step with the designed one within 64 cycles: no tie and 63 +1 / 63 -1 in every 126-cycle
// window after it. Prints PASS or FAIL lines; exit status non-zero on failure.
`timescale 1ns / 1ps
module tb_prng;
  import fiel_pkg::*;
  localparam int P = 126, NPER = 4, REC = 64;
  localparam logic [5:0] SA = 6'(SEED_A), SB = 6'(SEED_B);
  localparam logic [5:0] SA1 = {1'b0, SA[5:1]} ^ (SA[0] ? 6'(POLY_A) : 6'h00);
  localparam logic [5:0] SB1 = {1'b0, SB[5:1]} ^ (SB[0] ? 6'(POLY_B) : 6'h00);
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b1;
  logic signed [1:0] d;
  int seq [P * NPER];
  int ref_seq [P];
  int errors = 0, plus, minus, period, cases = 0, zero_cases = 0;
  logic [5:0] fa, fb_;

  fiel_prng dut (.clk, .rst_n, .en, .d);
  always #9.6 clk = ~clk;               // 52 MHz

  // record n cycles of d (mid-cycle), checking ties and values
  task automatic record(input int n, input string what);
    for (int t = 0; t < n; t++) begin
      @(negedge clk);
      if (dut.a == dut.b) begin errors++; $display("FAIL: %s: LFSRs tie at cycle %0d (a = b = %0d)", what, t, dut.a); end
      if (d != 2'sd1 && d != -2'sd1) begin errors++; $display("FAIL: %s: d = %0d at cycle %0d", what, d, t); end
      seq[t] = int'(d);
      @(posedge clk);
    end
  endtask

  // every window of P cycles among the first n recorded is balanced
  task automatic balanced(input int n, input string what);
    for (int s = 0; s + P <= n; s++) begin
      plus = 0; minus = 0;
      for (int t = s; t < s + P; t++) if (seq[t] > 0) plus++; else minus++;
      if (plus != 63 || minus != 63) begin
        errors++; $display("FAIL: %s: window from %0d: %0d x +1, %0d x -1", what, s, plus, minus);
        break;
      end
    end
  endtask

  // the recorded sequence is the designed one at some shift
  function automatic bit in_step(input int n);
    for (int sh = 0; sh < P; sh++) begin
      automatic bit same = 1'b1;
      for (int t = 0; t < n; t++) if (seq[t] != ref_seq[(t + sh) % P]) same = 1'b0;
      if (same) return 1'b1;
    end
    return 1'b0;
  endfunction

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    record(P * NPER, "from reset");
    for (int t = 0; t < P; t++) ref_seq[t] = seq[t];
    balanced(P * NPER, "from reset");
    // smallest period: the least p with seq[t + p] = seq[t] for every t observed
    period = 0;
    for (int p = 1; p <= P && period == 0; p++) begin
      automatic bit same = 1'b1;
      for (int t = 0; t + p < P * NPER; t++) if (seq[t + p] != seq[t]) same = 1'b0;
      if (same) period = p;
    end
    $display("prng: period %0d, 63 +1 and 63 -1 checked in %0d windows", period, P * (NPER - 1) + 1);
    if (period != P) begin errors++; $display("FAIL: period %0d, not %0d", period, P); end

    // R14: a zero LFSR reloads its seed on the next edge
    @(negedge clk); force dut.a = 6'h00; #0.1 release dut.a;        // the register holds 0 until the next edge
    @(posedge clk); #1;
    if (dut.a != SA) begin errors++; $display("FAIL: a = 0 went to %h, not the seed %h", dut.a, SA); end
    repeat (3) @(negedge clk);
    while (dut.a == SA || dut.a == SA1) @(negedge clk);          // b's reload, not its realignment
    force dut.b = 6'h00; #0.1 release dut.b;
    @(posedge clk); #1;
    if (dut.b != SB) begin errors++; $display("FAIL: b = 0 went to %h, not the seed %h", dut.b, SB); end

    // R14: every mixed state of a racing release (bits from the seed or its successor, ph either way)
    for (int ma = 0; ma < 64; ma++) begin
      if ((6'(ma) & ~(SA ^ SA1)) != 6'h00) continue;            // only the bits where seed and successor differ
      for (int mb = 0; mb < 64; mb++) begin
        if ((6'(mb) & ~(SB ^ SB1)) != 6'h00) continue;
        for (int ph = 0; ph < 2; ph++) begin
          fa = (SA & ~6'(ma)) | (SA1 & 6'(ma));
          fb_ = (SB & ~6'(mb)) | (SB1 & 6'(mb));
          if (fa == 6'h00) zero_cases++;
          @(negedge clk);
          force dut.a = fa; force dut.b = fb_; force dut.ph = 1'(ph);   // the registers hold the mixed state
          #0.1 release dut.a; release dut.b; release dut.ph;
          // from that state, REC cycles to recover, then check
          for (int t = 0; t < REC; t++) @(negedge clk);
          record(2 * P, $sformatf("mixed a %h b %h ph %0d", fa, fb_, ph));
          balanced(2 * P, $sformatf("mixed a %h b %h ph %0d", fa, fb_, ph));
          if (!in_step(2 * P)) begin errors++; $display("FAIL: mixed a %h b %h ph %0d: not back in step", fa, fb_, ph); end
          cases++;
        end
      end
    end
    $display("prng: %0d mixed release states (%0d with a = 0) recovered within %0d cycles", cases, zero_cases, REC);
    if (cases != 8 * 16 * 2) begin errors++; $display("FAIL: %0d mixed states, not 256", cases); end
    // disabled: 0, every cycle
    en = 1'b0;
    repeat (P) begin @(negedge clk); if (d != 2'sd0) begin errors++; $display("FAIL: d = %0d with en = 0", d); end end
    if (errors == 0) $display("PASS tb_prng");
    else $fatal(1, "tb_prng: %0d failures", errors);
    $finish;
  end
endmodule
