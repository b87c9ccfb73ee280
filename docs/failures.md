# FIEL design failures

One entry per failure met while building FIEL: symptom, cause, fix, and the run that showed it.

## Loop (issue A: behavioural loop first, then one transistor block at a time)

**Behavioural loop ran away.** Symptom: the first behavioural loop at tt (`python -m fiel.bench loop --corner tt
--behav`) did not lock: e grew to 12 ns with an accelerating slope, lock check 2465 ppm. Cause: the behavioural
detector's flip-flops had their set and reset inputs tied to a pull-up, so sign never followed the edges. Fix: set
and reset tied to a pull-down (spice/behav/fiel_pfd.spice); the same run then locked (spe 9.1 ps, 14.7 ppm).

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
