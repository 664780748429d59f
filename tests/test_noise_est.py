"""Known-answer tests of tools/noise_est.py's integrals."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import noise_est  # noqa: E402


T_TT, N = 2.77e-6, 64


def test_end_crossings_count_once():
    # u and v against the weights summed by hand at 0 Hz and at 1/T: 4N, 0, and 0, 4N
    u, v = noise_est.crossing_sums(0.0, T_TT, N)
    assert (u, v) == (pytest.approx(4 * N), pytest.approx(0.0, abs=1e-9))
    u, v = noise_est.crossing_sums(1.0 / T_TT, T_TT, N)
    assert abs(u) == pytest.approx(0.0, abs=1e-6) and abs(v) == pytest.approx(4 * N)


@pytest.mark.parametrize("part", [0, 1])
def test_white_crossing_noise_adds_by_the_squared_weights(part):
    # white S over 1 Hz..f_top through u^2 or v^2: their mean is the sum of the squared weights,
    # 4 (2N - 1) + 2 = 8N - 2, so the integral is (8N - 2) S (f_top - 1)
    f_top, s = 1e8, 1e-12
    spectra = (lambda f: (s, 0.0, 0.0)) if part == 0 else (lambda f: (0.0, s, 0.0))
    got = noise_est.crossing_variance(spectra, T_TT, N, f_top)
    assert got == pytest.approx((8 * N - 2) * s * (f_top - 1.0), rel=0.02)


def test_threshold_difference_drift_adds_coherently():
    # noise far below 1/(N T) in p: every crossing sees the same value, u = 4N
    s = lambda f: (1e-12 if f < 10.0 else 0.0, 0.0, 0.0)  # noqa: E731
    got = noise_est.crossing_variance(s, T_TT, N, 1e8)
    assert got == pytest.approx(16 * N * N * 1e-12 * 9.0, rel=0.05)


def test_vh_alone_moves_the_tops_only():
    # S_vl = 0 and S_d = S_vh: the c-d split with its cross term must give back the tops' sum,
    # sum of 2 e^(i 2 pi f t_j) over N tops, |.|^2 = 4 sin^2(N theta) / sin^2(theta). White in
    # 0.4/T..0.6/T, where the cross term weighs most: sin^2(N theta) averages 1/2 there, and
    # the integral of 1/sin^2(pi f T) is cot / (pi T), so 2 S (cot(0.4 pi) - cot(0.6 pi)) / (pi T).
    s = 1e-12

    def spectra(f):
        sh = s if 0.4 / T_TT < f < 0.6 / T_TT else 0.0
        sl, sd = 0.0, sh
        return sd / 4, (2 * (sh + sl) - sd) / 4, (sh - sl) / 4

    got = noise_est.crossing_variance(spectra, T_TT, N, 1e8)
    want = 2 * s * 2 / math.tan(0.4 * math.pi) / (math.pi * T_TT)
    assert got == pytest.approx(want, rel=0.02)


# White plus 1/f, the 1/f part below f_a = 0.02 / (N T), where sin(N theta) ~ N theta and
# tan(theta / 2) ~ theta / 2 (theta = pi f T) hold within 0.2 %:
#   through u^2 ~ 16 N^2:               integral of K / f = 16 N^2 K ln(f_a)
#   through v^2 ~ N^2 pi^4 T^4 f^4:     integral of K / f = N^2 pi^4 T^4 K (f_a^4 - 1) / 4
# and the white part W (8N - 2)(f_top - 1) as above.
F_A = 0.02 / (N * T_TT)
F_TOP = 1e8
W = 1e-14


def white_plus_flicker(k: float):
    return lambda f: W + (k / f if f < F_A else 0.0)


def test_white_plus_flicker_through_u():
    k = (8 * N - 2) * W * F_TOP / (16 * N * N * math.log(F_A))  # both parts alike
    s = white_plus_flicker(k)
    got = noise_est.crossing_variance(lambda f: (s(f), 0.0, 0.0), T_TT, N, F_TOP)
    want = 16 * N * N * k * math.log(F_A) + (8 * N - 2) * W * (F_TOP - 1)
    assert got == pytest.approx(want, rel=0.01)


def test_white_plus_flicker_through_v_cancels_as_f4():
    k = (8 * N - 2) * W * F_TOP / (N * N * math.pi ** 4 * T_TT ** 4 * F_A ** 4 / 4)
    s = white_plus_flicker(k)
    got = noise_est.crossing_variance(lambda f: (0.0, s(f), 0.0), T_TT, N, F_TOP)
    want = N * N * math.pi ** 4 * T_TT ** 4 * k * (F_A ** 4 - 1) / 4 + (8 * N - 2) * W * (F_TOP - 1)
    assert got == pytest.approx(want, rel=0.01)


def test_white_half_difference_of_the_currents():
    # white S gated by +-1 over N T: the variance of its integral is S N T / 2
    s = 1e-24
    got = noise_est.crossing_variance(lambda f: (0.0, s / (2 * math.pi * f) ** 2, 0.0), T_TT, N, 1e9)
    assert got == pytest.approx(s * N * T_TT / 2, rel=0.02)


# MONTE-CARLO OF CROSSING SEQUENCES
# Seeded records of the noises, sampled at the crossings of a ramp between 0 and 1 V with slope
# 1 V/s, N = 8 periods of T = 1 ms: the N-period time is the sum of the half-periods'
# |level at the end - level at the start|, nothing of the estimator's kernels. The records are
# 1 s long on a 10 us grid; bin k gets the spectrum's integral over [k - 1/2, k + 1/2] Hz from
# 1 Hz on, so that they hold what the estimator integrates.
MC_N, MC_T, MC_TOP, MC_LEN = 8, 1e-3, 50e3, 1.0


def mc_bins(integral) -> np.ndarray:
    npts = int(round(MC_LEN * 2 * MC_TOP))
    f = np.arange(npts // 2 + 1) / MC_LEN
    a = np.clip(f - 0.5 / MC_LEN, 1.0, MC_TOP)
    b = np.clip(f + 0.5 / MC_LEN, 1.0, MC_TOP)
    p = np.where(b > a, integral(a, np.maximum(b, a * (1 + 1e-12))), 0.0)
    p[-1] = 0.0
    return p


def mc_record(rng, p: np.ndarray) -> np.ndarray:
    npts = 2 * (p.size - 1)
    z = (rng.standard_normal(p.size) + 1j * rng.standard_normal(p.size)) / 2 * np.sqrt(p)
    return np.fft.irfft(z * npts, npts)


def mc_variance(seed: int, records: int, make) -> float:
    """Mean square deviation of the N-period time; make(rng) draws the records of the noise at
    the top and at the bottom threshold."""
    rng = np.random.default_rng(seed)
    half = int(round(MC_T / 2 * 2 * MC_TOP))
    j = np.arange(2 * MC_N + 1)
    devs = []
    for _ in range(records):
        xt, xb = make(rng)
        for s0 in range(0, xt.size - 2 * MC_N * half, 2 * MC_N * half):
            idx = s0 + half * j
            level = np.where(j % 2 == 1, 1.0 + xt[idx], 0.0 + xb[idx])
            devs.append(np.sum(np.abs(np.diff(level))) - 2 * MC_N * 1.0)
    return float(np.mean(np.square(devs)))


def white_flicker_integral(w: float, k: float):
    return lambda a, b: w * (b - a) + k * np.log(b / a)


def test_monte_carlo_comparator_and_thresholds():
    # comparator: white plus 1/f with its corner at 2 kHz, the same record at both thresholds;
    # thresholds: vl = z1, vh = 2 z1 + z2 (z1 white plus 1/f, z2 white), so S_vh = 4 S_vl + S_z2
    # and S_d = S_z1 + S_z2: the c-d split and its cross term are exercised
    wc, kc, w1, k1, w2 = 1e-12, 2e-9, 1e-12, 1e-10, 1e-12
    pc, p1, p2 = (mc_bins(white_flicker_integral(wc, kc)), mc_bins(white_flicker_integral(w1, k1)),
                  mc_bins(white_flicker_integral(w2, 0.0)))

    def make(rng):
        c, z1, z2 = mc_record(rng, pc), mc_record(rng, p1), mc_record(rng, p2)
        return c + 2 * z1 + z2, c + z1

    got = mc_variance(1, 40, make)
    s1 = lambda f: w1 + k1 / f  # noqa: E731

    def spectra(f):
        sh, sl, sd, sc = 4 * s1(f) + w2, s1(f), s1(f) + w2, wc + kc / f
        return sd / 4, (2 * (sh + sl) - sd) / 4 + sc, (sh - sl) / 4

    want = noise_est.crossing_variance(spectra, MC_T, MC_N, MC_TOP)
    assert got == pytest.approx(want, rel=0.05)


def test_monte_carlo_comparator_drift():
    # a comparator offset that wanders as 1/f^2: the ends counted once take out its slope;
    # counting 2N crossings alike at weight 2 would give twice this
    k2 = 1e-6
    p = mc_bins(lambda a, b: k2 * (1 / a - 1 / b))

    def make(rng):
        c = mc_record(rng, p)
        return c, c

    got = mc_variance(2, 40, make)
    want = noise_est.crossing_variance(lambda f: (0.0, k2 / f ** 2, 0.0), MC_T, MC_N, MC_TOP)
    assert got == pytest.approx(want, rel=0.06)


def test_white_current_noise_over_the_window():
    # the mean of white noise over tau has the variance S / (2 tau)
    tau, s = 64 * 2.6e-6, 1e-24
    got = noise_est.current_variance(lambda f: s, tau, 1e9)
    assert got == pytest.approx(s / (2 * tau), rel=0.02)


def test_loglog_interpolates_a_power_law_exactly():
    f = [1.0, 10.0, 100.0]
    y = [1.0, 0.1, 0.01]  # 1/f
    assert noise_est.loglog(f, y, 3.0) == pytest.approx(1 / 3.0, rel=1e-9)


def test_quantisation_alone_at_fast():
    # Tclk / sqrt(6) / (N T |slope|) at fast, three sigma, is 0.095 C
    q = 3 * noise_est.TCLK / math.sqrt(6) / (64 * 0.85e-6 * 0.0074)
    assert q == pytest.approx(0.095, abs=0.001)


SLOW = {"vswing_v": 0.75, "i0_src_ua": 0.4979, "i0_core_ua": 0.5275, "ct_pf": 2.2035,
        "vsw_minus_v": 0.7524, "i0_minus_ua": 0.4913, "vsw_plus_v": 0.7476, "i0_plus_ua": 0.5046,
        "i0_noise_ua": 0.5275, "i0_ac_ua": 0.5275}


def test_period_and_slope_at_slow():
    ct, i0, t, slope = noise_est.period_and_slope(SLOW)
    assert t == pytest.approx(2 * 2.2035e-12 * 0.75 / 0.4979e-6, rel=1e-9)
    # swing falls and current rises with temperature: about -1 %/C here
    assert slope == pytest.approx(math.log((0.7476 / 0.5046) / (0.7524 / 0.4913)) / 4, rel=1e-9)
    assert -0.012 < slope < -0.006


@pytest.mark.parametrize("side", ["minus", "plus"])
def test_an_off_state_beside_the_centre_fails(side):
    # the solver's all-off state at -42 C once gave a swing of 1e-97 V and a slope of -1100 %/C
    v = dict(SLOW)
    v[f"vsw_{side}_v"] = 6.9e-97
    v[f"i0_{side}_ua"] = 1.8e-93
    with pytest.raises(noise_est.WaveformError):
        noise_est.period_and_slope(v)


def test_a_current_far_from_the_centre_fails():
    v = dict(SLOW, i0_plus_ua=0.3)
    with pytest.raises(noise_est.WaveformError):
        noise_est.period_and_slope(v)


@pytest.mark.parametrize("run", ["i0_noise_ua", "i0_ac_ua"])
def test_a_noise_or_ac_run_on_the_off_core_fails(run):
    v = dict(SLOW)
    v[run] = 1e-20
    with pytest.raises(noise_est.WaveformError):
        noise_est.period_and_slope(v)


def test_transient_record_holds_the_spectra():
    # tools/noise_tran.py's draw: per-bin powers of a 2x2 spectral matrix give two records with
    # those variances and that covariance
    import noise_tran

    npts = 2 ** 16
    powers = [None] + [(4e-6, 1e-6, 1.5e-6)] * (npts // 2)  # S_a, S_b, Re S_ab a bin
    x = noise_tran.draw(np.random.default_rng(3), powers, npts)
    total = np.array([4e-6, 1e-6, 1.5e-6]) * (npts // 2)
    assert np.var(x[0]) == pytest.approx(total[0], rel=0.03)
    assert np.var(x[1]) == pytest.approx(total[1], rel=0.03)
    assert np.mean(x[0] * x[1]) == pytest.approx(total[2], rel=0.05)
