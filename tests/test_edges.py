"""fiel.edges on synthetic clocks and phase error series of known figures (fixed seeds, no simulator)."""
import numpy as np
import pytest

from fiel.edges import (crossing_times_s, frequency_hz, largest_spur, lock_check, phase_error_series_s,
                        recovery_time_s, rms_period_jitter_s, rms_time_error_s, static_phase_error_s,
                        supply_power_w)

FC_HZ = 468e6   # output clock, N = 18
FREF_HZ = 26e6  # reference


def sine_clock(f_hz, cycles, steps_per_cycle=200, delay_s=0.0, phase_rad=None):
    """0..1.2 V sinusoidal clock sampled at steps_per_cycle, rising through 0.6 V at delay_s + k / f_hz."""
    t_s = np.arange(cycles * steps_per_cycle) / (f_hz * steps_per_cycle)
    extra = 0.0 if phase_rad is None else phase_rad(t_s)
    return t_s, 0.6 + 0.6 * np.sin(2 * np.pi * f_hz * (t_s - delay_s) + extra)


def test_crossings_period_frequency_of_a_sampled_clock():
    # 200 samples a cycle (the jitter rule): linear interpolation on a sine misses by O(step^3): < 0.01 ps
    t_s, v = sine_clock(FC_HZ, 500, delay_s=0.3e-9)
    rising = crossing_times_s(t_s, v, 0.6, "rising")
    falling = crossing_times_s(t_s, v, 0.6, "falling")
    ideal = 0.3e-9 + np.arange(rising.size) / FC_HZ
    assert np.max(np.abs(rising - ideal)) < 0.01e-12
    assert np.max(np.abs(falling - (rising[:falling.size] + 0.5 / FC_HZ))) < 0.01e-12
    assert frequency_hz(rising) == pytest.approx(FC_HZ, rel=1e-9)


def test_hysteresis_gives_one_edge_for_a_noisy_crossing():
    # a slow 0 -> 1.2 V ramp with +-20 mV noise crosses 0.6 V many times; 100 mV hysteresis gives one edge
    rng = np.random.default_rng(1)
    t_s = np.linspace(0, 10e-9, 10001)
    v = np.clip(1.2 * (t_s - 4e-9) / 2e-9, 0, 1.2) + rng.uniform(-0.02, 0.02, t_s.size)
    assert crossing_times_s(t_s, v, 0.6).size > 1
    (edge,) = crossing_times_s(t_s, v, 0.6, hysteresis=0.1)
    assert edge == pytest.approx(5e-9, abs=0.05e-9)  # 20 mV of noise on a 0.6 V/ns slope: within 50 ps


def test_period_jitter_and_time_error_of_gaussian_edge_jitter():
    # edges k T + sigma g_k, sigma = 2 ps, 20000 edges, seed 2: period jitter sqrt(2) sigma and time error
    # sigma, each within 3 % (the estimate's own spread is about 1 %)
    sigma_s = 2e-12
    rng = np.random.default_rng(2)
    edges_s = np.arange(20000) / FC_HZ + sigma_s * rng.standard_normal(20000)
    assert rms_period_jitter_s(edges_s) == pytest.approx(np.sqrt(2) * sigma_s, rel=0.03)
    assert rms_time_error_s(edges_s) == pytest.approx(sigma_s, rel=0.03)
    assert frequency_hz(edges_s) == pytest.approx(FC_HZ, rel=1e-7)


def test_spur_of_sinusoidal_edge_modulation_with_jitter():
    # time error A sin(2 pi fm t), A = 1 ps, fm = 1.3 MHz, on 468 MHz: 20 log10(pi fc A) = -56.65 dBc,
    # with 0.5 ps Gaussian jitter (seed 3), 2^16 edges: level within 0.2 dB, offset within one bin (7.1 kHz)
    a_s, fm_hz, n = 1e-12, 1.3e6, 2 ** 16
    rng = np.random.default_rng(3)
    ideal_s = np.arange(n) / FC_HZ
    edges_s = ideal_s + a_s * np.sin(2 * np.pi * fm_hz * ideal_s) + 0.5e-12 * rng.standard_normal(n)
    spur = largest_spur(edges_s, max_offset_hz=13e6)
    assert spur["dbc"] == pytest.approx(20 * np.log10(np.pi * FC_HZ * a_s), abs=0.2)
    assert spur["offset_hz"] == pytest.approx(fm_hz, abs=spur["resolution_hz"])
    assert spur["floor_dbc"] < spur["dbc"] - 30


def test_spur_through_crossings_of_a_modulated_waveform():
    # the same measurement from a sampled waveform: phase modulation beta = 2 pi fc A, A = 2 ps, fm = 3.1 MHz,
    # 4096 cycles at 200 samples a cycle; expected 20 log10(beta / 2) = -50.6 dBc within 0.2 dB
    a_s, fm_hz = 2e-12, 3.1e6
    beta = 2 * np.pi * FC_HZ * a_s
    t_s, v = sine_clock(FC_HZ, 4096, phase_rad=lambda t: beta * np.sin(2 * np.pi * fm_hz * t))
    spur = largest_spur(crossing_times_s(t_s, v, 0.6), max_offset_hz=13e6)
    assert spur["dbc"] == pytest.approx(20 * np.log10(beta / 2), abs=0.2)
    assert spur["offset_hz"] == pytest.approx(fm_hz, abs=spur["resolution_hz"])


