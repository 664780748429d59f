"""Known-answer tests of the real-number model model/tareperiod_model.sv and its harness."""

from __future__ import annotations

import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
EXAMPLE = MODEL / "example.params"
SOURCES = [MODEL / "tareperiod_model.sv", MODEL / "tareperiod_model_tb.sv"]
TEMPS = [-40.0, 27.0, 125.0]
VDD = 3.3
PERIODS = 8
FS = 1e-15  # the model's time step

K_B = 1.380649e-23
Q_E = 1.602176634e-19


# ---- the equations, independently --------------------------------------------------------------

def read_params(text: str) -> dict[str, float]:
    p = {}
    for ln in text.splitlines():
        ln = ln.split("#")[0].split()
        if ln:
            name, value = ln
            assert name not in p
            p[name] = float(value)
    return p


class Eq:
    def __init__(self, p: dict[str, float], tc: float):
        self.p, self.tc = p, tc
        d = tc - 27.0
        th = tc + 273.15
        ut = K_B * th / Q_E
        r = p["R0"] * (1 + p["TC1"] * d + p["TC2"] * d * d)
        self.i0 = (ut * math.log(20) + p["VOS"]) / r
        self.isrc = self.i0 * (p["KSRC0"] + p["KSRC1"] * d + p["KSRC2"] * d * d)
        self.isnk = self.i0 * (p["KSNK0"] + p["KSNK1"] * d + p["KSNK2"] * d * d)
        isat = p["IS0"] * (th / 300.15) ** (p["XIS"] / p["NF"]) * math.exp(-p["EA"] * (1 - th / 300.15) / (p["NF"] * ut))
        self.vsw = p["NF"] * ut * math.log(self.i0 / isat)
        self.cr = p["CR0"] + p["CR1"] * d
        self.cf = p["CF0"] + p["CF1"] * d
        self.tdr = p["TDR0"] + p["TDR1"] * d + p["TDR2"] * d * d
        self.tdf = p["TDF0"] + p["TDF1"] * d + p["TDF2"] * d * d
        self.qr = p["QR0"] + p["QR1"] * d + p["QR2"] * d * d
        self.qf = p["QF0"] + p["QF1"] * d + p["QF2"] * d * d
        i2 = self.isrc + self.isnk
        self.t_hi = (self.cr * self.vsw + i2 * self.tdf + self.qf) / self.isrc
        self.t_lo = (self.cf * self.vsw + i2 * self.tdr + self.qr) / self.isnk
        self.period = self.t_hi + self.t_lo
        self.main = self.cr * self.vsw / self.isrc + self.cf * self.vsw / self.isnk
        self.delay = i2 * (self.tdr / self.isnk + self.tdf / self.isrc)
        self.charge = self.qr / self.isnk + self.qf / self.isrc
        self.t_core = p["TCORE0"] + p["TCORE1"] * d + p["TCORE2"] * d * d
        self.t_first = p["TF0"] + p["TF1"] * d + p["TF2"] * d * d
        dvf = p["DVF0"] + p["DVF1"] * d + p["DVF2"] * d * d
        self.t_lo_first = (self.cf * max(self.vsw - dvf, 0.0) + i2 * self.tdr + self.qr) / self.isnk
        below = dvf - self.vsw
        iboost = self.i0 * (p["KB0"] + p["KB1"] * d)
        self.t_hi_second = (self.t_hi if below <= 0 else
                            (self.cr * (self.vsw + below) + i2 * self.tdf + self.qf) / (self.isrc + iboost))
        self.idd = p["IDDK"] * self.i0 + p["IDD0"] + p["QDD"] / self.period


# ---- running the harness -----------------------------------------------------------------------

