"""Spectra of the loop model's output: phase-noise PSD, integrated jitter, discrete lines (spurs).

The model gives the output's time error x[m] at the clk_acc edges, taken as samples every T_s = T_ref / 2 (the
divider's halves are 8 and 10 DCO cycles at N = 18: the edges' own offsets of one DCO period either way are a
pattern at 26 MHz, outside the band). Between two edges the DCO's frequency is constant, so its phase is the straight line between
the samples: the continuous x(t) is the linear interpolation of x[m], whose spectrum is the samples' own times
sinc^2(f T_s) (the triangle's transform). Within 13 MHz (a quarter of the 52 MHz rate) the samples' spectrum is the
continuous one's with no image folded in that the interpolation would not also carry, so
    S_x(f) = S_x,samples(f) sinc^4(f T_s),   a line's amplitude A(f) = A_samples(f) sinc^2(f T_s)
(interpolation_gain). Phase at the carrier f0: phi = 2 pi f0 x; L(f) = S_phi(f) / 2.
"""
import numpy as np
from scipy import ndimage
from scipy.signal import windows


def interpolation_gain(f_hz, t_s):
    """sinc^2(f T_s): the amplitude gain from samples every T_s to the piecewise-linear phase between them."""
    return np.sinc(f_hz * t_s) ** 2


def time_error_psd(x_s, t_s, segment):
    """One-sided PSD of the time error x (s^2/Hz) by Welch's method: Hann windows of `segment` samples, half
    overlapped, each segment's mean removed; corrected to the continuous phase (interpolation_gain squared).
    Returns (f_hz, S_x). The record must hold at least one whole segment.
    """
    x = np.asarray(x_s, dtype=float)
    if x.size < segment:
        raise ValueError(f"PSD: the record holds {x.size} samples, one segment needs {segment}")
    w = windows.hann(segment, sym=False)
    step = segment // 2
    starts = range(0, x.size - segment + 1, step)
    acc = np.zeros(segment // 2 + 1)
    for s in starts:
        seg = x[s:s + segment]
        acc += np.abs(np.fft.rfft((seg - seg.mean()) * w)) ** 2
    psd = acc / len(starts) * 2 * t_s / np.sum(w ** 2)
    psd[0] /= 2
    f_hz = np.fft.rfftfreq(segment, d=t_s)
    return f_hz, psd * interpolation_gain(f_hz, t_s) ** 2


def integrated_rms_s(f_hz, s_x, f_lo_hz, f_hi_hz):
    """sqrt of the integral of S_x from f_lo to f_hi (bins whose centre lies in the band, each a bin wide)."""
    df = f_hz[1] - f_hz[0]
    inside = (f_hz >= f_lo_hz) & (f_hz <= f_hi_hz)
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"integration {f_lo_hz:g}-{f_hi_hz:g} Hz holds {np.count_nonzero(inside)} bins")
    return float(np.sqrt(np.sum(s_x[inside]) * df))


def l_dbc_hz(s_x, f0_hz):
    """L(f) in dBc/Hz from the time error's PSD: S_phi = (2 pi f0)^2 S_x, L = S_phi / 2."""
    return 10 * np.log10(np.maximum((2 * np.pi * f0_hz) ** 2 * s_x / 2, 1e-300))


def sideband_dbc(amplitude_s, f0_hz):
    """A sinusoidal time error of amplitude A (phase beta = 2 pi f0 A, beta << 1) puts a line of beta / 2 on each side
    of the carrier: 20 log10(pi f0 A) dBc."""
    return 20 * np.log10(np.maximum(np.pi * f0_hz * np.asarray(amplitude_s), 1e-300))


def line_amplitudes_s(x_s, t_s, window="flattop"):
    """Amplitude spectrum of x (rows of a batch: axis -1 is time), scaled so that a sinusoid of amplitude A reads A
    at its bin (flat-top window: within 0.02 dB wherever the line falls between bins; "boxcar" for a record of whole
    periods, where every line sits on a bin). Corrected to the continuous phase. Returns (f_hz, amplitude)."""
    x = np.asarray(x_s, dtype=float)
    n = x.shape[-1]
    w = windows.flattop(n, sym=False) if window == "flattop" else np.ones(n)
    x = x - x.mean(axis=-1, keepdims=True)
    amplitude = 2 * np.abs(np.fft.rfft(x * w, axis=-1)) / w.sum()
    f_hz = np.fft.rfftfreq(n, d=t_s)
    return f_hz, amplitude * interpolation_gain(f_hz, t_s)


def largest_line(f_hz, level_dbc, f_min_hz, f_max_hz, margin_db=10.0, half_width=48, lobe=5):
    """The largest discrete line in [f_min, f_max] of each spectrum (levels in dBc, one a bin; rows of a batch).

    A line is a bin that is the largest within +-lobe bins (the flat-top main lobe) and stands at least margin_db
    above the local floor, the median level of the bins within +-half_width (the lobe's few bins move a median of
    97 little). The margin errs high: a bin of noise alone exceeds its median by 10 dB with a probability of about
    1e-3 (a periodogram bin is exponential: exp(-10 ln 2)), so in a spectrum of noise alone a few noise peaks pass
    as lines about 10 dB over the floor (an upper bound near the floor), while a real line is missed only if it
    stands less than 10 dB over the noise about it (15 dB missed a line at -41 dBc of fraction 0, where the
    accumulator's telegraph raises the floor). margin_db=15 tells noise alone from lines (the tests use it). Returns arrays, one a row: dbc (the largest line's level, nan
    where there is none), offset_hz, floor_dbc (its local floor), and largest_bin_dbc (the largest bin in the window:
    an upper bound on any line hidden in the noise).
    """
    level = np.atleast_2d(np.asarray(level_dbc, dtype=float))
    inside = (f_hz >= f_min_hz) & (f_hz <= f_max_hz)
    if not np.any(inside):
        raise ValueError("no bin inside the offset window")
    floor = ndimage.median_filter(level, size=(1, 2 * half_width + 1), mode="nearest")
    peak = level >= ndimage.maximum_filter(level, size=(1, 2 * lobe + 1), mode="nearest")
    line = peak & (level >= floor + margin_db) & inside[None, :]
    masked = np.where(line, level, -np.inf)
    k = np.argmax(masked, axis=1)
    rows = np.arange(level.shape[0])
    found = np.isfinite(masked[rows, k])
    in_level = np.where(inside[None, :], level, -np.inf)
    return dict(dbc=np.where(found, level[rows, k], np.nan), offset_hz=np.where(found, f_hz[k], np.nan),
                floor_dbc=np.where(found, floor[rows, k], np.nan), largest_bin_dbc=in_level.max(axis=1),
                largest_bin_hz=f_hz[np.argmax(in_level, axis=1)])
