# FIEL design failures

One entry per failure met while building FIEL: symptom, cause, fix, and the run that showed it.

## Loop (issue A: behavioural loop first, then one transistor block at a time)

**Behavioural loop ran away.** Symptom: the first behavioural loop at tt (`python -m fiel.bench loop --corner tt
--behav`) did not lock: e grew to 12 ns with an accelerating slope, lock check 2465 ppm. Cause: the behavioural
detector's flip-flops had their set and reset inputs tied to a pull-up, so sign never followed the edges. Fix: set
and reset tied to a pull-down (spice/behav/fiel_pfd.spice); the same run then locked (spe 9.1 ps, 14.7 ppm).

**Loop deck over its 25-minute budget (more than 55 minutes at tt).** Symptom: `signoff sim signoff/fiel.toml
loop --corner tt` was stopped by the bench's 60-minute limit with both decks still running (55 min of CPU each, on a
machine running six other simulations). Cause: the transistor loop holds 352 PSP instances (divider 126, detector 98,
DCO 75, bias 31, buffer 22); ngspice spends 92 % of its time loading them, about 3 ms a Newton iteration, at 4.6
iterations a time point and about 24,000 time points a microsecond (preset run of 0.2 us at tt: 4884 points, 22431
iterations, 66 s of load time). A larger maximum step does not help: T/20 cut the points to 62 % but raised the
iterations a point to 6.7 (20143 in all). Fix, first part: the decks start from the operating point with the bias
settled (rshunt for the divider's dynamic nodes) instead of a supply ramp, arm after 0.15 us instead of 0.3 us, and
settle 16 cycles instead of 48; the bench's limit is 110 minutes. Not fixed: in the CI run of commit 212fc14
(`bash .ci/run` on a clean clone, eight cores shared with the dco and pfd benches) the six decks of the three corners
were past 70 minutes of CPU each, still unfinished, 85 minutes into the run; the bench's 110-minute limit and the CI
run's 120 minutes would not hold. The loop bench is therefore out of `signoff run` for now (its rows pending, `make
lock` runs it at tt); the divider and the detector, two thirds of the devices, are the place to cut
(speed/loop_deck in signoff/pending).

**Preset from a supply ramp was wrong.** Symptom: the preset runs' DCO frequency rose from 209 to 542 then fell to
451 MHz over the first 0.3 us (band 6, fine 16, tt). Cause: with supplies ramped from 0 V, the constant-gm bias takes
0.4-0.5 us to settle and the starved ring follows its current. Fix: supplies up at the operating point (the bias
settled there) and a differential kick on the ring; the run then reads 453.6 MHz from its second period, as the dco
bench's table has it.

## BIAS (spice/fiel_bias.spice, bench benches/bias.sp)

**Start-up stuck, core at 1.2 uA (tt).** Cause: a cascode-bias device's drain went to a dead node, so the PMOS
cascode gate floated high; the start-up pull-up was also stronger than its turn-off device. Fix: drain rewired;
start-up pull-up L 10 -> 20 um, turn-off device W 1 -> 4 um. Run: exploration deck at tt.

**ib_dco output at 0.14 V, 7 % low (tt).** Cause: the bench's diode load w=4u l=1u needs |Vgs| 0.86 V at 50 uA,
below the 0.3 V compliance floor. Fix: bench load w=16u l=0.5u. Run: `signoff sim signoff/fiel.toml bias --corner tt`.

**ib_dco shift 0.32 % for VDD 1.14 -> 1.20 V (first cut, K = 4, tt).** Cause: the core's non-diode drain moved 2.6 mV
per 60 mV of VDD (cascode gain about 23). Fix: K = 8 and a longer cascode: 0.20 %. Run: .dc of vdd at tt.

**Output slope 3 % over the compliance window, -2.3 % at 0.3 V (ss_hot).** Cause: the narrow diode that biased the
cascode gates left the bottom devices 0.12 V at tt but 0.31 V at ss_hot. Fix: cascode bias from a replica at the
cascodes' current density plus an rppd resistor: 0.12-0.20 V at every corner. Run: .dc of the ib_dco node.

**Shift back to 0.31-0.34 % after that fix.** Cause: the PMOS mirror had only 0.107 V (tt) and 0.084 V (ff_cold)
across it, near triode. Fix: PMOS bias resistor 110 -> 150 um and a narrower replica: 0.15-0.27 V, shift
0.12-0.15 %. Run: sweep of variants at the three corners.

**Bench printed a shift of -35997 % (ff_cold).** Cause: ngspice's operating point at vdd = 1.14 V did not converge
(gmin and source stepping failed) and fell back to a near-zero transient operating point. Fix: every figure now comes
from one settled transient. Run: `signoff sim signoff/fiel.toml bias --corner ff_cold`.

## Logic (rtl/, tests/rtl/)

The product RTL was lint-clean and passed its tests at the first full run; the failures were in the test benches
and tools:

**tb_r2 hung with no output.** Cause: in Verilator, `always @(f or dith)` with a counter inside is taken as
combinational logic and retriggers itself, and `disable` of a fork branch running `forever` never returns. Fix: an
`initial forever @(...)` monitor and a done flag. Run: the first tb_r2 runs.

**Test benches did not compile (Verilator 5.046, IMPLICITSTATIC).** Cause: a local variable with an initialiser
inside a loop. Fix: declared `automatic`. Run: the first tb_prng and tb_pi builds.

**Icarus: "sorry: constant selects in always_* processes".** Cause: part-selects inside always_comb. Fix: continuous
assignments. Run: the first `iverilog -g2012` compile of rtl/.

## DCO (spice/fiel_dco.spice, bench benches/dco.sp)

**Ring stuck at DC.** Symptom: no oscillation, the period measure out of its interval. Cause: an initial condition on
outp alone put the pseudo-differential ring into its latched common-mode state (a_k = b_k), which is stable while
the latch is weaker than the main inverters. Fix: a differential kick (outp = 0, outn = vdco). Run: exploration deck
at tt without the head device.

**Fine units with rfmode=1 slow and failing.** Symptom: "Timestep too small" at node a1, and each Newton iteration
1.7 times as costly (30 s against 11 s for 90 ns). Cause: the RF sub-network of rfmode=1, which a DC-driven gate does
not need. Fix: switched MOS-gate units at rfmode=0. Run: exploration decks with and without rfmode at tt.

**Lightly starved ring spread too wide (S = 1.64).** Symptom: at L = 0.26 um with small widths (14:1 head, ideal
50 uA) 488 MHz at ss_hot against 800 MHz at ff_cold; unstarved S = 2.0: the banks could not cover it. Cause: the
ring's speed followed mobility and supply. Fix: starve nearer the current limit from the constant-gm bias. Run:
exploration sweeps at ss_hot and ff_cold.

**Over-starved ring followed the bias current (S = 0.86).** Symptom: L = 0.13 um at 15:1 with the real bias gave
ss_hot faster than ff_cold, d ln f / d ln I about 1. Cause: the frequency then tracked the bias current (62 uA at
ss_hot, 44 uA at ff_cold). Fix: balance the starve (final L = 0.26 um, 17:1: S = 1.02). Run: sweeps at both extremes.

**Multi-finger devices made the ring much faster.** Symptom: the first `signoff sim signoff/fiel.toml dco --corner
ss_hot` gave f_max 841 MHz, f_min 528 MHz (range_low failed) and coarse step 0.71. Cause: the single-finger
exploration devices carried about twice the drain junction perimeter; with ng the ring rose from 603 to 840 MHz.
Fix: re-sized with ng (L = 0.26 um, 17:1, larger banks). Run: exploration decks with and without ng.

**Coarse step spread over the corners (0.70-0.74 at ss_hot, 0.39-0.49 at ff_cold).** Cause: cmim is 1.1x at wcs
while the MOS fine unit is smallest at ss_hot. Fix: the coarse LSB sized for s about 0.6 at ss_hot. Run: sweeps of
the LSB at both extremes.

**dco bench voided by its control loop (`RHS "j + 1" invalid`).** Cause: every tran opens a new plot, so vectors
made after a tran vanish at the next one. Fix: every vector that outlives a tran is made before the first one. Run:
the first `signoff sim signoff/fiel.toml dco --corner ss_hot`.

**dco bench over its ten-minute aim (12.9-16.4 min a corner).** Cause: the TSPC divider (the chip's load on ck_div)
costs about 60 % of the run (25.3 s against 9.3 s for 60 ns, 1.5 times the Newton iterations). Not fixed: the bench
keeps the divider as the chip has it; recorded here as a miss of the aim.

## PFD (spice/fiel_pfd.spice, bench benches/pfd.sp)

**Arbiter decided too late (offset -0.22 ps, mirrored by swapping the inputs, moving with the time step).** Cause:
the arbiter's clock came two gates after up and dn, so for small dt both inputs were high when it fired and it
decided only as the reset collapsed. A first fix (four inverters of delay on the arbiter's inputs) brought the
nominal offset to -0.01 ps but added about 2 ps sigma from the chains' length mismatch (seeds 1-6). Fix: the arbiter
is armed whenever the reset is low, with no chain; its clocked device widened to 3 um. Runs: exploration decks at tt,
inputs swapped, seeds 1-6.

**Start-up state broke the offset search (offset 199.99 ps at seed 3, sign check passing).** Cause: the operating
point left up at 0.55 V and dn at 1.2 V; edges were paired a cycle off and the second fb edge fell inside the first
reset. Fix: initial conditions up = dn = 0 in the bench. Run: tt, seed 3.

**Sub-picosecond timing depended on the maximum step.** Cause: the kit's OSDI devices do not limit the time step by
accuracy, and ngspice's default charge tolerance (1e-14 C) exceeds every charge in the cell. Fix: the pfd bench sets
reltol = 1e-4 and chgtol = 1e-17 (relaxed for its 2 us frequency runs); offsets then agree at 50 ps and 200 ps
maximum steps. Run: seed 1 at both steps, 1.918 ps.

## DIV and BUF (spice/fiel_div.spice, spice/fiel_buf.spice)

**Buffer deck's operating point failed with the divider as its load.** Symptom: "Transient op failed, timestep too
small" at tt and ss_hot. Cause: the TSPC cells' dynamic nodes leave the DC solution ill-posed. Fix: the buf and div
benches start with uic (every node at 0 V, supplies on), which also shows the divider starting from any state; the
loop decks give every node 1 TOhm to ground (rshunt) and keep the operating point. Runs: `signoff sim
signoff/fiel.toml buf --corner tt`, the loop bench's preset run at tt.

**Divider outputs stuck at 0.06 V.** Cause: the sub-cell's port list named `ckoutb` where the internal node was `ab`.
Fix: port renamed. Run: div bench at tt.
