# FIEL: integer-N bang-bang digital PLL on IHP SG13G2

FIEL is clocking IP for the digital core of a system on chip: an integer-N bang-bang digital PLL that multiplies a
26 MHz crystal reference to 416-468 MHz (N = 16, 17, 18) on IHP SG13G2 1.2 V CMOS. Its oscillator is a four-stage
pseudo-differential ring DCO on a 1.0 V rail, tuned by a 4-bit coarse bank of MIM capacitors and a 32-unit fine bank
of MOS-gate capacitors; the fine code's six fractional bits are dithered onto one more unit by a first-order
accumulator randomised by a PRNG (two Galois LFSRs, a balanced +1/-1 sequence of length 126), clocked at 52 MHz
from the divider's third cell. Every other block is plain: a sense-amplifier bang-bang detector, a TSPC 2/3
divider chain, a constant-gm bias and an inverter output buffer.

## Block diagram

```
 ref 26 MHz ----------------------------+
                                        v
                  fb  +--------------------------+  sign (retimed on fb's fall)   +----------------------------+
           +--------->| PFD: SA flip-flop arbiter |------------------------------>| logic, clk_acc domain:      |
           |          +--------------------------+                                | PI filter (gear-shifted)    |
           |                                                                      | -> fine word 5.6 bits       |
           |          +--------------------------+  ck_acc (2 x fref)             | -> accumulator + PRNG +-1   |
           +----------| DIV: 4 x TSPC 2/3, 16+p  |------------------------------->| -> row/column decode        |
                      +--------------------------+                                +-------------+--------------+
                                  ^ ck_div                                    c0..c3, f0..f31, dith |
                      +--------------------------+   outp/outn   +-----------------------------+   |
        ck_out <------| BUF: 1.0 V ring -> 1.2 V |<--------------| DCO: 4-stage pseudo-diff    |<--+
        (1 pF)        +--------------------------+               | ring, coarse cmim + fine    |
                                                                 | MOS-gate bank + dither unit |
                      +--------------------------+   ib_dco      +--------------^--------------+
                      | BIAS: constant-gm beta   |----------------------------->| VDCO 1.0 V
                      | multiplier, start-up     |                              | (LDO: issue D; a source now)
                      +--------------------------+
```

## Results

Figures from the runs named beside them (`signoff sim signoff/fiel.toml BENCH --corner C` unless said); every
block is a first-cut schematic with estimated wire loads, not yet drawn. The sign-off verdict is that of `make test`.

| row (limit) | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|
| range_high: f_max >= 468 MHz | 570.2 | 557.3 | 571.1 | dco bench | met |
| range_low: f_min <= 416 MHz | 355.7 | 356.3 | 364.3 | dco bench | met |
| band_overlap >= 0.25 fine range | 0.552 | 0.418 | 0.651 | dco bench | met |
| range at the crossings: slow-cold (ss, -40 C, 1.14 V) / fast-hot (ff, 125 C, 1.14 V) | | f_max 421.97 (row 468), f_min 242.85, overlap 0.404 | f_max 740.58, f_min 514.12 (row 416), overlap 0.612 | dco bench (`--at temp=-40`; `--at temp=125 --at vdd=1.14 --at vdco=0.95`) | range_high_slow_cold and range_low_fast_hot unmet (R15, issue B); the four other rows met |
| detector_offset_sigma <= 26.6 ps (30 samples, tt) | 1.95 ps (mean 0.42 ps) | | | pfd bench, seeds 1-30, in `make test` (signoff run signoff/fiel.toml) of commit 212fc14 | met |
| lock_tt, lock: lock spread <= 100 ps | 24.0 ps | 23.5 ps | 34.8 ps | loop bench, settling run, in `make test` (CI runs of commits 40f89ee and d712143) | met at every corner |
| static_phase_error -80..80 ps | 1.63 ps | 1.57 ps | 0.24 ps | loop bench, settling run (detector on transistors), CI runs of commits 40f89ee and d712143 (`make test`) | met at every corner |
| phase_error_total = abs(spe) + 3 sigma <= 80 ps | 7.5 ps (1.63 + 3 x 1.95) | | | goal over the two rows above | met |
| power <= 70 mW (tt; stretch 40) | 1.785 mW | (1.744) | (1.854) | loop bench, ten cycles on transistors (every block, buffer with 1 pF), CI run of commit d712143 | met |
| ten transistor cycles: count and sign errors | 0 / 0 (6 decisions judged; e -28..13 ps) | 0 / 0 (6 judged; e -26..19 ps) | 0 / 0 (8 judged) | loop bench, CI runs of commits 40f89ee and d712143 (`make test`) | printed (a run with an error exits 1) |
| recovery after a 1 ns step (us; recovery_agreement waits for the model) | 8.95 | 10.80 | 7.84 | loop bench, settling run, CI runs of commits 40f89ee and d712143 (`make test`) | pending (issue B) |
| jitter, spur, lock_time, bandwidth | | | | model bench, not built | pending (issue B) |
| supply_step_shift | | | | LDO not built | pending (issue D) |
| logic_tests, setup/hold slack, DRC, logic power | | | | logic bench and flow not built | pending (issues B, D) |

