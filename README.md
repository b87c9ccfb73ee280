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
                      | multiplier, start-up     |                              | (LDO to come; a source now)
                      +--------------------------+
```

## Results

Figures from the runs named beside them. CI means `make test` inside `bash .ci/run` on a clean clone (HOME empty,
8 cores) of commit 28db845 (the DCO split into its drawn core and its head, the core drawn and signed off alone);
"bench" means `signoff sim signoff/fiel.toml BENCH --corner C` (with the crossing's `--at`). signoff/fiel.toml still
simulates every block as a schematic, the DCO core with its estimated wire loads; the drawn core has its own
configuration, signoff/fiel_dco.toml (below). That run ended SIGNOFF OPEN for signoff/fiel.toml (everything that
failed is on signoff/pending: jitter; the LDO's and the flow's rows, not built yet) and SIGNOFF PASS for
signoff/fiel_dco.toml, in 36.2 minutes (32.2 in that of commit 11dde48, the same figures). Every row's figure of signoff/fiel.toml equals the CI run of commit 4f17ddb's (the
circuit is the same; the split changed no device). Only SIGNOFF PASS is signed off.

| row (limit) | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|
| range_high: f_max >= 468 MHz | 536.84 | 485.87 | 591.87 | dco bench, CI | met |
| core_range_high: the drawn core, extracted, band 0 with every fine unit off, >= 468 MHz | 549.11 | 494.52 | 609.54 | core bench of signoff/fiel_dco.toml, CI | met |
| range_low: f_min <= 416 MHz | 337.39 | 303.22 | 381.35 | dco bench, CI | met |
| band_overlap >= 0.25 fine range | 0.528 | 0.387 | 0.660 | dco bench, CI | met |
| crossings: slow-cold (ss, -40 C, 1.14 V, vdco 0.95) / fast-hot (ff, 125 C, 1.14 V, vdco 0.95) | | f_max 502.41, f_min 299.76, overlap 0.312 | f_max 577.54, f_min 388.99, overlap 0.641 | dco bench, CI (`--corner ss_hot --at temp=-40`; `--corner ff_cold --at temp=125 --at vdd=1.14 --at vdco=0.95`) | met (the six crossing rows) |
| detector_offset_sigma <= 26.6 ps (30 samples, tt) | 2.10 | | | pfd bench, seeds 1-30, CI | met |
| lock_tt, lock: lock spread <= 100 ps | 29.88 | 34.22 | 24.77 | loop bench, settling run, CI; the ten transistor cycles locked by the definition at every corner, no count or sign error: e -15.1 .. 18.8 ps (tt), 2.9 .. 22.9 (ss_hot), -3.6 .. 18.6 (ff_cold), starts 15.1 / 2.9 / 3.6 ps | met |
| static_phase_error -80..80 ps | 1.83 | -4.19 | 1.08 | loop bench, settling run (detector on transistors), CI; goal phase_error_total_ps = 4.19 + 3 x 2.10 = 10.5 ps (80 allowed) | met |
| recovery_agreement <= 20 % | 0.97 | 1.62 | 4.54 | loop bench: the settling run's recovery (7.80 / 9.57 / 7.65 us) against the model's on the same fit (7.88 / 9.41 / 7.30 us), CI | met |
| power <= 70 mW (tt; stretch 40) | 1.739 | (1.567) | | loop bench, ten cycles on transistors (every block, buffer with 1 pF), CI | met |
| jitter <= 15 ps rms (stretch 12) | 17.39 | 16.07 | 17.40 | model bench, CI (the same in the CI run of commit 10fc5e0); 17.49 / 15.70 / 17.17 in the CI run of commit 4037116 (shares there dither 14.2 / 12.4 / 13.9, DCO 10.0 / 9.8 / 10.4, bias 2.4 / 1.9 / 3.2 ps) | unmet: the dither at near-integer fractions and the ring's flicker (signoff/pending; design review R34) |
| spur <= -35 dBc | -42.13 | -41.17 | -41.69 | model bench, CI | met |
| lock_time <= 40 us | 34.06 | 34.52 | 33.83 | model bench, CI | met |
| bandwidth <= 2.6 MHz | 1.884 | 1.774 | 1.840 | model bench, CI (at the locked word; the largest over the 64 fractions comes with the model's twin, R32) | met |
| logic_tests = 0 failures | 0 | | | logic bench, CI (byp's sequence in tests/rtl/tb_ctrl.sv, pytest) | met |
| supply_step_shift, setup/hold slack, DRC, logic power | | | | LDO and flow not built | pending (with the LDO and the flow) |

Block figures (no row of their own):

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| head-gate filter, settled (byp low): the head's gate against the diode's, hg - dg (mV; the architecture's figure, at most 0.2) / across RF, hg - ibias (mV, printed for reference: the diode carries the same offset) | 0.001 / 0.435 | 0.014 / 0.206 | -0.042 / 0.647 | dco bench, CI; slow-cold 0.007 / 0.205, fast-hot -0.002 / 0.963: hg - dg within 0.2 mV at every corner and crossing |
| band 0, fine 0 with the bypass ended and settled against held on (%) | -0.048 | -0.068 | +0.033 | dco bench, CI; slow-cold -0.057, fast-hot -0.091; -2.63 % at tt on the thin-oxide filter (`signoff sim signoff/fiel.toml dco --corner tt` on commit 6c96c06 with this deck, by hand) |
| R = f_hi(0) / f_lo(15) against 1.15 S' = 1.514 (S' = 1.316 over the corners and crossings) | 1.591 | 1.602 | 1.552 | dco bench, CI; fast-hot 1.485 (unmet, R21), slow-cold 1.676 |
| fine step u0 in band 0 (%) / kfine (MHz a unit) | 0.221 / 1.144 | 0.182 / 0.858 | 0.265 / 1.502 | dco bench, CI |
| DCO power, band 0 fine 16 (mW) | 0.805 | 0.728 | 0.894 | dco bench, CI |
| VDD step 1.14 -> 1.20 V, vdco held, words 1/16/31 (%, R12) | +0.065 / +0.069 / +0.071 (band 8) | | | `signoff sim signoff/fiel.toml dco_supply --corner tt` on this circuit (no row uses it, so `signoff run` does not run it) |
| drift at band 8, code 16, worst of -40..27 and 27..125 C (ppm/K, R15; budget 500) | 119 (120 with the filter settled) | | | `signoff sim signoff/fiel.toml dco_supply --corner tt` on this circuit |
| ib_dco (uA) / start-up (us) / shift for VDD 1.14 -> 1.20 V (%) / power (uW) | 46.5 / 1.24 / 0.137 / 86.7 | 45.7 / 1.44 / 0.169 / 85.6 | 48.0 / 1.09 / 0.127 / 91.1 | bias bench (BIAS unchanged since that run) |
| DCO L(1 MHz) at 468 MHz (dBc/Hz; budget -102 at ss_hot): ring and head / the ring alone / the starve path through the filter (corner, kHz) | -99.30 / -100.98 / -104.2 (4.75) | -99.74 / -101.07 / -105.5 (4.21) | -99.56 / -101.34 / -104.3 (5.45) | model bench, CI |
| kib (MHz/uA) at the locked code / the filter's offset there (mV) and the static shift the model takes (ppm) | 6.51 / -0.003, +29 | 5.30 / 0.014, -89 | 6.62 / -0.052, +604 | model bench, CI |
| PFD offset (nominal, ps) / 1 ps decided within (ns) / power (uW) | 1.795 / 0.427 / 9.41 | 2.185 / 0.636 / 8.37 | 1.325 / 0.289 / 10.70 | pfd bench, `--samples 0` (detector unchanged since that run) |
| divider: N = 16, 17, 18 exact, 600 MHz / power at N = 18 (uW) | yes / 38.8 | yes / 35.0 | yes / 43.6 | div bench (divider unchanged since that run) |
| buffer duty, band 5 fine 16 / band 8 fine 31 (%) / power with 1 pF (mW) | 46.83 / 47.00 / 0.857 | 47.01 / 47.14 / 0.641 | 47.04 / 47.21 / 0.981 | buf bench (driven by the DCO, byp held high in that run) |

The crossings of the block benches are in docs/review.md.

### The drawn DCO core (layout/fiel_dco_core.py, signoff/fiel_dco.toml)

The DCO core (spice/fiel_dco_core.spice: the ring, both banks, the dither unit and the unit drivers) is drawn by
`make layout`: a gdstk script that takes the kit's PCells from KLayout, reads every size from the core's
subcircuit and wires them itself (a1 and b1 mirrored about one axis, the fine bank and the coarse caps on the tuned
pair's two tracks). Its own configuration, signoff/fiel_dco.toml, runs the kit's DRC, LVS against the core's
subcircuit without its estimated wire loads, Magic's extraction (capacitance only) and the row core_range_high on
the extracted core (benches/core.sp: band 0 with every fine unit off, the head, BIAS and the buffer as schematics);
its planned fault (a fine unit's gate left open in the script) must fail LVS. signoff/fiel.toml still simulates the
core's schematic with its estimated wire loads: the core goes back into every bench once re-centred from this
extraction (signoff/pending `layout/fiel_dco`).

![layout](docs/plots/layout_dco.png)

*docs/plots/layout_dco.png: `make layout` on commit 54406a0 (ring left, fine bank with its drivers in the middle,
coarse caps right; the a half above the axis, the b half its mirror).*

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| core_range_high: f_max (band 0, fine 0) on the extracted core >= 468 MHz | 549.11 | 494.52 | 609.54 | `signoff run signoff/fiel_dco.toml`, CI (the same by hand on commit 54406a0) |
| the same on the bare schematic (no estimated wire loads) | 557.39 | 506.02 | 611.54 | `signoff sim signoff/fiel_dco.toml core --corner C --schematic`, by hand |
| x = extracted / bare at band 0, fine 0 / fine 32 | 0.985 / 0.993 | 0.977 / 0.984 | 0.997 / 1.006 | the two rows above |
| x at band 15, fine 0 / fine 32 | 1.000 / 1.006 | 0.996 / 1.000 | 1.007 / 1.014 | the same runs |
| fine step u0 at band 0 (%), extracted / bare | 0.204 / 0.229 | 0.167 / 0.189 | 0.246 / 0.272 | the same runs (x 0.890 / 0.884 / 0.904) |
| k >= 12 (1/x - 1) (R38, x at band 0, fine 0) | 0.18 | 0.28 | 0.04 | |

- DRC, LVS (213 devices, 42 ports) and extraction pass; 97.3 x 30.5 um, fiel_dco_core.area_um2 = 2968.7, 203 fF of
  extracted wiring (`signoff run signoff/fiel_dco.toml`, CI). Of it, 27.8 / 27.4 fF on a1 / b1 (15 estimated) and
  10-15 fF on the other ring nodes (5 estimated): sums of the extracted netlist's capacitors at each node
  (build/signoff/fiel_dco/netlists/fiel_dco_core.spice of `signoff run signoff/fiel_dco.toml --only drc,lvs,pex` on
  the committed layout, by hand); most of it is the PCells' own source-drain metal in stage 1, not routed wire
  (docs/failures.md).
- The first extraction slows the ring by 1.5-2.3 % at band 0 (x 0.977-0.997), far less than the 0.45-0.8 that the
  architecture allowed for: R38's k is 0.28 at the worst corner, so the core needs no scaling for range_high (it
  holds 494.52 MHz at ss_hot, 5.7 % over the row). Band 15 reads up to 1.4 % faster extracted than bare and the fine
  step 10-12 % smaller (the same runs); a likely cause, not traced: the drawn multi-finger devices share diffusion
  where the schematic's models take default junctions finger by finger. Signoff's extraction counts the fine units' shared junctions
  twice, which alone slows band 0 by about 1.3 % at tt (docs/failures.md): x is understated by that much.
- Against the schematic with its estimated wire loads (the dco bench's f_max 536.84 / 485.87 / 591.87 MHz, CI) the
  extracted core is 2.3 / 1.8 / 3.0 % faster: the estimates were pessimistic for band 0.
- Cost: the dco bench at tt on the extracted core (`signoff sim signoff/fiel_dco.toml dco --corner tt`, which runs
  benches/dco.sp on it) took 263 s of ngspice CPU against 213 s on the schematic (+24 %; the two decks rerun by
  ngspice side by side on an otherwise idle machine), for 279 device instances (271 MOS fingers, 8 cmim) and 576
  capacitors against the schematic's 213 devices; its table there: f_max 549.17, f_min 347.66 MHz, overlap 0.467,
  u0 0.204 %, R 1.580. The core bench itself: 2.0-2.6 minutes a corner extracted, 1.4-1.8 bare (`signoff sim signoff/fiel_dco.toml core
  --corner C`, with and without `--schematic`, by hand at a load of 2-3); 4.8-5.9 in CI beside the whole run.
- Area: the drawn core 2968.7 um2 (above); the head's filter, not drawn, estimated from its devices at about 17,000
  um2 (CF 12,000, CB 3,200 under their cmim, XMR 960 um2 of gate, RF and RD 675 um2 of rhigh body;
  spice/fiel_dco_head.spice).

The loop bench (`python -m fiel.bench loop`, architecture, Benches: loop) runs the specification's two runs at each
corner. Its table runs of the whole transistor circuit are settled runs, each bounded by its band's predicted
frequency and read at T/50 taken to its step-free value: bands 0 and 15 at fine 16 from their own start (byp,
through a kit inverter, high through a 300 ns start and low 10 ns before 16 counted periods; the start probed with
either kick before the run), then the chosen band from band 0's last point (every node, ngspice's wrnodev, as .ic):
its fine 0, 16 and 32 side by side in the ten cycles' own circuit (the code lines through the logic's drivers, the
logic held at the preset); fine 16's last point starts the transistor runs. Then, side by side: the settling run
(the fit as a phase-domain DCO and divider, the detector on transistors, the logic in d_cosim) from e0 = 300 ps
through 64 held cycles and a 1 ns step, and on transistors, from the settled state with byp low, two runs of the
same circuit at T/200 refine the word between the integer codes either side of the fitted word (each within 0.1 %
of the fit, the word between its two codes), then ten reference cycles with every block on transistors and the
logic in d_cosim, the reference armed on an fb rise and leading it by the arming's delay and its two drivers' delay
read at the corner (a run of its own), stopped 11.6 reference periods after arming, judged by the lock definition
(every |e| <= 100 ps from a start within 30 ps; tests/test_ten_cycles.py rejects the three unlocked series of the
CI run of cb52db5) besides the count and sign checks. The loop's figures are printed only when both runs hold.
In the CI run of commit 4f17ddb the ten cycles locked at every corner with no count or sign error (starts 15.1 /
2.9 / 3.6 ps at tt / ss_hot / ff_cold, every |e| within 22.9 ps). In that of commit 10fc5e0 they were judged not
locked at ff_cold (a start of 62.3 ps): the alignment was one fixed 130 ps, about 30 ps too much there
(docs/failures.md).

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

Simulation time, from the logs of the CI run of commit 28db845 (clean clone, 8 cores, 21:29-22:05): the whole
`bash .ci/run` 36.2 minutes (75 asked for this scope; 32.2 in the CI run of commit 11dde48): pytest 0.6 minutes (133
tests on 8 workers), `make layout` 0.2, the spec check of signoff/fiel.toml 27.0 (1618 s), its faults 8.4 (504 s,
three of three caught); beside them signoff/fiel_dco.toml (drc 14 s, lvs 2 s, pex 2 s, the core bench 5.1-6.0
minutes a corner, its fault 20 s, one of one caught). The CI run of commit 4f17ddb took 67.3 minutes on the same
benches with about twice the CPU minutes a bench (62.0 / 59.5 / 67.5 for the loop bench against 31.8 / 30.4 / 34.4
here): the host of this run is faster, the benches did not change. Each bench, wall minutes (from its logs) and CPU
minutes (the bench's own `# cpu:` line, its ngspice and Icarus runs included; a deck's ngspice run is one thread, so
its wall time bounds its CPU time):

