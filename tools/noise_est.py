#!/usr/bin/env python3

from __future__ import annotations

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

import period  # noqa: E402
from period import WaveformError  # noqa: E402

N_PERIODS = 64
TCLK = 31.25e-9
SIGMAS = 3.0


def spectrum(path: Path, name: str) -> tuple[list[float], list[float]]:
    """(frequency, one-sided PSD) from a wrdata file of a noise spectrum in units/sqrt(Hz)."""
    w = period.read_wrdata(path, scale="frequency")
    f = w.t  # the scale column is the frequency
    v = w[name]
    if f[0] > 1.0 + 1e-9 or f[-1] < 1e8:
        raise WaveformError(f"{path}: the spectrum spans {f[0]:.3g}..{f[-1]:.3g} Hz, not 1 Hz..100 MHz")
    return f, [x * x for x in v]


def loglog(f: list[float], y: list[float], x: float) -> float:
    """Log-log interpolation of a positive spectrum (linear where a value is zero)."""
    if x <= f[0]:
        return y[0]
    if x >= f[-1]:
        return y[-1]
    lo, hi = 0, len(f) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if f[mid] <= x:
            lo = mid
        else:
            hi = mid
    a, b = y[lo], y[hi]
    t = math.log(x / f[lo]) / math.log(f[hi] / f[lo])
    if a > 0 and b > 0:
        return math.exp(math.log(a) + t * (math.log(b) - math.log(a)))
    return a + t * (b - a)


def integrate(fn, fa: float, fb: float, n: int) -> float:
    """Trapezoidal integral over n equal steps."""
    h = (fb - fa) / n
    s = 0.5 * (fn(fa) + fn(fb)) + sum(fn(fa + k * h) for k in range(1, n))
    return s * h


def integrate_log(fn, fa: float, fb: float, per_decade: int = 200) -> float:
    """Trapezoidal integral on a logarithmic grid."""
    n = max(2, int(per_decade * math.log10(fb / fa)))
    xs = [fa * (fb / fa) ** (k / n) for k in range(n + 1)]
    ys = [fn(x) for x in xs]
    return sum(0.5 * (ys[k] + ys[k + 1]) * (xs[k + 1] - xs[k]) for k in range(n))


def crossing_variance(s_of_f, t: float, n: int, f_top: float) -> float:
    """Integral of S(f) (sin(pi f n t)/sin(pi f t))^2 df from 1 Hz to f_top: on a logarithmic
    grid inside the kernel's main lobe (below 1/(4 n t), where flicker lives), densely up to
    20/t, where the kernel's peaks stand apart, and with the kernel's mean n above."""
    f_lobe, f_split = min(0.25 / (n * t), f_top), min(20.0 / t, f_top)

    def kernel(f: float) -> float:
        d = math.sin(math.pi * f * t)
        if abs(d) < 1e-12:
            return float(n * n)
        return (math.sin(math.pi * f * n * t) / d) ** 2

    lobe = integrate_log(lambda f: s_of_f(f) * kernel(f), 1.0, f_lobe) if f_lobe > 1.0 else 0.0
    mid = integrate(lambda f: s_of_f(f) * kernel(f), f_lobe, f_split, int(40 * n * (f_split - f_lobe) * t) + 10)
    high = integrate_log(lambda f: s_of_f(f) * n, f_split, f_top) if f_top > f_split else 0.0
    return lobe + mid + high


def current_variance(s_of_f, tau: float, f_top: float) -> float:
    """Integral of S(f) sinc^2(pi f tau) df from 1 Hz to f_top: on a logarithmic grid inside the
    main lobe (below 1/(4 tau)), densely up to 50/tau, logarithmically above."""

    def sinc2(f: float) -> float:
        x = math.pi * f * tau
        return 1.0 if x == 0 else (math.sin(x) / x) ** 2

    f_lobe, f_split = min(0.25 / tau, f_top), min(50.0 / tau, f_top)
    lobe = integrate_log(lambda f: s_of_f(f) * sinc2(f), 1.0, f_lobe) if f_lobe > 1.0 else 0.0
    mid = integrate(lambda f: s_of_f(f) * sinc2(f), f_lobe, f_split, 4000)
    high = integrate_log(lambda f: s_of_f(f) * sinc2(f), f_split, f_top) if f_top > f_split else 0.0
    return lobe + mid + high


