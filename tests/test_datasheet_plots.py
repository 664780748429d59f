"""Known-answer tests of tools/datasheet_plots.py."""

from __future__ import annotations

import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "tools" / "datasheet_plots.py"
sys.path.insert(0, str(ROOT / "tools"))

import curve  # noqa: E402
import datasheet_plots as dp  # noqa: E402

PNGS = ["datasheet_transfer.png", "datasheet_trim_error.png", "datasheet_timing.png"]
PNG_SIG = b"\x89PNG\r\n\x1a\n"

# corner laws: R and Vbe off so that each corner's trimmed error differs
LAWS = {"tt": curve.NOMINAL, "slow": curve.Law(r_scale=1.25, dvbe27=0.02),
        "fast": curve.Law(r_scale=0.75, dvbe27=-0.02)}

# one conversion: tclk 31.25 ns, start taken at 2.0625 us, 640 clocks of settling, osc_lv of
# 2.8 us from 5.1 us, COUNT seen 2.5 clocks after each osc_lv rise, 32 clocks of power-down
TCLK = 31.25e-9
T_EN = 2.0625e-6
P_OSC = 2.8e-6
T_OSC0 = 5.1e-6
SYNC = 2.5 * TCLK
T_COUNT_OSC = T_OSC0 + 7 * P_OSC  # the first osc_lv rise after settling, 24.7 us
T_COUNT = T_COUNT_OSC + SYNC
T_END = T_COUNT_OSC + 4 * P_OSC + SYNC
T_OFF = T_END + 32 * TCLK
TSTOP = 40e-6
VCORE = 1.2
EDGE = 1e-9


# ---- synthetic inputs ----------------------------------------------------------------------

def curve_lines(law: curve.Law) -> list[str]:
    """As tools/model_records.py writes them."""
    rows = [(float(t), float(f"{curve.period_s(t, law):.9e}")) for t in range(-40, 126)]
    codes = {t: curve.code_of(p) for t, p in rows}
    tr = curve.trim((27.0, codes[27.0]), (110.0, codes[110.0]))
    return ["# temp_c period_s code64 trimmed_reading_c (synthetic, tests/test_datasheet_plots.py)"] + [
        f"{t:g} {p:.9e} {codes[t]} {curve.reading(codes[t], tr):.4f}" for t, p in rows]


def write_curves(d: Path) -> Path:
    d.mkdir(parents=True, exist_ok=True)
    for c, law in LAWS.items():
        (d / f"curve_{c}.txt").write_text("\n".join(curve_lines(law)) + "\n")
    return d


def pwl(t: float, pulses: list[tuple[float, float]]) -> float:
    """VCORE inside any (rise, fall) pulse, with 1 ns ramps."""
    for a, b in pulses:
        if a <= t <= b + EDGE:
            up = min(1.0, (t - a) / EDGE)
            down = min(1.0, max(0.0, (t - b) / EDGE))
            return VCORE * (up - down)
    return 0.0


def conv4_signals(periods: int = 4, cnt_inverted: bool = False, t_count_osc: float = T_COUNT_OSC,
                  sync: float = SYNC) -> dict[str, list[tuple[float, float]]]:
    t_count, t_end = t_count_osc + sync, t_count_osc + periods * P_OSC + sync
    osc0 = t_count_osc - 7 * P_OSC
    rises = [osc0 + k * P_OSC for k in range(20) if osc0 + k * P_OSC < t_end]
    cnt = [(t_count, t_end)] if not cnt_inverted else [(0.0, t_count), (t_end, TSTOP)]
    return {"osc": [(r, r + P_OSC / 2) for r in rises], "cnt": cnt,
            "en": [(T_EN, t_end)], "dn": [(t_end, t_end + TCLK)],
            "bsy": [(0.16e-6, 1.16e-6), (T_EN, t_end + 32 * TCLK)]}


def write_conv4(d: Path, signals=None, columns=("osc", "cnt", "en", "dn", "bsy"),
                log: str = "code = 1434\ndone_seen = 1\nerr = 0\ntstop_s = 4e-05\n") -> Path:
    d.mkdir(parents=True, exist_ok=True)
    sig = conv4_signals() if signals is None else signals
    ts = {0.0, TSTOP}
    for pulses in sig.values():
        for a, b in pulses:
            ts |= {a, a + EDGE, b, b + EDGE}
    ts = sorted(t for t in ts if 0 <= t <= TSTOP)
    rows = [" time " + " ".join(columns)]
    rows += [" ".join(f"{x:.12e}" for x in [t] + [pwl(t, sig[c]) for c in columns]) for t in ts]
    (d / "conv4.txt").write_text("\n".join(rows) + "\n")
    (d / "run.log").write_text(log)
    return d


