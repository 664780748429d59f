#!/usr/bin/env python3
"""Seeded transient-noise check of the resolution estimate (make noise-transient)."""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import noise_est  # noqa: E402
import period  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "noise_tran.sp"

N = noise_est.N_PERIODS
F_LOW = 1.0          # the estimator's lowest frequency
RECORD_S = 1.0       # the coarse record: one period of its lowest bin
DT_COARSE = 1e-6
FINE_POINTS = 2 ** 18
SPLIT_BIN = 13       # F_SPLIT = (SPLIT_BIN - 1/2) / (FINE_POINTS dt)
T_EN = 1e-6          # en_lv rises (the deck)
T_ARM = T_EN + 640 * noise_est.TCLK  # tp_ctrl's settling
CHANNELS = ["ncmp", "nh", "nl", "nm", "nd"]


# ---- spectra -------------------------------------------------------------------------------

def channel_psds(d: Path, sp: noise_est.Spectra):
    """Per frequency: the comparator's input PSD, the thresholds' 2x2 and the currents' 2x2
    spectral matrices (real cross-spectra), in V^2/Hz and nA^2/Hz."""
    f_in, s_in = noise_est.spectrum(d / "noise_cmp.txt", "inoise_spectrum")

    def cmp(f: float) -> float:
        return noise_est.loglog(f_in, s_in, f)

    def thresholds(f: float) -> tuple[float, float, float]:
        sh, sl, sd = sp.vh(f), sp.vl(f), sp.vd(f)
        return sh, sl, 0.5 * (sh + sl - sd)

    def currents(f: float) -> tuple[float, float, float]:
        sm = sp.isum(f) / 4.0
        sdl = max(0.0, 0.5 * (sp.isrc(f) + sp.isnk(f)) - sm)
        return 1e18 * sm, 1e18 * sdl, 1e18 * 0.25 * (sp.isrc(f) - sp.isnk(f))

    return cmp, thresholds, currents


def bin_powers(freqs: np.ndarray, width: float, f_lo: float, f_hi: float, psd) -> np.ndarray:
    """Each bin's share of the integral of psd over [f_lo, f_hi), for a scalar or a tuple psd,
    by the midpoint of the bin's part inside the band."""
    lo = np.clip(freqs - width / 2, f_lo, f_hi)
    hi = np.clip(freqs + width / 2, f_lo, f_hi)
    out = []
    for a, b in zip(lo, hi):
        if b <= a:
            out.append(None)
            continue
        v = psd(0.5 * (a + b))
        out.append(tuple(x * (b - a) for x in v) if isinstance(v, tuple) else v * (b - a))
    return out


def draw(rng: np.random.Generator, powers: list, npts: int, gain: np.ndarray | None = None) -> np.ndarray:
    """Real records of npts points, one row per channel, from per-bin powers (bins 0..npts/2):
    a scalar power gives one channel, (S_a, S_b, Re S_ab) gives two, correlated by a Cholesky
    factor. gain compensates the linear interpolation between samples."""
    nb = npts // 2 + 1
    two = any(isinstance(p, tuple) for p in powers)
    z = (rng.standard_normal((2 if two else 1, nb)) + 1j * rng.standard_normal((2 if two else 1, nb))) / 2.0
    a = np.zeros(nb)
    b = np.zeros(nb)
    c = np.zeros(nb)
    for k, p in enumerate(powers):
        if p is None:
            continue
        if two:
            sa, sb, sab = p
            a[k] = math.sqrt(max(sa, 0.0))
            b[k] = sab / a[k] if a[k] > 0 else 0.0
            c[k] = math.sqrt(max(sb - b[k] ** 2, 0.0))
        else:
            a[k] = math.sqrt(max(p, 0.0))
    if gain is not None:
        a, b, c = a * gain, b * gain, c * gain
    # x = sum_k 2 Re(X_k e^(i 2 pi f_k t)) with E|X_k|^2 = P_k / 2 has the variance sum_k P_k
    rows = [a * z[0]]
    if two:
        rows.append(b * z[0] + c * z[1])
    return np.array([np.fft.irfft(r * npts, npts) for r in rows])


# ---- runs ----------------------------------------------------------------------------------

