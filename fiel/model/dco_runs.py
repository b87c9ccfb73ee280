"""The model bench's DCO runs: the ring with its codes held, as the chip loads it, at T/50 and T/200.

Circuit of every run: BIAS (en = vdd, ib_ldo and ib_buf into vdd, as in the top), the DCO on {vdco}, BUF with 1 pF
on ck_out, and ck_div loaded by the divider's first 2/3 cell with the second cell's clock (12 fF) and the ck_cnt
port inverter's gate (4.5 fF) as loads: the dco bench's circuit (architecture, Benches: dco; R24). The rest of the
divider, the detector and the logic are left out: the ring sees only the buffer, and the buffer only ck_div's
first cell, so the frequency is the chip's while each run costs about half of the whole circuit's.

The start is the loop bench's: the ring kicked (outp low, outn high) and held through the operating point, the
operating point's transient form cut (fiel.bench.OPTRAN); a failed operating point is run again with the kick
reversed (fiel.bench.run_kicked). Internal nodes are named only as found in the netlist: BIAS's (measure.bias_start),
and the ring's rail (ring.topology).

A run holds one band and changes its codes in segments (piecewise-linear sources, 20 ps edges): the ring settles
once from its start (SETTLE periods), then each later segment settles for SKIP periods after its change (one fine
unit, the dither unit, or the 16 units of the table). The frequency of a segment is COUNT periods of outp at
vdco/2 just before the segment ends; each segment lasts SETTLE or SKIP + COUNT + SPARE periods of the slowest
period expected of its code.
"""
import numpy as np

from fiel import bench as loop_bench
from fiel import edges, raw
from fiel.model import ring

UNITS = 32
RAMP_S = 20e-12

# Settling. Every run after the table's pilot starts with the ring's rail held at its running mean through the
# operating point (start_v, .ic): from the kick the rail falls from vdco to that level and kicks the head's gate
# (fiel/model/measure.py, run_table). The diode node is left to the operating point: held (.ic) at its mean in the
# table's run, 0.549484 V against its own operating point's 0.549547 V, it set the head's gate there, and the gate
# kept it through the run (the one-shot's bypass is slow to pull it back): the ring read 200 ppm fast, 467.84
# against 467.64 MHz, and still fell 380 ppm from period 2 to period 24 (T/200 at tt, band 3, fine 18); left free
# it was within 10 ppm from period 8 on. One fine unit or the dither unit: within 0.01 % from the first whole
# period after it; 16 units: within 0.03 % from the second (T/50 at tt and ss_hot). From the start (T/50) the
# second whole period read up to 500 ppm off, the third within 50 (ss_hot, bands 0 and 7).
# SETTLE: from the kick alone (no run of the model bench starts so now); SETTLE_STARTED: from start_v.
# T/50 table: per band, fine 0, 16 and 32; T/50 reads each period within some 300 ppm (700 at ff_cold), 4 periods
# within about 100 (200)
TABLE_SETTLE, TABLE_SETTLE_STARTED, TABLE_SKIP, TABLE_COUNT, TABLE_SPARE = 20, 2, 2, 4, 1
# T/200 runs about the locked word (always started from the table's rail); each period within some 20 ppm
FINE_SETTLE, FINE_SETTLE_STARTED, FINE_SKIP, FINE_COUNT, FINE_SPARE = 30, 8, 4, 8, 1


def bypass_lines(ctx, node="byp"):
    """The DCO's head-gate bypass (fiel_dco's byp port, VDD levels from the sequencer on the chip): held high
    through the whole run, so that the head's gate follows the diode through the ring's start. With the bypass off,
    the ring's rail falling from vdco to its running mean (about 0.77 vdco) kicks the gate through the head's
    gate-drain capacitance, and CF holds that kick for RF CF's 30 us: the ring ran 4 % fast (tt, band 8, fine 16)."""
    return [f"Vbyp {node} 0 {{vdd}}"]


