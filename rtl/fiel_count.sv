// fiel_count: the band search's frequency counter, ck_cnt domain (ck_cnt = the divider's first cell: floor(N/2)
// pulses per N DCO cycles, second review case 1). The gate (a level from fiel_band_search, clk_ref domain) enters
// through a two-flop fiel_sync; its synchronised rise and fall are both two ck_cnt edges late, so count = the
// number of ck_cnt rising edges between the gate's opening and closing, within +-1 (the sampling of either edge).
// The count is held from the gate's close until the next open; req toggles at the close (a qualified load into
// clk_ref: the count stays for the whole next trial's settle, >= 4 clk_ref periods). The count saturates at its
// top (4095: 63 reference cycles of ck_cnt up to 1.7 GHz). The chip's rst_n enters through this domain's own
// synchroniser (R14).
module fiel_count
  import fiel_pkg::*;
(
  input  logic        ck_cnt,
  input  logic        rst_n,      // chip reset (asynchronous), synchronised here
  input  logic        gate,       // clk_ref domain: count while 1
  output logic [11:0] count,      // ck_cnt domain, held after the close
  output logic        req         // toggles when count is final
);
  logic rst_s, gate_s, gate_chg;

  fiel_rst_sync u_rst (.clk(ck_cnt), .rst_n, .rst_n_sync(rst_s));

  // two-flop synchroniser; ld (gate_chg) marks the first cycle after the synchronised gate changed (from q itself)
  fiel_sync #(.W(1), .QUAL(1'b0)) u_sync_gate (
    .clk(ck_cnt), .rst_n(rst_s), .req(1'b0), .d(gate), .q(gate_s), .ld(gate_chg));

  always_ff @(posedge ck_cnt or negedge rst_s)
    if (!rst_s) begin
      count <= '0;
      req   <= 1'b0;
    end else if (gate_chg && gate_s) count <= 12'd1;                 // the first edge of an open gate
    else if (gate_chg)               req   <= ~req;                  // closed: count is final
    else if (gate_s && count != '1)  count <= count + 1'b1;
endmodule
