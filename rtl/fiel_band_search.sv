// fiel_band_search: coarse band by frequency count (design review R6, R22; second review case 1), clk_ref domain.
// A trial sets the loop to (band b, fine word m.0, hold gear, dither off) through fiel_seq's cfg and preset loads,
// waits SEARCH_SETTLE reference cycles for the crossing and the DCO, then opens fiel_count's gate for SEARCH_W
// reference cycles and waits for the count (cnt_ld). Target: SEARCH_W x floor(N/2) (ck_cnt gives floor(N/2)
// pulses per N DCO cycles), the count of a DCO at exactly N x fref.
// Binary search over the 4 coarse bits, MSB first, each trial at fine SEARCH_FINE (8), the decision biased to the
// band's centre: band b is kept when count(b, 8) >= target, i.e. the DCO at b is still at or above the target half
// a coarse step (about 8 units) above b's centre. Since f falls with b, the search ends at the largest b with
// f(b, 8) >= target, so the target lies between f(b, 8) and f(b + 1, 8) = f(b, 8 + one coarse step): inside band b
// at fine 8 .. 8 + 11-19 units at the corners' coarse steps, at least 5 units from either end.
// Fine-word preset (R22) from two counts in the chosen band, c_a at fine m_a = SEARCH_FINE (8) and c_b at
// m_b = SEARCH_FINE2 (24), which bracket the landing span. c_a is the search's own count of its last kept trial
// (that trial's band is the result: only lower bits were tried after it, and rejected); band 0 has no trial and
// gets its own count a. So the search makes 5 counts (6 for band 0). the band's own fine gain is (c_a - c_b) / 16 counts a
// unit (0.16-0.27 % of f at the corners, so a nominal gain would miss a preset 10 units from m by 2-4 units), and
//   preset_q8 = m_a x 256 + sign(c_a - target) x floor(|c_a - target| x 4096 / (c_a - c_b))
// (a linear interpolation between the two counts, 14 quotient bits, saturating), clamped to [1.0, 31 + 255/256].
// The division is a restoring divider, one quotient bit a reference cycle (14 cycles).
// Failure (R6): the fine bank does not tune (c_a - c_b < SEARCH_SLOPE_MIN), or the target lies outside every band:
// band 0 with the preset below 1.0 (the fastest setting still slow) or band 15 with it at or above 32.0.
// Length: 5 counts (band 0: 6) of 1 + SEARCH_SETTLE + SEARCH_W + about 4 cycles of the count's return
// (fiel_count's close and fiel_sync), the division and 3 more: about 400 reference cycles (15.4 us).
// Band measure (meas, R9, second review case 2): after a band hop, the same two counts and the same preset in the
// given band meas_band only (no binary search): 2 counts, about 170 reference cycles (6.5 us). The failure rule is
// the search's (band 0 or 15 with the target beyond its end: outside every band).
// No silent hang (R30): a count that does not come within SEARCH_TMO reference cycles of the gate's close (the
// counter's clock ck_cnt is dead) ends the search with fail and tmo; cancel (en fallen, from fiel_seq) ends a search
// or a measure at once, the gate closed, with no result (a count still on its way is ignored: it arrives while the
// search is idle, and a new search starts only after the sequencer's wait).
module fiel_band_search
  import fiel_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,       // synchronised (fiel_rst_sync, clk_ref domain)
  input  logic        cancel,      // abort: back to idle, gate closed, no result (en low)
  input  logic        start,       // one cycle: begin a search
  input  logic        meas,        // one cycle: measure band meas_band only (after a band hop)
  input  logic [3:0]  meas_band,
  input  logic [3:0]  half_n,      // floor(N / 2): 8 (N = 16, 17) or 9 (N = 18)
  // trial settings, to the loop through fiel_seq (trial: one cycle, load these)
  output logic        trial,
  output logic [3:0]  band,
  output logic [4:0]  fine,
  // the counter
  output logic        gate,
  input  logic        cnt_ld,      // one cycle: cnt is the count of the last gate
  input  logic [11:0] cnt,
  // result
  output logic        done,        // one cycle: band, preset and fail are final
  output logic        fail,
  output logic        tmo,         // with fail: a count did not come (SEARCH_TMO)
  output logic [12:0] preset,      // q8
  output logic [11:0] last_count
);
  typedef enum logic [2:0] {S_IDLE, S_TRIAL, S_SETTLE, S_GATE, S_WAIT, S_DIV, S_DONE} state_t;
  localparam int QB = 14;                                      // quotient bits (q8 units: up to 64 units)
  state_t            st;
  logic [3:0]        code;         // bits decided so far
  logic [2:0]        step;         // 3..0: the bit being tried; 4: count a (band 0, measure), 5: count b
  logic [6:0]        tcnt;
  logic [10:0]       target;
  logic [11:0]       c_a;
  logic              keep, neg;
  logic [12:0]       slope;        // c_a - c_b (signed in 13 bits: negative -> no tuning)
  logic [23:0]       num;          // |c_a - target| x 4096
  logic [11:0]       dev;
  logic [12:0]       rem, rem_sh;
  logic [QB-1:0]     quo;
  logic [3:0]        qi;
  logic              ovf;
  logic [QB-1:0]     quo_s, num_lo;
  logic signed [15:0] pre_s;

  assign target = 11'(SEARCH_W) * 11'(half_n);
  assign keep   = {1'b0, cnt} >= {2'b00, target};
  assign neg    = {1'b0, c_a} < {2'b00, target};
  assign dev    = neg ? 12'(target) - c_a : c_a - 12'(target);
  assign num    = {dev, 12'h000};
  assign num_lo = num[QB-1:0];
  assign rem_sh = {rem[11:0], num_lo[qi]};
  assign quo_s  = ovf ? '1 : quo;
  assign pre_s  = $signed({3'b000, 5'(SEARCH_FINE), 8'h00}) + (neg ? -$signed({2'b00, quo_s}) : $signed({2'b00, quo_s}));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= S_IDLE; code <= '0; step <= '0; tcnt <= '0; trial <= 1'b0; band <= '0; fine <= '0; gate <= 1'b0;
      done <= 1'b0; fail <= 1'b0; tmo <= 1'b0; preset <= '0; last_count <= '0; c_a <= '0; slope <= '0;
      rem <= '0; quo <= '0; qi <= '0; ovf <= 1'b0;
    end else if (cancel) begin
      st <= S_IDLE; trial <= 1'b0; done <= 1'b0; gate <= 1'b0; tmo <= 1'b0;
    end else begin
      trial <= 1'b0;
      done  <= 1'b0;
      case (st)
        S_IDLE: if (start) begin
          code <= '0; step <= 3'd3; fail <= 1'b0; tmo <= 1'b0; st <= S_TRIAL;
        end else if (meas) begin                         // counts a and b of meas_band
          code <= meas_band; step <= 3'd4; fail <= 1'b0; tmo <= 1'b0; st <= S_TRIAL;
        end
        S_TRIAL: begin                                   // this trial's band and fine word to the loop
          band  <= step[2] ? code : (code | (4'd1 << step[1:0]));
          fine  <= step == 3'd5 ? 5'(SEARCH_FINE2) : 5'(SEARCH_FINE);
          trial <= 1'b1;
          tcnt  <= '0;
          st    <= S_SETTLE;
        end
        S_SETTLE: if (tcnt == 7'(SEARCH_SETTLE - 1)) begin tcnt <= '0; gate <= 1'b1; st <= S_GATE; end
                  else tcnt <= tcnt + 1'b1;
        S_GATE: if (tcnt == 7'(SEARCH_W - 1)) begin tcnt <= '0; gate <= 1'b0; st <= S_WAIT; end
                else tcnt <= tcnt + 1'b1;
        S_WAIT: if (!cnt_ld) begin                       // the count's return, bounded (R30)
          if (tcnt == 7'(SEARCH_TMO - 1)) begin tmo <= 1'b1; st <= S_DONE; end
          else tcnt <= tcnt + 1'b1;
        end else begin
          last_count <= cnt;
          case (step)
            3'd4: begin                                  // count a (band 0, or a measure): fine 8 of the band
              c_a  <= cnt;
              step <= 3'd5; st <= S_TRIAL;
            end
            3'd5: begin                                  // count b: fine 24; divide
              slope <= {1'b0, c_a} - {1'b0, cnt};
              rem   <= {1'b0, num[23:12]} >> (QB - 12);  // the dividend's bits above the quotient's
              qi    <= 4'(QB - 1);
              quo   <= '0;
              ovf   <= 1'b0;
              st    <= S_DIV;
            end
            default: begin                               // a bit of the binary search
              if (keep) begin code <= band; c_a <= cnt; end  // the last kept trial is the result at fine 8
              step <= step != 3'd0 ? step - 1'b1 : ((code | {3'b000, keep}) == 4'd0 ? 3'd4 : 3'd5);
              st   <= S_TRIAL;
            end
          endcase
        end
        S_DIV: begin                                     // one quotient bit a cycle, MSB first
          if (qi == 4'(QB - 1) && rem >= slope) ovf <= 1'b1;   // quotient beyond QB bits: saturate
          if (rem_sh >= slope) begin rem <= rem_sh - slope; quo[qi] <= 1'b1; end
          else rem <= rem_sh;
          if (qi == '0) st <= S_DONE;
          else qi <= qi - 1'b1;
        end
        S_DONE: begin
          done   <= 1'b1;
          band   <= code;
          fail   <= tmo || slope[12] || slope < 13'(SEARCH_SLOPE_MIN)
                    || (code == 4'd0 && pre_s < 16'sd256) || (code == 4'd15 && pre_s > 16'sd8191);
          preset <= pre_s < 16'sd256 ? 13'd256 : (pre_s > 16'sd8191 ? 13'd8191 : 13'(pre_s));
          st     <= S_IDLE;
        end
        default: st <= S_IDLE;
      endcase
    end
endmodule