def circuit(ctx, vdco_shift=0.0, ib_extra_a=0.0):
    """Circuit lines: header, cells, the blocks and their supplies. The codes' sources are added by the caller.

    vdco_shift (V) moves the ring's rail from the corner's vdco; ib_extra_a (A) is a current drawn from ib_dco
    to ground beside BIAS's own (the DCO's diode then carries ib_dco + ib_extra).
    """
    lines = [ctx["header"], *(f".include {path}" for path in ctx["cells"]),
             ctx.get("tolerances", loop_bench.TABLE_TOLERANCES) + " rshunt=1e12",
             "Vdd vdd 0 {vdd}",
             f"Vdco vdco 0 {{vdco + {vdco_shift:.6g}}}",
             "Xbias vdd 0 vdco vdd ib_dco vdd vdd fiel_bias",
             "Xdco vdco 0 ib_dco byp c0 c1 c2 c3 " + " ".join(f"f{i}" for i in range(UNITS)) + " dith outp outn fiel_dco",
             "Xbuf vdd vdco 0 outp outn ck_div ck_out fiel_buf",
             "Cout ck_out 0 1p",
             "* ck_div's load: the divider's first 2/3 cell (p0 = 0 at N = 18, modin low for 16 of 18 periods), the",
             "* second cell's clock and the ck_cnt port inverter as loads, fiel_div's 2 fF of wire and the top's 3 fF",
             "Xdiv1 vdd 0 ck_div 0 0 o1 m1 o1b fiel_div23",
             "Cck ck_div 0 2f", "Co1 o1 0 12f", "Co1b o1b 0 4.5f",
             "XCW1 ck_div 0 cparasitic c=3f", "XCW5 ib_dco 0 cparasitic c=5f",
             ".ic v(outp)=0 v(outn)={vdco}" if ctx.get("kick", 1) > 0 else ".ic v(outp)={vdco} v(outn)=0",
             *bypass_lines(ctx)]
    for node, value in ctx.get("bias_start_v", {}).items():
        # BIAS's nodes at its own operating point (measure.bias_start): held through the operating point, so that
        # every run starts by plain Newton from one answer (as the dco bench does, R17). Left free, the operating
        # point of the open DCO's deck went to source stepping in one of two runs of the same circuit, and that
        # run's ring fell from 465 to 441 MHz over 40 periods while the other ran at 469 (tt, band 6, fine 9)
        lines.append(f".ic v({node})={value:.6g}")
    for node, value in ctx.get("start_v", {}).items():
        # the ring's rail at its mean over a settled oscillation (an earlier run of this bench, see Settling
        # below): the head's gate is then not kicked as the ring starts
        lines.append(f".ic v({node})={value:.6g}")
    if ib_extra_a:
        lines.append(f"Iextra ib_dco 0 {ib_extra_a:.6g}")
    return lines


def level_source(name, node, vdd, changes):
    """A held code line: changes = [(t_s, on), ...] with the first at t = 0; 20 ps edges between levels."""
    points = [f"0 {vdd if changes[0][1] else 0:.4g}"]
    for t, on in changes[1:]:
        before = points[-1].split()[1]
        points += [f"{t:.6g} {before}", f"{t + RAMP_S:.6g} {vdd if on else 0:.4g}"]
    return f"{name} {node} 0 PWL({' '.join(points)})"


def code_lines(vdd, band, segments, t_starts):
    """Sources for a run: band held; segments = [(units, dith), ...] starting at t_starts (the first at 0)."""
    lines = [f"Vc{i} c{i} 0 {vdd if band >> i & 1 else 0:.4g}" for i in range(4)]
    for i in range(UNITS):
        lines.append(level_source(f"Vf{i}", f"f{i}", vdd, [(t, i < u) for t, (u, _) in zip(t_starts, segments)]))
    lines.append(level_source("Vdith", "dith", vdd, [(t, d) for t, (_, d) in zip(t_starts, segments)]))
    return lines


def segment_times(periods, t_slow_s):
    """Segment start times and the stop time; segment k lasts periods[k] of t_slow_s[k], the slowest period expected
    of its code (one value: every segment alike)."""
    slow = np.broadcast_to(np.asarray(t_slow_s, float), (len(periods),))
    starts = np.concatenate([[0.0], np.cumsum([p * t for p, t in zip(periods, slow)])])
    return list(starts[:-1]), float(starts[-1])


