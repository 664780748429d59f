"""Known-answer tests of tools/noise_est.py's integrals."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import noise_est  # noqa: E402


def test_white_crossing_noise_adds_as_a_random_walk():
    # white noise S over 1 Hz..f_top: the kernel's mean is N, so the integral is N S (f_top - 1)
    t, n, f_top, s = 1e-6, 64, 1e8, 1e-12
    got = noise_est.crossing_variance(lambda f: s, t, n, f_top)
    assert got == pytest.approx(n * s * (f_top - 1.0), rel=0.02)


def test_drift_adds_coherently():
    # noise only far below 1/(N T): every crossing sees the same value, the kernel is N^2
    t, n = 1e-6, 64
    s = lambda f: 1e-12 if f < 10.0 else 0.0  # noqa: E731
    got = noise_est.crossing_variance(s, t, n, 1e8)
    assert got == pytest.approx(n * n * 1e-12 * 9.0, rel=0.05)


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