def deck(noise_dir: Path, tstop: float, tmax: float) -> str:
    """The noise run's header (models, corner, parameters) and cells, then benches/noise_tran.sp."""
    head = []
    for ln in (noise_dir / "run.sp").read_text().splitlines():
        if ln.strip().lower() == ".include cells.spice":
            head.append(f".include {noise_dir / 'cells.spice'}")
            break
        head.append(ln)
    else:
        raise period.WaveformError(f"{noise_dir / 'run.sp'}: no '.include cells.spice'")
    body = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    head += [f".param tstop={tstop:.6g} tmax={tmax:.6g}"]
    return "\n".join(head[:1] + head[1:] + body[1:]) + "\n"


def t64(run: Path, vcore: float) -> float:
    """The 64-period time from the first rise of osc_lv after the settling, as tp_ctrl counts."""
    w = period.read_wrdata(run / "osc.txt")
    edges = [e for e in period.crossings(w.t, w["osc"], vcore / 2) if e[0] > T_ARM / 2]
    rises, _ = period.rising_periods(edges[1:] if edges and edges[0][1] < 0 else edges)
    counted = [t for t in rises if t > T_ARM][: N + 1]
    if len(counted) < N + 1:
        raise period.WaveformError(f"{len(counted) - 1} periods after {T_ARM * 1e6:.2f} us, expected {N}")
    period.check_steady([b - a for a, b in zip(counted, counted[1:])])
    return counted[-1] - counted[0]


def chi2_quantile(p: float, k: int) -> float:
    """Wilson and Hilferty's approximation, within 0.5 % here."""
    z = math.sqrt(2.0) * inv_erf(2.0 * p - 1.0)
    return k * (1.0 - 2.0 / (9.0 * k) + z * math.sqrt(2.0 / (9.0 * k))) ** 3


