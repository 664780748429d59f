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
untrim_err_c = 42.6
"""


def logs(tmp_path: Path, ct: dict[str, float]) -> tuple[dict, dict]:
    model, noise = {}, {}
    for c in ds.CORNERS:
        (tmp_path / f"m_{c}.log").write_text(MODEL)
        (tmp_path / f"n_{c}.log").write_text(f"ct_pf = {ct[c]}\nslope_pct_per_c = -0.770\n")
        model[c], noise[c] = tmp_path / f"m_{c}.log", tmp_path / f"n_{c}.log"
    return model, noise


def test_ct_share_by_hand(tmp_path):
    # CT 10 % high: the period 10 % longer reads ln 1.1 / 0.0077 = 12.378 C colder
    model, noise = logs(tmp_path, {"tt": 2.0, "slow": 2.2, "fast": 1.8})
    text = ds.table(model, noise, "a run")
    assert "| slow | 2.2000 | -12.4 | 42.60 |" in text
    assert f"| fast | 1.8000 | {math.log(0.9) / -0.0077:+.1f} | 42.60 |" in text
    assert "| tt | 20.5 | 26.4 | 30.9 | 48.3 | 52.2 | 981 | 0.81 |" in text


def test_missing_figure_fails(tmp_path):
    model, noise = logs(tmp_path, {"tt": 2.0, "slow": 2.2, "fast": 1.8})
    model["fast"].write_text(MODEL.replace("q_edge_hot_pc = 0.8123\n", ""))
    with pytest.raises(SupplyError, match="q_edge_hot_pc"):
        ds.table(model, noise, "a run")


def test_nan_fails(tmp_path):
    model, noise = logs(tmp_path, {"tt": 2.0, "slow": 2.2, "fast": 1.8})
    noise["tt"].write_text("ct_pf = nan\nslope_pct_per_c = -0.77\n")
    with pytest.raises(SupplyError, match="ct_pf"):
        ds.table(model, noise, "a run")
