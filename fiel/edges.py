"""Edge times and the figures built on them: period, frequency, phase error, lock, recovery, jitter, spur, power.

The definitions are the architecture's ("Definitions"): phase error e = t(fb edge) - t(ref edge) at the
detector's inputs, each at VDD/2, one value per reference cycle; static phase error = mean of e over 256 cycles;
lock = over each 64-cycle window, mean frequency error < 100 ppm and |e - window mean| < 100 ps; locked on
transistors (the ten cycles) = every |e| <= 100 ps over ten cycles from a start within 30 ps; recovery = from the
step until e stays within 100 ps of its pre-step mean. Times in s, frequencies in Hz, unless a name says otherwise.
"""
import numpy as np
from scipy.signal import windows


def crossing_times_s(t_s, v, threshold, edge="rising", hysteresis=0.0):
    """Times at which v crosses threshold, by linear interpolation between the two samples around it.

    edge: 'rising' or 'falling'. hysteresis (in v's unit, >= 0): a rising crossing counts only once v has
    been below threshold - hysteresis/2 and then reaches threshold + hysteresis/2 (falling: the mirror); the
    time reported is that of the last crossing of threshold itself before the upper (lower) level is reached,
    so noise around the threshold gives one edge, not several. With hysteresis 0 every crossing counts.
    A rising crossing is v[i] < threshold <= v[i+1], a falling one v[i] >= threshold > v[i+1].
    """
    t_s = np.asarray(t_s, dtype=float)
    v = np.asarray(v, dtype=float)
    if t_s.shape != v.shape or t_s.ndim != 1:
        raise ValueError("t_s and v must be one-dimensional arrays of equal length")
    if edge not in ("rising", "falling"):
        raise ValueError("edge must be 'rising' or 'falling'")
    if hysteresis < 0:
        raise ValueError("hysteresis must be >= 0")
    if edge == "falling":
        v, threshold = -v, -threshold
        # v >= th > v' for the original is -v <= -th < -v' : keep the crossing rule's equality on the right side
        below = v <= threshold - hysteresis / 2
        above = v > threshold + hysteresis / 2
        cross = np.flatnonzero((v[:-1] <= threshold) & (v[1:] > threshold))
    else:
        below = v < threshold - hysteresis / 2
        above = v >= threshold + hysteresis / 2
        cross = np.flatnonzero((v[:-1] < threshold) & (v[1:] >= threshold))
    # state: -1 below, +1 above, carried forward through the band between the two levels
    state = np.where(below, -1, np.where(above, 1, 0))
    known = np.flatnonzero(state)
    if known.size < 2 or cross.size == 0:
        return np.empty(0)
    carried = state[known]
    arrive = known[1:][(carried[:-1] == -1) & (carried[1:] == 1)]  # first sample above after a below
    # the last threshold crossing (i -> i+1) with i + 1 <= arrive
    pick = cross[np.searchsorted(cross + 1, arrive, side="right") - 1]
    i = pick
    frac = (threshold - v[i]) / (v[i + 1] - v[i])
    return t_s[i] + frac * (t_s[i + 1] - t_s[i])


def periods_s(edges_s):
    """Periods between successive edges."""
    return np.diff(np.asarray(edges_s, dtype=float))


def frequency_hz(edges_s):
    """Mean frequency over the record: (number of periods) / (last edge - first edge)."""
    edges_s = np.asarray(edges_s, dtype=float)
    if edges_s.size < 2:
        raise ValueError("a frequency needs at least two edges")
    return (edges_s.size - 1) / (edges_s[-1] - edges_s[0])


def rms_period_jitter_s(edges_s):
    """Rms period jitter: standard deviation of the periods (ddof = 1).

    For independent Gaussian edge-time jitter of sigma s, the period jitter is sqrt(2) s.
    """
    p = periods_s(edges_s)
    if p.size < 2:
        raise ValueError("period jitter needs at least three edges")
    return float(np.std(p, ddof=1))


def time_interval_error_s(edges_s):
    """Edge-time error sequence: each edge minus the ideal clock fitted to the record (least squares).

    x[n] = t[n] - (t0 + n T), with t0 and T the best straight-line fit; one value per cycle of the clock.
    """
    edges_s = np.asarray(edges_s, dtype=float)
    if edges_s.size < 3:
        raise ValueError("a time-error sequence needs at least three edges")
    n = np.arange(edges_s.size)
    slope, intercept = np.polyfit(n, edges_s - edges_s[0], 1)
    return edges_s - edges_s[0] - (intercept + slope * n)


def rms_time_error_s(edges_s):
    """Rms of the edge-time error sequence (absolute jitter of the record, trend removed)."""
    return float(np.std(time_interval_error_s(edges_s)))