def run(tmp_path: Path, curves: Path | None = None, conv4: Path | None = None, out: Path | None = None,
        run_curves: str = "synthetic curves", run_conv4: str = "synthetic conv4"):
    curves = write_curves(tmp_path / "curves") if curves is None else curves
    conv4 = write_conv4(tmp_path / "conv4") if conv4 is None else conv4
    out = tmp_path / "out" if out is None else out
    out.mkdir(parents=True, exist_ok=True)
    r = subprocess.run([sys.executable, str(PLOTS), "--curves", str(curves), "--conv4", str(conv4),
                        "--run-curves", run_curves, "--run-conv4", run_conv4, "--out", str(out)],
                       capture_output=True, text=True)
    vals = {}
    for ln in r.stdout.splitlines():
        k, v = ln.split("=")
        vals[k.strip()] = v.split()
    return r, vals, out


def png_chunks(data: bytes) -> list[tuple[bytes, bytes]]:
    assert data[:8] == PNG_SIG
    out, i = [], 8
    while i < len(data):
        n, = struct.unpack(">I", data[i:i + 4])
        out.append((data[i + 4:i + 8], data[i + 8:i + 8 + n]))
        i += 12 + n
    return out


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("made")
    r, vals, out = run(tmp)
    assert r.returncode == 0, r.stderr
    return tmp, vals, out


# ---- the PNGs ------------------------------------------------------------------------------

def test_three_small_pngs_of_fixed_size(made):
    _, _, out = made
    for name in PNGS:
        data = (out / name).read_bytes()
        chunks = png_chunks(data)
        assert chunks[0][0] == b"IHDR"
        w, h = struct.unpack(">II", chunks[0][1][:8])
        assert (w, h) == (640, 380)
        assert 5_000 < len(data) < 100_000
        # no software tag, no time
        assert not [c for c, body in chunks if c in (b"tEXt", b"iTXt", b"zTXt", b"tIME")], name


def test_pngs_are_deterministic_and_carry_the_run(made, tmp_path):
    tmp, _, out = made
    r, _, again = run(tmp_path, tmp / "curves", tmp / "conv4", tmp_path / "again")
    assert r.returncode == 0, r.stderr
    r, _, other = run(tmp_path, tmp / "curves", tmp / "conv4", tmp_path / "other",
                      run_curves="model bench, commit 0000000", run_conv4="conv4, commit 0000000")
    assert r.returncode == 0, r.stderr
    for name in PNGS:
        assert (again / name).read_bytes() == (out / name).read_bytes(), name
        assert (other / name).read_bytes() != (out / name).read_bytes(), name


# ---- the curves ----------------------------------------------------------------------------

def file_errors(path: Path, lo: float, hi: float) -> list[tuple[float, float]]:
    rows = [ln.split() for ln in path.read_text().splitlines()[1:]]
    return [(float(f[0]), float(f[3]) - float(f[0])) for f in rows if lo <= float(f[0]) <= hi]


def test_trim_error_is_reading_minus_temperature(made):
    tmp, vals, _ = made
    for c in dp.CORNERS:
        path = tmp / "curves" / f"curve_{c}.txt"
        cv = dp.read_curve(path, c)
        assert dp.trim_errors(cv, 0.0, 125.0) == file_errors(path, 0.0, 125.0)
        assert dp.trim_errors(cv, -40.0, 0.0) == file_errors(path, -40.0, 0.0)
        for tag, (lo, hi) in (("", (0.0, 125.0)), ("_below0", (-40.0, 0.0))):
            e = file_errors(path, lo, hi)
            t, x = max(e, key=lambda r: abs(r[1]))
            assert float(vals[f"trim_err_{c}{tag}_c"][0]) == pytest.approx(x, abs=1e-4)
            assert float(vals[f"trim_err_{c}{tag}_c"][2]) == t


def test_each_corner_keeps_its_own_error(made):
    _, vals, _ = made
    e = {c: abs(float(vals[f"trim_err_{c}_c"][0])) for c in dp.CORNERS}
    # nominal law: the cubic and the code's quantisation; R 25 % and Vbe 20 mV off: about 0.2 C
    assert e["tt"] < 0.05
    assert 0.08 < e["slow"] < 0.3 and 0.08 < e["fast"] < 0.3
    # R high reads cold below the trim points, R low hot
    assert float(vals["trim_err_slow_below0_c"][0]) < -0.2 and float(vals["trim_err_fast_below0_c"][0]) > 0.2


