#!/usr/bin/env python3
"""The model bench: block sweeps, the fit, the SystemVerilog model in Icarus and the whole
sensor in ngspice, at one corner (a signoff command bench)."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import curve  # noqa: E402
import period  # noqa: E402
import readout  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KQ = 1.380649e-23 / 1.602176634e-19
KELVIN = 273.15
THN = 300.15
LN20 = math.log(20.0)

# block sweeps
TEMPS = [-40.0, -12.5, 15.0, 42.5, 70.0, 97.5, 125.0]
# model against transistors: the row's three, then 0 C and the upper trim point
CHECK_TEMPS = [-40.0, 27.0, 125.0, 0.0, 110.0]
TAGS = {-40.0: "cold", 27.0: "room", 125.0: "hot", 0.0: "zero", 110.0: "trim"}
# trimmed error
CURVE_TEMPS = [float(t) for t in range(0, 126)]

EN_DC = 2e-6        # en_lv in model_dc and model_ramps
EN_WHOLE = 5e-6     # en_lv in model_whole
TAIL = 4            # periods that make a steady period
NGSPICE_TIMEOUT = 1200


class BenchError(Exception):
    """A run or a measurement that gave no figure."""


# ---- runs ----------------------------------------------------------------------------------

def env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run this as the model bench under signoff")
    return v


def make_deck(body: Path, params: dict[str, float], temp_c: float, title: str) -> str:
    """The corner's header, the cells, tareperiod's netlist, then the deck below its title."""
    lines = [f"* {title}",
             f".include {env('SIGNOFF_HEADER')}",
             f".include {env('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'netlist' / 'tareperiod.spice'}",
             f".temp {temp_c:g}"]
    lines += [f".param {k} = {v:.9g}" for k, v in params.items()]
    text = body.read_text().splitlines()
    if not text or not text[0].startswith("*"):
        raise BenchError(f"{body}: no title line")
    return "\n".join(lines + text[1:]) + "\n"


def ngspice(work: Path, name: str, deck: str, out: str) -> Path:
    work.mkdir(parents=True, exist_ok=True)
    sp = work / f"{name}.sp"
    sp.write_text(deck)
    log = work / f"{name}.log"
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", sp.name], cwd=work, stdout=f, stderr=subprocess.STDOUT,
                           timeout=NGSPICE_TIMEOUT)
    text = log.read_text(errors="replace")
    if r.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|doAnalyses", text, re.M | re.I):
        raise BenchError(f"ngspice failed on {sp} (exit {r.returncode}); see {log}")
    res = work / out
    if not res.is_file():
        raise BenchError(f"{sp} wrote no {out}; see {log}")
    return res


def table(path: Path) -> dict[str, np.ndarray]:
    w = period.read_wrdata(path)
    cols = {"time": np.array(w.t)}
    for n in w.names:
        cols[n] = np.array(w[n])
    return cols


def at(d: dict[str, np.ndarray], name: str, t: float) -> float:
    return float(np.interp(t, d["time"], d[name]))


def mean_window(d: dict[str, np.ndarray], name: str, t0: float, t1: float) -> float:
    tg = np.linspace(t0, t1, 401)
    return float(np.mean(np.interp(tg, d["time"], d[name])))


def crossing(t: np.ndarray, v: np.ndarray, level: float, after: float, rising: bool | None = None) -> float:
    for tc, dirn in period.crossings(list(t), list(v), level):
        if tc >= after and (rising is None or (dirn > 0) == rising):
            return tc
    raise BenchError(f"no crossing of {level:.4g} after {after:.4g} s")


def integral(d: dict[str, np.ndarray], name: str, t0: float, t1: float, base=None) -> float:
    """Integral of a column from t0 to t1, less a base line (numpy poly1d) if given."""
    t, y = d["time"], d[name]
    m = (t > t0) & (t < t1)
    tg = np.concatenate(([t0], t[m], [t1]))
    yg = np.interp(tg, t, y)
    if base is not None:
        yg = yg - base(tg)
    return float(np.trapezoid(yg, tg))


# ---- block sweeps ----------------------------------------------------------------------------

def vbe_estimate(temp_c: float) -> float:
    """Vbe of one npn13G2 unit at about I0, for the held levels only."""
    return 0.664 - 1.6e-3 * (temp_c - 27.0)


@dataclass
class Sweep:
    temp_c: float
    i0: float = 0.0
    t_i90: float = 0.0
    t_first: float = 0.0
    v_first: float = 0.0
    dv_first: float = 0.0
    iboost: float = 0.0
    idd_on: float = 0.0
    idd_off: float = 0.0
    vh_dc: float = 0.0
    vl_dc: float = 0.0
    src: list[tuple[float, float]] = field(default_factory=list)
    snk: list[tuple[float, float]] = field(default_factory=list)
    vh: float = 0.0
    vl: float = 0.0
    isrc: float = 0.0
    isnk: float = 0.0
    c_r: float = 0.0
    c_f: float = 0.0
    e_r: float = 0.0
    e_f: float = 0.0
    td_r: float = 0.0
    td_f: float = 0.0
    q_dd: float = 0.0


def sweep_dc(work: Path, s: Sweep) -> tuple[float, float, float]:
    vbe = vbe_estimate(s.temp_c)
    vlo, vmid, vhi = vbe - 0.06, 1.5 * vbe, 2 * vbe + 0.06
    deck = make_deck(ROOT / "benches" / "model_dc.sp", {"vlo": vlo, "vmid": vmid, "vhi": vhi},
                     s.temp_c, f"model_dc at {s.temp_c:g} C")
    d = table(ngspice(work, "model_dc", deck, "model_dc.txt"))
    s.i0 = at(d, "i0", 13.9e-6)
    if not 0.2e-6 < s.i0 < 5e-6:
        raise BenchError(f"model_dc at {s.temp_c:g} C: I0 = {s.i0:.4g} A, no running core")
    on = d["time"] <= 13.9e-6
    s.t_i90 = period.last_crossing_up(list(d["time"][on]), list(d["i0"][on]), 0.9 * s.i0, EN_DC) - EN_DC
    # source current flows out of the mirror into Vvc
    s.snk = [(vmid, -at(d, "ivc", 8.98e-6)), (vlo, -at(d, "ivc", 9.98e-6)), (vhi, -at(d, "ivc", 10.98e-6))]
    s.src = [(vlo, at(d, "ivc", 11.98e-6)), (vmid, at(d, "ivc", 12.98e-6)), (vhi, at(d, "ivc", 13.98e-6))]
    s.iboost = at(d, "ivc", 7.98e-6) - s.src[1][1]
    s.idd_on = 0.5 * (at(d, "idd", 8.98e-6) + at(d, "idd", 12.98e-6))
    s.idd_off = at(d, "idd", 15.98e-6)
    s.vh_dc, s.vl_dc = at(d, "vh", 13.98e-6), at(d, "vl", 13.98e-6)
    return vlo, vmid, vhi


def sweep_first(work: Path, s: Sweep) -> None:
    """The first trip: the comparator wakes high, then falls as vc meets vh."""
    deck = make_deck(ROOT / "benches" / "model_first.sp", {}, s.temp_c, f"model_first at {s.temp_c:g} C")
    d = table(ngspice(work, "model_first", deck, "model_first.txt"))
    vdd = float(env("SIGNOFF_VDD"))
    t = d["time"]
    wake = crossing(t, d["vup"], vdd / 2, EN_DC, rising=True)
    trip = crossing(t, d["vup"], vdd / 2, wake, rising=False)
    s.t_first = trip - EN_DC
    s.v_first = at(d, "vc", trip)


def mean_current(points: list[tuple[float, float]], v0: float, v1: float) -> float:
    """Mean over v0..v1 of the quadratic through three held points."""
    vs, cs = zip(*sorted(points))
    p = np.poly1d(np.polyfit(vs, cs, 2))
    P = np.polyint(p)
    return float((P(v1) - P(v0)) / (v1 - v0))


def sweep_ramps(work: Path, s: Sweep) -> None:
    c_est = 2.05e-12
    i_mid = sorted(s.src)[1][1]
    sr = i_mid / c_est
    t0 = EN_DC + max(4e-6, 3 * s.t_i90)
    deck = make_deck(ROOT / "benches" / "model_ramps.sp",
                     {"vl": s.vl_dc, "vh": s.vh_dc, "sr": sr, "t0": t0},
                     s.temp_c, f"model_ramps at {s.temp_c:g} C")
    d = table(ngspice(work, "model_ramps", deck, "model_ramps.txt"))
    vdd = float(env("SIGNOFF_VDD"))
    t, vc, up = d["time"], d["vc"], d["vup"]
    lo = s.vl_dc - 0.08
    t1 = t0 + (s.vh_dc - 0.03 - lo) / sr
    t4 = t1 + 0.06 / (sr / 20) + 0.3e-6 + (s.vh_dc - s.vl_dc) / sr
    t8 = t4 + 0.06 / (sr / 20) + 0.3e-6 + 0.05 / sr + 0.5e-6
    t12 = t8 + (s.vh_dc + 0.25 - lo) / sr + 0.3e-6 + 0.17 / sr + 0.5e-6
    # trip points: up falls at the upper one, rises at the lower one
    s.vh = at(d, "vc", crossing(t, up, vdd / 2, t1, rising=False))
    s.vl = at(d, "vc", crossing(t, up, vdd / 2, t4, rising=True))
    vsw = s.vh - s.vl
    if not 0.3 < vsw < 1.0:
        raise BenchError(f"model_ramps at {s.temp_c:g} C: trip points {s.vl:.4f} and {s.vh:.4f} V")
    s.isrc = mean_current(s.src, s.vl, s.vh)
    s.isnk = mean_current(s.snk, s.vl, s.vh)
    # rising edge: i(Vvc) = i_mirror - C dv/dt
    vmid = 0.5 * (s.vl + s.vh)
    ta = crossing(t, vc, s.vl, t8, rising=True)
    tc = crossing(t, vc, s.vh, t8, rising=True)
    q = integral(d, "ivc", ta, tc)
    s.c_r = (s.isrc * (tc - ta) - q) / vsw
    s.e_r, s.td_r, qdd_r = edge(d, tc, sr, False, crossing(t, vc, vmid, t8, rising=True))
    # falling edge: i(Vvc) = i_mirror + C |dv/dt|
    ta = crossing(t, vc, s.vh, t12, rising=False)
    tc = crossing(t, vc, s.vl, t12, rising=False)
    q = integral(d, "ivc", ta, tc)
    s.c_f = (q + s.isnk * (tc - ta)) / vsw
    s.e_f, s.td_f, qdd_f = edge(d, tc, sr, True, crossing(t, vc, vmid, t12, rising=False))
    s.q_dd = qdd_r + qdd_f
    s.dv_first = s.vh - s.v_first

def edge(d: dict[str, np.ndarray], tc: float, sr: float, falling: bool,
         t_mid: float) -> tuple[float, float, float]:
    """Excess charge on vc after the trip point, the delay to the current's reversal, and the
    excess VDD charge of the edge. The current after the edge is a line fitted 60 to 180 mV past
    the trip point, where the new phase runs still. The VDD charge also counts the approach, from
    vc at mid-swing (t_mid) to the trip: the comparator's first stage leaves saturation there
    and the supply current dips below the held level that idd_on takes."""
    t = d["time"]
    ta, tb = tc + 0.06 / sr, tc + 0.18 / sr
    m = (t > ta) & (t < tb)
    if m.sum() < 5:
        raise BenchError(f"too few points after the edge at {tc:.6g} s")
    after = np.poly1d(np.polyfit(t[m], d["ivc"][m], 1))
    e = integral(d, "ivc", tc, tb, after)
    e = -e if falling else e
    before = at(d, "ivc", tc)
    half = 0.5 * (before + after(tc))
    td = crossing(t, d["ivc"], half, tc) - tc
    m0 = (t > tc - 0.3 / sr) & (t < tc - 0.02 / sr)
    dd_after = np.poly1d(np.polyfit(t[m], d["idd"][m], 1))
    qdd = integral(d, "idd", tc, tb, dd_after)
    qdd += integral(d, "idd", t_mid, tc) - at(d, "idd", t_mid) * (tc - t_mid)
    if m0.sum() < 2:
        raise BenchError(f"too few points before the edge at {tc:.6g} s")
    return e, td, qdd


# ---- fit -----------------------------------------------------------------------------------

def kit_npn(name: str) -> float:
    """A parameter of npn13G2's VBIC model card in the kit."""
    p = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"
    if not p.is_file():
        raise BenchError(f"{p}: no npn13G2 model card")
    text = p.read_text(errors="replace")
    card = re.search(r"\.model\s+npn13G2_NX_vbic\b(.*?)(?=\n\s*\.model|\Z)", text, re.S)
    m = card and re.search(rf"\n\+\s*{name}\s*=\s*([0-9.eE+-]+)", card.group(1))
    if not m:
        raise BenchError(f"{p}: no {name} in npn13G2_NX_vbic")
    return float(m.group(1))