def inv_erf(y: float) -> float:
    x = 0.0
    for _ in range(60):  # Newton
        x -= (math.erf(x) - y) / (2.0 / math.sqrt(math.pi) * math.exp(-x * x))
    return x


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--noise", type=Path, required=True, help="the noise bench's run folder (spec/noise/CORNER)")
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--runs", type=int, default=30)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--dt", type=float, default=2e-9, help="the fine record's step; its band ends at 1 / (4 dt)")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--only", default="vth,cmp,i", help="the sources injected: vth, cmp, i")
    ap.add_argument("--scale", type=float, default=1.0, help="their amplitude against the spectra's")
    a = ap.parse_args(argv)

    d = a.noise.resolve()
    out = a.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    init = d.parents[2] / "spice"
    if not (init / ".spiceinit").is_file():
        print(f"noise_tran.py: no {init / '.spiceinit'}: name a folder that signoff sim wrote", file=sys.stderr)
        return 1
    try:
        sp = noise_est.load(d)
        vcore = float(re.search(r"^\.param vdd_core=(\S+)", (d / "run.sp").read_text(), re.M).group(1))
    except (period.WaveformError, AttributeError) as e:
        print(f"noise_tran.py: {e}", file=sys.stderr)
        return 1

    # bands and windows
    f_fine = 1.0 / (FINE_POINTS * a.dt)
    f_split = (SPLIT_BIN - 0.5) * f_fine
    f_max = 0.25 / a.dt
    tstop = T_ARM + (N + 2) * sp.t * 1.1
    if tstop > FINE_POINTS * a.dt:
        print(f"noise_tran.py: a run of {tstop * 1e6:.1f} us is longer than the fine record", file=sys.stderr)
        return 1
    slot = RECORD_S / a.runs
    if slot < 2 * tstop:
        print("noise_tran.py: too many runs for the record", file=sys.stderr)
        return 1

    # Below f_split one record over RECORD_S, each run a window of it in its own slot, so that
    # flicker shows as offsets between runs; above, where the record decorrelates within
    # microseconds, it is drawn anew inside each window.
    cmp, thr, cur = channel_psds(d, sp)
    rng = np.random.default_rng(a.seed)
    nc = int(round(RECORD_S / DT_COARSE))
    fc = np.arange(nc // 2 + 1) / RECORD_S
    gain_c = 1.0 / np.sinc(fc * DT_COARSE) ** 2  # the samples are joined by straight lines
    coarse = np.vstack([draw(rng, bin_powers(fc, 1 / RECORD_S, F_LOW, f_split, p), nc, gain_c)
                        for p in (cmp, thr, cur)])
    starts = (np.arange(a.runs) + rng.uniform(0.0, 1.0 - tstop / slot, a.runs)) * slot
    ff = np.arange(FINE_POINTS // 2 + 1) * f_fine
    gain = 1.0 / np.sinc(ff * a.dt) ** 2
    fine_powers = [bin_powers(ff, f_fine, f_split, f_max, p) for p in (cmp, thr, cur)]

    # the band's variances, estimated, against the records'
    only = a.only.split(",")
    if not only or set(only) - {"vth", "cmp", "i"}:
        print(f"noise_tran.py: --only {a.only}: name vth, cmp or i", file=sys.stderr)
        return 1
    # rows of the record: ncmp, nh, nl, nm, nd
    weight = np.array([a.scale if src in only else 0.0 for src in ("cmp", "vth", "vth", "i", "i")])[:, None]
    var_full = {k: x * a.scale ** 2 for k, x in noise_est.variances(sp, sp.f_top).items() if k in only}
    var_band = {k: x * a.scale ** 2 for k, x in noise_est.variances(sp, f_max).items() if k in only}
    nt = N * sp.t

    def in_c(var: float) -> float:
        return noise_est.SIGMAS * math.sqrt(var) / nt / abs(sp.slope)

    tgrid = np.arange(int(math.ceil(tstop / a.dt)) + 2) * a.dt
    jobs: list[tuple[int, Path]] = []
    for r in range(a.runs):
        fine = np.vstack([draw(rng, p, FINE_POINTS, gain) for p in fine_powers])[:, : tgrid.size]
        tc = (starts[r] + tgrid) / DT_COARSE
        k0 = np.floor(tc).astype(np.int64)
        frac = tc - k0
        low = coarse[:, k0 % nc] * (1 - frac) + coarse[:, (k0 + 1) % nc] * frac
        rec = weight * (low + fine)
        run = out / f"run_{r:03d}"
        run.mkdir(exist_ok=True)
        np.savetxt(run / "noise.txt", np.column_stack([tgrid, rec.T]), fmt="%.6e")
        (run / "run.sp").write_text(deck(d, tstop, a.dt))
        jobs.append((r, run))

    env = dict(os.environ, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1")
    pending, running, failed = list(jobs), [], []
    while pending or running:
        while pending and len(running) < a.jobs:
            _, run = pending.pop(0)
            fh = open(run / "run.log", "w")
            running.append((subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, env=env,
                                             stdout=fh, stderr=subprocess.STDOUT), run, fh))
        p, run, fh = running.pop(0)
        p.wait()
        fh.close()
        text = (run / "run.log").read_text(errors="replace")
        if p.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|Timestep too small", text, re.M | re.I):
            failed.append(f"{run.name}: ngspice failed, see its run.log")
        print(f"{run.name} done", flush=True)

    rows = []
    for r, run in jobs:
        try:
            rows.append((r, starts[r], t64(run, vcore)))
        except period.WaveformError as e:
            failed.append(f"{run.name}: {e}")
    with open(out / "runs.csv", "w") as f:
        f.write("run,window_start_s,t64_s\n")
        for r, s, t in rows:
            f.write(f"{r},{s:.9f},{t:.12e}\n")
    if failed or len(rows) < 3:
        print("noise_tran.py: runs failed: " + "; ".join(failed), file=sys.stderr)
        return 1

    m = len(rows)
    ts = np.array([t for _, _, t in rows])
    sd = float(np.std(ts, ddof=1))
    lo = sd * math.sqrt((m - 1) / chi2_quantile(0.975, m - 1))
    hi = sd * math.sqrt((m - 1) / chi2_quantile(0.025, m - 1))
    rms = np.sqrt(np.mean(coarse ** 2, axis=1))
    lines = [
        f"runs = {m}",
        f"seed = {a.seed}",
        f"band_hz = {F_LOW:g} .. {f_max:.4g} (split at {f_split:.4g})",
        f"t64_mean_us = {ts.mean() * 1e6:.5f}",
        f"t64_sigma_ns = {sd * 1e9:.3f}",
        f"measured_3sigma_c = {in_c(sd * sd):.5f}",
        f"measured_3sigma_c_ci95 = {in_c(lo * lo):.5f} .. {in_c(hi * hi):.5f}",
        f"sources = {a.only} at {a.scale:g} times their spectra's amplitude",
        f"estimate_band_3sigma_c = {in_c(sum(var_band.values())):.5f} ("
        + ", ".join(f"{k} {in_c(x):.5f}" for k, x in var_band.items()) + ")",
        f"estimate_full_3sigma_c = {in_c(sum(var_full.values())):.5f} ("
        + ", ".join(f"{k} {in_c(x):.5f}" for k, x in var_full.items()) + ")",
        "coarse_rms = " + " ".join(f"{n} {x:.4g}" for n, x in zip(CHANNELS, rms)) + " (before the weights)",
    ]
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
