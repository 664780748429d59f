import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_table as dt  # noqa: E402
from datasheet_table import TableError  # noqa: E402

LIMITS = '''
[[spec]]
name = "startup_time"
figure = "startup.t_start_us"
max = 20
unit = "us"

[[spec]]
name = "resolution"
figure = "noise.res_c"
max = 0.1
unit = "C"
stretch = true
'''

CONFIG = '''include = "signoff/lim.toml"

[[spec]]
name = "switch_gap"
figure = "switches.gap_ns"
min = 0
unit = "ns"

[[spec]]
name = "startup_time_mismatch_tt"
figure = "startup.t_start_us"
max = 20
'''

VALUES = """row,where,value,unit,netlist
startup_time,tt,5.364,us,schematic
startup_time,slow,13.2228,us,schematic
startup_time,fast,2.0922,us,schematic
resolution,tt,0.12148,C,schematic
resolution,fast,0.16633,C,schematic
switch_gap,slow vdd=3.6,0.11,ns,schematic
startup_time_mismatch_tt,tt sample 1,5.0,us,schematic
startup_time_mismatch_tt,tt sample 2,6.0,us,schematic
"""


def project(tmp: Path, values: str = VALUES) -> tuple[Path, Path]:
    (tmp / "signoff").mkdir()
    (tmp / "signoff" / "lim.toml").write_text(LIMITS)
    cfg = tmp / "signoff" / "top.toml"
    cfg.write_text(CONFIG)
    csv = tmp / "values.csv"
    csv.write_text(values)
    return cfg, csv


def test_known_table(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cfg, csv = project(tmp_path)
    out = dt.table([(cfg, csv)], "a run").splitlines()
    assert out[0] == "Run: a run."
    assert out[4] == ("| startup_time | <= 20 us | 5.36 | 13.2 | 2.09 | tt: 5.00 to 6.00, sigma 0.707 "
                      "(2 samples) | extracted core |")
    assert out[5] == "| resolution (stretch) | <= 0.1 C | 0.121 | - | 0.166 | no mismatch run | extracted core |"
    assert out[6] == "| switch_gap (project) | >= 0 ns | - | 0.110 (vdd=3.6) | - | no mismatch run | extracted core |"
    assert len(out) == 7


def test_missing_row_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cfg, csv = project(tmp_path, VALUES.replace("resolution,tt,0.12148,C,schematic\n", "")
                       .replace("resolution,fast,0.16633,C,schematic\n", ""))
    with pytest.raises(TableError, match="resolution"):
        dt.table([(cfg, csv)], "r")


@pytest.mark.parametrize("bad", ["nan", "0.1x", ""])
def test_garbled_value_fails(tmp_path, monkeypatch, bad):
    monkeypatch.chdir(tmp_path)
    cfg, csv = project(tmp_path, VALUES.replace("5.364", bad))
    with pytest.raises(TableError):
        dt.table([(cfg, csv)], "r")


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cfg, csv = project(tmp_path)
    with pytest.raises(TableError):
        dt.table([(cfg, tmp_path / "none.csv")], "r")
    with pytest.raises(TableError):
        dt.table([(tmp_path / "none.toml", csv)], "r")
    csv.write_text("a,b\n1,2\n")
    with pytest.raises(TableError, match="values.csv"):
        dt.table([(cfg, csv)], "r")


def test_into_replaces_only_the_block(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text(f"# head\n\n{dt.BEGIN}\nold table\n{dt.END}\n\ntail\n")
    dt.into(doc, "new\n")
    assert doc.read_text() == f"# head\n\n{dt.BEGIN}\nnew\n{dt.END}\n\ntail\n"
    doc.write_text("no block\n")
    with pytest.raises(TableError):
        dt.into(doc, "new\n")