| bench | tt | ss_hot | ff_cold | crossings | CPU |
|---|---|---|---|---|---|
| loop (table runs / refined pair / ten cycles; settling run beside them) | 25.1 (7.1 / 1.5 / 16.3; 13.0) | 23.9 (6.7 / 1.8 / 15.4; 13.5) | 27.0 (8.3 / 1.3 / 17.3; 12.3) | | 31.8 / 30.4 / 34.4 |
| model | 6.7 | 6.6 | 6.9 | | 9.4 / 9.3 / 10.0 |
| dco | 8.0 | 7.2 | 8.3 | slow-cold 8.0, fast-hot 7.2 | at most the wall time |
| pfd (30 samples, tt) | 0.6-1.4 a sample | | | | at most the wall time |
| logic | 5.1 | | | | 2.6 |
| core (signoff/fiel_dco.toml, extracted core) | 5.6 | 5.1 | 6.0 | | at most the wall time |

Against the architecture's budgets (R35): the model bench within 10 minutes a corner, one transistor run within 25,
the pfd bench within 1.5 a sample; the dco bench at 7.2-8.3 minutes against 8 (over at ff_cold and, by a hair, at tt
and slow-cold; signoff/pending `repair/R35`).

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind (ngspice 45 with the IHP OSDI models and XSPICE
d_cosim, Icarus Verilog, Verilator, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

    make          # installs the Python requirements, runs the loop bench at tt (build/bench/loop-tt), writes docs/plots
    make test     # pytest, make layout, then `signoff run` of signoff/fiel.toml and signoff/fiel_dco.toml side by side, then prints signoff/pending

`make` takes about 45 minutes (the loop bench at tt, then the dco bench at tt). `make help` lists the rest: `make sim
BENCH=dco CORNER=ss_hot` runs one bench at one corner; `make spread` runs the dco bench at the three corners and both crossings and
prints S' and both sides of R >= 1.15 S' (design review R1, R21); `make layout` draws the DCO core (build/layout/fiel_dco_core.gds, never committed, and docs/plots/layout_dco.png); `make spur-sweep` writes docs/spur_sweep.md; `make tables` re-sweeps the device tables.

**`signoff` is a tool the project needs**: it is the project's sign-off, on the PATH of the project's machines. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off; `make test` runs both of the project's
configurations (the whole, signoff/fiel.toml, and the drawn DCO core alone, signoff/fiel_dco.toml), each with its own verdict. SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending, which `make test` prints; the project is not signed off until that list is
empty.

## Where things are

| path | what |
|---|---|
| spice/fiel_*.spice | the blocks, one a file, sizes with their reasons; the DCO's two leaves fiel_dco_core (drawn) and fiel_dco_head, joined by spice/fiel_dco.spice; spice/fiel_pll.spice wires the blocks (neither is a sign-off cell) |
| layout/ | fiel_dco_core.py, the DCO core's layout script (`make layout`) |
| spice/behav/ | behavioural stand-ins with the blocks' ports (the loop closed on them first), and the phase-domain DCO and divider of the loop bench's settling run |
| rtl/ | the logic: fiel_ctrl (top, two clock domains), fiel_seq, fiel_band_search, fiel_count, fiel_hop, fiel_lock, fiel_regs, fiel_loop (PI, accumulator, PRNG, decode), fiel_sync, fiel_rst_sync; the constants in fiel_pkg.sv, read by the model too |
| benches/ | ngspice decks of the sign-off benches (dco, dco_supply, pfd, bias, div, buf, and core: the drawn core's row); benches/cosim/ the logic's d_cosim wrapper; benches/logic/ the cocotb cases |
| fiel/ | Python: raw files, edges and phase error, corners, the command benches (`python -m fiel.bench loop|model|logic`), plots; fiel/model/ the loop model, its bit-true logic and its block measurements |
| char/ | gm/ID and inverter-delay tables of sg13_lv_nmos/pmos at three corners, with their generator |
| signoff/ | fiel.toml (cells, benches, faults) with the locked fiel.limits.toml; fiel_dco.toml (the drawn core alone, kind analog) with the locked fiel_dco.limits.toml; pending (what is not met or not built) |
| docs/ | review.md (design-review findings and their tests), failures.md, plots/ |
| tests/ | pytest: measurement code, the loop bench's arithmetic, the model, RTL cases under Verilator (R2, R7, R13, R14, PRNG, PI, decode, the whole logic in a behavioural loop) and the RTL against its Python twin; tests/faults/ the planned faults' patches |