def lsq(cols: list[np.ndarray], y: np.ndarray) -> np.ndarray:
    a = np.column_stack(cols)
    x, *_ = np.linalg.lstsq(a, y, rcond=None)
    return x


def fit(sw: list[Sweep]) -> tuple[dict[str, float], dict[str, float]]:
    """The model's parameters, and each law's largest relative residual."""
    th = np.array([s.temp_c + KELVIN for s in sw])
    dT = np.array([s.temp_c - 27.0 for s in sw])
    ut = KQ * th
    one = np.ones_like(dT)
    i0 = np.array([s.i0 for s in sw])
    p: dict[str, float] = {}
    res: dict[str, float] = {}

    # UT ln 20 = R0 I0 (1 + TC1 d + TC2 d^2) - VOS, linear in R0, R0 TC1, R0 TC2, VOS
    r0, r1, r2, vos = lsq([i0, i0 * dT, i0 * dT ** 2, -one], ut * LN20)
    p.update(R0=r0, TC1=r1 / r0, TC2=r2 / r0, VOS=vos)
    i0_fit = (ut * LN20 + vos) / (r0 + r1 * dT + r2 * dT ** 2)
    res["i0"] = float(np.max(np.abs(i0_fit / i0 - 1)))

    for name, key in (("isrc", "KSRC"), ("isnk", "KSNK")):
        k = np.array([getattr(s, name) for s in sw]) / i0
        a, b, c = lsq([one, dT, dT ** 2], k)
        p[key + "0"], p[key + "1"], p[key + "2"] = a, b, c
        res[name] = float(np.max(np.abs((a + b * dT + c * dT ** 2) / k - 1)))

    # Vsw = NF UT ln(I0 / IS(theta)), IS = IS0 (theta/THN)^(XIS/NF) exp(-EA (1 - theta/THN) / (NF UT)):
    # a curve fit in the Vbe law's form. Vsw is vh - vl with the comparator's offsets in it, so
    # XIS and EA come out near -1 correlated and away from the kit's; with XIS held at the kit's
    # value the law leaves 0.15 % of Vsw, half the period's budget.
    nf = kit_npn("nf")
    vsw = np.array([s.vh - s.vl for s in sw])
    a, xis, ea = lsq([ut, -ut * np.log(th / THN), 1 - th / THN], vsw - nf * ut * np.log(i0))
    p.update(NF=nf, IS0=math.exp(-a / nf), XIS=xis, EA=ea)
    vsw_fit = nf * ut * np.log(i0) + a * ut - xis * ut * np.log(th / THN) + ea * (1 - th / THN)
    res["vsw"] = float(np.max(np.abs(vsw_fit / vsw - 1)))

    def poly(key: str, y: np.ndarray, deg: int, names: list[str]) -> None:
        c = lsq([dT ** k for k in range(deg + 1)], y)
        for n, v in zip(names, c):
            p[n] = float(v)
        yf = sum(v * dT ** k for k, v in enumerate(c))
        res[key] = float(np.max(np.abs(yf - y)) / np.max(np.abs(y)))

    poly("c_r", np.array([s.c_r for s in sw]), 1, ["CR0", "CR1"])
    poly("c_f", np.array([s.c_f for s in sw]), 1, ["CF0", "CF1"])
    poly("td_r", np.array([s.td_r for s in sw]), 2, ["TDR0", "TDR1", "TDR2"])
    poly("td_f", np.array([s.td_f for s in sw]), 2, ["TDF0", "TDF1", "TDF2"])
    poly("q_r", np.array([s.e_r - (s.isrc + s.isnk) * s.td_r for s in sw]), 2, ["QR0", "QR1", "QR2"])
    poly("q_f", np.array([s.e_f - (s.isrc + s.isnk) * s.td_f for s in sw]), 2, ["QF0", "QF1", "QF2"])
    poly("t_core", np.array([s.t_i90 for s in sw]), 2, ["TCORE0", "TCORE1", "TCORE2"])
    poly("t_first", np.array([s.t_first for s in sw]), 2, ["TF0", "TF1", "TF2"])
    poly("dv_first", np.array([s.dv_first for s in sw]), 2, ["DVF0", "DVF1", "DVF2"])
    poly("boost", np.array([s.iboost for s in sw]) / i0, 1, ["KB0", "KB1"])

    # idd = IDDK I0 + IDD0 + QDD / T, with IDD0 >= 0 (through the origin where it fits below)
    idd = np.array([s.idd_on for s in sw])
    k, c = lsq([i0, one], idd)
    if c < 0:
        k, c = float(lsq([i0], idd)[0]), 0.0
    p.update(IDDK=k, IDD0=c, QDD=float(np.mean([s.q_dd for s in sw])))
    res["idd"] = float(np.max(np.abs((k * i0 + c) / idd - 1)))
    p["IOFF"] = float(np.max([s.idd_off for s in sw]))
    return p, res


