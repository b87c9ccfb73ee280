"""The dither-spur sweep (`make spur-sweep`; design review R10, R25; second review case 6): the loop model over
every fractional code of the fine word, with the PRNG off and at each weight 1..8, at each corner, failures
included, written to docs/spur_sweep.md with the command that made it. It chooses PRNG_WEIGHT.

Two views at each corner:
  closed loop  the loop model (fiel/model/loop.py spur_figures): the band's table shifted so that the word settles at
               I + k/64, every noise source on (fixed seeds), 2^14 reference cycles after 1024; the largest line
               within 13 MHz (>= 10 dB over its local floor) per fraction. This is the model's spur row.
  open loop    the accumulator and PRNG alone, the word held (loop.open_loop_spur), whole periods, exact lines:
               the design review's bit-true check (R25: lines between 1.3 and 13 MHz, no loop filtering), and the
               same over all of 0-13 MHz. It shows what the loop adds or takes away.
The DCO (band, periods, dither step u) comes from fiel/model/tables/dco_CORNER.txt (the dco bench's T/50 table,
fiel/model/tables.py) with the TEST DATA noise of fiel/model/tables.py (TEST_NOISE), or, given a model bench log
(--meas CORNER=LOG: `signoff sim signoff/fiel.toml model --corner C` prints the table, the locked codes at T/200,
the dither step, the noise, detector and divider figures), all from that log. The report says which.

PRNG_WEIGHT: the weight whose worst closed-loop line over the corners and fractions is lowest (the PRNG stays on:
it is the IP's technique; off is swept for comparison only). The total jitter at each corner's own locked word is
printed by weight beside it (the PRNG's +-weight walks the phase too).

`--jitter-repairs` prints, instead, the worst jitter over the 64 fractions for candidate changes of the dither that
the RTL and the DCO do not have (REPAIRS: the accumulator at twice the rate, a half-unit dither element, a smaller
fine unit, PRNG weights, tracking gains; loop.run_variant), for the design's record; no report file.
"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

from fiel import printed
from fiel.model import loop, noise, spectra, tables

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "docs" / "spur_sweep.md"
CORNERS = ("tt", "ss_hot", "ff_cold")
WEIGHTS = (0, 1, 2, 3, 4, 5, 6, 7, 8)
LIMIT_DBC = -35.0
TARGET_DBC = -40.0


def meas_from_log(text):
    """A meas dict from a model bench log (fiel/model/bench.py's printed lines): the table, band, fine codes,
    dither step, noise, detector and divider figures."""
    f = printed.parse_figures(text)
    need = ["band", "dither_mhz", "dco_h2", "dco_h3", "kib_mhz_per_ua", "ib_noise_white_a2hz", "ib_noise_flicker_a2",
            "pfd_offset_ps", "pfd_sigma_ps", "div_delay_ps"]
    missing = [k for k in need if k not in f]
    if missing:
        raise ValueError(f"the model bench log has no {', '.join(missing)}")
    table = {(int(k[9:11]), int(k[13:15])): v * 1e6 for k, v in f.items() if k.startswith("table_f_b")}
    fine = {int(k[7:9]): v * 1e6 for k, v in f.items() if k.startswith("fine_f_n")}
    if not table or len(fine) < 2:
        raise ValueError("the model bench log has no table_f_bXX_nYY_mhz or fewer than two fine_f_nXX_mhz")
    return ({"fref_hz": tables.FREF_HZ, "n": tables.N, "table_hz": table, "band": int(f["band"]), "fine_hz": fine,
            "dither_hz": f["dither_mhz"] * 1e6, "dco_sphi": (f["dco_h2"], f["dco_h3"]),
            "kib_hz_per_a": f["kib_mhz_per_ua"] * 1e12, "ib_noise": (f["ib_noise_white_a2hz"], f["ib_noise_flicker_a2"]),
            "vdco_noise": None, "pfd_offset_s": f["pfd_offset_ps"] * 1e-12, "pfd_sigma_s": f["pfd_sigma_ps"] * 1e-12,
            "div_delay_s": f["div_delay_ps"] * 1e-12}
            | ({"bias_filter_hz": f["bias_filter_khz"] * 1e3} if "bias_filter_khz" in f else {}))


def corner_meas(corner, meas_log=None):
    """The corner's meas: the model bench's log when given (its own table and noise), otherwise the committed T/50
    table with the TEST DATA noise. Returns (meas, where the DCO came from, where the noise came from)."""
    if meas_log is not None:
        meas = meas_from_log(Path(meas_log).read_text()) | {"corner": corner}
        return meas, f"model bench log {meas_log}", f"model bench log {meas_log}"
    meas = tables.meas_from_table(corner) | tables.TEST_NOISE
    return meas, meas["table_source"], "TEST DATA (fiel/model/tables.py TEST_NOISE), not measured"


def jitter_by_weight(meas):
    """The total jitter (every source on, the same seeds) at the measured locked word, one run a weight, side by
    side: the PRNG's own part of the jitter (loop.jitter_figures' record and band)."""
    t0, t1, w, integ0 = loop.operating_point(meas)
    n_ref = loop.WARM_REF + loop.JITTER_REF
    src = noise.source_sequences(meas, 2 * n_ref, n_ref, 1 / (2 * meas["fref_hz"]), loop.N * meas["fref_hz"])
    run = loop.run_loop(t0, t1, n_ref, integ0, weight=np.array(WEIGHTS), y=loop.frequency_noise(src),
                        x_ref=src["reference"], det_s=meas["pfd_sigma_s"] * src["detector"],
                        pfd_offset_s=meas["pfd_offset_s"], div_delay_s=meas["div_delay_s"])
    t_s = 1 / (2 * meas["fref_hz"])
    out = []
    for x in run["x"][:, 2 * loop.WARM_REF:]:
        f_hz, s_x = spectra.time_error_psd(x, t_s, loop.PSD_SEGMENT)
        out.append(spectra.integrated_rms_s(f_hz, s_x, loop.F_LO_HZ, loop.F_HI_HZ) * 1e12)
    return np.array(out), w


def jitter_by_fraction(meas, weights):
    """loop.jitter_scan in ps: the total jitter with the word held at each fraction, for each weight."""
    return loop.jitter_scan(meas, weights) * 1e12


SCAN_WEIGHTS = (1, 2, 4)


def sweep_corner(meas):
    """Closed-loop lines (weights x 64 fractions, one batch) and open-loop lines, per weight and fraction."""
    k = np.arange(loop.ONE_W)
    fr = np.tile(k, len(WEIGHTS))
    wt = np.repeat(WEIGHTS, loop.ONE_W)
    s = loop.spur_figures(meas, weight=wt, fractions=fr)
    line = s["line_dbc"].reshape(len(WEIGHTS), loop.ONE_W)
    top = s["largest_bin_dbc"].reshape(len(WEIGHTS), loop.ONE_W)
    u = meas["dither_hz"] / (loop.N * meas["fref_hz"])
    open_r25 = np.array([loop.open_loop_spur(u, weight=w, f_lo_hz=1.3e6) for w in WEIGHTS])
    open_all = np.array([loop.open_loop_spur(u, weight=w) for w in WEIGHTS])
    jitter_ps, word = jitter_by_weight(meas)
    return dict(line=line, top=top, open_r25=open_r25, open_all=open_all, u=u, integer=s["integer"],
                jitter_ps=jitter_ps, word=word, jitter_frac=jitter_by_fraction(meas, SCAN_WEIGHTS))


def fmt(v):
    return "none" if np.isnan(v) else f"{v:.1f}"


def report(results, command, seconds):
    worst = {w: max(np.nanmax(np.where(np.isnan(r["line"][i]), -np.inf, r["line"][i])) for r in results.values())
             for i, w in enumerate(WEIGHTS)}
    # open loop, the review's check (R25: 1.3-13 MHz), worst over corners and fractions
    open_worst = {w: max(float(np.max(r["open_r25"][i])) for r in results.values()) for i, w in enumerate(WEIGHTS)}
    # the choice: of the weights (PRNG on) whose worst closed-loop line meets the -40 dBc design target, the one
    # whose open-loop line (R25's check) is lowest; if none meets the target, the lowest closed-loop line
    meeting = [w for w in WEIGHTS if w > 0 and worst[w] <= TARGET_DBC]
    chosen = (min(meeting, key=lambda w: open_worst[w]) if meeting
              else min((w for w in WEIGHTS if w > 0), key=lambda w: worst[w]))
    lines = [
        "# Dither-spur sweep (generated)",
        "",
        f"GENERATED by `{command}` (fiel/model/spur_sweep.py) in {seconds:.0f} s; do not edit.",
        "",
        "The loop model over every fractional code k/64 of the fine word, the PRNG off (weight 0) and at each weight",
        "1..8, at each corner; every value is printed, failures included (limit -35 dBc, design target -40 dBc).",
        "Closed loop: the band's table shifted so that the word settles at I + k/64, every noise source on (fixed",
        "seeds), 2^14 reference cycles after 1024 left out; the largest line within 13 MHz standing >= 10 dB over",
        "its local floor (flat-top window, 1.59 kHz bins; 'none': no line in the noise). Open loop: the accumulator",
        "and PRNG alone with the word held, whole periods (exact lines), the design review's check (R25: lines in",
        "1.3-13 MHz; the review's check left fraction 0 out, this one keeps it) and the same over 0-13 MHz.",
        "Jitter: the total (every source on, the same seeds) at the corner's own locked word, 10 kHz-13 MHz, by",
        "weight.",
        "",
        "## Choice",
        "",
        "| weight | worst closed-loop line over corners and fractions (dBc) | verdict | worst open-loop line, 1.3-13 MHz "
        "(dBc) | worst jitter over corners (ps) |",
        "|---|---|---|---|---|",
    ]
    for i, w in enumerate(WEIGHTS):
        if not np.isfinite(worst[w]):
            lines.append(f"| {w} | none (no line at any fraction or corner) | meets | {open_worst[w]:.1f} | - |")
            continue
        verdict = "meets -35" if worst[w] <= LIMIT_DBC else "FAILS -35"
        if worst[w] <= TARGET_DBC:
            verdict += ", meets the -40 target"
        jit = max(r["jitter_ps"][i] for r in results.values())
        lines.append(f"| {w}{' (PRNG off)' if w == 0 else ''} | {worst[w]:.1f} | {verdict} | {open_worst[w]:.1f} | "
                     f"{jit:.2f} |")
    rule = ("of the weights (PRNG on) whose worst closed-loop line meets the -40 dBc target, the one whose open-loop "
            "line over 1.3-13 MHz (the review's check, R25) is lowest" if meeting else
            "no weight meets the -40 dBc target: the weight (PRNG on) whose worst closed-loop line is lowest")
    lines += ["", f"PRNG_WEIGHT = {chosen}: {rule}.", ""]
    for corner, r in results.items():
        lines += [f"## {corner}", "",
                  f"DCO: {r['source']}; noise: {r['noise']}. u = {r['u'] * 100:.3f} % (dither step over 468 MHz), "
                  f"band {r['band']}, integer part {r['integer']}, locked word {r['word']:.3f}.", "",
                  "| weight | closed loop worst (k) | fractions over -35 | open loop 1.3-13 MHz worst (k) | "
                  "open loop 0-13 MHz worst (k) | jitter (ps) |", "|---|---|---|---|---|---|"]
        for i, w in enumerate(WEIGHTS):
            cl = np.where(np.isnan(r["line"][i]), -np.inf, r["line"][i])
            over = [int(k) for k in np.flatnonzero(cl > LIMIT_DBC)]
            head = f"{cl.max():.1f} ({int(np.argmax(cl))})" if np.isfinite(cl.max()) else "none"
            lines.append(f"| {w} | {head} | {over if over else 'none'} | "
                         f"{r['open_r25'][i].max():.1f} ({int(np.argmax(r['open_r25'][i]))}) | "
                         f"{r['open_all'][i].max():.1f} ({int(np.argmax(r['open_all'][i]))}) | "
                         f"{r['jitter_ps'][i]:.2f} |")
        lines += ["", "Closed-loop line (dBc) by fraction k (rows: weight; columns k = 0..63 in rows of 16):", "",
                  "```"]
        for i, w in enumerate(WEIGHTS):
            for j in range(0, loop.ONE_W, 16):
                row = " ".join(f"{fmt(v):>6}" for v in r["line"][i, j:j + 16])
                lines.append(f"w{w} k{j:02d}-{j + 15:02d} {row}")
        lines += ["```", "", f"Total jitter (ps) with the word held at each fraction k (the table shifted), weights "
                  f"{', '.join(map(str, SCAN_WEIGHTS))}, {loop.JITTER_SCAN_REF} reference cycles a run:", "", "```"]
        for i, w in enumerate(SCAN_WEIGHTS):
            jf = r["jitter_frac"][i]
            lines.append(f"w{w}: worst {jf.max():.2f} ps at k = {int(np.argmax(jf))}, best {jf.min():.2f}, "
                         f"mean {jf.mean():.2f}")
            for j in range(0, loop.ONE_W, 16):
                lines.append(f"w{w} k{j:02d}-{j + 15:02d} " + " ".join(f"{v:6.2f}" for v in jf[j:j + 16]))
        lines += ["```", ""]
    OUT.write_text("\n".join(lines) + "\n")
    return chosen, worst


# ---- candidate repairs of the jitter at near-integer fractions (`--jitter-repairs`; printed, no report file) ------
# Each a model device (loop.run_variant), not the RTL: the worst total jitter over the 64 fractions of the word at
# each corner, every noise source on, the same seeds and records as loop.jitter_scan (2^15 reference cycles a
# fraction after 1024 left out). "rtl" is the RTL as it is (PRNG weight PRNG_WEIGHT); the others change one thing.
REPAIRS = {
    "rtl": {},
    "a_acc_2x": {"steps": 4},                       # accumulator on the divider's second cell (4 edges a cycle)
    "b_half_unit": {"half_unit": True},             # a half-unit dither element, the word one bit finer
    "ab_both": {"steps": 4, "half_unit": True},
    "c_u_0.75": {"u_factor": 0.75},                 # a fine unit 0.75 / 0.5 of the corner's at 468 MHz
    "c_u_0.5": {"u_factor": 0.5},
    "d_prng_off": {"weight": 0},
    "d_w1": {"weight": 1},
    "d_w2": {"weight": 2},
    "d_w4": {"weight": 4},
    "d_trk_b2": {"trk": (2, 1)},                    # tracking beta 2/64, alpha 1/256
    "d_trk_b8": {"trk": (8, 1)},
    "d_trk_b8a2": {"trk": (8, 2)},
}


def jitter_repairs(corners, logs=None):
    """{repair: {corner: (worst ps, its fraction, best ps)}} for every entry of REPAIRS."""
    out = {}
    for corner in corners:
        meas = corner_meas(corner, (logs or {}).get(corner))[0]
        for name, kw in REPAIRS.items():
            kw = dict(kw)
            kw.setdefault("weight", loop.PRNG_WEIGHT)
            k, j = loop.variant_jitter(meas, **kw)
            out.setdefault(name, {})[corner] = (float(j.max() * 1e12), int(k[np.argmax(j)]), float(j.min() * 1e12))
            print(f"jitter_repair_{name}_{corner}_ps = {j.max() * 1e12:.2f}   # worst at k = {k[np.argmax(j)]}/64, "
                  f"best {j.min() * 1e12:.2f} ps", flush=True)
    return out

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fiel.model.spur_sweep", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--meas", nargs="*", default=[], help="CORNER=LOG: a model bench log with the noise figures")
    parser.add_argument("--jitter-repairs", action="store_true",
                        help="only the candidate repairs of the jitter at near-integer fractions (printed)")
    args = parser.parse_args(argv)
    logs = dict(item.split("=", 1) for item in args.meas)
    if args.jitter_repairs:
        jitter_repairs(args.corners, logs)
        return 0
    command = "python -m fiel.model.spur_sweep" + (" " + " ".join(argv) if argv else "")
    start = time.process_time()
    results = {}
    for corner in args.corners:
        meas, dco_source, noise_source = corner_meas(corner, logs.get(corner))
        r = sweep_corner(meas)
        r |= {"noise": noise_source, "source": dco_source, "band": meas["band"]}
        results[corner] = r
        for i, w in enumerate(WEIGHTS):
            if np.all(np.isnan(r["line"][i])):
                print(f"# spur_{corner}_w{w}: no line at any fraction (largest bin {r['top'][i].max():.2f} dBc)")
            else:
                print(f"spur_{corner}_w{w}_dbc = {np.nanmax(r['line'][i]):.2f}")
            print(f"jitter_{corner}_w{w}_ps = {r['jitter_ps'][i]:.2f}")
        for i, w in enumerate(SCAN_WEIGHTS):
            print(f"jitter_worst_fraction_{corner}_w{w}_ps = {r['jitter_frac'][i].max():.2f}")
    chosen, worst = report(results, command, time.process_time() - start)
    print(f"prng_weight = {chosen}")
    print(f"# wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
