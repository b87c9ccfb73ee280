"""FIEL's command benches: `python -m fiel.bench loop`.

loop: at one corner, the whole transistor loop from a locked preset (design review R4), two decks side by side:
  spe   no step: static phase error (mean of e over 256 reference cycles) and supply power over 2 us, locked;
  step  a 1 ns step of the reference edges: recovery time (recovery_error_pct waits for the model, issue B).
  The preset (coarse band and fine word for N fref) comes from short runs of the same circuit with the codes held
  by sources: a band pick at fine code 16, then two fine codes either side of the target, interpolated.
  Figures are printed only from runs that locked (the architecture's lock check); otherwise the bench exits 1.

Under `signoff` the circuit is $SIGNOFF_NETLIST with the models of $SIGNOFF_HEADER, and work goes into $SIGNOFF_DIR.
By hand, `python -m fiel.bench loop --corner tt --behav` closes the same loop on the behavioural stand-ins of
spice/behav/ (header from fiel.kit), in build/bench/.
"""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fiel import edges, kit, raw

ROOT = kit.ROOT
FREF_HZ = 26e6
N = 18                      # 468 MHz, the corner the rows are judged at
P_BITS = (0, 1, 0, 0)       # N = 16 + p, p = 2
T_REF_S = 1 / FREF_HZ
FINE_UNITS = 32

# Decks: time steps and lengths, by count
STEPS_PER_DCO_CYCLE = 40    # maximum step T/40: the loop corrects the small frequency error this leaves; see
                            # docs/failures.md (loop deck time) for why not T/50
PRE_CYCLES_REF = 6          # preset runs: reference periods simulated (fb periods measured after 2)
SETTLE_CYCLES = 16          # loop decks: cycles after arming before any figure is taken
SPE_CYCLES = 256            # the definition's static-phase-error window
STEP_PRE_CYCLES = 32        # step deck: cycles before the step (its pre-step mean)
STEP_POST_CYCLES = 260      # step deck: cycles after the step (recovery about 7.5 us = 195 cycles, and 32 held)
POWER_WINDOW_S = 2e-6       # the definition's power window


def context(args):
    """Where the circuit, the models and the work folder are, under signoff or by hand."""
    if os.environ.get("SIGNOFF_DIR") and not args.behav:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            "cells": [Path(os.environ["SIGNOFF_NETLIST"])],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    corner, real = args.corner, set(args.transistor.split(",")) if args.transistor else set()
    blocks = ("bias", "dco", "buf", "div", "pfd")
    cells = [ROOT / ("spice" if name in real or not args.behav else "spice/behav") / f"fiel_{name}.spice"
             for name in blocks]
    tag = "-behav" + "".join(f"-{name}" for name in blocks if name in real) if args.behav else ""
    folder = ROOT / "build/bench" / f"{args.bench}-{corner}{tag}"
    folder.mkdir(parents=True, exist_ok=True)
    return {"corner": corner, "header": kit.header(corner), "cells": cells, "dir": folder,
            "vdd": kit.corners()[corner]["vdd"]}


def dco_period_step_s(f_hz):
    return 1 / f_hz / STEPS_PER_DCO_CYCLE


def circuit_lines(ctx, codes_by_sources):
    """The top and its supplies. Codes either held by sources (preset runs) or driven by the logic."""
    lines = [ctx["header"]] + [f".include {path}" for path in ctx["cells"]] + [
        f".include {ROOT}/spice/fiel_pll.spice",
        "* rshunt: 1 TOhm from every node to ground gives the TSPC divider's dynamic nodes a DC path, so that the",
        "* operating point converges (1 TOhm x 10 fF = 10 ms, no effect on the run)",
        ".option method=trap rshunt=1e12",
        "* supplies up and the bias settled at the operating point; the ring starts from a differential kick (a",
        "* pseudo-differential ring can rest in its latched common-mode state)",
        "Vdd vdd 0 {vdd}",
        "Vdco vdco 0 {vdco}",
        "Ven en 0 {vdd}",
        ".ic v(xpll.outp)=0 v(xpll.outn)={vdco}",
        *(f"Vp{i} p{i} 0 {{{'vdd' if bit else 0}}}" for i, bit in enumerate(P_BITS)),
        "Cload ck_out 0 1p",
        "Xpll vdd 0 vdco 0 ref en p0 p1 p2 p3 c0 c1 c2 c3 " + " ".join(f"f{i}" for i in range(32))
        + " dith sign ck_acc ck_cnt fb ck_out fiel_pll",
        "* fine units on, for the plots: the sum of the code levels over vdd",
        "Bcode code 0 V = (" + "+".join(f"v(f{i})" for i in range(32)) + "+v(dith))/{vdd}",
    ]
    if codes_by_sources:
        coarse, n = codes_by_sources
        lines += [f"Vc{i} c{i} 0 {{{'vdd' if coarse >> i & 1 else 0}}}" for i in range(4)]
        lines += [f"Vf{i} f{i} 0 {{{'vdd' if i < n else 0}}}" for i in range(32)]
        lines += ["Vdith dith 0 0", "Vref ref 0 0"]
    return lines


