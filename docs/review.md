# FIEL review table

The design review (FIEL design review: findings R1-R10 on the plan, R11-R25 on the first loop) asks for a test or a
run of each finding in the project. This table names it, and what it showed. Status: **built** (the test or run exists and its outcome is
given), **in part** (what is built is named), **pending** (listed in signoff/pending under the key given, with the issue that builds it).

| finding | test or run | status |
|---|---|---|
| R1 banks vs ring spread | dco bench at tt, ss_hot, ff_cold (`signoff sim signoff/fiel.toml dco --corner C`); `python -m fiel.spread` prints S and both sides of the R1 inequality from those three runs | built: S = 1.025 (band 0 fine 0) and 1.022 (band 15 fine 32); R1 holds at every corner, left side 1.58-1.62 against 1.15 S = 1.18 (dco bench at tt, ss_hot, ff_cold) |
| R2 one clock domain | tests/rtl/tb_r2.sv (pytest `tests/test_rtl.py::test_r2_boundaries`): the word crosses every integer boundary up and down; f0..f31 and dith change on the same clk_acc edge | built: passes (`python3 -m pytest tests/test_rtl.py`): every integer code visited up and down, f0..f31 and dith change only on clk_acc edges, over 4432 edges |
| R3 supply step through the bias | bias bench (`signoff sim signoff/fiel.toml bias --corner C`): ib_dco_shift_pct for VDD 1.14 -> 1.20 V | built: 0.136 % (tt), 0.154 % (ss_hot), 0.125 % (ff_cold), limit 0.3 %; the DCO's d ln f / d ln I = 0.61 (dco exploration run at tt) makes the bias path 0.08-0.09 % of f, within its 0.1 % budget |
| R4 two decks from a locked preset | superseded by R11's two runs: the loop bench's settling run (e0 = 300 ps, 64 held cycles, a 1 ns step) and ten transistor cycles started in lock | built (transistor side): see R11; the model's step response pending `model` (issue B) |
| R5 lock rule | fiel_lock (rtl/fiel_lock.sv) and its twin fiel/model/logic.py lock_step, equal edge by edge (tests/test_logic_model.py); the model's lock_time through that rule, checked by the 64-cycle lock check after the flag; the logic bench's case comparing the RTL's and the model's flags | built (RTL and twin): twin = RTL over 20000 cycles and a slip case (`python3 -m pytest tests/test_logic_model.py`); a lock needs the net count within LOCK_NET and no run over LOCK_RUN in a 64-decision window (the net count alone declared lock at \|e\| = 9 ns in tests/rtl/tb_ctrl.sv); the logic bench's comparison: see `bench/logic` |
| R6 band search resolution | fiel_band_search (W = 63: one count 0.198 % at N = 16, 17, 0.176 % at 18); tests/test_logic_model.py::test_band_search (14 tables); tests/rtl/tb_ctrl.sv cold starts at N = 16-18; the logic bench's band-edge cases | built (RTL and twin); the logic bench's sweep across every band edge: see `bench/logic` |
| R7 borrow at fraction 0 and 63 | tests/rtl/tb_acc.sv (pytest `tests/test_rtl.py::test_r7_mean_dither`): every fractional code 0..63 at several integer codes, mean of integer + dither over 126 cycles | built: passes for the RTL, 640 words, worst |mean - word| 62/8064 of a unit against the bound 63/8064 (accumulator start/end difference); the model's side pending `model` (issue B) |
| R8 tracking gains | fiel_pi's tracking beta = 4 fractional LSB, alpha = beta/16 (rtl/fiel_pi.sv); loop bench kfine_mhz and e_rms_ps at tt; model bandwidth and jitter by source pending | built (gains): beta moves the feedback edge 4.8 ps a cycle with the 0.93 MHz a unit of band 5 at tt (loop bench preset runs); e_rms from the transistor loop not yet measured; model pending (issue B) |
| R9 band hop | fiel_hop; tests/rtl/tb_ctrl.sv drifts the DCO out of its band and back | built: the drift out hops once and relocks, the drift back hops back; the same case fails with the visited record never cleared (tb_ctrl, `python3 -m pytest tests/test_rtl.py`) |
| R10 dither noise | model jitter by source and the spur sweep over fractional codes | pending `model`, `test/spur_sweep` (issue B) |
| R11 loop cannot settle on transistors | loop bench, two runs (`signoff sim signoff/fiel.toml loop --corner C`, `python -m fiel.bench loop --corner C`): rows lock_tt, lock, static_phase_error, power; recovery_agreement waits for the model | built: both runs at every corner in the CI run of commit 40f89ee (`make test`): lock spread 24.0 / 23.5 / 34.8 ps and static phase error 1.63 / 1.57 / 0.24 ps (tt / ss_hot / ff_cold) from the settling run; the ten transistor cycles with no count or sign error at each corner; power 1.785 mW at tt; recovery after 1 ns 8.95 / 10.80 / 7.84 us (the agreement row waits for the model) |
| R12 fine gates on VDD | unit drivers on vdco in the DCO; the dco bench's VDD-step shift at words 1, 16, 31 | pending `repair/R12` (issue B) |
| R13 decision edge not tied to fb | sign and fb sampled on clk_acc's falling edge, the decision at the rising edge after the fall that saw fb low (rtl/fiel_pi.sv); tests/rtl/tb_r13.sv starts the logic at four reset phases | built: the four phases give the same 300 decisions, each at an fb rise with the sign retimed at the fb fall; the old reset-phase rule fails that case (602 FAIL lines) (`python3 -m pytest tests/test_rtl.py`) |
| R14 reset release and LFSR lock-up | rtl/fiel_rst_sync.sv in each clock domain (clk_ref, clk_acc, ck_cnt); an all-zero LFSR reloads its seed (rtl/fiel_prng.sv); tests/rtl/tb_prng.sv starts each LFSR at zero and at the 256 mixed states of a racing release | built: every state recovers within 64 cycles and stays balanced in every 126-cycle window; the old PRNG fails the case (1334 FAIL lines) |
| R15 PTAT starve, temperature hidden by the corners | temperature-flat starve; rows at the two crossings | pending `repair/R15` (issue B); the crossing rows run in the dco bench: range_high_slow_cold 421.97 MHz (row 468) and range_low_fast_hot 514.12 MHz (row 416) unmet, the four other crossing rows met (dco bench, `--corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at vdd=1.14 --at vdco=0.95`) |
| R16 ideal sources drive inputs | kit inverter drivers | in part: the loop bench drives ref and (settling run) fb through two sg13g2_inv_1 each; the code lines, the pfd bench and the buffer bench still take ideal sources: pending `repair/R16` (issue B) |
| R17 dco bench start at cold crossings, failing start values | a start the bench controls (one operating point for BIAS, then each code from BIAS held, the ring's kick and the buffer's and divider cell's levels); every figure from a failing value, every measure checked; the crossing rows in CI | built: all 38 codes start by plain Newton at the three corners and both crossings, 7-9 minutes a deck (`signoff sim signoff/fiel.toml dco --corner C`, with the crossings); the loop bench holds BIAS the same way in its transistor runs |
| R18 extraction slows the ring | dco bench on the extracted core | pending `layout/fiel_dco` (issue C) |
| R19 frequencies compared at different steps | the refined word's two runs and the ten transistor cycles at one maximum step (T/200) and one set of tolerances; test: the ten cycles start within 100 ppm | built: the two held runs and the ten cycles at T/200 and reltol 1e-3, chgtol 1e-15; at tt the refined word 15.230 (468.219 MHz at fine 15, 469.168 at 14) put the ten cycles' e within -28..13 ps, drifting less than 5 ps a cycle; the held runs are also checked against the T/50 fit (within 0.5 %) |
| R20 step deck sized for tt | the settling run's length from the corner's fine gain: 1.5 times the tracking gear's slew time for e0 and for the 1 ns step, plus 32 cycles (fiel.bench.settling_cycles; the model's recovery replaces the slew when the model exists) | built (slew form); model form pending `model` (issue B) |
| R21 range rule per corner | R printed by the dco bench at every corner | pending `repair/R21` (issue B) |
| R22 lock time with the planned gears | the search's fine-word preset from two counts of the chosen band (fine 8 and 24), a boosted gear of 4 units a decision with its integral held until the first sign reversal (rtl/fiel_band_search.sv, fiel_pi.sv, fiel_seq.sv); cold starts in tests/rtl/tb_ctrl.sv; the model's lock_time at every corner | built (logic): preset within 0.66 unit, cold lock in 31.0-34.0 us at fine units of 0.16, 0.20 and 0.27 % (tb_ctrl, a behavioural DCO, divider and detector in SystemVerilog); the model's lock_time: see `fiel:spec:lock_time` |
| R23 fb read at clk_acc's rise | sign and fb sampled on clk_acc's falling edge (R13's repair); the flow's SDC times them against that edge | built (RTL, tested with R13); the loop bench's logic takes fb from the divider (settling run: the phase-domain fb; ten cycles: the transistor divider); the flow's slack pending `bench/flow` (issue D) |
| R24 sign-off time | the CI run's time in the README | in part: the CI runs of commits 40f89ee and d712143 took 41 and 37 minutes (spec check 40 and 36) on 8 cores, within 75; the dco bench 7-9 minutes a deck (divider's first cell as ck_div's load); the pfd bench still about 3.5 minutes a sample, pending `repair/R24`; the model bench is not built |
| R25 PRNG weight | PRNG_WEIGHT in rtl/fiel_pkg.sv (fiel_acc carries -1..+2 for weights >= 2, tests/rtl/tb_acc.sv at weights 1-8); `make spur-sweep` (fiel/model/spur_sweep.py -> docs/spur_sweep.md) over every fraction, PRNG off and weights 1-8, closed and open loop, at each corner | built: the mean of units on over 126 cycles equals the word at every weight (worst 62/8064 of a unit); the sweep (on the model's test noise, see docs/spur_sweep.md) gives the worst closed-loop line -38.7 dBc at weight 1 and -34.3 dBc at weight 4 (ff_cold, fraction 0, 2.06 MHz: the PRNG's own line lifted by the loop's peaking; the review's open-loop check had left fraction 0 out): PRNG_WEIGHT = 1 |

## Second review of the plan (cases 1-6)

Six cases found by reading the plan, nothing simulated. Each was checked against the plan and the parts built here;
every one holds for the plan. The parts they concern are not built yet, so each rule is written into that part's row
of signoff/pending, and the case waits there for the issue that builds the part.

| case | what holds | rule for the part | status |
|---|---|---|---|
| 1 band-search target at N = 17 | the first 2/3 cell divides by 3 once per feedback period when p0 = 1, so it gives floor(N/2) pulses per N DCO cycles (8 at N = 17), not N/2; a target of W x N/2 aims 6 % high (the div bench shows the same chain: fb high 8 and low 10 ckin periods at N = 18) | target count W x floor(N/2); the model's ck_cnt follows the real cell sequence; the search tested at N = 16, 17, 18 | built: fiel_band_search's target is SEARCH_W x floor(N/2) (rtl/fiel_band_search.sv), tested at N = 16, 17, 18 (tests/rtl/tb_ctrl.sv; tests/test_logic_model.py); the model counts ck_cnt from the integrated DCO phase (fiel/model/logic.py cnt_count) |
| 2 "never the same band twice" after warm-up and cool-down | nothing in the plan clears the record of visited bands, and loss of lock only selects acquisition gains | clear the record each time lock is regained; a logic case drifting out of a band and back | built: fiel_hop clears the visited record when lock is regained; tests/rtl/tb_ctrl.sv drifts out of a band and back (one hop each way, relock each time); the case fails with the record never cleared |
| 3 LDO, bandgap-source and bias noise missing from the jitter budget | the budget and the model bench's measurements have no supply or bias term; the DCO's measured sensitivities (d ln f / d ln vdco = 0.23, d ln f / d ln I = 0.61 at tt, dco exploration runs) are the paths | LDO (with rbg) and BIAS noise in the model through those sensitivities, a line in the jitter budget, a noise limit on the LDO | pending `model/supply_noise` (issues B, D) |
| 4 start-up time assumed, never measured | no bench starts BIAS, LDO and DCO from 0 V; the bias bench now measures BIAS alone from a 0 V ramp (startup_us 1.0-1.4 us from the start of a 1 us ramp) | a transistor start-up run of BIAS, LDO and DCO from 0 V at each corner with rbg, feeding lock_time and the sequencer's wait | pending `run/startup` (issues B, D) |
| 5 loss of lock missed under cycle slips | a run of equal signs is broken by slips; the PFD built here loses at most one cycle per slip at 2 % error (pfd bench: win_fast_pct 98-100 %, win_slow_pct 97.9-99.3 %), so a slipping loop still gives mixed signs | also trip on the net sign count over a fixed window; tests at 2-12 % frequency error with a slipping PFD model | built: fiel_lock also trips on the net count over LOL_WIN = 256 decisions (LOL_NET = 160); a 19:1 slipping sequence trips loss of lock at decision 255, +-1 ns steps do not (runs 85-129 against LOL_RUN 160, net at most 89) (tests/test_logic_model.py, tests/rtl/tb_ctrl.sv) |
| 6 spur judged only at the fractions visited | a locked run settles near one fraction; at 30/64 the dither line is outside 13 MHz | spur_dbc as the worst over all 64 fractions at each corner (small offsets of the DCO table in the model); "PRNG held" run at a small fraction | pending `fiel:spec:spur`, `fault/prng_held` (issue B) |
