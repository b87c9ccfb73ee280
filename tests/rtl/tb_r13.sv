// tb_r13 (design review R13, R23, R14): four copies of fiel_loop on one clk_acc, one fb and one sign, their resets
// released at four phases: 0.1 ns before and 0.1 ns after a clk_acc rise that raises fb, and the same about a rise
// that lowers fb. The detector's sign changes 0.3 ns after each fb fall (a fixed pseudo-random pattern, one value a
// feedback period). The presets load after each release; the gear (acquisition) arrives later through the cfg
// crossing at one time for all four. Checks: the four decision logs (time, sign taken, word and integral after)
// are identical; every decision is at an fb rise and takes the sign retimed at the fb fall before it; one decision
// a feedback period.
`timescale 1ns / 1ps
module tb_r13;
  import fiel_pkg::*;
  localparam int NC = 4, ND = 300;
  localparam real TCK = 19.2;
  logic clk = 1'b0, fb = 1'b0, sign = 1'b0, cfg_req = 1'b0;
  logic [NC-1:0] rst_n = '0;
  logic [3:0] c [NC];
  logic [31:0] f [NC];
  logic [NC-1:0] dith, loaded, stat_req;
  logic [17:0] stat [NC];
  realtime t_dec [NC][ND];
  int w_dec [NC][ND], i_dec [NC][ND], s_dec [NC][ND], n_dec [NC];
  int errors = 0, period = 0, last_sign = 0, fb_rises = 0;
  realtime t_fall = 0.0;
  // release times: edge k = 10 raises fb, k = 11 lowers it (clk rises at 9.6 + 19.2 k)
  localparam realtime TR0 = 9.6 + 10 * TCK - 0.1, TR1 = 9.6 + 10 * TCK + 0.1;
  localparam realtime TR2 = 9.6 + 11 * TCK - 0.1, TR3 = 9.6 + 11 * TCK + 0.1;

  for (genvar i = 0; i < NC; i++) begin : g_c
    fiel_loop u (.clk_acc(clk), .rst_n(rst_n[i]), .sign, .fb, .cfg_req, .cfg_coarse(4'd7), .cfg_pull(1'b0), .cfg_gear(2'(GEAR_ACQ)),
                 .cfg_dither(1'b1), .cfg_prng(1'b1), .cfg_trk_beta(8'(BETA_TRK)), .cfg_trk_alpha(8'(ALPHA_TRK)),
                 .pre_req(1'b1), .pre_word(13'(16 * 256)), .c(c[i]), .f(f[i]), .dith(dith[i]), .loaded(loaded[i]),
                 .stat_req(stat_req[i]), .stat(stat[i]), .tick());
    // the decision log, as the cosim wrapper writes it; the word and integral after the edge
    always @(posedge clk) if (u.u_pi.dec && n_dec[i] < ND) begin
      if (fb) begin errors++; $display("FAIL: copy %0d decided at %0t, where fb falls", i, $realtime); end
      if (int'(u.u_pi.sgn) != last_sign) begin errors++; $display("FAIL: copy %0d at %0t took sign %0d, retimed %0d", i, $realtime, u.u_pi.sgn, last_sign); end
      t_dec[i][n_dec[i]] = $realtime; s_dec[i][n_dec[i]] = int'(u.u_pi.sgn);
      #1 w_dec[i][n_dec[i]] = int'(u.u_pi.word); i_dec[i][n_dec[i]] = int'(u.u_pi.integ);
      n_dec[i]++;
    end
  end

  always #(TCK / 2) clk = ~clk;                     // rises at 9.6 + 19.2 k
  always @(posedge clk) fb <= #0.05 ~fb;             // fb rises at even k, falls at odd k
  always @(posedge fb) if (cfg_req) fb_rises++;
  // the detector: a new sign 0.3 ns after each fb fall, the pattern a function of the period's index
  always @(negedge fb) begin
    #0.3;
    period++;
    last_sign = ((period * 37) % 11) < 5 ? 1 : 0;
    sign = 1'(last_sign);
  end

  initial begin
    for (int i = 0; i < NC; i++) n_dec[i] = 0;
    fork
      #(TR0) rst_n[0] = 1'b1;
      #(TR1) rst_n[1] = 1'b1;
      #(TR2) rst_n[2] = 1'b1;
      #(TR3) rst_n[3] = 1'b1;
    join
    #(40 * TCK + 3.3) cfg_req = 1'b1;               // acquisition gear for all four at one time
    repeat (2 * ND + 20) @(posedge clk);
    for (int i = 0; i < NC; i++) begin
      if (!loaded[i]) begin errors++; $display("FAIL: copy %0d never loaded", i); end
      if (n_dec[i] != ND) begin errors++; $display("FAIL: copy %0d took %0d decisions, not %0d", i, n_dec[i], ND); end
    end
    for (int i = 1; i < NC; i++)
      for (int k = 0; k < ND; k++)
        if (t_dec[i][k] != t_dec[0][k] || s_dec[i][k] != s_dec[0][k] || w_dec[i][k] != w_dec[0][k]
            || i_dec[i][k] != i_dec[0][k]) begin
          errors++;
          $display("FAIL: decision %0d: copy %0d (%0t, sign %0d, word %0d) differs from copy 0 (%0t, %0d, %0d)",
                   k, i, t_dec[i][k], s_dec[i][k], w_dec[i][k], t_dec[0][k], s_dec[0][k], w_dec[0][k]);
          break;
        end
    $display("r13: 4 reset phases, %0d decisions each, first at %0t, words %0d .. %0d", ND, t_dec[0][0],
             w_dec[0][0], w_dec[0][ND-1]);
    if (errors == 0) $display("PASS tb_r13");
    else $fatal(1, "tb_r13: %0d failures", errors);
    $finish;
  end
endmodule
