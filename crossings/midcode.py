#!/usr/bin/env python3
"""Lag, swing and vtune - vcc of the chain at code 16, from midcode.txt."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

CYCLES = 10


def main():
    folder = os.environ.get("SIGNOFF_DIR") or "."
    try:
        wave = measure.load(folder, "midcode.txt", ("ref", "out", "tune"))
        t = wave["time"]
        amplitude, lag = measure.measure_state(wave, "midcode.txt", t[0], t[-1], CYCLES)
    except measure.MeasureError as error:
        print(f"midcode: error: {error}", file=sys.stderr)
        return 1

    # vtune averaged over the lag's window on an even grid, because the time steps are not even
    period = 1 / measure.estimate_frequency(t, wave["ref"], t[0], t[-1])
    grid = np.linspace(t[-1] - CYCLES * period, t[-1], 64 * CYCLES, endpoint=False)
    tune = float(np.mean(np.interp(grid, t, wave["tune"])))
    print(f"lag_c16_deg = {lag:.6g}")
    print(f"swing_c16_mvpp = {2000 * amplitude:.6g}")
    print(f"tune_c16_mv = {1000 * tune:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
