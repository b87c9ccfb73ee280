// fiel_sync: the one clock-domain crossing of the logic (every crossing is an instance of this module). Each
// asynchronous input is sampled by one flop only, so no two flops can resolve one change differently.
//   QUAL = 1, qualified load: the source holds d stable and toggles req (a level change, either way) once d is
//     valid; req passes two flops (r1, r2: one clk period for metastability to resolve), a third flop (r3) finds
//     the change, and q loads d on the next edge. d must stay until that load: it changes at most once per four
//     clk periods. A source that holds req at 1 from its reset gets one load after reset (edge 3 after rst_n).
//   QUAL = 0, two-flop synchroniser: q = d delayed by two flops (s1, q), for single bits or Gray-coded words; req
//     is not used (tie it to 0). ld marks the period after q changed (q against its delayed copy qd): it is
//     derived from q itself, never from a second flop on d (which could see a change one edge apart from s1).
// ld is high for one clk period: QUAL = 1, the period that ends with the edge where q takes the new d; QUAL = 0,
// the period after the edge where q changed.
module fiel_sync #(
  parameter int         W    = 1,
  parameter bit         QUAL = 1'b1,
  parameter bit [W-1:0] INIT = '0         // q after reset, before the first load
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         req,               // source domain: toggles when d is valid (QUAL = 1; else 0)
  input  logic [W-1:0] d,                 // source domain
  output logic [W-1:0] q,                 // clk domain
  output logic         ld                 // clk domain: see above
);
  if (QUAL) begin : g_qual
    logic r1, r2, r3;
    // two flops on req (r1 may go metastable, r2 has a whole period to resolve), r3 keeps the last value seen
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) {r3, r2, r1} <= 3'b000;
      else        {r3, r2, r1} <= {r2, r1, req};

    assign ld = r2 ^ r3;                  // one clk period per toggle of req

    // d has been stable for at least two clk periods when the toggle reaches r3: no flop of q can go metastable
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)  q <= INIT;
      else if (ld) q <= d;
  end else begin : g_two_flop
    logic [W-1:0] s1, qd;
    // s1 may go metastable and has a whole period to resolve before q takes it; qd is q one period later
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) {qd, q, s1} <= {INIT, INIT, INIT};
      else        {qd, q, s1} <= {q, s1, d};

    assign ld = |(q ^ qd);                // one clk period per change of q
    logic unused_req;
    assign unused_req = req;
  end
endmodule