The loop bench (`python -m fiel.bench loop`, architecture, Benches: loop) runs the specification's two runs at each
corner: held-code runs of the whole transistor circuit pick the band and fit the band's period against the fine code
(T/50); the settling run takes that fit as a phase-domain DCO and divider (spice/behav/fiel_dco_div_phase.spice),
the detector on transistors and the logic in d_cosim, from e0 = 300 ps through 64 held cycles and a 1 ns step; then
two held runs at T/200 refine the settling run's word, and ten reference cycles run with every block on
transistors from that word (T/200, the same tolerances): every feedback period must count 18 ck_div periods and
every decision on |e| > 5 ps must move the word the way that reduces |e|. At tt (`signoff sim signoff/fiel.toml loop --corner tt`,
other runs alongside) the bench took about 41 minutes: five table runs of 40-60 s each, two or three side by side;
the settling run, 535 reference cycles, about 17 minutes; the refined word's two runs about 2.5 minutes side by side;
the ten transistor cycles about 14 minutes, within the 25 minutes that one transistor run may take. Its decision log
and e are plotted in docs/plots/lock_tt.png.

Block figures (no row of their own):

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| ring spread S = f(ff_cold)/f(ss_hot), band 0 fine 0 / band 15 fine 32 | 1.025 / 1.022 | | | dco bench at the three corners (`make spread`) of commit 97da8ef; not rerun with this bench, whose band 0 moved 13-19 ppm at tt |
| R1: 1 + 32 u0 (1 + 15 s) against 1.15 S = 1.179 | 1.623 | 1.576 | 1.585 | dco bench of commit 97da8ef |
| fine step u0 in band 0 (%) | 0.235 | 0.177 | 0.269 | dco bench |
| fine step u in the band of 468 MHz (%) | 0.20 (band 5) | 0.159 (band 4), 0.154 (band 5) | 0.23 (band 5) | dco bench of commit 97da8ef (ss_hot); loop bench fit (tt, ff_cold: kfine / f), CI runs of commits 40f89ee and d712143 (`make test`) |
| DCO power, band 0 fine 16 (mW) | 0.884 | 0.900 | 0.854 | dco bench |
| ib_dco (uA) | 50.04 | 61.33 | 44.37 | bias bench |
| ib_dco shift for VDD 1.14 -> 1.20 V (%, R3) | 0.136 | 0.154 | 0.125 | bias bench |
| bias power (uW, with ib_dco's 50 uA from vdco) | 80.2 | 93.3 | 74.9 | bias bench |
| bias start-up from a 1 us VDD ramp (us from the ramp's start) | 1.07 | 1.39 | 1.01 | bias bench |
| PFD: 1 ps decided within (ns) | 0.422 | 0.611 | 0.288 | pfd bench, nominal (`--samples 0`) |
| PFD power at 26 MHz (uW) | 8.46 | 7.52 | 9.58 | pfd bench, nominal |
| divider: N = 16, 17, 18 exact, 600 MHz | yes | yes | yes | div bench |
| divider power at 468 MHz, N = 18 (uW) | 40.0 | 36.2 | 45.1 | div bench |
| buffer duty at 468 MHz (%) | 49.71 | 49.55 | 49.92 | buf bench |
| buffer power with 1 pF at 468 MHz (mW) | 0.831 | 0.747 | 0.921 | buf bench |

The bias, div and buf figures and the pfd bench's nominal figures above come from the runs of commit 97da8ef and
before; those blocks and benches are unchanged here and were not rerun (the pfd bench's 30 samples ran in both CI
runs: sigma 1.95 ps).

The dco bench's frequencies are 20 periods after the ring's 10th: they read about 0.15 % above its settled
frequency (569.61 against 568.76 MHz, band 0 at tt), since the ring settles over about 30 periods after its kick; the
loop bench's refined word measures from the 34th period.

Tracking gains (design review R8, rtl/fiel_pi.sv): beta = 4/64 fine unit a decision, alpha = 1/256 (beta/16);
acquisition beta = 32/64, alpha = 2/64. With the DCO's 0.943 MHz a fine unit in band 5 at tt (the CI runs' loop bench
fit), beta moves the feedback edge by 4/64 x 0.943 MHz / 468 MHz x 38.5 ns = 4.8 ps a reference cycle.

Before the two-run form, the loop was closed on the behavioural stand-ins of spice/behav/ and the blocks swapped in
one at a time (`make behav` of commit 97da8ef, tt): it locked with none, bias, and bias + buffer on transistors (spe
9.1-9.5 ps, recovery 7.3-8.1 us); with the divider and the detector on transistors the decks did not finish (over 70
minutes of CPU a deck), which led to the two runs (design review R11).

Simulation time, as seen: the CI run of commit d712143 (`bash .ci/run` on a clean clone, HOME empty, 8 cores) took
37 minutes: pytest 56 s, the spec check 2165 s (36 minutes), ending SIGNOFF OPEN with every miss on signoff/pending;
that of commit 40f89ee took 41 minutes. Within it the loop bench ran its three corners side by side with the dco
bench (five decks, 7-9 minutes each) and the pfd bench (30 samples, about 3.5 minutes each, several at a time); the
settling run took 15-20 minutes a corner and the ten transistor cycles 14-17. The loop rows' figures above are those
of both runs, which agree; at ff_cold the run of 40f89ee refined the word from a held run that read 5 % low
(docs/failures.md), which d712143 caught against its fit and ran again with the kick reversed (469.05 MHz, word
19.985).

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind (ngspice 45 with the IHP OSDI models and XSPICE
d_cosim, Icarus Verilog, Verilator, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

    make          # installs the Python requirements, runs the loop bench at tt (build/bench/loop-tt), writes docs/plots
    make test     # pytest, then `signoff run signoff/fiel.toml`, then prints signoff/pending

`make` takes about 45 minutes (the loop bench at tt, then the dco bench at tt). `make help` lists the rest: `make sim
BENCH=dco CORNER=ss_hot` runs one bench at one corner; `make spread` runs the dco bench at the three corners and
prints the ring spread S (design review R1); `make tables` re-sweeps the device tables.

**`signoff` is a tool the project needs**: it is the project's sign-off, on the PATH of the project's machines. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending, which `make test` prints; the project is not signed off until that list is
empty.

## Where things are

| path | what |
|---|---|
| spice/fiel_*.spice | the blocks, one a file, sizes with their reasons; spice/fiel_pll.spice wires them (not a sign-off cell) |
| spice/behav/ | behavioural stand-ins with the blocks' ports (the loop closed on them first), and the phase-domain DCO and divider of the loop bench's settling run |
| rtl/ | the loop's logic in the clk_acc domain: fiel_pi, fiel_acc, fiel_prng, fiel_fine_decode, fiel_sync, fiel_loop |
| benches/ | ngspice decks of the sign-off benches (dco, pfd, bias, div, buf); benches/cosim/ the logic's d_cosim wrapper |
| fiel/ | Python: raw files, edges and phase error, corners, the loop bench (`python -m fiel.bench loop`), plots |
| char/ | gm/ID and inverter-delay tables of sg13_lv_nmos/pmos at three corners, with their generator |
| signoff/ | fiel.toml (cells, benches), the locked fiel.limits.toml, and pending (what is not met or not built) |
| docs/ | review.md (design-review findings and their tests), failures.md, plots/ |
| tests/ | pytest: measurement code, the loop bench's arithmetic, RTL cases (R2, R7, PRNG, PI, decode) |
