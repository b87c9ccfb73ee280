// fiel_lock: lock and loss of lock from the bang-bang signs, and the band hop's saturation flag (design review R5,
// R9, second review case 5), clk_acc domain. It counts the decisions of the tracking gear only (en); en = 0 or clr
// (a new cfg from the sequencer) clears every counter and flag. Per decision (dec), with s = +1 (sign 1) or -1:
//   lock windows: fixed windows of LOCK_WIN decisions from the first tracking decision; at a window's end with
//     |sum s| <= LOCK_NET and no run of equal signs longer than LOCK_RUN inside the window, lock rises (and stays
//     until loss of lock, hop or clr). The run condition keeps a slow swing of the phase (a window that spans one
//     excursion out and back has a small net count too) from counting as lock.
//   loss of lock (sticky): a run of equal signs longer than LOL_RUN, or |sum s| > LOL_NET over a fixed window of
//     LOL_WIN decisions (a loop slipping cycles at 2-12 % frequency error breaks runs with the odd opposite sign,
//     but its net count stays near the window's length). A 1 ns step in tracking gave runs of 85-131 equal signs
//     and a net count of 55-87 over a window at u = 0.16-0.27 % (tests/rtl/tb_ctrl.sv): neither trips.
//   hop (sticky): the integral within HOP_NEAR alphas of its top (hop_hi) or bottom (hop_lo) after HOP_SAT
//     consecutive decisions: the fine code is saturated in tracking (R9). Near rather than against the rail (R31):
//     past about 3 % beyond the band, a slipping detector's wrong sign takes the integral one alpha off its rail
//     every few decisions, and a count of decisions that pushed against the rail never reached HOP_SAT (a DCO
//     step of +12 % or -8 % at N = 18 cycled between acquisition and tracking for over 100 us with lock and fail
//     low). lock falls with lol and with hop.
module fiel_lock
  import fiel_pkg::*;
(
  input  logic clk,
  input  logic rst_n,       // synchronised (fiel_rst_sync)
  input  logic en,          // tracking gear
  input  logic clr,         // a new cfg: start again
  input  logic dec,         // a decision at this edge (fiel_pi)
  input  logic sgn,         // its sign
  input  logic near_hi,     // after it the integral lies within HOP_NEAR alphas of its top
  input  logic near_lo,     // ... of its bottom
  output logic lock,
  output logic lol,
  output logic hop_hi,
  output logic hop_lo
);
  localparam int CW = $clog2(LOL_WIN + 1) + 1;                   // counters and signed sums
  logic [CW-1:0]        cnt, lcnt, run, satc, run_nx, satc_nx;
  logic signed [CW:0]   net, lnet, net_nx, lnet_nx, s;
  logic                 last, lock_end, lol_end, lol_nx, hop_hi_nx, hop_lo_nx, runx, runx_nx;

  assign s        = sgn ? (CW+1)'(1) : -(CW+1)'(1);
  assign net_nx   = net + s;
  assign lnet_nx  = lnet + s;
  assign run_nx   = (run != '0 && sgn == last) ? (run > CW'(LOL_RUN) ? run : run + 1'b1) : CW'(1);
  assign satc_nx  = (near_hi || near_lo) ? (satc >= CW'(HOP_SAT) ? satc : satc + 1'b1) : '0;
  assign lock_end = cnt == CW'(LOCK_WIN - 1);
  assign lol_end  = lcnt == CW'(LOL_WIN - 1);
  assign runx_nx  = runx || run_nx > CW'(LOCK_RUN);
  assign lol_nx   = lol || run_nx > CW'(LOL_RUN)
                    || (lol_end && (lnet_nx > (CW+1)'(LOL_NET) || lnet_nx < -(CW+1)'(LOL_NET)));
  assign hop_hi_nx = hop_hi || (near_hi && satc_nx >= CW'(HOP_SAT));
  assign hop_lo_nx = hop_lo || (near_lo && satc_nx >= CW'(HOP_SAT));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {cnt, lcnt, run, satc, net, lnet, last, runx, lock, lol, hop_hi, hop_lo} <= '0;
    end else if (!en || clr) begin
      {cnt, lcnt, run, satc, net, lnet, last, runx, lock, lol, hop_hi, hop_lo} <= '0;
    end else if (dec) begin
      last <= sgn;
      run  <= run_nx;
      satc <= satc_nx;
      cnt  <= lock_end ? '0 : cnt + 1'b1;
      net  <= lock_end ? '0 : net_nx;
      runx <= lock_end ? 1'b0 : runx_nx;
      lcnt <= lol_end ? '0 : lcnt + 1'b1;
      lnet <= lol_end ? '0 : lnet_nx;
      hop_hi <= hop_hi_nx;
      hop_lo <= hop_lo_nx;
      lol    <= lol_nx;
      lock   <= !(lol_nx || hop_hi_nx || hop_lo_nx) && (lock || (lock_end && !runx_nx
                                                                && net_nx <= (CW+1)'(LOCK_NET)
                                                                && net_nx >= -(CW+1)'(LOCK_NET)));
    end
endmodule