def phase_error_series_s(ref_edges_s, fb_edges_s):
    """Phase error e = t(fb edge) - t(ref edge), one value per reference edge; returns (t_ref_s, e_s).

    Pairing: each reference edge is paired with the nearest feedback edge in time, so in lock e is the
    detector's input time difference, fb early -> e < 0, fb late -> e > 0. A reference edge that lies more
    than half a median feedback period before the first or after the last feedback edge has no partner and
    is dropped (t_ref_s then lists only the edges kept).
    Far off lock the pairing still gives one value per kept reference edge, but e then wraps within
    +-T_fb/2: a feedback edge can be paired with two reference edges or with none (cycle slips), and e is
    no longer the accumulated phase. Check frequency and lock (lock_check) before reading e as phase error.
    """
    ref = np.asarray(ref_edges_s, dtype=float)
    fb = np.asarray(fb_edges_s, dtype=float)
    if fb.size < 2 or ref.size < 1:
        raise ValueError("phase error needs at least two feedback edges and one reference edge")
    half = np.median(np.diff(fb)) / 2
    ref = ref[(ref >= fb[0] - half) & (ref <= fb[-1] + half)]
    k = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    before, after = fb[k - 1], fb[k]
    nearest = np.where(ref - before <= after - ref, before, after)
    return ref, nearest - ref


def static_phase_error_s(e_s, cycles=256):
    """Static phase error: mean of the last `cycles` values of e (256 by definition) of a locked run.

    Raises ValueError when the record holds fewer than `cycles` values: a shorter mean is not the figure.
    """
    e_s = np.asarray(e_s, dtype=float)
    if e_s.size < cycles:
        raise ValueError(f"static phase error needs {cycles} cycles, the record holds {e_s.size}")
    return float(np.mean(e_s[-cycles:]))


def lock_check(t_ref_s, e_s, window_cycles=64, max_ppm=100.0, max_deviation_s=100e-12):
    """The architecture's lock check on the phase error series after the lock flag.

    Over each whole window of `window_cycles` successive values (the trailing part window is left out):
      frequency error = (e[last] - e[first]) / (t[last] - t[first]), the window's mean fractional frequency
                        error (phase drift over the window), in ppm; must be below max_ppm in magnitude;
      deviation       = max |e - window mean|; must be below max_deviation_s.
    Returns a dict: t_start_s, mean_e_s, frequency_error_ppm, max_deviation_s (arrays, one per window) and
    locked (True when every window passes). Raises ValueError when the record has no whole window.
    """
    t = np.asarray(t_ref_s, dtype=float)
    e = np.asarray(e_s, dtype=float)
    n_win = e.size // window_cycles
    if n_win < 1 or t.size != e.size:
        raise ValueError(f"lock check needs at least {window_cycles} paired values, got {e.size}")
    tw = t[:n_win * window_cycles].reshape(n_win, window_cycles)
    ew = e[:n_win * window_cycles].reshape(n_win, window_cycles)
    mean = ew.mean(axis=1)
    ppm = (ew[:, -1] - ew[:, 0]) / (tw[:, -1] - tw[:, 0]) * 1e6
    deviation = np.abs(ew - mean[:, None]).max(axis=1)
    locked = bool(np.all(np.abs(ppm) < max_ppm) and np.all(deviation < max_deviation_s))
    return dict(t_start_s=tw[:, 0], mean_e_s=mean, frequency_error_ppm=ppm,
                max_deviation_s=deviation, locked=locked)


def ten_cycle_lock(e_s, cycles=10, max_abs_s=100e-12, max_start_s=30e-12):
    """The architecture's lock on transistors (the ten cycles, design review R28): the phase error series from the
    first reference edge on, judged over cycles + 1 values (the first edge and `cycles` cycles after it).

    Locked when |e| of the first value is within max_start_s and every |e| is within max_abs_s. No drift is fitted
    over so few cycles (the dither's sawtooth near a whole unit alone fits 90-138 ppm there). Returns a dict:
    locked, start_s, max_abs_s (the largest |e|), cycles (values judged - 1) and reason ('' when locked).
    A series shorter than cycles + 1 values is not locked.
    """
    e = np.asarray(e_s, dtype=float)
    if e.size < cycles + 1:
        return dict(locked=False, start_s=float(e[0]) if e.size else float("nan"), max_abs_s=float("nan"),
                    cycles=max(e.size - 1, 0), reason=f"{e.size} values, {cycles + 1} needed")
    e = e[:cycles + 1]
    worst = float(np.max(np.abs(e)))
    reasons = []
    if abs(e[0]) > max_start_s:
        reasons.append(f"start {e[0] * 1e12:.1f} ps beyond {max_start_s * 1e12:.0f} ps")
    if worst > max_abs_s:
        k = int(np.argmax(np.abs(e)))
        reasons.append(f"|e| {worst * 1e12:.1f} ps at cycle {k} beyond {max_abs_s * 1e12:.0f} ps")
    return dict(locked=not reasons, start_s=float(e[0]), max_abs_s=worst, cycles=cycles, reason="; ".join(reasons))


