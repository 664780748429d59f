#!/usr/bin/env python3

from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import curve  # noqa: E402

# The nominal period at 27 C for the untrimmed reading: the psr bench's at tt and 3.3 V, with
# tp_core extracted (the clean-clone CI run of commit 243609e, 2026-12-25). SLOPE_NOM, the same
# run's d ln T / d theta, gives the size of one LSB only.
T_NOM_US = 2.873868     # period_v33_us
SLOPE_NOM = -0.0077745  # 1/C
TCLK_US = 0.03125
N = 4


def main() -> int:
    cmd = ["signoff", "sim", "signoff/tareperiod.toml", "conv4", "--corner", "tt", "--out", "build/run"]
    print("running:", " ".join(cmd), flush=True)
    r = subprocess.run(cmd, capture_output=True, text=True)
    out = r.stdout + r.stderr
    m_code = re.search(r"\bcode=([0-9.]+)", out)
    m_per = re.search(r"\bperiod_us=([0-9.]+)", out)
    m_err = re.search(r"\bcode_err_lsb=([0-9.]+)", out)
    if r.returncode != 0 or not (m_code and m_per and m_err):
        print(out)
        print("make run: the conversion gave no code")
        return 1
    code = int(float(m_code.group(1)))
    t_code = code * TCLK_US / N
    theta = curve.reading(code, curve.untrimmed(T_NOM_US * 1e-6, n=N, fclk=1e6 / TCLK_US))
    lsb_c = 1.0 / (N * T_NOM_US / TCLK_US * abs(SLOPE_NOM))
    print(f"code            {code}  (4 periods of a 32 MHz clock)")
    print(f"period          {float(m_per.group(1)):.4f} us on the waveform; {t_code:.4f} us from the code")
    print(f"code error      {float(m_err.group(1)):.3f} LSB against the waveform")
    print(f"temperature     {theta:.1f} C, untrimmed: the fixed third-order curve (tools/curve.py) against the "
          f"nominal period, with no two-point trim; one LSB is {lsb_c:.2f} C at 4 periods")
    return 0


if __name__ == "__main__":
    sys.exit(main())