def edit_curve(d: Path, corner: str, fn) -> Path:
    write_curves(d)
    p = d / f"curve_{corner}.txt"
    lines = p.read_text().splitlines()
    p.write_text("\n".join(fn(lines)) + "\n")
    return d


def swap_rows(lines: list[str], a: str, b: str) -> list[str]:
    """Rows a and b with their period, code and reading swapped, temperatures kept."""
    i, j = (next(k for k, ln in enumerate(lines) if ln.split()[0] == t) for t in (a, b))
    out = lines[:]
    out[i] = a + " " + lines[j].split(" ", 1)[1]
    out[j] = b + " " + lines[i].split(" ", 1)[1]
    return out


def replace_row(temp: str, new) -> callable:
    return lambda lines: [new(ln) if ln.split()[0] == temp else ln for ln in lines]


CURVE_FAULTS = {
    "garbled_field": ("slow", replace_row("50", lambda ln: ln.replace(ln.split()[1], "2.4x-06")), "not a number"),
    "three_fields": ("tt", replace_row("50", lambda ln: " ".join(ln.split()[:3])), "3 fields"),
    "no_row": ("fast", lambda lines: [ln for ln in lines if ln.split()[0] != "80"], "1 C steps"),
    "no_comment": ("tt", lambda lines: lines[1:], "comment line"),
    "code_of_another_period": ("slow", replace_row("60", lambda ln: ln.replace(
        f" {ln.split()[2]} ", f" {int(ln.split()[2]) + 2} ")), "is not 64 periods"),
    "reading_off": ("fast", replace_row("100", lambda ln: ln.rsplit(" ", 1)[0] + " 101.2000"), "reads"),
    "rows_reversed": ("tt", lambda lines: [lines[0]] + lines[1:][::-1], "1 C steps"),
    "codes_rise": ("slow", lambda lines: swap_rows(lines, "50", "51"), "does not fall"),
    "empty": ("tt", lambda lines: [], "comment line"),
}


@pytest.mark.parametrize("fault", sorted(CURVE_FAULTS))
def test_bad_curve_fails(tmp_path, fault):
    corner, fn, msg = CURVE_FAULTS[fault]
    r, _, out = run(tmp_path, curves=edit_curve(tmp_path / "curves", corner, fn))
    assert r.returncode == 1
    assert msg in r.stderr and f"curve_{corner}.txt" in r.stderr
    assert not any((out / n).exists() for n in PNGS)


@pytest.mark.parametrize("corner", dp.CORNERS)
def test_missing_corner_fails(tmp_path, corner):
    d = write_curves(tmp_path / "curves")
    (d / f"curve_{corner}.txt").unlink()
    r, _, _ = run(tmp_path, curves=d)
    assert r.returncode == 1
    assert f"no curve for corner {corner}" in r.stderr


def test_missing_folders_fail(tmp_path):
    r, _, _ = run(tmp_path, curves=tmp_path / "none")
    assert r.returncode == 1 and "no such folder" in r.stderr
    r, _, _ = run(tmp_path, conv4=tmp_path / "none")
    assert r.returncode == 1 and "no such conv4 run folder" in r.stderr
    f = tmp_path / "plain"
    f.write_text("")
    r2 = subprocess.run([sys.executable, str(PLOTS), "--curves", str(tmp_path / "curves"), "--conv4",
                         str(tmp_path / "conv4"), "--run-curves", "a", "--run-conv4", "b", "--out", str(f)],
                        capture_output=True, text=True)
    assert r2.returncode == 1 and "no such output folder" in r2.stderr


def test_empty_run_caption_fails(tmp_path):
    r, _, _ = run(tmp_path, run_conv4=" ")
    assert r.returncode == 1 and "--run-conv4 is empty" in r.stderr


# ---- the conversion ------------------------------------------------------------------------

def test_phases_of_one_conversion(made):
    _, vals, _ = made
    half = EDGE / 2 * 1e6  # crossings at mid-ramp
    want = {"en": T_EN, "arm": T_EN + 640 * TCLK, "count": T_COUNT, "count_end": T_END, "done": T_END,
            "off": T_OFF}
    for k, t in want.items():
        got = float(vals[f"{k}_us"][0])
        assert got == pytest.approx(t * 1e6 + half, abs=2e-4), k
    assert float(vals["period_us"][0]) == pytest.approx(2.8, abs=1e-4)
    assert vals["code"] == ["1434"]


