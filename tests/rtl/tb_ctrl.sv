// tb_ctrl: fiel_ctrl, the whole logic, in a behavioural loop: a DCO whose frequency follows c and the units on
// (f(b, n) = F_TOP x R^b x (1 - U n), overlapping bands), a divider (N = 16 + p: ck_cnt pulses on even DCO edges,
// floor(N/2) a frame; clk_acc rises at DCO edges 0 and 8 of a frame, fb is high from edge 0 to 8, each one TSPC
// delay late), a tri-state phase-frequency detector (which edge of a pair came first; sign retimed at fb's fall)
// and a 26 MHz reference. Not a model of the circuit's figures: a check that the logic's parts work together.
// U_PPM (parameter) sets the fine unit (2000 ppm; tests/test_rtl.py also runs 1600 and 2700, the corners' span).
// Cases:
//   1. cold start at N = 16, 17 and at N = 18 (468 MHz) from four phases: the search lands in the band whose fine range holds the target at 5 or more
//      units from either end; lock rises and stays within 40 us; the phase error settles within 100 ps.
//   1b. a 1 ns step of the reference in lock, both ways: no loss of lock (the run and net count it gives are
//      printed against LOL_RUN and LOL_NET), e back within 100 ps after 600 cycles.
//   2. drift after lock (the DCO slows over 400 us, as a temperature ramp would, until the locked word would be 6
//      units below 0): the fine code saturates at its bottom, the loop hops to the next faster band and locks
//      again, no failure. 2b: then back (faster, 6 units beyond the new band's top): it hops back to the first band
//      (the record of visited bands cleared at the relock, second review case 2) and locks.
//   3. a target outside every band (N = 31 -> 806 MHz): search_fail and fail rise, lock stays low.
//   4. the DCO stopped in tracking: the watchdog raises fail.
//   5. byp, the DCO's head-gate bypass (R27, P4), in every case above by a monitor: high in reset (checked before the
//      first clock), while en is low, in IDLE and WAIT, at least SEQ_WAIT cycles (3 us) from en's rise; low at
//      every gate's opening and over the whole window of every count the search takes (fiel_ctrl's gate and the
//      counter's synchronised gate), through a band hop and in FAIL; high on the edge at which en falls (within
//      1 ps here: combinational from en, see fiel_seq); never rising while en is high; no two edges within a
//      clk_ref cycle. Each edge is printed ("byp:", time, state). Then a chip reset mid-run (byp high at once, no
//      clock edge between), a cold start at N = 17 and an en off-on retry with en low for a single clk_ref cycle:
//      byp high throughout, again through the wait, low before the retry's first count, and lock again.
//   7. the loop's cfg fields (the qualified load into clk_acc) change only on a clk_ref edge that toggles cfg_req,
//      also when the GAIN register is written in lock (case 1b writes it twice): the sequencer holds the gains
//      between its loads (R30).
//   6. a late ring (R40): the DCO starts 4 us after en: byp falls no earlier than 300 ns after the DCO's first edge
//      (the monitor checks it at every fall after a start), and lock follows; then a DCO that never starts: fail
//      (STATUS wdog_fail) within 10.5 us of en, byp high throughout, lock low.
`timescale 1ns / 1fs
/* verilator lint_off ZERODLY */
module tb_ctrl #(
  parameter int U_PPM = 2000          // the fine unit, ppm of f (the corners: about 1600-2700)
);
  import fiel_pkg::*;
  // bands: coarse step 0.6 of the fine range (32 U), as the DCO's design rule (coarse step <= 0.65 range)
  localparam real TREF = 1000.0 / 26.0, F_TOP = 0.560, U = U_PPM * 1.0e-6, RSTEP = 1.0 - 0.6 * 32.0 * U;
  localparam real TD = 0.05;
  real drift_to = 0.0;                                // case 2: the drift, 6 fine units beyond the locked word
  logic clk_ref = 1'b0, rst_n = 1'b0, dco = 1'b0, ck_cnt = 1'b0, clk_acc = 1'b0, fb = 1'b0, sign = 1'b0;
  logic [2:0] reg_addr = '0;
  logic reg_wr = 1'b0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic [3:0] c, p;
  logic [31:0] f;
  logic dith, byp, bias_en, lock, fail;
  real drift = 1.0, t_ref_last = 0.0, e_ps = 0.0;
  bit dco_on = 1'b1, up_p = 1'b0, dn_p = 1'b0, dec = 1'b0;
  int errors = 0, n_frame, k = 0;
  realtime t_lock;

  fiel_ctrl dut (.clk_ref, .rst_n, .clk_acc, .ck_cnt, .sign, .fb, .reg_addr, .reg_wr, .reg_wdata, .reg_rdata, .c,
                 .f, .dith, .byp, .p, .bias_en, .lock, .fail);

  // byp monitor (case 5): every check at each edge of clk_ref and of en, byp and the gate
  int byp_err = 0, n_en_rise = 0, n_en_fall = 0, n_byp_fall = 0, n_byp_rise_en = 0, n_cnt = 0, n_cnt_byp = 0;
  realtime t_en_rise = 0.0, t_en_fall = 0.0, t_byp_edge = -1.0e9, t_byp_fall = 0.0, hold_min = 1.0e9;
  realtime lead_min = 1.0e9, en_lag_max = 0.0, t_ring = -1.0e9, run_min = 1.0e9;
  int n_no_ring = 0;                                  // en rises after which the ring never runs (no byp fall)
  bit gate_pending = 1'b0, win_byp = 1'b0;          // win_byp: byp seen high in the current count's window
  always @(posedge dut.en) begin t_en_rise = $realtime; n_en_rise++; end
  always @(negedge dut.en) begin
    t_en_fall = $realtime; n_en_fall++;
    #0.001;
    if (!byp) begin byp_err++; $display("FAIL: byp low 1 ps after en fell at %0.4f us", t_en_fall / 1000.0); end
    else begin
      if (t_byp_edge >= t_en_fall && t_byp_edge - t_en_fall > en_lag_max) en_lag_max = t_byp_edge - t_en_fall;
      $display("byp: %9.4f us  en falls (state %0d): byp high %0s", t_en_fall / 1000.0, dut.u_seq.state,
               t_byp_edge >= t_en_fall ? $sformatf("%0.0f ps after", 1000.0 * (t_byp_edge - t_en_fall))
                                        : "already");
    end
  end
  always @(byp) begin
    if ($realtime - t_byp_edge < TREF) begin
      byp_err++; $display("FAIL: byp edges %0.3f ns apart at %0.4f us", $realtime - t_byp_edge, $realtime / 1000.0);
    end
    t_byp_edge = $realtime;
    if (byp && dut.en && rst_n) begin
      n_byp_rise_en++; byp_err++;
      $display("FAIL: byp rose with en high at %0.4f us (state %0d)", $realtime / 1000.0, dut.u_seq.state);
    end
    if (!byp) begin
      n_byp_fall++; t_byp_fall = $realtime; gate_pending = 1'b1;
      if ($realtime - t_en_rise < hold_min) hold_min = $realtime - t_en_rise;
      $display("byp: %9.4f us  byp falls (state %0d), %0.4f us after en rose", $realtime / 1000.0,
               dut.u_seq.state, ($realtime - t_en_rise) / 1000.0);
      if ($realtime - t_en_rise < SEQ_WAIT * TREF) begin
        byp_err++; $display("FAIL: byp fell %0.1f ns after en rose, inside the wait", $realtime - t_en_rise);
      end
      if (t_ring > t_en_rise) begin                 // the ring started after en (case 6): it must have run 300 ns
        if ($realtime - t_ring < run_min) run_min = $realtime - t_ring;
        $display("byp: %9.4f us  byp falls %0.1f ns after the ring's start", $realtime / 1000.0, $realtime - t_ring);
        if ($realtime - t_ring < 300.0) begin
          byp_err++; $display("FAIL: byp fell %0.1f ns after the ring's start (>= 300 asked)", $realtime - t_ring);
        end
      end
    end else
      $display("byp: %9.4f us  byp rises (state %0d, en %0d, rst_n %0d)", $realtime / 1000.0, dut.u_seq.state,
               dut.en, rst_n);
  end
  always @(posedge dut.gate) begin
    win_byp = byp;
    if (byp) begin byp_err++; $display("FAIL: a count's gate opened with byp high at %0.4f us", $realtime / 1000.0); end
    else if (gate_pending) begin
      gate_pending = 1'b0;
      if ($realtime - t_byp_fall < lead_min) lead_min = $realtime - t_byp_fall;
      $display("byp: %9.4f us  first count gate opens, %0.1f ns after byp fell", $realtime / 1000.0,
               $realtime - t_byp_fall);
    end
  end
  always @(clk_ref) begin
    #0.5;
    if (byp && (dut.gate || dut.u_count.gate_s)) win_byp = 1'b1;
    if (!byp && (!dut.en || !rst_n || dut.u_seq.state == 3'd0 || dut.u_seq.state == 3'd1)) begin
      byp_err++;
      $display("FAIL: byp low at %0.4f us with en %0d, rst_n %0d, state %0d", $realtime / 1000.0, dut.en, rst_n,
               dut.u_seq.state);
    end
  end
  // a count the search takes (its S_WAIT, cnt_ld): byp low over the whole window (gate and the counter's own gate);
  // a window cut short by en's fall and never taken is not a count
  always @(posedge clk_ref)
    if (rst_n && dut.u_seq.u_search.st == 3'd4 && dut.u_seq.u_search.cnt_ld) begin
      n_cnt++;
      if (win_byp) begin
        n_cnt_byp++; byp_err++; $display("FAIL: a count taken at %0.4f us had byp high in its window", $realtime / 1000.0);
      end
    end
  initial begin
    #1;                                               // rst_n low, before clk_ref's first edge (19.2 ns)
    if (byp !== 1'b1) begin byp_err++; $display("FAIL: byp %b in reset before the first clock", byp); end
    else $display("byp: %9.4f us  byp high in reset, before the first clock", $realtime / 1000.0);
  end

  // case 7: the cfg fields at fiel_loop's inputs against cfg_req, at every clk_ref edge
  logic [24:0] cfg_last = '0;
  logic cfg_req_last = 1'b0;
  int n_cfg_bad = 0;
  always @(posedge clk_ref) begin
    #0.5;
    if (rst_n && {dut.u_loop.cfg_trk_alpha, dut.u_loop.cfg_trk_beta, dut.u_loop.cfg_pull, dut.u_loop.cfg_prng,
                  dut.u_loop.cfg_dither, dut.u_loop.cfg_gear, dut.u_loop.cfg_coarse} != cfg_last
        && dut.u_loop.cfg_req == cfg_req_last) begin
      n_cfg_bad++;
      if (n_cfg_bad < 4) $display("FAIL: the loop's cfg changed at %0.4f us with no cfg load", $realtime / 1000.0);
    end
    cfg_last = {dut.u_loop.cfg_trk_alpha, dut.u_loop.cfg_trk_beta, dut.u_loop.cfg_pull, dut.u_loop.cfg_prng,
                dut.u_loop.cfg_dither, dut.u_loop.cfg_gear, dut.u_loop.cfg_coarse};
    cfg_req_last = dut.u_loop.cfg_req;
  end

  real ref_extra = 0.0, half;                       // a step of the reference's edges (ns), taken once
  always begin half = TREF / 2 + ref_extra; ref_extra = 0.0; #(half) clk_ref = ~clk_ref; end

  function automatic real f_ghz(input int b, input int n);
    return F_TOP * (RSTEP ** b) * (1.0 - U * n) * drift;
  endfunction

  // the DCO: each half period from the code on the DCO now
  initial forever begin
    if (dco_on) #(0.5 / f_ghz(int'(c), $countones(f) + int'(dith))) dco = ~dco;
    else #1 dco = dco;
  end
  // the divider: frames of N DCO rising edges
  always @(posedge dco) begin
    n_frame = 16 + int'(p);
    if (k < 2 * (n_frame / 2) && k % 2 == 0) ck_cnt <= #(TD) 1'b1;
    if (k % 2 == 1 || k >= 2 * (n_frame / 2)) ck_cnt <= #(TD) 1'b0;
    if (k == 0 || k == 8) clk_acc <= #(TD) 1'b1;
    if (k == 4 || k == (8 + n_frame) / 2) clk_acc <= #(TD) 1'b0;
    if (k == 0) fb <= #(2 * TD) 1'b1;
    if (k == 8) fb <= #(2 * TD) 1'b0;
    k = k + 1 >= n_frame ? 0 : k + 1;
  end
  // the detector: which edge of a pair came first; the decision retimed at fb's fall
  always @(posedge clk_ref) begin
    t_ref_last = $realtime;
    if (dn_p) begin dec = 1'b1; dn_p = 1'b0; end else up_p = 1'b1;
  end
  always @(posedge fb) begin
    e_ps = ($realtime - t_ref_last) * 1000.0;
    if (e_ps > 1000.0 * TREF / 2) e_ps -= 1000.0 * TREF;
    if (up_p) begin dec = 1'b0; up_p = 1'b0; end else dn_p = 1'b1;
  end
  always @(negedge fb) sign <= #0.3 dec;

  // +trace: the search's trials and the sequencer's states
  bit trace = 1'b0;
  initial trace = $test$plusargs("trace");
  always @(posedge clk_ref) if (trace) begin
    if (dut.u_seq.u_search.cnt_ld && dut.u_seq.state == 3'd2)
      $display("%0t search: band %0d fine %0d count %0d (target %0d), c %0d units %0d", $realtime,
               dut.u_seq.u_search.band, dut.u_seq.u_search.fine, dut.u_seq.u_search.cnt, dut.u_seq.u_search.target,
               c, $countones(f) + int'(dith));
    if (dut.u_seq.state != $past(dut.u_seq.state))
      $display("%0t state %0d, band %0d, integral %0d/256, lol %0d hop %0d%0d run %0d net %0d satc %0d", $realtime,
               dut.u_seq.state, c, dut.u_loop.integ, dut.u_loop.u_lock.lol, dut.u_loop.u_lock.hop_hi,
               dut.u_loop.u_lock.hop_lo, dut.u_loop.u_lock.run, dut.u_loop.u_lock.lnet, dut.u_loop.u_lock.satc);
  end

  task automatic wr(input int a, input int v);
    @(negedge clk_ref); reg_addr = 3'(a); reg_wdata = 16'(v); reg_wr = 1'b1;
    @(negedge clk_ref); reg_wr = 1'b0;
  endtask
  task automatic rd(input int a, output int v);
    @(negedge clk_ref); reg_addr = 3'(a);
    @(negedge clk_ref); v = int'(reg_rdata);
  endtask

  // band whose fine range holds the target with the most margin
  function automatic int best_band(input real ft);
    int bb = -1; real best = -1.0;
    for (int b = 0; b < 16; b++) begin
      real n_t = (1.0 - ft / (F_TOP * (RSTEP ** b) * drift)) / U;      // fine units at the target
      real m = n_t < 32.0 - n_t ? n_t : 32.0 - n_t;
      if (m > best) begin best = m; bb = b; end
    end
    return bb;
  endfunction

  task automatic wait_lock(input real max_us, output bit ok);
    realtime t0 = $realtime;
    ok = 1'b0;
    while ($realtime - t0 < max_us * 1000.0) begin
      @(posedge clk_ref);
      if (lock) begin ok = 1'b1; break; end
      if (fail) break;
    end
  endtask

  initial begin
    int v, band_s, preset, status;
    real n_t, e_max;
    bit ok;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);                    // the reset synchroniser's two edges
    // 1. cold start at N = 16 and 17, then at N = 18 from four phases of the DCO against the reference (the last
    //    one stays locked for case 2)
    for (int run = 0; run < 6; run++) begin
      automatic int nn = run == 0 ? 16 : (run == 1 ? 17 : 18);
      wr(0, 'h00);
      repeat (3 + 5 * run) @(negedge clk_ref);
      #(7.3 * run);
      wr(0, 'h07 | ((nn - 16) << 4));
      t_lock = $realtime;
      wait_lock(40.0, ok);
      t_lock = $realtime - t_lock;
      rd(2, status); rd(4, preset); rd(5, v);
      band_s = (status >> 8) & 15;
      n_t = (1.0 - 0.026 * nn / f_ghz(band_s, 0)) / U;
      $display("ctrl: N = %0d, start %0d: band %0d (best %0d), target at fine %0.2f, preset %0.2f, last count %0d, lock at %0.2f us",
               nn, run, band_s, best_band(0.026 * nn), n_t, preset / 256.0, v, t_lock / 1000.0);
      if (!ok) begin errors++; $display("FAIL: no lock within 40 us (status %h)", status); end
      if (n_t < 5.0 || n_t > 27.0) begin errors++; $display("FAIL: the target lies at fine %0.2f of band %0d", n_t, band_s); end
      e_max = 0.0;
      repeat (128) begin
        @(posedge fb); #0.1;
        if (!lock) begin errors++; $display("FAIL: lock fell at %0t", $realtime); break; end
        if ((e_ps < 0 ? -e_ps : e_ps) > e_max) e_max = e_ps < 0 ? -e_ps : e_ps;
      end
      $display("ctrl: |e| <= %0.1f ps over 128 cycles after lock", e_max);
      if (e_max > 100.0) begin errors++; $display("FAIL: |e| up to %0.1f ps in lock", e_max); end
    end
    // 7. GAIN written in lock (tracking beta 5/64, then back to the package's): the cfg monitor above
    wr(1, (ALPHA_TRK << 8) | 5);
    repeat (20) @(negedge clk_ref);
    wr(1, (ALPHA_TRK << 8) | BETA_TRK);
    // 1b. a 1 ns step of the reference, later then earlier, in lock: lock stays (no loss of lock), e recovers
    for (int dir = 0; dir < 2; dir++) begin
      automatic int run_max = 0, net_max = 0, lnet_i;
      @(posedge clk_ref); #5 ref_extra = dir == 0 ? 1.0 : -1.0;     // taken by the next half period
      repeat (600) begin
        @(posedge fb); #0.1;
        if (int'(dut.u_loop.u_lock.run) > run_max) run_max = int'(dut.u_loop.u_lock.run);
        lnet_i = int'($signed(dut.u_loop.u_lock.lnet));
        if ((lnet_i < 0 ? -lnet_i : lnet_i) > net_max) net_max = lnet_i < 0 ? -lnet_i : lnet_i;
        if (!lock) begin errors++; $display("FAIL: lock fell after a %0s 1 ns step", dir == 0 ? "+" : "-"); break; end
      end
      e_max = 0.0;
      repeat (64) begin @(posedge fb); #0.1; if ((e_ps < 0 ? -e_ps : e_ps) > e_max) e_max = e_ps < 0 ? -e_ps : e_ps; end
      $display("ctrl: %0s1 ns step: longest run %0d (LOL_RUN %0d), largest |net| in a window %0d (LOL_NET %0d), |e| <= %0.1f ps after 600 cycles",
               dir == 0 ? "+" : "-", run_max, LOL_RUN, net_max, LOL_NET, e_max);
      if (e_max > 100.0) begin errors++; $display("FAIL: not recovered 600 cycles after the step"); end
    end
    // 2. drift: the DCO slows until the word would be 6 units below 0, over 400 us; the loop must hop and relock
    drift_to = (n_t + 6.0) * U;
    fork
      begin
        for (int i = 0; i < 4000; i++) begin #100; drift = 1.0 - drift_to * (i + 1) / 4000.0; end
      end
      begin
        automatic int hops = 0, last_band = band_s;
        while (drift > 1.0 - drift_to + 1.0e-4) begin
          @(posedge clk_ref);
          if (int'(c) != last_band) begin hops++; last_band = int'(c); end
          if (fail) begin errors++; $display("FAIL: failure during the drift (band %0d)", c); break; end
        end
        wait_lock(40.0, ok);
        rd(2, status);
        $display("ctrl: drift %0.1f %%: band %0d -> %0d (%0d changes), lock %0d, status %h", 100.0 * drift_to, band_s, c, hops, ok, status);
        if (!ok || hops != 1 || int'(c) != band_s - 1) begin errors++; $display("FAIL: no hop and relock after the drift"); end
      end
    join
    // 2b. and back (second review case 2): the DCO speeds up until the word in the new band would be 6 units above
    //     its top; the record of visited bands was cleared at the relock, so the loop hops back to the first band
    begin
      automatic real d0 = drift, w1;
      automatic int hops = 0, last_band = int'(c);
      rd(3, v); w1 = v / 256.0;
      fork
        for (int i = 0; i < 4000; i++) begin #100; drift = d0 + (38.0 - w1) * U * (i + 1) / 4000.0; end
        begin
          repeat (4000 * 100 / 38) begin
            @(posedge clk_ref);
            if (int'(c) != last_band) begin hops++; last_band = int'(c); end
            if (fail) begin errors++; $display("FAIL: failure during the drift back (band %0d)", c); break; end
          end
        end
      join
      wait_lock(40.0, ok);
      rd(2, status);
      $display("ctrl: drift back %0.1f %%: band %0d -> %0d (%0d changes), lock %0d, status %h", 100.0 * (38.0 - w1) * U,
               band_s - 1, c, hops, ok, status);
      if (!ok || hops != 1 || int'(c) != band_s) begin errors++; $display("FAIL: no hop back and relock after the drift back"); end
    end
    // 3. target outside every band: N = 31
    wr(0, 'h00); drift = 1.0;
    wr(0, 'hf7);
    wait_lock(60.0, ok);
    rd(2, status);
    $display("ctrl: N = 31: status %h, lock %0d, fail %0d", status, lock, fail);
    if (!fail || ((status >> 2) & 1) != 1 || lock) begin errors++; $display("FAIL: no search failure at N = 31"); end
    // 4. watchdog: the DCO stops after lock
    wr(0, 'h00);
    wr(0, 'h27);
    wait_lock(40.0, ok);
    if (!ok) begin errors++; $display("FAIL: no lock before the watchdog case"); end
    dco_on = 1'b0;
    repeat (200) @(posedge clk_ref);
    rd(2, status);
    $display("ctrl: DCO stopped: status %h, fail %0d", status, fail);
    if (!fail || ((status >> 4) & 1) != 1) begin errors++; $display("FAIL: the watchdog did not flag the stopped DCO"); end
    // 5. byp: a chip reset mid-run, a cold start at N = 17 and an en off-on retry with en low for one cycle
    dco_on = 1'b1;
    @(posedge clk_ref); #7;
    rst_n = 1'b0;                                     // between clock edges: byp must rise without a clock
    #0.01;
    $display("byp: %9.4f us  chip reset asserted: byp %0d (7 ns after a clk_ref edge)", $realtime / 1000.0, byp);
    if (!byp) begin errors++; $display("FAIL: byp low in the chip's reset"); end
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_ref);
    wr(0, 'h17);
    wait_lock(40.0, ok);
    $display("ctrl: byp case, N = 17 after a chip reset: lock %0d, byp %0d", ok, byp);
    if (!ok || byp) begin errors++; $display("FAIL: no lock with byp low after the chip reset"); end
    repeat (100) @(posedge clk_ref);
    @(negedge clk_ref); reg_addr = 3'd0; reg_wdata = 16'h16; reg_wr = 1'b1;     // en low for one cycle ...
    @(negedge clk_ref); reg_wdata = 16'h17;                                       // ... then high again
    @(negedge clk_ref); reg_wr = 1'b0;
    t_lock = $realtime;
    wait_lock(40.0, ok);
    $display("ctrl: byp case, en off-on retry (en low one cycle): lock %0d after %0.2f us, byp %0d", ok,
             ($realtime - t_lock) / 1000.0, byp);
    if (!ok || byp) begin errors++; $display("FAIL: no lock with byp low after the retry"); end
    // 6. a late ring: the DCO starts 4 us after en, then a DCO that never starts
    wr(0, 'h00);
    dco_on = 1'b0;
    repeat (10) @(negedge clk_ref);
    wr(0, 'h27);
    #4000;
    dco_on = 1'b1;                                    // t_ring (below); the byp monitor checks the 300 ns
    t_lock = $realtime;
    wait_lock(40.0, ok);
    $display("ctrl: ring 4 us after en: lock %0d %0.2f us after the ring's start, byp %0d", ok,
             ($realtime - t_lock) / 1000.0, byp);
    if (!ok || byp || fail) begin errors++; $display("FAIL: no lock after a ring starting 4 us late"); end
    wr(0, 'h00);
    dco_on = 1'b0;
    repeat (10) @(negedge clk_ref);
    wr(0, 'h27); n_no_ring++;
    t_lock = $realtime;
    while (!fail && $realtime - t_lock < 15000.0) @(posedge clk_ref);
    rd(2, status);
    $display("ctrl: no ring: fail %0d after %0.2f us, status %h, byp %0d, lock %0d", fail,
             ($realtime - t_lock) / 1000.0, status, byp, lock);
    if (!fail || $realtime - t_lock > 10500.0 || ((status >> 4) & 1) != 1 || !byp || lock) begin
      errors++; $display("FAIL: a ring that never starts did not raise fail (wdog_fail) within 10.5 us with byp high");
    end
    wr(0, 'h00);
    $display("ctrl: byp: %0d en rises, %0d en falls, %0d byp falls; byp high >= %0.4f us after en rose (SEQ_WAIT %0.4f us); first gate >= %0.1f ns after byp fell; byp high <= %0.0f ps after en fell; byp rises with en high %0d; counts taken with byp high in their window %0d of %0d; byp fell >= %0.1f ns after a late ring's start",
             n_en_rise, n_en_fall, n_byp_fall, hold_min / 1000.0, SEQ_WAIT * TREF / 1000.0, lead_min,
             1000.0 * en_lag_max, n_byp_rise_en, n_cnt_byp, n_cnt, run_min);
    if (n_byp_fall != n_en_rise - n_no_ring) begin
      errors++; $display("FAIL: %0d byp falls for %0d en rises (%0d with no ring)", n_byp_fall, n_en_rise, n_no_ring);
    end
    if (run_min > 1.0e8) begin errors++; $display("FAIL: no byp fall after a late ring was checked"); end
    $display("ctrl: the loop's cfg changed with no cfg load %0d times", n_cfg_bad);
    errors += byp_err + n_cfg_bad;
    if (errors == 0) $display("PASS tb_ctrl");
    else $fatal(1, "tb_ctrl: %0d failures", errors);
    $finish;
  end
  always @(posedge dco_on) t_ring = $realtime;
endmodule