def period_and_slope(v: dict[str, float]) -> tuple[float, float, float, float]:
    """CT, I0, T = 2 CT Vsw / I0 and dT/T per C, from the bench's three operating points.

    The points at -2 C and +2 C must be the running sensor's: a swing or a current more than
    10 % from the centre's means that the solver found another state there. The core's current
    (R's) from the noise and ac runs' own operating points must be the centre's within 5 %; the
    mirror's source, a copy, may differ from it by the copy's ratio.
    """
    ct = 1e-12 * v["ct_pf"]
    i0 = 1e-6 * v["i0_src_ua"]
    if i0 <= 0 or v["vswing_v"] <= 0 or ct <= 0:
        raise WaveformError(f"I0 {i0:.3g} A, swing {v['vswing_v']:.3g} V, CT {ct:.3g} F: not an operating sensor")
    for tag in ("i0_noise_ua", "i0_ac_ua"):
        if not 0.95 < v[tag] / v["i0_core_ua"] < 1.05:
            raise WaveformError(f"{tag} {v[tag]:.3g} uA: the noise or ac run did not find the running core")
    for tag, sw, cur in (("-2 C", v["vsw_minus_v"], v["i0_minus_ua"]),
                         ("+2 C", v["vsw_plus_v"], v["i0_plus_ua"])):
        if not (0.9 < sw / v["vswing_v"] < 1.1 and 0.9 < cur / v["i0_src_ua"] < 1.1):
            raise WaveformError(f"the operating point at {tag} is not the running sensor's: "
                                f"swing {sw:.3g} V, I0 {cur:.3g} uA")
    t = 2.0 * ct * v["vswing_v"] / i0
    tm = v["vsw_minus_v"] / v["i0_minus_ua"]
    tp = v["vsw_plus_v"] / v["i0_plus_ua"]
    slope = math.log(tp / tm) / 4.0
    if slope == 0:
        raise WaveformError("the period does not change with temperature")
    return ct, i0, t, slope


def main() -> int:
    """Resolution of one 64-period conversion, 3 sigma in C, from what benches/noise.sp wrote.

    Crossing noise (vh, vl and the comparator's input-referred noise, each through the
    comparator's bandwidth) moves every later edge, so over N periods of ramp slope s it adds
    (4 / s^2) * integral S(f) (sin(pi f N T) / sin(pi f T))^2 df. The current's noise enters as
    the error of the mean current, (N T / I0)^2 * integral S_i(f) sinc^2(pi f N T) df. The count
    adds Tclk / sqrt(6). T = 2 CT Vsw / I0 leaves out the comparator's delays, so it reads some
    4 % short. All of it is an estimate from .noise at operating points, integrated from 1 Hz.
    """
    try:
        d = period.run_dir()
        v = period.log_values(d, ["vswing_v", "i0_src_ua", "i0_core_ua", "ct_pf", "vsw_minus_v",
                                  "i0_minus_ua", "vsw_plus_v", "i0_plus_ua", "i0_noise_ua", "i0_ac_ua"])
        ct, i0, t, slope = period_and_slope(v)
        ramp = i0 / ct

        fh, svh = spectrum(d / "noise_vh.txt", "onoise_spectrum")
        _, svl = spectrum(d / "noise_vl.txt", "onoise_spectrum")
        fi, sis = spectrum(d / "noise_isrc.txt", "onoise_spectrum")
        _, sid = spectrum(d / "noise_isnk.txt", "onoise_spectrum")
        fc, scmp = spectrum(d / "noise_cmp.txt", "onoise_spectrum")
        g = period.read_wrdata(d / "gain_cmp.txt", scale="frequency")
        fg, gab = g.t, g["gab"]
        g0 = gab[0]
        if g0 <= 0:
            raise WaveformError("the comparator's first stage has no gain at its trip point")

        if max(gab) > 2.0 * g0:
            raise WaveformError("the comparator's first-stage gain rises with frequency: it is not at a linear "
                                "operating point, so its noise cannot be referred to its input")

        def h2(f: float) -> float:  # the comparator's own roll-off, normalised
            return min(1.0, (loglog(fg, gab, f) / g0) ** 2)

        f_top = min(fh[-1], fc[-1], fi[-1])
        n, nt = N_PERIODS, N_PERIODS * t
        var_vth = 4.0 / ramp ** 2 * crossing_variance(
            lambda f: (loglog(fh, svh, f) + loglog(fh, svl, f)) * h2(f), t, n, f_top)
        # the comparator's input-referred noise: its first stage's output noise over its gain
        var_cmp = 4.0 / ramp ** 2 * crossing_variance(
            lambda f: 2.0 * loglog(fc, scmp, f) / g0 ** 2, t, n, f_top)
        var_i = (nt / i0) ** 2 * current_variance(
            lambda f: 0.5 * (loglog(fi, sis, f) + loglog(fi, sid, f)), nt, f_top)

        def in_c(var: float) -> float:
            return SIGMAS * math.sqrt(var) / nt / abs(slope)

        noise_c = in_c(var_vth + var_cmp + var_i)
        quant_c = SIGMAS * TCLK / math.sqrt(6.0) / (nt * abs(slope))
        print("note: every figure below is an estimate from .noise at operating points, not a noise transient")
        print(f"period_us = {t * 1e6:.5f}")
        print(f"slope_pct_per_c = {slope * 100:.5f}")
        print(f"noise_vth_c = {in_c(var_vth):.5f}")
        print(f"noise_cmp_c = {in_c(var_cmp):.5f}")
        print(f"noise_i_c = {in_c(var_i):.5f}")
        print(f"noise_c = {noise_c:.5f}")
        print(f"quant_c = {quant_c:.5f}")
        print(f"res_c = {math.hypot(noise_c, quant_c):.5f}")
    except WaveformError as e:
        print(f"noise_est.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
