// fiel_hop: band hop on a fine code saturated in tracking (design review R9, second review case 2), clk_ref domain.
// origin = the band where the loop last locked (or the band search's result); visited = the bands tried since.
// clr (the search's result, or lock regained) restarts the record: origin = cur, visited = {cur}. So a warm-up
// that hops to a neighbour and locks there, then a cool-down, can hop back: the record of the first hop is gone.
// A hop request in band cur, toward more capacitance (up: the integral at its top, the DCO still fast) or less:
//   first choice cur +- 1 if it is a neighbour of origin, in 0..15 and not visited;
//   else the other neighbour of origin (origin + 1, then origin - 1) if in range and not visited;
//   else failure (both neighbours have failed): fail rises and stays until clr.
// Never the same band twice between two locks; at most two hops.
module fiel_hop (
  input  logic       clk,
  input  logic       rst_n,      // synchronised (fiel_rst_sync, clk_ref domain)
  input  logic       clr,        // restart the record at cur
  input  logic       req,        // one cycle: hop from cur
  input  logic       up,         // direction of the request (1: band + 1)
  input  logic [3:0] cur,
  output logic [3:0] next,       // valid with req when !nofit
  output logic       nofit,      // with req: no band left (combinational)
  output logic       fail        // sticky failure
);
  logic [15:0] visited;
  logic [3:0]  origin;
  logic [4:0]  first, n_up, n_dn;
  logic        ok_first, ok_up, ok_dn;

  assign first    = up ? {1'b0, cur} + 5'd1 : {1'b0, cur} - 5'd1;     // 5'h1f below band 0
  assign n_up     = {1'b0, origin} + 5'd1;
  assign n_dn     = {1'b0, origin} - 5'd1;
  assign ok_first = (first == n_up || first == n_dn) && !first[4] && !visited[first[3:0]];
  assign ok_up    = !n_up[4] && !visited[n_up[3:0]];
  assign ok_dn    = !n_dn[4] && !visited[n_dn[3:0]];
  assign next     = ok_first ? first[3:0] : (ok_up ? n_up[3:0] : n_dn[3:0]);
  assign nofit    = !(ok_first || ok_up || ok_dn);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      visited <= '0; origin <= '0; fail <= 1'b0;
    end else if (clr) begin
      visited <= 16'd1 << cur; origin <= cur; fail <= 1'b0;
    end else if (req) begin
      if (nofit) fail <= 1'b1;
      else       visited <= visited | (16'd1 << next);
    end
endmodule
