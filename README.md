# FIEL: integer-N bang-bang digital PLL on IHP SG13G2

FIEL is clocking IP for the digital core of a system on chip: an integer-N bang-bang digital PLL that multiplies a
26 MHz crystal reference to 416-468 MHz (N = 16, 17, 18) on IHP SG13G2 1.2 V CMOS. Its oscillator is a four-stage
pseudo-differential ring DCO on a 1.0 V rail, tuned by a 4-bit coarse bank of MIM capacitors and a 32-unit fine bank
of MOS-gate capacitors, starved through a head whose gate is low-passed at about 4-5 kHz (the sequencer's byp
bypasses the filter from enable through the start-up wait, and again as soon as enable falls); the fine code's six fractional bits are dithered onto one more unit by a first-order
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

Figures from the runs named beside them. CI means `make test` inside `bash .ci/run` on a clean clone (HOME empty,
8 cores) of the commit named in "Simulation time" below; "bench" means `signoff sim signoff/fiel.toml BENCH --corner
C` (with the crossing's `--at`) at this issue's circuit. Every block is a first-cut schematic with estimated wire
loads, not yet drawn. The CI run of commit 6f5641f (`make test` in `bash .ci/run` on a clean clone, its spec
check 68 minutes) measured every row at every corner; its verdict was SIGNOFF FAIL because six rows of
signoff/pending had nothing failing under them (spur and the loop's rows, met there), and the run was stopped in its
faults check to run again. The CI run of commit e0c95ac, which removes those rows, gave spec OPEN (18 of 24 items,
61 minutes) and goals OPEN, every miss on signoff/pending; its faults check had not ended when this was written, so
its verdict line is not given here. What is not met stands in signoff/pending. Only SIGNOFF PASS is signed off.

| row (limit) | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|
| range_high: f_max >= 468 MHz | 537.06 | 481.65 | 592.03 | dco bench on this circuit (by hand) | met |
| range_low: f_min <= 416 MHz | 336.89 | 299.62 | 380.89 | dco bench, as above | met |
| band_overlap >= 0.25 fine range | 0.528 | 0.388 | 0.658 | dco bench, as above | met |
| crossings: slow-cold (ss, -40 C, 1.14 V) / fast-hot (ff, 125 C, 1.14 V) | | f_max 501.42, f_min 298.84, overlap 0.313 (this circuit) | f_max 577.88, f_min 388.50, overlap 0.641 (this circuit) | dco bench (`--corner ss_hot --at temp=-40`; `--corner ff_cold --at temp=125 --at vdd=1.14 --at vdco=0.95`) | met (the six crossing rows) |
| detector_offset_sigma <= 26.6 ps (30 samples, tt) | 2.09 (mean 2.20) | | | pfd bench, seeds 1-30, in the CI run of 50a0249 (stopped before its end; the pfd bench complete) | met |
| lock_tt, lock: lock spread <= 100 ps | 29.16 | 35.84 | 25.53 | loop bench, settling run, CI run of 6f5641f; its ten transistor cycles with 0 count and 0 sign errors at each corner (8 decisions judged each), but not started in lock (e grows 250-330 ps a cycle: signoff/pending `bench/held_start`) | met |
| static_phase_error -80..80 ps | 2.12 | 1.17 | 1.17 | loop bench, settling run (detector on transistors), CI run of 6f5641f | met |
| recovery_agreement <= 20 % | 6.43 | 0.014 | 23.60 | loop bench: the settling run's recovery (7.76 / 8.99 / 7.99 us) against the model's on the same fit (8.26 / 8.99 / 6.11 us), CI run of 6f5641f; at ff_cold the two trajectories agree within about 50 ps a cycle, but one undershoot leaves the 100 ps band and the other does not (docs/failures.md) | unmet at ff_cold (signoff/pending) |
| power <= 70 mW (tt; stretch 40) | 1.729 | (1.563) | (1.923) | loop bench, ten cycles on transistors (every block, buffer with 1 pF), CI run of 6f5641f | met |
| jitter <= 15 ps rms (stretch 12) | 17.38 | 16.10 | 18.40 | model bench, CI run of 6f5641f (the same by hand); shares dither 13.8 / 12.8 / 15.1, DCO 10.4 / 10.4 / 10.2, bias 3.4 / 3.0 / 4.0 ps; the CI run of 197ea47 read 17.24 / 34.13 / 17.84, its ss_hot an artefact of BIAS held at the wrong diode voltage (docs/failures.md); 1308 / 1328 / 1058 before the head-gate filter | unmet: the dither at near-integer fractions and the ring's flicker (signoff/pending) |
| spur <= -35 dBc | -42.19 | -40.63 | -41.06 | model bench, CI run of 6f5641f; -34.44 at ss_hot in the CI run of 197ea47 (the same artefact) | met |
| lock_time <= 40 us | 33.90 | 36.83 | 34.06 | model bench, CI run of 6f5641f; the check after the flag 71.7 / 65.6 / 92.5 ps and 33 / 41 / 54 ppm (limits 100 ps, 100 ppm), worst of 16 starting phases | met |
| bandwidth <= 2.6 MHz | 1.928 | 1.802 | 1.704 | model bench, CI run of 6f5641f | met |
| logic_tests = 0 failures | 0 of 29 cases | | | logic bench (`signoff sim signoff/fiel.toml logic`, build/h/rtl2-2) | met |
| supply_step_shift, setup/hold slack, DRC, logic power | | | | LDO and flow not built | pending (issue D) |

Block figures (no row of their own), from this issue's runs:

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| R = f_hi(0) / f_lo(15) against 1.15 S' = 1.514 (S' = 1.316 over the corners and crossings) | 1.598 | 1.610 | 1.558 | dco bench; fast-hot 1.490 (unmet, R21), slow-cold 1.684 |
| fine step u0 in band 0 (%) / kfine (MHz a unit) | 0.222 / 1.148 | 0.182 / 0.859 | 0.266 / 1.508 | dco bench |
| DCO power, band 0 fine 16 (mW) | 0.805 | 0.727 | 0.894 | dco bench |
| VDD step 1.14 -> 1.20 V, vdco held, words 1/16/31 (%, R12) | +0.069 / +0.069 / +0.068 (band 8) | +0.083 / +0.090 / +0.086 | +0.060 / +0.068 / +0.074 | dco_supply bench (tt); ss_hot, ff_cold: the dco bench before the split (band of 468 MHz) |
| drift at band 8, code 16, worst of -40..27 and 27..125 C (ppm/K, R15; budget 500) | 119 | 98 | 235 | dco_supply bench (tt); ss_hot, ff_cold: the dco bench before the split |
| ib_dco (uA) / start-up (us) / shift for VDD 1.14 -> 1.20 V (%) / power (uW) | 46.5 / 1.24 / 0.137 / 86.7 | 45.7 / 1.44 / 0.169 / 85.6 | 48.0 / 1.09 / 0.127 / 91.1 | bias bench |
| DCO L(1 MHz) at 468 MHz (dBc/Hz; budget -102 at ss_hot): ring and head / the ring alone / the starve path through the head-gate filter (corner, kHz) | -99.25 / -100.71 / -114.1 (5.28) | -99.37 / -100.36 / -116.3 (5.47) | -99.95 / -101.93 / -113.2 (5.61) | model bench by hand on this circuit; before the filter -91.7 / -93.0 / -91.7 with BIAS's flicker another 11 dB over it |
| kib (MHz/uA) at the locked code | 5.93 | 4.82 | 6.19 | model bench by hand on this circuit |
| PFD offset (nominal, ps) / 1 ps decided within (ns) / power (uW) | 1.795 / 0.427 / 9.41 | 2.185 / 0.636 / 8.37 | 1.325 / 0.289 / 10.70 | pfd bench, `--samples 0` |
| divider: N = 16, 17, 18 exact, 600 MHz / power at N = 18 (uW) | yes / 38.8 | yes / 35.0 | yes / 43.6 | div bench |
| buffer duty, band 5 fine 16 / band 8 fine 31 (%) / power with 1 pF (mW) | 46.83 / 47.00 / 0.857 | 47.01 / 47.14 / 0.641 | 47.04 / 47.21 / 0.981 | buf bench (driven by the DCO) |

The crossings of the block benches (issue B, part 8) are in docs/review.md.

The loop bench (`python -m fiel.bench loop`, architecture, Benches: loop) runs the specification's two runs at each
corner: held-code runs of the whole transistor circuit pick the band and fit the band's period against the fine code
(T/50, every held run counting ring periods 34-50); the detector's zero is measured and the model's recovery after
1 ns on that fit sets the settling run's length after the step (R20). Then, side by side: the settling run takes the
fit as a phase-domain DCO and divider (spice/behav/fiel_dco_div_phase.spice), the detector on transistors and the
logic in d_cosim (sign and fb sampled on clk_acc's falling edge, R13), from e0 = 300 ps through 64 held cycles and a
1 ns step; and on transistors two held runs at T/200 refine the word between the integer codes either side of the
fitted word, and ten reference cycles run with every block on transistors from that word and from the lower held
run's operating point, the code lines through kit inverters (R16): every feedback period must count 18 ck_div
periods and every decision on |e| > 5 ps must move the word the way that reduces |e|; the settling run's held word
must lie between the refined pair's codes. The loop's figures are printed only when both runs hold. In the CI run
of commit 6f5641f (tt / ss_hot / ff_cold): lock spread 29.16 / 35.84 / 25.53 ps, spe 2.12 / 1.17 / 1.17 ps,
recovery 7.76 / 8.99 / 7.99 us against the model's 8.26 / 8.99 / 6.11 us; the ten cycles with no count or sign error
(8 decisions judged each), power 1.729 mW at tt. The ten cycles do not start in lock: the ring's start-up slows the
DCO by some 1.7 % over 300 ns (the head's gate and the diode, kicked as the ring's rail falls, settle through the
start-up bypass and the gate's filter capacitor), after the refined pair has read it, and e grows 250-330 ps a cycle
over the ten cycles, every decision of the right sign (signoff/pending `bench/held_start`).

The model bench (`python -m fiel.bench model`) measures every block at the corner through the sign-off's netlist:
the DCO's table (T/50) and the codes about the locked word (T/200), the dither unit's step, the ring's ISF from 32
charge kicks, .noise at 16 phases of the cycle (Hajimiri's relations), the detector's zero and resolution, the
divider's delay, the sensitivities to vdco and ib_dco and BIAS's noise; then the loop model (fiel/model/loop.py,
bit-true with the RTL through fiel/model/logic.py) gives jitter (each source's share, worst of the 64 fractions),
spur, lock time from cold start, bandwidth and recovery. `make spur-sweep` writes docs/spur_sweep.md (PRNG weight
chosen there: 2), and `python -m fiel.model.spur_sweep --jitter-repairs` prints the candidate repairs of the
near-integer jitter. The logic bench (`python -m fiel.bench logic`) runs cocotb 2 on Icarus around the model: 29
cases (cold starts at N = 16-18 on each corner's table, targets outside every band and on every band edge, a drift
out of a band and back, 2-12 % frequency errors with a slipping detector, the RTL's and the model's lock flags,
the PRNG's spectrum at small fractions, R2, reset with no unknown output), about 6 minutes, `failures = N`.

Every bench reads the DCO as the chip runs it (design review R26, P5): byp high through the ring's start (300 ns)
and low before any counted window. The dco bench runs its whole table in one transient after one bypassed start (the
codes in segments, each read after two periods) and prints the head-gate filter's settled offset (an operating point
with byp low: the head's gate against the diode's, filter_offset_mv, and across RF, rf_offset_mv) with band 0, fine
0 read with the bypass ended and settled against held on; the model bench starts two runs with the bypass held
through the ring's start and every other DCO run from one's last point with byp low, and carries the filter's
settled offset at the locked code as a static shift of its table (offset_shift_ppm). The filter (spice/fiel_dco.spice)
has no leaking capacitor (thick-oxide PMOS gate under cap_cmim) and gives the diode's gate the same gate-current
offset as the head's (RD, a replica of the head's gate, CB), so the mirror keeps its ratio once the bypass has ended.

Tracking gains (design review R8, rtl/fiel_pkg.sv): beta = 4/64 fine unit a decision, alpha = 1/256; acquisition
beta = 32/64, alpha = 8/256; a boosted gear (4 units, 1/8) after the search pulls the phase in (R22).

### Registers (rtl/fiel_regs.sv; bus on clk_ref: a write at the edge with reg_wr high, read data one cycle after reg_addr)

| addr | register | fields (reset) |
|---|---|---|
| 0 | CTRL rw | [0] en (0); [1] dither_en (1); [2] prng_en (1); [7:4] p (2), N = 16 + p |
| 1 | GAIN rw | [7:0] tracking beta in 2^-6 units (4); [15:8] tracking alpha in 2^-8 units (1); applied at the next gear change |
| 2 | STATUS ro | [0] lock; [1] fail; [2] search_fail; [3] hop_fail; [4] wdog_fail; [7:5] state (0 idle ... 5 tracking, 6 fail); [11:8] band |
| 3 | INTEG ro | [12:0] loop integral, 2^-8 units |
| 4 | PRESET ro | [12:0] the search's fine-word preset, 2^-8 units |
| 5 | COUNT ro | [11:0] the last count |

Simulation time: in the CI run of commit 6f5641f the spec check took 68 minutes (4079 s): the loop bench 62-68
minutes a corner (its held runs at T/50 some 20 minutes under the run's load, the ten transistor cycles about 35),
the model bench 15 minutes a corner (7.4-8.2 by hand), against the 75 minutes the design review allows the whole
`signoff run` with its faults (pending `repair/R24`); the CI run of 197ea47 had timed out in the loop bench at 75
minutes, its two runs one after the other. The dco bench takes about 8-12 minutes a corner with its crossings by
hand.

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind (ngspice 45 with the IHP OSDI models and XSPICE
d_cosim, Icarus Verilog, Verilator, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

    make          # installs the Python requirements, runs the loop bench at tt (build/bench/loop-tt), writes docs/plots
    make test     # pytest, then `signoff run signoff/fiel.toml`, then prints signoff/pending

`make` takes about 45 minutes (the loop bench at tt, then the dco bench at tt). `make help` lists the rest: `make sim
BENCH=dco CORNER=ss_hot` runs one bench at one corner; `make spread` runs the dco bench at the three corners and both crossings and
prints S' and both sides of R >= 1.15 S' (design review R1, R21); `make spur-sweep` writes docs/spur_sweep.md; `make tables` re-sweeps the device tables.

**`signoff` is a tool the project needs**: it is the project's sign-off, on the PATH of the project's machines. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending, which `make test` prints; the project is not signed off until that list is
empty.

## Where things are

| path | what |
|---|---|
| spice/fiel_*.spice | the blocks, one a file, sizes with their reasons; spice/fiel_pll.spice wires them (not a sign-off cell) |
| spice/behav/ | behavioural stand-ins with the blocks' ports (the loop closed on them first), and the phase-domain DCO and divider of the loop bench's settling run |
| rtl/ | the logic: fiel_ctrl (top, two clock domains), fiel_seq, fiel_band_search, fiel_count, fiel_hop, fiel_lock, fiel_regs, fiel_loop (PI, accumulator, PRNG, decode), fiel_sync, fiel_rst_sync; the constants in fiel_pkg.sv, read by the model too |
| benches/ | ngspice decks of the sign-off benches (dco, dco_supply, pfd, bias, div, buf); benches/cosim/ the logic's d_cosim wrapper; benches/logic/ the cocotb cases |
| fiel/ | Python: raw files, edges and phase error, corners, the command benches (`python -m fiel.bench loop|model|logic`), plots; fiel/model/ the loop model, its bit-true logic and its block measurements |
| char/ | gm/ID and inverter-delay tables of sg13_lv_nmos/pmos at three corners, with their generator |
| signoff/ | fiel.toml (cells, benches), the locked fiel.limits.toml, and pending (what is not met or not built) |
| docs/ | review.md (design-review findings and their tests), failures.md, plots/ |
| tests/ | pytest: measurement code, the loop bench's arithmetic, the model, RTL cases under Verilator (R2, R7, R13, R14, PRNG, PI, decode, the whole logic in a behavioural loop) and the RTL against its Python twin; tests/faults/ the planned faults' patches |