@pytest.mark.parametrize("fb_delay_s,sign", [(-50e-12, -1), (+50e-12, +1)])
def test_detector_sign_both_edge_orders(fb_delay_s, sign):
    # fb early (fb edge before ref edge) -> e < 0; fb late -> e > 0; e equals the delay within 0.01 ps
    t_s, ref = sine_clock(FREF_HZ, 40, delay_s=1e-9)
    _, fb = sine_clock(FREF_HZ, 40, delay_s=1e-9 + fb_delay_s)
    t_ref_s, e_s = phase_error_series_s(crossing_times_s(t_s, ref, 0.6), crossing_times_s(t_s, fb, 0.6))
    assert t_ref_s.size >= 39
    assert np.all(np.sign(e_s) == sign)
    assert np.allclose(e_s, fb_delay_s, atol=0.01e-12)


def test_pairing_drops_reference_edges_without_a_partner():
    ref_s = np.arange(10) / FREF_HZ
    fb_s = ref_s[3:7] + 20e-12
    t_ref_s, e_s = phase_error_series_s(ref_s, fb_s)
    assert np.allclose(t_ref_s, ref_s[3:7]) and np.allclose(e_s, 20e-12)


def locked_series(cycles, drift_ppm=0.0, seed=4, mean_s=20e-12, noise_s=10e-12):
    t_s = 1e-6 + np.arange(cycles) / FREF_HZ
    e_s = mean_s + drift_ppm * 1e-6 * (t_s - t_s[0]) + noise_s * np.random.default_rng(seed).standard_normal(cycles)
    return t_s, e_s


def test_lock_check_accepts_locked_and_rejects_200_ppm_drift():
    # locked: 20 ps mean, 10 ps rms noise (seed 4), 512 cycles = 8 windows of 64
    t_s, e_s = locked_series(512)
    locked = lock_check(t_s, e_s)
    assert locked["locked"] and locked["frequency_error_ppm"].size == 8
    assert static_phase_error_s(e_s[-256:]) == pytest.approx(20e-12, abs=2e-12)  # 10 ps / sqrt(256) = 0.6 ps
    # 200 ppm drift: each window reads 200 ppm within 10 ppm (noise: 14 ps / 2.4 us = 6 ppm) and fails
    drifting = lock_check(*locked_series(512, drift_ppm=200.0))
    assert not drifting["locked"]
    assert np.allclose(drifting["frequency_error_ppm"], 200.0, atol=10.0)


def test_static_phase_error_needs_256_cycles():
    with pytest.raises(ValueError):
        static_phase_error_s(np.zeros(255))


def test_recovery_of_an_exponential_and_of_a_step_that_never_recovers():
    # pre-step mean 10 ps; at 5 us e jumps by 1 ns and decays with tau = 1 us: it re-enters the 100 ps band
    # at tau ln 10 = 2.303 us; 2 ps noise (seed 5); 15 us record; within 3 reference periods (115 ns)
    tau_s, t_step_s = 1e-6, 5e-6
    t_s = np.arange(int(15e-6 * FREF_HZ)) / FREF_HZ + 0.1e-9
    after = t_s >= t_step_s
    noise_s = 2e-12 * np.random.default_rng(5).standard_normal(t_s.size)
    e_s = 10e-12 + noise_s + np.where(after, 1e-9 * np.exp(-(t_s - t_step_s) / tau_s), 0.0)
    assert recovery_time_s(t_s, e_s, t_step_s) == pytest.approx(tau_s * np.log(10), abs=3 / FREF_HZ)
    assert recovery_time_s(t_s, e_s, t_step_s, pre_cycles=64) == pytest.approx(tau_s * np.log(10), abs=3 / FREF_HZ)
    # settles 300 ps away from the pre-step mean: never recovers -> None (the bench fails)
    stuck_s = e_s + np.where(after, 300e-12, 0.0)
    assert recovery_time_s(t_s, stuck_s, t_step_s) is None
    # re-enters the band only in the last 10 cycles: too short to say it stays -> None
    late_s = np.where(t_s < t_s[-10], e_s + np.where(after, 300e-12, 0.0), e_s)
    assert recovery_time_s(t_s, late_s, t_step_s) is None


def test_supply_power_over_a_window():
    # 1.2 V supply delivering 2 mA + 1 mA sin (ngspice sign: negative branch current): 2.4 mW over whole cycles
    t_s = np.linspace(0, 100e-9, 10001)
    i_a = -(2e-3 + 1e-3 * np.sin(2 * np.pi * 100e6 * t_s))
    assert supply_power_w(t_s, i_a, 1.2, 10e-9, 90e-9) == pytest.approx(2.4e-3, rel=1e-4)
    with pytest.raises(ValueError):
        supply_power_w(t_s, i_a, 1.2, 10e-9, 200e-9)