def recovery_time_s(t_ref_s, e_s, t_step_s, band_s=100e-12, hold_cycles=32, pre_cycles=None):
    """Recovery time after a step of the reference edges at t_step_s, or None if e never settles.

    Pre-step mean: mean of e over the values before t_step_s (the last pre_cycles of them when given, to
    leave out a settling start; fewer than pre_cycles raises ValueError). Recovery: from t_step_s to the first value of
    the final run of values within band_s of that mean, i.e. after which e stays within the band to the end
    of the record. None when the last value is out of the band or the final run is shorter than hold_cycles
    (too short to say that e stays): the bench must then fail. Raises ValueError with no pre-step value or
    no value after the step.
    """
    t = np.asarray(t_ref_s, dtype=float)
    e = np.asarray(e_s, dtype=float)
    pre = t < t_step_s
    if not np.any(pre) or np.all(pre):
        raise ValueError("recovery needs phase error values both before and after the step")
    before = e[pre]
    if pre_cycles is not None:
        if before.size < pre_cycles:
            raise ValueError(f"recovery needs {pre_cycles} values before the step, the record holds {before.size}")
        before = before[-pre_cycles:]
    reference = before.mean()
    post = np.flatnonzero(~pre)
    outside = post[np.abs(e[post] - reference) >= band_s]
    first = post[0] if outside.size == 0 else outside[-1] + 1
    if first >= e.size or e.size - first < hold_cycles:
        return None
    return float(t[first] - t_step_s)


def largest_spur(edges_s, max_offset_hz=13e6, min_offset_hz=0.0):
    """Largest discrete line of a clock within an offset window, from its edge times; returns a dict.

    The edge-time error x[n] (time_interval_error_s) is the clock's phase, phi[n] = 2 pi fc x[n], sampled once
    a cycle at fc = frequency_hz(edges). Its spectrum through a flat-top window (amplitude error of a line
    below 0.02 dB wherever it falls between bins), scaled so a sinusoid of amplitude beta reads beta, gives
    each line's level: narrowband phase modulation phi = beta sin(2 pi fm t) puts a pair of lines of beta/2
    each at fc +- fm, so dBc = 20 log10(beta / 2); for a time error of amplitude A, beta/2 = pi fc A.
    (Valid for beta << 1, lines below about -20 dBc.)
    Searches offsets in [min_offset_hz, max_offset_hz] beyond the window's main lobe around 0 Hz. Returns
    dbc (largest bin), offset_hz (its offset), floor_dbc (median bin in the window: a line should stand well
    above it; a longer record lowers the floor, not the lines), resolution_hz (bin spacing).
    """
    x = time_interval_error_s(edges_s)
    fc = frequency_hz(edges_s)
    if max_offset_hz > fc / 2:
        raise ValueError(f"offset window to {max_offset_hz:g} Hz exceeds half the edge rate {fc / 2:g} Hz")
    phi = 2 * np.pi * fc * (x - x.mean())
    w = windows.flattop(phi.size, sym=False)
    amplitude = 2 * np.abs(np.fft.rfft(phi * w)) / w.sum()
    f_hz = np.fft.rfftfreq(phi.size, d=1 / fc)
    resolution = fc / phi.size
    lobe = 5 * resolution  # flat-top main lobe half width: 5 bins
    inside = (f_hz >= max(min_offset_hz, lobe)) & (f_hz <= max_offset_hz)
    if not np.any(inside):
        raise ValueError("no spectrum bin inside the offset window: the record is too short")
    level = 20 * np.log10(np.maximum(amplitude[inside], 1e-300) / 2)
    k = int(np.argmax(level))
    return dict(dbc=float(level[k]), offset_hz=float(f_hz[inside][k]),
                floor_dbc=float(np.median(level)), resolution_hz=float(resolution))


def supply_power_w(t_s, i_a, v_v, t_start_s, t_stop_s):
    """Mean power delivered by a supply source over [t_start_s, t_stop_s] (trapezoids on the time steps).

    i_a: the source's branch current as ngspice writes it (i(vdd): positive into its + terminal, so a supply
    that delivers power has negative current); v_v: its voltage, a number or an array on t_s. Returns
    mean(-v i): positive for a supply delivering power. The window must lie within the record; the end points
    are interpolated.
    """
    t = np.asarray(t_s, dtype=float)
    p = -np.asarray(i_a, dtype=float) * np.broadcast_to(np.asarray(v_v, dtype=float), t.shape)
    if not t[0] <= t_start_s < t_stop_s <= t[-1]:
        raise ValueError(f"power window {t_start_s:g}..{t_stop_s:g} s is not inside the record "
                         f"{t[0]:g}..{t[-1]:g} s")
    inner = (t > t_start_s) & (t < t_stop_s)
    tt = np.concatenate(([t_start_s], t[inner], [t_stop_s]))
    pp = np.concatenate(([np.interp(t_start_s, t, p)], p[inner], [np.interp(t_stop_s, t, p)]))
    return float(np.trapezoid(pp, tt) / (t_stop_s - t_start_s))
