"""cocotb cases of the logic's clk_acc domain alone (rtl/fiel_loop.sv): the word held, the dither's spectrum.

fiel_ctrl's sequencer never holds a word with the dither on (the band search holds it with the dither off), so the
open-loop case of the PRNG's spectrum runs on fiel_loop, whose cfg and preset ports set the gear, the enables and
the word directly. Run by `python -m fiel.bench logic` (fiel/logic_bench.py) with the fiel_ctrl cases.
"""
import math

import cocotb
from cocotb.utils import get_sim_time

from harness import (CORNERS, FREF_HZ, P, T_REF_FS, Harness, corner_table, dco_driver, find, locked_point,
                     run_case, stop, unit_rel)
from fiel.model import logic, spectra

TOP = "fiel_loop"
FRACTIONS = (2, 8)                          # small fractions: the accumulator's lines at 1.6 and 6.5 MHz


def case_names():
    return [f"prng_spectrum_f{fr}" for fr in FRACTIONS]


async def start_loop(dut, h, band, word_q8, gear, dither=1, prng=1, t_release_fs=100_000_000):
    """Reset, load a configuration and a preset, start the clocks; returns when the presets are loaded."""
    dut.rst_n.value = 0
    dut.cfg_coarse.value = band
    dut.cfg_gear.value = gear
    dut.cfg_dither.value = dither
    dut.cfg_prng.value = prng
    dut.cfg_trk_beta.value = P["BETA_TRK"]
    dut.cfg_trk_alpha.value = P["ALPHA_TRK"]
    dut.pre_word.value = word_q8
    dut.cfg_req.value = 1                     # held at 1 from reset: one load after the release
    dut.pre_req.value = 1
    h.hold = (band, int(word_q8 // 256))      # the DCO near the preset until it is loaded (as the cosim wrapper)
    t0 = (get_sim_time("fs") // T_REF_FS + 2) * T_REF_FS + h.e0_fs     # fb's first rise e0 from a ref edge
    h.task = cocotb.start_soon(dco_driver(h, t0))
    await h.wait_fs(t_release_fs)
    dut.rst_n.value = 1
    for _ in range(400):
        await h.wait_fs(T_REF_FS // 4)
        if dut.loaded.value.is_resolvable and int(dut.loaded.value):
            h.hold = None
            return
    raise RuntimeError("the presets did not load within 100 reference cycles")


async def prng_spectrum(dut, frac):
    """Second review, case 6 (R10, R25): the word held at a small fraction, dither and PRNG on, no decisions (gear
    hold). The units on at each ck_acc period, over whole periods of the PRNG (126) and the accumulator, give the
    DCO's open-loop lines within 13 MHz (the model's line analysis, fiel.model.spectra) at the largest fine unit of
    the three corners: they must lie at or below the spur row's -35 dBc. The sequence must equal, cycle by cycle,
    the model's bit-true accumulator and PRNG (fiel.model.logic) stepped from the RTL's state at the record's start,
    and its mean must equal the word within the accumulator's bound (R7)."""
    u = max(unit_rel(c) for c in CORNERS)
    band, _ = locked_point("tt", 18)
    word_q6 = 16 * 64 + frac
    h = Harness(dut, corner_table("tt"), 18)
    await start_loop(dut, h, band, word_q6 * 4, P["GEAR_HOLD"])
    prng = find(dut, "u_prng", "u_loop.u_prng")
    acc = find(dut, "u_acc", "u_loop.u_acc")
    pi = find(dut, "u_pi", "u_loop.u_pi")
    k_cycles = 2 * 126 * 64 // math.gcd(64, frac)            # two whole periods of both
    units, start = [], []

    def after(hh):
        if not start:
            start.append(({k: int(getattr(prng, k).value) for k in ("a", "b", "ph")}, int(acc.acc.value),
                          int(pi.word.value)))
        else:
            units.append(hh.units)

    await h.wait_fs(8 * T_REF_FS)
    h.after_rise = after
    while len(units) < k_cycles:
        await h.wait_fs(64 * T_REF_FS)
    stop(h)
    units = units[:k_cycles]
    state, a, word = start[0]
    model_units = []
    for _ in range(k_cycles):
        a, code, dith = logic.acc_step(a, word, logic.prng_d(state), 1)
        state = logic.prng_step(state)
        model_units.append(int(code) + int(dith))
    differ = [k for k in range(k_cycles) if units[k] != model_units[k]]
    t_s = 1 / (2 * FREF_HZ)
    mean = sum(units) / len(units)
    x, acc_s = [], 0.0
    for v in units:
        acc_s += (v - mean) * u * t_s
        x.append(acc_s)
    f_hz, amp = spectra.line_amplitudes_s(x, t_s, window="boxcar")
    level = spectra.sideband_dbc(amp, 18 * FREF_HZ)
    worst, f_worst = max((float(lv), float(fh)) for lv, fh in zip(level, f_hz) if 0 < fh <= 13e6)
    err_mean = abs(mean - word_q6 / 64)
    reasons = []
    if word != word_q6:
        reasons.append(f"the word moved to {word} (held at {word_q6})")
    if worst > -35.0:
        reasons.append(f"line {worst:.1f} dBc at {f_worst / 1e6:.2f} MHz above -35 dBc")
    if differ:
        reasons.append(f"units on differ from the model's accumulator and PRNG on {len(differ)} of {k_cycles} "
                       f"cycles, first at {differ[0]}")
    if err_mean > 63 / (64 * len(units)):
        reasons.append(f"mean units {mean:.5f} against the word {word_q6 / 64:.5f}")
    dut._log.info(f"prng_spectrum f{frac}: worst {worst:.2f} dBc at {f_worst / 1e6:.3f} MHz, u {u * 100:.3f} %, "
                  f"{len(differ)} cycles differ from the model, mean error {err_mean:.2e}")
    assert not reasons, f"fraction {frac}/64 at u {u * 100:.3f} %: " + "; ".join(reasons)


@cocotb.test()
async def spectrum(dut):
    for frac in FRACTIONS:
        await run_case(f"prng_spectrum_f{frac}", prng_spectrum, dut, frac)