@pytest.fixture(scope="module")
def vvp(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("model") / "tareperiod_model.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(out)] + [str(s) for s in SOURCES],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert out.is_file()
    return out


def run(vvp: Path, d: Path, params: str, temps: list[float] | str = TEMPS, vdd: float = VDD,
        periods: int = PERIODS, waves: bool = False) -> subprocess.CompletedProcess:
    d.mkdir(parents=True, exist_ok=True)
    (d / "p.params").write_text(params)
    (d / "temps.txt").write_text(temps if isinstance(temps, str) else "".join(f"{t}\n" for t in temps))
    args = ["vvp", "-n", str(vvp), f"+params={d / 'p.params'}", f"+temps={d / 'temps.txt'}",
            f"+out={d / 'out.txt'}", f"+vdd={vdd}", f"+periods={periods}"]
    if waves:
        (d / "w").mkdir(exist_ok=True)
        args.append(f"+waves={d / 'w'}")
    return subprocess.run(args, capture_output=True, text=True)


def failed(r: subprocess.CompletedProcess) -> bool:
    return r.returncode != 0 or "FATAL" in r.stdout + r.stderr


def rows(vvp: Path, d: Path, params: str, temps: list[float] = TEMPS, **kw) -> list[dict[str, float]]:
    r = run(vvp, d, params, temps, **kw)
    assert not failed(r), r.stdout + r.stderr
    lines = (d / "out.txt").read_text().splitlines()
    assert len(lines) == len(temps)
    keys = ["temp_c", "period", "idd", "main", "delay", "charge"]
    got = [dict(zip(keys, map(float, ln.split()))) for ln in lines]
    for g, t in zip(got, temps):
        assert len(g) == 6 and g["temp_c"] == t
    return got


def read_wave(path: Path) -> tuple[list[float], list[float], list[float]]:
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["time", "up", "i0"]
    t, up, i0 = [], [], []
    for ln in lines[1:]:
        a, b, c = map(float, ln.split())
        assert not t or a >= t[-1]
        assert b in (0.0, VDD)
        t.append(a), up.append(b), i0.append(c)
    return t, up, i0


def edges(t: list[float], up: list[float], rising: bool) -> list[float]:
    return [t[k] for k in range(1, len(t)) if up[k] != up[k - 1] and (up[k] > up[k - 1]) == rising]


EXAMPLE_TEXT = EXAMPLE.read_text()
EX = read_params(EXAMPLE_TEXT)


def with_params(**changes: float) -> str:
    """The example file with some values changed (each name still once)."""
    out = []
    for ln in EXAMPLE_TEXT.splitlines():
        f = ln.split()
        if f and f[0] in changes:
            ln = f"{f[0]} {changes.pop(f[0])!r}"
        out.append(ln)
    assert not changes
    return "\n".join(out) + "\n"


# A set with every edge and phase unequal, so a swapped edge or a lost term shows.
SKEWED = dict(VOS=2e-3, KSRC0=1.12, KSRC1=4e-4, KSRC2=-2e-6, KSNK0=0.91, KSNK1=-3e-4, KSNK2=3e-6,
              CR0=1.9e-12, CR1=1e-15, CF0=2.3e-12, CF1=-2e-15,
              TDR0=12e-9, TDR1=5e-11, TDR2=1e-12, TDF0=31e-9, TDF1=-8e-11, TDF2=2e-12,
              QR0=40e-15, QR1=1e-16, QR2=-1e-18, QF0=-15e-15, QF1=2e-16, QF2=2e-18,
              TCORE1=-1.5e-8, TCORE2=2e-10, TF1=-4e-9, TF2=1e-11, DVF1=1e-3, DVF2=2e-6, QDD=3e-12)


# ---- known answers -----------------------------------------------------------------------------

def test_example_is_marked_as_an_example():
    assert "example" in EXAMPLE_TEXT.splitlines()[0].lower() and "not a fitted corner" in EXAMPLE_TEXT.splitlines()[0]


@pytest.mark.parametrize("name,params", [("example", EXAMPLE_TEXT), ("skewed", with_params(**SKEWED))])
def test_period_terms_and_idd_are_the_equations(vvp, tmp_path, name, params):
    p = read_params(params)
    for g in rows(vvp, tmp_path, params):
        e = Eq(p, g["temp_c"])
        assert g["period"] == pytest.approx(e.period, rel=1e-9)
        assert g["period"] == pytest.approx(e.main + e.delay + e.charge, rel=1e-9)
        assert g["main"] == pytest.approx(e.main, rel=1e-9)
        assert g["delay"] == pytest.approx(e.delay, rel=1e-9)
        assert g["charge"] == pytest.approx(e.charge, rel=1e-9, abs=1e-21)
        assert g["idd"] == pytest.approx(e.idd, rel=1e-9)


def test_skewed_set_has_every_term():
    e = Eq(read_params(with_params(**SKEWED)), 27.0)
    assert e.charge > 1e-9 and e.delay > 1e-8 and e.t_hi != pytest.approx(e.t_lo, rel=0.05)


def test_period_falls_with_temperature(vvp, tmp_path):
    got = rows(vvp, tmp_path, EXAMPLE_TEXT)
    p = [g["period"] for g in got]
    assert p[0] > p[1] > p[2]
    # about -0.6 to -0.9 %/C near 27 C
    slope = math.log(p[2] / p[0]) / (TEMPS[2] - TEMPS[0])
    assert -0.009 < slope < -0.005


def test_doubling_the_capacitance_doubles_the_main_term(vvp, tmp_path):
    base = rows(vvp, tmp_path / "a", EXAMPLE_TEXT)
    dbl = rows(vvp, tmp_path / "b", with_params(CR0=2 * EX["CR0"], CF0=2 * EX["CF0"]))
    for a, b in zip(base, dbl):
        assert b["main"] == pytest.approx(2 * a["main"], rel=1e-10)
        assert b["delay"] == a["delay"] and b["charge"] == a["charge"]
        assert b["period"] == pytest.approx(2 * a["main"] + a["delay"] + a["charge"], rel=1e-9)


def test_doubling_tdr0_changes_only_the_delay_term(vvp, tmp_path):
    base = rows(vvp, tmp_path / "a", EXAMPLE_TEXT)
    params = with_params(TDR0=2 * EX["TDR0"])
    dbl = rows(vvp, tmp_path / "b", params)
    for a, b in zip(base, dbl):
        e = Eq(read_params(params), a["temp_c"])
        assert b["main"] == a["main"] and b["charge"] == a["charge"]
        # the rising delay is seen by the sink: (Isrc + Isnk) TDR0 / Isnk more, 2 TDR0 here
        assert b["delay"] == pytest.approx(a["delay"] + 2 * EX["TDR0"], rel=1e-9)
        assert b["delay"] == pytest.approx(e.delay, rel=1e-9)
        assert b["period"] == pytest.approx(a["period"] + 2 * EX["TDR0"], rel=1e-9)


# a first trip below VL: no first low phase to speak of, a longer second high phase
EARLY = dict(DVF0=1.0)


@pytest.mark.parametrize("name,params", [("example", EXAMPLE_TEXT), ("skewed", with_params(**SKEWED)),
                                         ("early", with_params(**EARLY))])
def test_wave_file_gives_the_period_and_the_start_up(vvp, tmp_path, name, params):
    p = read_params(params)
    got = rows(vvp, tmp_path, params, waves=True)
    files = sorted(f.name for f in (tmp_path / "w").iterdir())
    assert files == sorted(["wave_-40.txt", "wave_27.txt", "wave_125.txt"])
    for g in got:
        e = Eq(p, g["temp_c"])
        t, up, i0 = read_wave(tmp_path / "w" / f"wave_{g['temp_c']:g}.txt")
        rise, fall = edges(t, up, True), edges(t, up, False)
        assert t[0] == 0.0 and up[0] == 0.0 and i0[0] == 0.0
        assert len(rise) == PERIODS + 5
        # start-up: the comparator wakes high at en, the first charge, I0 from en + t_core
        assert rise[0] == pytest.approx(2e-6, abs=2 * FS)
        assert fall[0] - rise[0] == pytest.approx(e.t_first, abs=2 * FS)
        assert rise[1] - fall[0] == pytest.approx(e.t_lo_first, abs=2 * FS)
        assert fall[1] - rise[1] == pytest.approx(e.t_hi_second, abs=2 * FS)
        if name == "early":
            assert e.t_lo_first < 0.1 * e.t_lo
        assert all(x == 0.0 for x, tt in zip(i0, t) if tt < 2e-6 + e.t_core)
        assert all(x == pytest.approx(e.i0, rel=1e-12) for x, tt in zip(i0, t) if tt > 2e-6 + e.t_core + FS)
        # steady: the same period as the out file, high for t_hi, low for t_lo
        assert (rise[-1] - rise[-1 - PERIODS]) / PERIODS == pytest.approx(g["period"], rel=1e-9)
        assert rise[-1] - fall[-1] == pytest.approx(e.t_lo, abs=2 * FS)
        assert fall[-1] - rise[-2] == pytest.approx(e.t_hi, abs=2 * FS)
    if name == "example":
        assert EX["TCORE1"] == EX["TCORE2"] == EX["TF1"] == EX["TF2"] == 0.0
        for g in got:
            t, up, i0 = read_wave(tmp_path / "w" / f"wave_{g['temp_c']:g}.txt")
            step = [tt for k, tt in enumerate(t) if k and i0[k] != i0[k - 1]]
            assert step[0] == pytest.approx(2e-6 + EX["TCORE0"], abs=2 * FS)


def test_periods_plusarg_sets_the_count(vvp, tmp_path):
    got = rows(vvp, tmp_path, EXAMPLE_TEXT, [27.0], periods=3, waves=True)
    t, up, _ = read_wave(tmp_path / "w" / "wave_27.txt")
    assert len(edges(t, up, True)) == 3 + 5
    assert got[0]["period"] == pytest.approx(Eq(EX, 27.0).period, rel=1e-9)


def test_harness_defaults(vvp, tmp_path):
    (tmp_path / "temps.txt").write_text("27\n")
    (tmp_path / "w").mkdir()
    args = ["vvp", "-n", str(vvp), f"+params={EXAMPLE}", f"+temps={tmp_path / 'temps.txt'}",
            f"+out={tmp_path / 'out.txt'}", f"+waves={tmp_path / 'w'}"]
    r = subprocess.run(args, capture_output=True, text=True)
    assert not failed(r), r.stdout + r.stderr
    t, up, _ = read_wave(tmp_path / "w" / "wave_27.txt")
    assert len(edges(t, up, True)) == 8 + 5 and max(up) == 3.3


# ---- inputs that must fail ---------------------------------------------------------------------

BAD_PARAMS = {
    "missing": ("\n".join(ln for ln in EXAMPLE_TEXT.splitlines() if not ln.startswith("QDD")) + "\n",
                "QDD missing"),
    "unknown": (EXAMPLE_TEXT + "RBIAS 1e3\n", "unknown parameter RBIAS"),
    "duplicated": (EXAMPLE_TEXT + "R0 80e3\n", "R0 given twice"),
    "suffix": (with_params().replace("R0      74.3e3", "R0 74.3k"), "not 'NAME VALUE'"),
    "no value": (EXAMPLE_TEXT + "VOS\n", "not 'NAME VALUE'"),
    "two values": (with_params().replace("VOS     0", "VOS 0 1"), "not 'NAME VALUE'"),
    "word": (with_params().replace("IOFF    1e-9", "IOFF one"), "not 'NAME VALUE'"),
    "bare exponent": (with_params().replace("IOFF    1e-9", "IOFF 1e"), "not 'NAME VALUE'"),
    "overflow": (with_params().replace("IOFF    1e-9", "IOFF 1e999"), "not a finite number"),
    "empty": ("# nothing\n", "missing"),
}


@pytest.mark.parametrize("case", BAD_PARAMS, ids=list(BAD_PARAMS))
def test_bad_parameter_file_fails(vvp, tmp_path, case):
    text, why = BAD_PARAMS[case]
    assert text != EXAMPLE_TEXT
    r = run(vvp, tmp_path, text)
    assert failed(r)
    assert why in r.stdout + r.stderr
    assert not (tmp_path / "out.txt").exists()


def test_example_edits_are_real():
    assert "R0 74.3k" in BAD_PARAMS["suffix"][0] and "VOS 0 1" in BAD_PARAMS["two values"][0]
    assert "IOFF one" in BAD_PARAMS["word"][0] and "IOFF 1e\n" in BAD_PARAMS["bare exponent"][0]


def test_missing_parameter_file_fails(vvp, tmp_path):
    (tmp_path / "temps.txt").write_text("27\n")
    args = ["vvp", "-n", str(vvp), f"+params={tmp_path / 'none.params'}", f"+temps={tmp_path / 'temps.txt'}",
            f"+out={tmp_path / 'out2.txt'}"]
    r = subprocess.run(args, capture_output=True, text=True)
    assert failed(r) and "cannot open parameter file" in r.stdout + r.stderr


@pytest.mark.parametrize("temps,why", [("27\nwarm\n", "not a temperature"), ("27 125\n", "not a temperature"),
                                       ("# none\n\n", "no temperature")])
def test_bad_temperature_file_fails(vvp, tmp_path, temps, why):
    r = run(vvp, tmp_path, EXAMPLE_TEXT, temps)
    assert failed(r) and why in r.stdout + r.stderr


def test_missing_temperature_file_fails(vvp, tmp_path):
    (tmp_path / "p.params").write_text(EXAMPLE_TEXT)
    args = ["vvp", "-n", str(vvp), f"+params={tmp_path / 'p.params'}", f"+temps={tmp_path / 'none.txt'}",
            f"+out={tmp_path / 'out.txt'}"]
    r = subprocess.run(args, capture_output=True, text=True)
    assert failed(r) and "cannot open temperature file" in r.stdout + r.stderr


@pytest.mark.parametrize("vdd", [2.95, 3.65])
def test_supply_out_of_range_makes_osc_unknown(vvp, tmp_path, vdd):
    r = run(vvp, tmp_path, EXAMPLE_TEXT, [27.0], vdd=vdd)
    text = r.stdout + r.stderr
    assert failed(r) and "outside 3..3.6 V" in text and "osc is x" in text


def test_model_stopping_fails(vvp, tmp_path):
    # a 1 s first charge: no rising edge within 100 us
    r = run(vvp, tmp_path, with_params(TF0=1.0), [27.0])
    assert failed(r) and "no rising edge within 100 us" in r.stdout + r.stderr


# ---- the model alone: enable, supply current, a temperature step, a supply excursion -----------

BENCH = r"""
`timescale 1ns / 1fs
module bench;
  logic en = 1'b0;
  real vdd = 3.3, temp_c = 27.0;
  wire logic osc;
  wire real i0, idd;
  tareperiod_model dut (.en, .osc, .vdd, .temp_c, .i0, .idd);
  always @(osc) $display("osc %b %.15e", osc, $realtime * 1e-9);
  task automatic show(string what);
    $display("%s %b %.15e %.15e %.15e", what, osc, i0, idd, $realtime * 1e-9);
  endtask
  initial begin
    dut.load("PARAMS");
    #1000 show("off");
    en = 1'b1;                 // 1 us
    #1000 show("core");        // 2 us, past t_core, inside the first charge
    @(posedge osc); #1 show("run");
    repeat (3) @(posedge osc);
    #100 temp_c = 125.0;       // inside a high phase
    repeat (3) @(posedge osc);
    #100 en = 1'b0;            // inside a high phase
    #1 show("down");
    #5000 en = 1'b1;
    repeat (3) @(posedge osc);
    #100 vdd = 3.8;
    @(negedge osc); #1 show("bad");
    #1 vdd = 3.3;
    repeat (2) @(osc);
    #1 show("good");
    $finish;
  end
endmodule
"""


def test_enable_supply_current_and_temperature_step(tmp_path):
    (tmp_path / "bench.sv").write_text(BENCH.replace("PARAMS", str(EXAMPLE)))
    vvp = tmp_path / "bench.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(SOURCES[0]), str(tmp_path / "bench.sv")],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert not failed(r), r.stdout + r.stderr
    lines = [ln.split() for ln in r.stdout.splitlines() if ln.split() and ln.split()[0] != "tareperiod_model:"]
    show = {f[0]: (f[1], float(f[2]), float(f[3])) for f in lines if f[0] in ("off", "core", "run", "down", "bad", "good")}
    osc = [(f[1], float(f[2])) for f in lines if f[0] == "osc"]
    cold, hot = Eq(EX, 27.0), Eq(EX, 125.0)

    assert show["off"] == ("0", 0.0, EX["IOFF"])
    assert show["core"][:2] == ("1", cold.i0)
    assert show["core"][2] == pytest.approx(EX["IDDK"] * cold.i0 + EX["IDD0"], rel=1e-12)
    assert show["run"][0] == "1" and show["run"][1] == pytest.approx(cold.i0, rel=1e-12)
    assert show["run"][2] == pytest.approx(EX["IDDK"] * cold.i0 + EX["IDD0"], rel=1e-12)
    assert show["down"] == ("0", 0.0, EX["IOFF"])

    rises = [t for v, t in osc if v == "1"]
    falls = [t for v, t in osc if v == "0" and t > 0]
    assert rises[0] == pytest.approx(1e-6, abs=2 * FS)
    # rises[0] is the enable; the step lands in the high phase that began at rises[4]: it ends
    # at the cold t_hi, every later half is hot
    assert falls[4] - rises[4] == pytest.approx(cold.t_hi, abs=2 * FS)
    assert rises[5] - falls[4] == pytest.approx(hot.t_lo, abs=2 * FS)
    assert falls[5] - rises[5] == pytest.approx(hot.t_hi, abs=2 * FS)
    assert hot.t_hi < 0.6 * cold.t_hi
    # en low in the high phase after rises[7]; a new enable starts from the start-up
    t_down = rises[7] + 100e-9
    assert falls[7] == pytest.approx(t_down, abs=2 * FS)
    assert rises[8] == pytest.approx(t_down + 1e-9 + 5e-6, abs=2 * FS)
    assert falls[8] - rises[8] == pytest.approx(hot.t_first, abs=2 * FS)

    # vdd out of range at an edge: osc is x until an edge finds it back in range
    assert show["bad"][0] == "x" and show["good"][0] in ("0", "1")
    assert "vdd = 3.8 V is outside 3..3.6 V" in r.stdout


def test_wave_file_reads_as_a_start_up_bench(vvp, tmp_path, monkeypatch):
    # the model bench measures the model's start-up with the same code as the transistors'
    import sys
    sys.path.insert(0, str(ROOT / "tools"))
    import period
    got = rows(vvp, tmp_path, EXAMPLE_TEXT, [27.0], waves=True)
    e = Eq(EX, 27.0)
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    w = period.read_wrdata(tmp_path / "w" / "wave_27.txt")
    t_start, i0, t90, t_osc, steady = period.start_figures(w, 2e-6, VDD, 4)
    assert steady == pytest.approx(got[0]["period"], rel=1e-9)
    assert i0 * 1e-6 == pytest.approx(e.i0, rel=1e-9)
    assert t90 == pytest.approx(EX["TCORE0"], abs=1e-12)
    # the first period, from the end of the short first low phase, is already steady
    assert t_osc == pytest.approx(e.t_first + e.t_lo_first + e.period, rel=1e-9)
    assert t_start == pytest.approx(max(t90, t_osc), rel=1e-12)
