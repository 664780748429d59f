import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_supply as ds  # noqa: E402
from datasheet_supply import SupplyError  # noqa: E402

MODEL = """sweep -40 C: I0 0.6 uA
idd_cold_ua = 20.5
idd_zero_ua = 26.4
idd_room_ua = 30.9
idd_trim_ua = 48.3
idd_hot_ua = 52.2
idd_peak_hot_ua = 981.4
q_edge_hot_pc = 0.8123
idd_peak_cold_ua = 1200.6
q_edge_cold_pc = 1.5
idd_peak_zero_ua = 1100
q_edge_zero_pc = 1.2
idd_peak_room_ua = 1000
q_edge_room_pc = 1.0
idd_peak_trim_ua = 990
q_edge_trim_pc = 0.9
untrim_err_c = 42.6
"""


def logs(tmp_path: Path, ct: dict[str, float]) -> tuple[dict, dict]:
    model, noise = {}, {}
    for c in ds.CORNERS:
        (tmp_path / f"m_{c}.log").write_text(MODEL)
        (tmp_path / f"n_{c}").mkdir()
        (tmp_path / f"n_{c}" / "run.log").write_text(f"ct_pf = {ct[c]}\n")
        (tmp_path / f"n_{c}" / "post.log").write_text("slope_pct_per_c = -0.770\n")
        model[c], noise[c] = tmp_path / f"m_{c}.log", tmp_path / f"n_{c}"
    return model, noise


def test_ct_share_by_hand(tmp_path):
    # CT 10 % high: the period 10 % longer reads ln 1.1 / 0.0077 = 12.378 C colder
    model, noise = logs(tmp_path, {"tt": 2.0, "slow": 2.2, "fast": 1.8})
    supply, text = ds.table(model, noise, "a run")
    assert "| slow | 2.2000 | -12.4 | 42.60 |" in text
    assert f"| fast | 1.8000 | {math.log(0.9) / -0.0077:+.1f} | 42.60 |" in text
    assert "| tt | 20.5 | 26.4 | 30.9 | 48.3 | 52.2 | 1201 at -40 C | 1.50 at -40 C |" in supply


def test_into_replaces_both_blocks(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text(f"a\n{ds.BEGIN}\nold\n{ds.END}\nb\n{ds.BEGIN_CT}\nold\n{ds.END_CT}\nc\n")
    ds.into(doc, [(ds.BEGIN, ds.END, "one\n"), (ds.BEGIN_CT, ds.END_CT, "two\n")])
    assert doc.read_text() == f"a\n{ds.BEGIN}\none\n{ds.END}\nb\n{ds.BEGIN_CT}\ntwo\n{ds.END_CT}\nc\n"
    doc.write_text(f"a\n{ds.BEGIN}\n{ds.END}\n")
    with pytest.raises(SupplyError, match="no single"):
        ds.into(doc, [(ds.BEGIN, ds.END, "x"), (ds.BEGIN_CT, ds.END_CT, "y")])


def test_missing_figure_fails(tmp_path):
    model, noise = logs(tmp_path, {"tt": 2.0, "slow": 2.2, "fast": 1.8})
    model["fast"].write_text(MODEL.replace("q_edge_hot_pc = 0.8123\n", ""))
    with pytest.raises(SupplyError, match="q_edge_hot_pc"):
        ds.table(model, noise, "a run")


def test_nan_fails(tmp_path):
    model, noise = logs(tmp_path, {"tt": 2.0, "slow": 2.2, "fast": 1.8})
    (noise["tt"] / "run.log").write_text("ct_pf = nan\n")
    with pytest.raises(SupplyError, match="ct_pf"):
        ds.table(model, noise, "a run")
