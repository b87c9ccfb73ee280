// fiel_rst_sync: reset synchroniser, one in each clock domain (design review R14). The chip's rst_n asserts the
// domain's reset at once (asynchronous), and releases it on the second clk edge after rst_n rises (synchronous):
// every flop of the domain leaves reset on one edge, so no register (an LFSR's bits among them) sees a release
// inside the reset tree's skew of a clock edge. r1 may go metastable at a release near an edge; it has one whole
// clk period to resolve before rst_n_sync (r2) takes it.
module fiel_rst_sync (
  input  logic clk,
  input  logic rst_n,        // asynchronous, active low (chip reset)
  output logic rst_n_sync    // asynchronous assert, synchronous release, for the clk domain's flops
);
  logic r1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_n_sync, r1} <= 2'b00;
    else        {rst_n_sync, r1} <= {r1, 1'b1};
endmodule
