"""The ring's impulse sensitivity and its phase noise (Hajimiri and Lee, "A General Theory of Phase Noise in
Electrical Oscillators", sections III-IV). Pure arithmetic on simulated edge times and noise densities; no simulator.

Impulse sensitivity. A charge dq injected into node n at phase x of the cycle shifts the oscillator's phase for good
by dphi = Gamma_n(x) dq / q_max,n (Hajimiri's eq. 9); here h_n(x) = dphi / dq in rad/C, so q_max never has to be
defined. dphi comes from the edges of a kicked run against an unkicked run of the same deck at the same maximum step:
an edge dt later is a phase 2 pi dt / T behind.

Phase noise (one-sided densities throughout). A noise current i(t) into node n moves the phase as
    dphi/dt = h_n(w0 t) i(t).
- White part, cyclostationary (density S_w(x) at phase x of the cycle, from .noise with the ring frozen at x):
    S_phi(f) = <h_n^2 S_w>_x / (2 pi f)^2                 (Hajimiri's eq. 21 with Gamma^2 -> <Gamma^2 alpha^2>)
- Flicker part of one device, density K(x) / f at phase x: its slow source n(t) is scaled over the cycle by
  m(x) = sqrt(K(x)) (one sign through the cycle), so only the cycle mean of h m survives:
    S_phi(f) = <h_n m>_x^2 / ((2 pi f)^2 f)              (eq. 24: c0 / 2 = <Gamma>, up-converted flicker)
  Devices are independent: their flicker terms add; the white densities at a node add before weighting.
So S_phi(f) = h2 / f^2 + h3 / f^3 with
    h2 = sum_n <h_n^2 S_w,n> / (4 pi^2),   h3 = sum_devices <h_n(d) sqrt(K_d)>^2 / (4 pi^2),
and a slow current noise S_I(f) = w + k / f acting through a frequency sensitivity K_I (Hz/A) adds
    S_phi(f) = K_I^2 S_I(f) / f^2   ->   h2 += K_I^2 w,  h3 += K_I^2 k,
(a frequency deviation df has S_phi = S_df / f^2). L(f) = S_phi(f) / 2 (single sideband, small angle).
"""
import math

import numpy as np


def phase_steps_rad(t_kick_s, t_edges_kicked_s, t_edges_free_s, period_s, settle_s):
    """Phase step of each kick: dphi_j = -2 pi (dt after kick j - dt after kick j-1) / T.

    dt at an edge = t_kicked - t_free of the same edge (edges paired in order; both runs start alike). dt "after
    kick j" is the mean dt over the edges from settle_s after kick j until kick j+1 (the last: until the end).
    Returns one step per kick (rad); raises if a window holds no edge.
    """
    kicked = np.asarray(t_edges_kicked_s, float)
    free = np.asarray(t_edges_free_s, float)
    n = min(len(kicked), len(free))
    if n < 4:
        raise RuntimeError(f"ISF: {n} paired edges")
    kicked, free = kicked[:n], free[:n]
    if np.max(np.abs(kicked - free)) > period_s / 4:
        raise RuntimeError("ISF: a kicked edge lies more than a quarter period from its unkicked edge "
                           "(kick too large or the runs started differently)")
    dt = kicked - free
    kicks = np.asarray(t_kick_s, float)
    bounds = list(kicks) + [free[-1] + 1e-15]
    # before the first kick: the runs' own difference (the same deck, the same step: ideally zero)
    before = free < kicks[0]
    if not np.any(before):
        raise RuntimeError("ISF: no edge before the first kick")
    levels = [float(np.mean(dt[before][-4:]))]
    for j, t0 in enumerate(kicks):
        window = (free >= t0 + settle_s) & (free < bounds[j + 1])
        if not np.any(window):
            raise RuntimeError(f"ISF: no edge between {settle_s * 1e12:.0f} ps after kick {j} and the next kick")
        levels.append(float(np.mean(dt[window])))
    return -2 * math.pi * np.diff(levels) / period_s


def merged_edges(pairs):
    """Edges of several nodes as one pair of arrays for phase_steps_rad: pairs = [(kicked edges, free edges), ...],
    one a node, each node's edges paired in order (both runs start alike); returns (kicked, free) ordered by the
    free run's times. After a kick has settled every node of the ring is shifted by the same phase, so any node's
    edge reads it; the ring's nodes together give an edge every eighth of a cycle where outp gives one a half."""
    kicked, free = [], []
    for k, f in pairs:
        n = min(len(k), len(f))
        kicked.append(np.asarray(k, float)[:n])
        free.append(np.asarray(f, float)[:n])
    kicked, free = np.concatenate(kicked), np.concatenate(free)
    order = np.argsort(free, kind="stable")
    return kicked[order], free[order]


def kick_phases_rad(t_kick_s, t_rises_free_s):
    """Phase of each kick in the cycle of the free run: 2 pi (t - last rise before it) / (that period)."""
    rises = np.asarray(t_rises_free_s, float)
    k = np.searchsorted(rises, t_kick_s, side="right") - 1
    if np.any(k < 0) or np.any(k + 1 >= len(rises)):
        raise RuntimeError("ISF: a kick outside the free run's cycles")
    return 2 * math.pi * (np.asarray(t_kick_s) - rises[k]) / (rises[k + 1] - rises[k])


def periodic_interp(x_rad, y, grid_rad):
    """Periodic linear interpolation of samples y(x) (x in [0, 2 pi)) onto grid_rad."""
    x = np.mod(np.asarray(x_rad, float), 2 * math.pi)
    order = np.argsort(x)
    x, y = x[order], np.asarray(y, float)[order]
    xx = np.concatenate([x - 2 * math.pi, x, x + 2 * math.pi])
    yy = np.concatenate([y, y, y])
    return np.interp(np.mod(grid_rad, 2 * math.pi), xx, yy)


def shifted(x_rad, y, shift_rad):
    """The samples of a node whose waveform is this node's delayed by shift: h_b(x) = h_a(x - shift)."""
    return np.mod(np.asarray(x_rad, float) + shift_rad, 2 * math.pi), np.asarray(y, float)


def white_flicker_fit(f_hz, s):
    """S(f) = w + k / f fitted to a density (least squares on the relative error); returns (w, k), both >= 0."""
    f = np.asarray(f_hz, float)
    s = np.asarray(s, float)
    a = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    coef, *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
    return max(float(coef[0]), 0.0), max(float(coef[1]), 0.0)


def hajimiri_h2_h3(h_nodes, white_nodes, flicker_devices):
    """h2 (rad^2 Hz) and h3 (rad^2 Hz^2) of S_phi(f) = h2 / f^2 + h3 / f^3 from the ring's ISF and noise.

    h_nodes: {node: h(x) on the frozen phases' grid (rad/C)}; white_nodes: {node: S_w(x) on the grid (A^2/Hz)};
    flicker_devices: [(node, k(x) on the grid (A^2)), ...], one entry a device (its density k(x) / f).
    The grid is uniform over one cycle, so a mean over it is the cycle average.
    """
    h2 = sum(float(np.mean(h_nodes[n] ** 2 * white_nodes[n])) for n in white_nodes) / (4 * math.pi ** 2)
    h3 = sum(float(np.mean(h_nodes[n] * np.sqrt(np.maximum(k, 0)))) ** 2 for n, k in flicker_devices)
    return h2, h3 / (4 * math.pi ** 2)


def l_dbc(h2, h3, f_hz):
    """L(f) = S_phi(f) / 2 in dBc/Hz."""
    return 10 * math.log10((h2 / f_hz ** 2 + h3 / f_hz ** 3) / 2)