def preset_deck(ctx, coarse, n, f_guess_hz):
    t_stop = PRE_CYCLES_REF * T_REF_S
    return "\n".join([f"FIEL loop preset run: band {coarse}, fine {n}"] + circuit_lines(ctx, (coarse, n)) + [
        f".tran {dco_period_step_s(f_guess_hz):.4g} {t_stop:.4g} 0 {dco_period_step_s(f_guess_hz):.4g}",
        ".control", "save v(fb)", "run", "set filetype=binary", "write pre.raw v(fb)", ".endc", ".end", ""])


def fb_frequency_hz(raw_path, vdd):
    """DCO frequency from the feedback's rising edges (N fb periods), after three settling periods."""
    t, v = raw.read_raw(raw_path, ["v(fb)"])
    rises = edges.crossing_times_s(t, v["v(fb)"], vdd / 2, "rising")
    if len(rises) < 5:
        raise RuntimeError(f"{raw_path}: the divider gave {len(rises)} feedback edges: the ring did not run")
    return N / np.mean(np.diff(rises[2:]))


def run_deck(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    kit.run_ngspice(deck, folder)
    return folder


def measure_codes(ctx, points):
    """f_dco at each (coarse, fine) point, two runs at a time."""
    def one(point):
        coarse, n = point
        folder = run_deck(preset_deck(ctx, coarse, n, N * FREF_HZ), ctx["dir"] / f"pre_b{coarse:02d}_n{n:02d}", "pre")
        return fb_frequency_hz(folder / "pre.raw", ctx["vdd"])
    with ThreadPoolExecutor(2) as pool:
        return dict(zip(points, pool.map(one, points)))


def find_preset(ctx):
    """Band whose mid-code frequency is nearest N fref (bands fall in frequency with the code), then the fine word.

    The bands are searched two codes a round (two runs side by side): each round keeps the interval between the
    last band above the target and the first below it.
    """
    target = N * FREF_HZ
    lo, hi, table = 0, 15, {}
    while hi - lo > 1:
        inner = sorted({lo + (hi - lo) * k // 3 for k in (1, 2)} - {lo, hi}) or [(lo + hi) // 2]
        table |= measure_codes(ctx, [(b, 16) for b in inner])
        above = [b for b in inner if table[(b, 16)] > target]
        below = [b for b in inner if table[(b, 16)] <= target]
        lo, hi = (max(above) if above else lo), (min(below) if below else hi)
    table |= measure_codes(ctx, [(b, 16) for b in (lo, hi) if (b, 16) not in table])
    band = min((lo, hi), key=lambda b: abs(table[(b, 16)] - target))
    table |= measure_codes(ctx, [(band, 8), (band, 24)])
    f8, f24 = table[(band, 8)], table[(band, 24)]
    word = 8 + (f8 - target) / (f8 - f24) * 16        # fine units, linear between the two codes
    for (b, n), f in sorted(table.items()):
        print(f"preset_f_b{b:02d}_n{n:02d}_mhz = {f / 1e6:.4f}")
    if not 1.0 <= word <= FINE_UNITS - 1:
        raise RuntimeError(f"the target {target / 1e6:.1f} MHz needs fine word {word:.2f}, outside band {band}")
    return band, word, (f8 - f24) / 16


def loop_deck(ctx, kind, band, word, vvp):
    """The closed loop: the logic as d_cosim, the reference aligned to the first feedback edge after 0.15 us."""
    step = kind == "step"
    cycles = SETTLE_CYCLES + (STEP_PRE_CYCLES + STEP_POST_CYCLES if step else SPE_CYCLES) + 3
    t_stop = 0.15e-6 + cycles * T_REF_S
    tmax = dco_period_step_s(N * FREF_HZ)
    k_step = SETTLE_CYCLES + STEP_PRE_CYCLES
    return "\n".join([f"FIEL loop: {'1 ns reference step' if step else 'static phase error'}, locked preset"]
                     + circuit_lines(ctx, None) + [
        "* arming: the first feedback rise after 0.15 us freezes tc (tc = time until then); the reference's first rising",
        "* edge comes one period later, so e starts near 0 (design review R4: the decks start locked)",
        "Vgo go 0 pwl(0 0 0.15u 0 0.151u {vdd})",
        "Aarmin [go fb] [dgo dfb] bench_adc",
        "Aarm dgo dfb zero zero armed armedb bench_dff",
        "Azero zero bench_zero",
        "Aarmout [armed] [armed_a] bench_dac",
        "Btc 0 tc I = v(go) > {vdd/2} && v(armed_a) < {vdd/2} ? 1 : 0",
        "Ctc tc 0 1",
        "Rtc tc 0 1e15",
        f"Bphi phi 0 V = {FREF_HZ:.6g}*(time - 0.1505u - v(tc)){f' - (time - 0.1505u - v(tc) > {k_step + 0.75}/{FREF_HZ:.6g} ? {FREF_HZ:.6g}*1n : 0)' if step else ''}",
        "* ideal 26 MHz reference (edges about 80 ps), low until half a period after arming",
        "Bref ref 0 V = v(armed_a) > {vdd/2} && v(phi) > 0.5 ? {vdd}*(0.5 + 0.5*tanh(150*sin(6.283185307*v(phi)))) : 0",
        "* the logic: PI filter, accumulator with PRNG, fine decode, in the clk_acc domain (rtl/)",
        "* reset released at 20 ns: the logic loads the preset (five clk_acc edges) before the reference starts",
        "Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})",
        "Ain [ck_acc sign rst_n] [dck dsign drst] bench_adc",
        "Alogic [dck dsign drst] [dc0 dc1 dc2 dc3 " + " ".join(f"df{i}" for i in range(32)) + " ddith] fiel_logic",
        "Aout [dc0 dc1 dc2 dc3 " + " ".join(f"df{i}" for i in range(32)) + " ddith] [c0 c1 c2 c3 "
        + " ".join(f"f{i}" for i in range(32)) + " dith] bench_dac",
        f'.model fiel_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',  # relative: ngspice lowers a path's case
        ".model bench_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model bench_dac dac_bridge (out_low=0 out_high={vdd} t_rise=40p t_fall=40p)",
        ".model bench_dff d_dff (clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)",
        ".model bench_zero d_pulldown",
        f".tran {tmax:.4g} {t_stop:.4g} 0 {tmax:.4g}",
        ".control", "save v(ref) v(fb) v(code) i(vdd) i(vdco) v(tc)", "run", "set filetype=binary",
        f"write {kind}.raw v(ref) v(fb) v(code) i(vdd) i(vdco) v(tc)", ".endc", ".end", ""])


def build_logic(folder, band, word):
    """Compile the logic and its cosim wrapper with Icarus; the preset goes in as defines."""
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches/cosim/fiel_loop_cosim.sv")]
    vvp = folder / "fiel_logic.vvp"
    word_q = int(round(word * 64 * 4))   # fine units in 2^-8 (6 fractional and 2 guard bits)
    subprocess.run(["iverilog", "-g2012", "-s", "fiel_loop_cosim", f"-DPRESET_COARSE={band}",
                    f"-DPRESET_WORD={word_q}", "-DPRESET_GEAR=1", "-DPRESET_DITHER=1", "-o", str(vvp), *sources],
                   check=True)
    return "../" + vvp.name      # the decks run in subfolders of the folder that holds it


def phase_error(raw_path, vdd):
    t, v = raw.read_raw(raw_path, ["v(ref)", "v(fb)"])
    t_ref = edges.crossing_times_s(t, v["v(ref)"], vdd / 2, "rising")
    t_fb = edges.crossing_times_s(t, v["v(fb)"], vdd / 2, "rising")
    return edges.phase_error_series_s(t_ref, t_fb)


def loop(ctx):
    folder = ctx["dir"]
    band, word, kfine_hz = find_preset(ctx)
    print(f"preset_band = {band}")
    print(f"preset_word = {word:.3f}")
    print(f"kfine_mhz = {kfine_hz / 1e6:.4f}")
    vvp = build_logic(folder, band, word)
    decks = {kind: loop_deck(ctx, kind, band, word, vvp) for kind in ("spe", "step")}
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda kind: run_deck(decks[kind], folder / kind, kind), decks))

    # static phase error deck
    t_ref, e_s = phase_error(folder / "spe/spe.raw", ctx["vdd"])
    window = slice(SETTLE_CYCLES, SETTLE_CYCLES + SPE_CYCLES)
    if len(e_s[window]) < SPE_CYCLES:
        raise RuntimeError(f"the spe deck gave {len(e_s)} reference cycles, {SETTLE_CYCLES + SPE_CYCLES} needed")
    verdict = edges.lock_check(t_ref[window], e_s[window])
    print(f"lock_windows = {len(verdict['mean_e_s'])}")
    print(f"lock_worst_ppm = {np.max(np.abs(verdict['frequency_error_ppm'])):.2f}")
    print(f"lock_worst_spread_ps = {np.max(verdict['max_deviation_s']) * 1e12:.2f}")
    if not verdict["locked"]:
        raise RuntimeError("the spe deck did not lock (architecture, Definitions: lock check); no figure is given")
    spe_ps = float(np.mean(e_s[window]) * 1e12)
    t, v = raw.read_raw(folder / "spe/spe.raw", ["i(vdd)", "i(vdco)"])
    t_end = t_ref[window][-1]
    power_w = edges.supply_power_w(t, v["i(vdd)"], ctx["vdd"], t_end - POWER_WINDOW_S, t_end)
    power_w += edges.supply_power_w(t, v["i(vdco)"], vdco(ctx), t_end - POWER_WINDOW_S, t_end)
    print(f"spe_ps = {spe_ps:.3f}")
    print(f"e_rms_ps = {float(np.std(e_s[window]) * 1e12):.3f}")
    print(f"power_mw = {power_w * 1e3:.4f}")

    # step deck
    t_ref, e_s = phase_error(folder / "step/step.raw", ctx["vdd"])
    k_step = SETTLE_CYCLES + STEP_PRE_CYCLES
    # the deck moves the edges at phi = k_step + 0.75 reference periods after arming; t_ref[0] is phi = 1
    t_step_s = t_ref[0] + (k_step - 0.25) * T_REF_S
    recovery_s = edges.recovery_time_s(t_ref, e_s, t_step_s, pre_cycles=STEP_PRE_CYCLES)
    if recovery_s is None:
        raise RuntimeError("the step deck never recovered within 100 ps of its pre-step mean: no recovery time")
    print(f"recovery_us = {recovery_s * 1e6:.4f}")


def vdco(ctx):
    for line in ctx["header"].splitlines():
        if line.startswith(".param vdco="):
            return float(line.split("=")[1])
    raise RuntimeError("the header gives no vdco")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fiel.bench", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--corner", default="tt", help="by hand only; under signoff the corner is $SIGNOFF_CORNER")
    parser.add_argument("--behav", action="store_true", help="close the loop on the behavioural stand-ins")
    parser.add_argument("--transistor", default="", help="with --behav: blocks taken as transistors (dco,pfd,...)")
    args = parser.parse_args(argv)
    ctx = context(args)
    try:
        loop(ctx)
    except (RuntimeError, ValueError, raw.RawFileError, subprocess.CalledProcessError) as error:
        print(f"loop bench failed at {ctx['corner']}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
