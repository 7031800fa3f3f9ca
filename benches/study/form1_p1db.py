#!/usr/bin/env python3
"""Input P1dB per state from form1_p1db.sp's records: single-bin DFT over whole cycles, available input power."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from ramvsum import measure  # noqa: E402

FREQUENCY = 2.3e9
LEVELS_DBM = np.array([-20, -16, -12, -10, -8, -6, -4, -2, 0, 2], dtype=float)
SETTLE_CYCLES = 20
WINDOW_CYCLES = 16


def main(folder):
    folder = Path(folder)
    for state in (8, 23, 38, 53):
        pin, pout = [], []
        for index, level in enumerate(LEVELS_DBM):
            path = folder / f"p1db_{state * 100 + index}"
            if not path.exists():
                break
            data = np.loadtxt(path, skiprows=1)
            phasor = measure.dft_phasor(data[:, 0], data[:, 1], FREQUENCY, SETTLE_CYCLES / FREQUENCY, WINDOW_CYCLES)
            pin.append(level)
            pout.append(measure.load_power_dbm(abs(phasor), 50.0))
        gains = np.array(pout) - np.array(pin)
        try:
            p1db = f"{measure.p1db_in_dbm(np.array(pin), np.array(pout)):.2f} dBm"
        except measure.MeasurementError as error:
            p1db = f"not found ({error})"
        print(f"state {state}: small-signal gain {gains[:2].mean():.2f} dB, input P1dB {p1db}")
        print("  gain by level: " + ", ".join(f"{level:.0f}:{gain:.2f}" for level, gain in zip(pin, gains)))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
