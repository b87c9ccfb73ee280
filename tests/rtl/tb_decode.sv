// tb_decode: fiel_fine_decode turns code n into f0..f(n-1) (n = 0..32, above 32 all on), monotonic (raising n
// only turns units on), and f and dith change only on clk edges, registered together.
`timescale 1ns / 1ps
module tb_decode;
  logic clk = 1'b0, rst_n = 1'b0, dith_in = 1'b0;
  logic [5:0] code = '0;
  logic [31:0] f, f_prev, want;
  logic dith;
  int errors = 0;

  fiel_fine_decode dut (.clk, .rst_n, .code, .dith_in, .f, .dith);
  always #9.6 clk = ~clk;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    f_prev = '0;
    for (int n = 0; n < 64; n++) begin
      code = 6'(n);
      dith_in = n[0];
      #1;                                          // inputs changed: outputs hold until the next edge
      if (f != f_prev) begin errors++; $display("FAIL: f changed without a clk edge at code %0d", n); end
      @(posedge clk); #1;
      want = n >= 32 ? '1 : (32'h1 << n) - 32'h1;  // f0..f(n-1) on
      if (f !== want) begin errors++; $display("FAIL: code %0d gives f = %h, not %h", n, f, want); end
      if (dith !== n[0]) begin errors++; $display("FAIL: dith not registered with f at code %0d", n); end
      if ((f & f_prev) != f_prev) begin errors++; $display("FAIL: code %0d turns a unit off", n); end
      if (n <= 32 && $countones(f) != n) begin errors++; $display("FAIL: code %0d turns on %0d units", n, $countones(f)); end
      f_prev = f;
      @(negedge clk);
    end
    if (errors == 0) $display("PASS tb_decode");
    else $fatal(1, "tb_decode: %0d failures", errors);
    $finish;
  end
endmodule
