// fiel_regs: register block and watchdog, clk_ref domain.
// Interface: a synchronous word bus on clk_ref. A write: reg_wr high for one cycle with reg_addr and reg_wdata;
// the register takes it at that edge. A read: reg_rdata shows the register at reg_addr one cycle later (registered
// read, no strobe). Unused addresses read 0; writes to read-only registers and unused addresses are ignored.
//   addr 0 CTRL   rw  [0] en (0)  [1] dither_en (1)  [2] prng_en (1)  [7:4] p (2): divider N = 16 + p
//   addr 1 GAIN   rw  [7:0] tracking beta, 2^-6 fine units (BETA_TRK)  [15:8] tracking alpha, 2^-8 (ALPHA_TRK)
//   addr 2 STATUS ro  [0] lock  [1] fail  [2] search_fail  [3] hop_fail  [4] wdog_fail (no ck_acc: the watchdog,
//                     or the ring not running by the end of the sequencer's wait)  [7:5] sequencer state
//                     [11:8] coarse band  [12] search_tmo (with search_fail: a count did not come)
//   addr 3 INTEG  ro  [12:0] the loop's integral, 2^-8 fine units (last status from the clk_acc domain)
//   addr 4 PRESET ro  [12:0] the band search's fine preset, 2^-8 fine units
//   addr 5 COUNT  ro  [11:0] the band search's last count
// Gains reach the loop with each cfg load of the sequencer (the next gear change), which takes them from here.
// Watchdog (R30): armed from the end of the sequencer's wait (wd_arm; the wait itself ends only once the ring's
// clock runs, or fails), a status update from the clk_acc domain (stat_ld, one every 32 clk_acc cycles) must
// arrive within WDOG_CYCLES reference cycles; otherwise wdog_fail rises (no ck_acc: the DCO, the divider or the
// clk_acc domain is dead) and stays until en is cleared.
module fiel_regs
  import fiel_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,          // synchronised (fiel_rst_sync, clk_ref domain)
  input  logic [2:0]  reg_addr,
  input  logic        reg_wr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  // control
  output logic        en,
  output logic        dither_en,
  output logic        prng_en,
  output logic [3:0]  p,
  output logic [7:0]  trk_beta,
  output logic [7:0]  trk_alpha,
  // status
  input  logic        lock,
  input  logic        search_fail,
  input  logic        search_tmo,
  input  logic        ring_fail,
  input  logic        hop_fail,
  input  logic [2:0]  state,
  input  logic [3:0]  band,
  input  logic [12:0] integ,
  input  logic [12:0] preset,
  input  logic [11:0] count,
  // watchdog
  input  logic        wd_arm,
  input  logic        stat_ld,
  output logic        fail
);
  logic [6:0] wd_cnt;
  logic       wdog_fail;

  assign fail = search_fail | hop_fail | wdog_fail | ring_fail;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en <= 1'b0; dither_en <= 1'b1; prng_en <= 1'b1; p <= 4'd2;
      trk_beta <= 8'(BETA_TRK); trk_alpha <= 8'(ALPHA_TRK);
    end else if (reg_wr)
      case (reg_addr)
        3'd0: begin en <= reg_wdata[0]; dither_en <= reg_wdata[1]; prng_en <= reg_wdata[2]; p <= reg_wdata[7:4]; end
        3'd1: begin trk_beta <= reg_wdata[7:0]; trk_alpha <= reg_wdata[15:8]; end
        default: ;
      endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else
      case (reg_addr)
        3'd0: reg_rdata <= {8'h00, p, 1'b0, prng_en, dither_en, en};
        3'd1: reg_rdata <= {trk_alpha, trk_beta};
        3'd2: reg_rdata <= {3'h0, search_tmo, band, state, wdog_fail | ring_fail, hop_fail, search_fail, fail, lock};
        3'd3: reg_rdata <= {3'b000, integ};
        3'd4: reg_rdata <= {3'b000, preset};
        3'd5: reg_rdata <= {4'h0, count};
        default: reg_rdata <= '0;
      endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wd_cnt <= '0; wdog_fail <= 1'b0;
    end else if (!en) begin
      wd_cnt <= '0; wdog_fail <= 1'b0;
    end else if (!wd_arm || stat_ld) wd_cnt <= '0;
    else if (wd_cnt == 7'(WDOG_CYCLES)) wdog_fail <= 1'b1;
    else wd_cnt <= wd_cnt + 1'b1;
endmodule