def run_segments(ctx, folder, band, segments, steps, t_fast_s, t_slow_s, vdco_shift=0.0, ib_extra_a=0.0,
                 watch=(), settle=None, count=None):
    """One held run of a band through its segments; returns the frequency of each segment (Hz), and with watch
    (node names as saved, e.g. xdco.vr) (frequencies, [{node: mean over the segment's counted periods}, ...]).

    t_fast_s: the fastest period of any code in the run (the maximum step is t_fast / steps); t_slow_s: the slowest
    period expected, one value for every segment or one a segment (each segment's length follows its own).
    settle, count: the first segment's settling periods and every segment's counted periods (default: the
    constants above for the run's step).
    """
    started = bool(ctx.get("start_v"))
    settle_default, skip, count_default, spare = (
        (TABLE_SETTLE_STARTED if started else TABLE_SETTLE, TABLE_SKIP, TABLE_COUNT, TABLE_SPARE)
        if steps == loop_bench.STEPS_TABLE else
        (FINE_SETTLE_STARTED if started else FINE_SETTLE, FINE_SKIP, FINE_COUNT, FINE_SPARE))
    settle = settle or settle_default
    count = count or count_default
    periods = [settle + count + spare] + [skip + count + spare] * (len(segments) - 1)     # periods to spare each
    starts, t_stop = segment_times(periods, t_slow_s)
    tmax = t_fast_s / steps
    tolerances = loop_bench.TOLERANCES if steps == loop_bench.STEPS_FINE else loop_bench.TABLE_TOLERANCES
    saved = " ".join(["v(outp)"] + [f"v({w})" for w in watch])

    def deck(c):
        title = (f"FIEL model bench, held DCO: band {band}, segments (units, dither) {segments}, T/{steps}, "
                 f"vdco {vdco_shift:+.4g} V, ib_dco {ib_extra_a:+.4g} A")
        return "\n".join([title] + circuit(dict(c, tolerances=tolerances), vdco_shift, ib_extra_a)
                         + code_lines(c["vdd"], band, segments, starts) + [
            f".tran {tmax:.5g} {t_stop:.6g} 0 {tmax:.5g}",
            ".control", loop_bench.OPTRAN, "save " + saved, "run", "set filetype=binary", "write held.raw " + saved,
            ".endc", ".end", ""])

    loop_bench.run_kicked(ctx, deck, folder, "held")
    t, v = raw.read_raw(folder / "held.raw", ["v(outp)"] + [f"v({w})" for w in watch])
    rises = edges.crossing_times_s(t, v["v(outp)"], (loop_bench.header_param(ctx, "vdco") + vdco_shift) / 2,
                                   "rising")
    ends = starts[1:] + [t_stop]
    spans = [segment_span(rises, t0, t1, skip if k else settle, count, f"{folder.name} segment {k}")
             for k, (t0, t1) in enumerate(zip(starts, ends))]
    freqs = [count / (b - a) for a, b in spans]
    if not watch:
        return freqs
    means = []
    for a, b in spans:
        inside = (t >= a) & (t <= b)
        span = t[inside][-1] - t[inside][0]
        means.append({w: float(np.trapezoid(v[f"v({w})"][inside], t[inside]) / span) for w in watch})
    return freqs, means


def segment_span(rises, t0, t1, skip, count, what):
    """The first and last of count + 1 rises ending at the last rise before t1, none of them within skip periods
    of t0."""
    inside = rises[(rises > t0) & (rises < t1)]
    if len(inside) < skip + count + 1:
        raise RuntimeError(f"{what}: {len(inside)} ring periods in the segment, {skip + count + 1} needed")
    span = inside[-(count + 1):]
    return span[0], span[-1]


def segment_frequency_hz(rises, t0, t1, skip, count, what):
    """count periods ending at the last rise before t1, none of them within skip periods of t0."""
    a, b = segment_span(rises, t0, t1, skip, count, what)
    return count / (b - a)