def test_phases_in_order_and_apart(made):
    _, vals, _ = made
    t = [float(vals[f"{k}_us"][0]) for k in ("en", "arm", "count", "count_end", "off")]
    assert t == sorted(t)
    assert t[1] - t[0] == pytest.approx(20.0, abs=1e-3)   # settle, 640 clocks
    assert t[3] - t[2] == pytest.approx(11.2, abs=1e-3)   # 4 periods
    assert t[4] - t[3] == pytest.approx(1.0, abs=1e-3)    # power-down, 32 clocks


@pytest.mark.parametrize("col", ["osc", "cnt", "en", "dn", "bsy"])
def test_missing_column_fails(tmp_path, col):
    cols = tuple(c for c in ("osc", "cnt", "en", "dn", "bsy") if c != col)
    r, _, _ = run(tmp_path, conv4=write_conv4(tmp_path / "conv4", columns=cols))
    assert r.returncode == 1
    assert f"no column {col} ({dp.CONV4_COLUMNS[col]})" in r.stderr


def garble(d: Path, fn) -> Path:
    p = d / "conv4.txt"
    lines = p.read_text().splitlines()
    p.write_text("\n".join(fn(lines)) + "\n")
    return d


CONV4_FAULTS = {
    "garbled_line": (lambda d: garble(write_conv4(d), lambda ls: ls[:9] + [ls[9].replace("e", "x", 1)] + ls[10:]),
                     "not a number"),
    "short_line": (lambda d: garble(write_conv4(d), lambda ls: ls[:9] + [ls[9].rsplit(" ", 1)[0]] + ls[10:]),
                   "fields"),
    "truncated": (lambda d: garble(write_conv4(d), lambda ls: ls[:-20]), "truncated"),
    "no_file": (lambda d: (write_conv4(d) / "conv4.txt").unlink() or d, "no such waveform file"),
    "no_log": (lambda d: (write_conv4(d) / "run.log").unlink() or d, "no run log"),
    "err": (lambda d: write_conv4(d, log="code = 0\ndone_seen = 1\nerr = 1\ntstop_s = 4e-05\n"),
            "not a finished conversion"),
    "no_done": (lambda d: write_conv4(d, log="code = 1434\ndone_seen = 0\nerr = 0\ntstop_s = 4e-05\n"),
                "not a finished conversion"),
    "three_periods": (lambda d: write_conv4(d, conv4_signals(periods=3)), "3 osc_lv periods inside COUNT"),
    "five_periods": (lambda d: write_conv4(d, conv4_signals(periods=5)), "5 osc_lv periods inside COUNT"),
    "cnt_inverted": (lambda d: write_conv4(d, conv4_signals(cnt_inverted=True)), "COUNT (cnt): expected one pulse"),
    "no_power_down_end": (lambda d: write_conv4(d, {**conv4_signals(), "bsy": [(0.16e-6, 1.16e-6), (T_EN, TSTOP)]}),
                          "busy does not fall"),
    "count_late": (lambda d: write_conv4(d, conv4_signals(sync=6 * TCLK)), "no osc_lv rise within 4 clocks"),
    "en_never": (lambda d: write_conv4(d, {**conv4_signals(), "en": []}), "en_lv never rises"),
}


@pytest.mark.parametrize("fault", sorted(CONV4_FAULTS))
def test_bad_conv4_fails(tmp_path, fault):
    make, msg = CONV4_FAULTS[fault]
    r, _, out = run(tmp_path, conv4=make(tmp_path / "conv4"))
    assert r.returncode == 1
    assert msg in r.stderr
    assert not any((out / n).exists() for n in PNGS)


def test_settle_longer_than_the_wait_fails(tmp_path):
    r = subprocess.run([sys.executable, str(PLOTS), "--curves", str(write_curves(tmp_path / "c")),
                        "--conv4", str(write_conv4(tmp_path / "v")), "--run-curves", "a", "--run-conv4", "b",
                        "--out", str(tmp_path), "--settle-clks", "800"], capture_output=True, text=True)
    assert r.returncode == 1 and "COUNT begins" in r.stderr and "not after settling ends" in r.stderr


def test_count_from_a_rise_just_before_arm(tmp_path):
    # the rise lands a clock before settling ends and COUNT begins 1.5 clocks after it
    t_arm = T_EN + 640 * TCLK
    r, vals, _ = run(tmp_path, conv4=write_conv4(tmp_path / "conv4", conv4_signals(t_count_osc=t_arm - TCLK)))
    assert r.returncode == 0, r.stderr
    assert float(vals["count_us"][0]) == pytest.approx((t_arm + 1.5 * TCLK + EDGE / 2) * 1e6, abs=2e-4)
    assert float(vals["period_us"][0]) == pytest.approx(2.8, abs=1e-4)