def write_params(path: Path, p: dict[str, float]) -> None:
    lines = [f"# fitted by tools/model_bench.py at corner {env('SIGNOFF_CORNER')}"]
    lines += [f"{k} {v:.12e}" for k, v in p.items()]
    path.write_text("\n".join(lines) + "\n")


# ---- the SystemVerilog model -----------------------------------------------------------------

def run_model(work: Path, params: Path, temps: list[float], waves: bool) -> dict[float, dict[str, float]]:
    vvp = work / "tareperiod_model.vvp"
    if not vvp.is_file():
        r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model/tareperiod_model.sv"),
                            str(ROOT / "model/tareperiod_model_tb.sv")], capture_output=True, text=True)
        if r.returncode != 0:
            raise BenchError(f"iverilog failed: {r.stderr.strip()}")
    tag = "check" if waves else "curve"
    tf = work / f"temps_{tag}.txt"
    tf.write_text("".join(f"{t:g}\n" for t in temps))
    out = work / f"model_{tag}.txt"
    cmd = ["vvp", "-n", str(vvp), f"+params={params}", f"+temps={tf}", f"+out={out}",
           f"+vdd={env('SIGNOFF_VDD')}"]
    if waves:
        wd = work / "waves"
        wd.mkdir(exist_ok=True)
        cmd.append(f"+waves={wd}")
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    (work / f"model_{tag}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in (r.stdout + r.stderr) or not out.is_file():
        raise BenchError(f"the model's run failed; see {work / f'model_{tag}.log'}")
    rows: dict[float, dict[str, float]] = {}
    for ln in out.read_text().splitlines():
        f = ln.split()
        if len(f) != 6:
            raise BenchError(f"{out}: unreadable line {ln!r}")
        v = [float(x) for x in f]
        rows[v[0]] = dict(period=v[1], idd=v[2], main=v[3], delay=v[4], charge=v[5])
    if sorted(rows) != sorted(temps):
        raise BenchError(f"{out}: the model gave {len(rows)} temperatures of {len(temps)}")
    return rows


def model_start(work: Path, temp_c: float, vdd: float) -> float:
    w = period.read_wrdata(work / "waves" / f"wave_{temp_c:g}.txt")
    os.environ["SIGNOFF_TEMP"] = f"{temp_c:g}"
    try:
        t_start, *_ = period.start_figures(w, 2e-6, vdd, TAIL)
    finally:
        os.environ["SIGNOFF_TEMP"] = env_temp
    return t_start


# ---- the whole sensor ----------------------------------------------------------------------

def whole(work: Path, temp_c: float, t_model: float, ts_model: float,
          vdd: float) -> tuple[float, float, float, float, float]:
    """Period, start-up time, supply current, its peak and the VDD charge of one comparator edge
    of the whole sensor at one temperature. The run lasts the model's start-up and period, with
    margin."""
    tstop = EN_WHOLE + 1.5 * ts_model + (TAIL + 3) * 1.1 * t_model
    deck = make_deck(ROOT / "benches" / "model_whole.sp", {"tstop": tstop}, temp_c,
                     f"model_whole at {temp_c:g} C")
    w = period.read_wrdata(ngspice(work, "model_whole", deck, "model_whole.txt"))
    os.environ["SIGNOFF_TEMP"] = f"{temp_c:g}"
    try:
        t_start, _, _, _, steady = period.start_figures(w, EN_WHOLE, vdd, TAIL)
    except period.NotStarted as e:
        raise BenchError(f"the whole sensor at {temp_c:g} C did not start: {e}") from None
    finally:
        os.environ["SIGNOFF_TEMP"] = env_temp
    edges = [e for e in period.crossings(w.t, w["up"], vdd / 2) if e[0] >= EN_WHOLE]
    rises, _ = period.rising_periods(edges[1:] if edges and edges[0][1] > 0 else edges)
    idd = period.mean_over_periods(w.t, w["idd"], rises[-(TAIL + 1)], rises[-1])
    d = {"time": np.array(w.t), "idd": np.array(w["idd"])}
    tail = [tc for tc, _ in edges if rises[-(TAIL + 1)] <= tc < rises[-1]]
    peak = float(np.max(d["idd"][(d["time"] >= rises[-(TAIL + 1)]) & (d["time"] <= rises[-1])]))
    # each edge's charge over the level 60 ns after it, from 10 ns before
    qs = [integral(d, "idd", tc - 10e-9, tc + 60e-9) - at(d, "idd", tc + 60e-9) * 70e-9 for tc in tail]
    if not qs:
        raise BenchError(f"the whole sensor at {temp_c:g} C: no edge in its last periods")
    return steady, t_start, idd, peak, max(qs)


# ---- main ----------------------------------------------------------------------------------

env_temp = os.environ.get("SIGNOFF_TEMP", "")


def main() -> int:
    out = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    sweeps = []
    for tc in TEMPS:
        s = Sweep(tc)
        work = out / f"t{tc:g}"
        sweep_dc(work, s)
        sweep_first(work, s)
        sweep_ramps(work, s)
        sweeps.append(s)
        print(f"sweep {tc:g} C: I0 {s.i0 * 1e6:.5f} uA, Isrc {s.isrc * 1e6:.5f}, Isnk {s.isnk * 1e6:.5f}, "
              f"VL {s.vl:.5f} V, VH {s.vh:.5f} V, Cr {s.c_r * 1e12:.5f} pF, Cf {s.c_f * 1e12:.5f} pF, "
              f"td_r {s.td_r * 1e9:.3f} ns, td_f {s.td_f * 1e9:.3f} ns, E_r {s.e_r * 1e15:.3f} fC, "
              f"E_f {s.e_f * 1e15:.3f} fC, t_i90 {s.t_i90 * 1e6:.3f} us, t_first {s.t_first * 1e6:.3f} us, V1 {s.v_first:.4f} V, Iboost {s.iboost * 1e6:.4f} uA, "
              f"Idd {s.idd_on * 1e6:.3f} uA, Qdd {s.q_dd * 1e15:.2f} fC", flush=True)
    p, res = fit(sweeps)
    for k, v in res.items():
        print(f"fit_resid_{k}_pct = {100 * v:.4f}")
    print(f"Vbe law, a curve fit: XIS {p['XIS']:.3f}, EA {p['EA']:.4f} eV; the kit's npn13G2: "
          f"XIS {kit_npn('xis'):.3f}, EA {kit_npn('ea'):.4f} eV")
    params = out / "model.params"
    write_params(params, p)

    check = run_model(out, params, CHECK_TEMPS, waves=True)
    curve_rows = run_model(out, params, CURVE_TEMPS, waves=False)

    errs, start_errs, idd_errs = {}, {}, {}
    for tc in CHECK_TEMPS:
        m = check[tc]
        ts_m = model_start(out, tc, vdd)
        t_tr, ts_tr, idd_tr, peak_tr, qe_tr = whole(out / f"whole{tc:g}", tc, m["period"], ts_m, vdd)
        e = 100 * (m["period"] / t_tr - 1)
        es = 100 * (ts_m / ts_tr - 1)
        ei = 100 * (m["idd"] / idd_tr - 1)
        errs[tc] = e
        start_errs[tc] = es
        idd_errs[tc] = ei
        tag = TAGS[tc]
        print(f"period_{tag}_us = {t_tr * 1e6:.5f}")
        print(f"model_period_{tag}_us = {m['period'] * 1e6:.5f}")
        print(f"t_start_{tag}_us = {ts_tr * 1e6:.4f}")
        print(f"model_t_start_{tag}_us = {ts_m * 1e6:.4f}")
        print(f"idd_{tag}_ua = {idd_tr * 1e6:.4f}")
        print(f"model_idd_{tag}_ua = {m['idd'] * 1e6:.4f}")
        print(f"idd_peak_{tag}_ua = {peak_tr * 1e6:.1f}")
        print(f"q_edge_{tag}_pc = {qe_tr * 1e12:.4f}")
        tot = m["period"]
        print(f"share_main_{tag}_pct = {100 * m['main'] / tot:.4f}")
        print(f"share_delay_{tag}_pct = {100 * m['delay'] / tot:.4f}")
        print(f"share_charge_{tag}_pct = {100 * m['charge'] / tot:.4f}")

    def worst(xs: list[float]) -> float:
        return max(abs(x) for x in xs)

    ends = (-40.0, 27.0, 125.0)
    print(f"model_err_pct = {worst([errs[t] for t in ends]):.4f}")
    print(f"model_err_mid_pct = {worst([errs[t] for t in (0.0, 110.0)]):.4f}")
    print(f"model_start_err_pct = {worst([start_errs[t] for t in ends]):.3f}")
    print(f"model_idd_err_pct = {worst([idd_errs[t] for t in ends]):.3f}")

    tab = out / "model_curve.txt"
    tab.write_text("".join(f"{t:g} {curve_rows[t]['period']:.12e}\n" for t in CURVE_TEMPS))
    r = curve.errors(curve.read_table(tab), readout.T_NOM_US * 1e-6)
    print(f"trim_worst_at_c = {r.trim_worst_at_c:g}")
    print(f"trim_err_c = {r.trim_err_c:.4f}")
    print(f"untrim_err_c = {r.untrim_err_c:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, period.WaveformError, curve.CurveError, subprocess.TimeoutExpired) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
