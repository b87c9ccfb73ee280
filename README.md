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
| detector_offset_sigma <= 26.6 ps (30 samples, tt) | 1.95 ps (mean 0.42 ps) | | | pfd bench, seeds 1-30, in `make test` (signoff run signoff/fiel.toml) of commit 212fc14 | met |
| static_phase_error -80..80 ps | not measured | | | loop bench: its decks ran over 70 min of CPU without finishing (CI run of commit 212fc14) | pending |
| power <= 70 mW (tt; stretch 40) | not measured (blocks: about 1.8 mW, below) | | | loop bench | pending |
| recovery after a 1 ns step (recovery_agreement waits for the model) | not measured | | | loop bench (step deck) | pending (issue B) |
| jitter, spur, lock_time, bandwidth | | | | model bench, not built | pending (issue B) |
| supply_step_shift | | | | LDO not built | pending (issue D) |
| logic_tests, setup/hold slack, DRC, logic power | | | | logic bench and flow not built | pending (issues B, D) |

Block figures (no row of their own):

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| ring spread S = f(ff_cold)/f(ss_hot), band 0 fine 0 / band 15 fine 32 | 1.025 / 1.022 | | | dco bench at the three corners (`make spread`) |
| R1: 1 + 32 u0 (1 + 15 s) against 1.15 S = 1.179 | 1.623 | 1.576 | 1.585 | dco bench |
| fine step u0 in band 0 (%) | 0.235 | 0.177 | 0.269 | dco bench |
| fine step u in the band of 468 MHz (%) | | 0.159 (band 4), 0.154 (band 5) | | dco bench |
| DCO power, band 0 fine 16 (mW) | 0.882 | 0.899 | 0.851 | dco bench |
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

Tracking gains (design review R8, rtl/fiel_pi.sv): beta = 4/64 fine unit a decision, alpha = 1/256 (beta/16);
acquisition beta = 32/64, alpha = 2/64. With the DCO's 0.93 MHz a fine unit in band 5 at tt (the loop bench's
preset runs), beta moves the feedback edge by 4/64 x 0.93 MHz / 468 MHz x 38.5 ns = 4.8 ps a reference cycle.

Behavioural loop first, then one block at a time (`make behav TRANSISTOR=...`, tt):

| blocks as transistors (the rest behavioural) | locked | spe (ps) | recovery after 1 ns (us) | power (mW) |
|---|---|---|---|---|
| none | yes | 9.08 | 8.13 | 0.06 |
| bias | yes | 9.53 | 7.66 | 0.08 |
| bias, buf | yes | 9.07 | 7.28 | 0.91 |
| bias, buf, div | not known: both decks stopped unfinished after 25 min (the run's own time limit), then again after 22 min (to free cores for CI) | | | |
| bias, buf, div, pfd | not known: both decks stopped unfinished after 47 min, to free cores for CI | | | |
| all five (the loop bench) | not known: preset found (band 5, fine word 14.16 at tt; 7.95 at ss_hot; 19.56 at ff_cold), decks stopped unfinished by the bench limit (60 min, `signoff sim signoff/fiel.toml loop --corner tt`) and again past 70 min of CPU (CI run of commit 212fc14) | | | |

(Power: the behavioural bias sinks its 60 uA from the supplies, the other stand-ins draw nothing.)

Simulation time, as seen (8 cores, other runs alongside): the dco bench 12.9-16.4 min a corner; the pfd bench about
3.5 min a sample; the loop bench's preset runs about 8 min a corner; one transistor loop deck more than 70 min of
CPU, against the 25 minutes the issue allows, so the loop bench is not in `signoff run` yet. Without it, the CI run
of commit 7ef767c (`bash .ci/run` on a clean clone) took about 20 minutes: pytest 43 s, the spec check 1066 s,
ending SIGNOFF OPEN with every miss on signoff/pending. The cause and the way out are in docs/failures.md (loop deck time): 352 PSP instances,
two thirds of them in the divider and the detector.

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind (ngspice 45 with the IHP OSDI models and XSPICE
d_cosim, Icarus Verilog, Verilator, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

    make          # installs the Python requirements, runs the transistor loop at tt from its preset, writes docs/plots
    make test     # pytest, then `signoff run signoff/fiel.toml`, then prints signoff/pending

`make` takes hours as the loop stands (two decks of more than 70 minutes of CPU each, side by side); no run of it
has finished yet, so docs/plots holds the tuning curves alone and lock_tt.png is still to come. `make help` lists
the rest: `make sim BENCH=dco CORNER=ss_hot` runs one bench at one corner; `make spread` runs the
dco bench at the three corners and prints the ring spread S (design review R1); `make behav` closes the loop on the
behavioural stand-ins; `make tables` re-sweeps the device tables.

**`signoff` is a tool the project needs**: it is the project's sign-off, on the PATH of the project's machines. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending, which `make test` prints; the project is not signed off until that list is
empty.

## Where things are

| path | what |
|---|---|
| spice/fiel_*.spice | the blocks, one a file, sizes with their reasons; spice/fiel_pll.spice wires them (not a sign-off cell) |
| spice/behav/ | behavioural stand-ins with the same ports, used to close the loop first |
| rtl/ | the loop's logic in the clk_acc domain: fiel_pi, fiel_acc, fiel_prng, fiel_fine_decode, fiel_sync, fiel_loop |
| benches/ | ngspice decks of the sign-off benches (dco, pfd, bias, div, buf); benches/cosim/ the logic's d_cosim wrapper |
| fiel/ | Python: raw files, edges and phase error, corners, the loop bench (`python -m fiel.bench loop`), plots |
| char/ | gm/ID and inverter-delay tables of sg13_lv_nmos/pmos at three corners, with their generator |
| signoff/ | fiel.toml (cells, benches), the locked fiel.limits.toml, and pending (what is not met or not built) |
| docs/ | review.md (design-review findings and their tests), failures.md, plots/ |
| tests/ | pytest: measurement code, RTL cases (R2, R7, PRNG, PI, decode) |
