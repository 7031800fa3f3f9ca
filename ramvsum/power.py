"""The `power` bench: mean supply power over a settled transient window, carrier off."""
import sys
from pathlib import Path

import numpy as np

from ramvsum import bench
from ramvsum.measure import MeasurementError, worst
from ramvsum.session import Session

# the steering keeps each VGA's current the same for every word, but the buffer's is not: it follows the
# level of sum, highest at word pair (0, 0) and lowest at (31, 31); the row takes the largest of the three
WORD_PAIRS = ((0, 0), (16, 16), (31, 31))
SETTLE = 200e-9
WINDOW = 100e-9


def supply_power_mw(time, current, vdd, start, stop):
    """Mean power delivered by the supply source between start and stop (trapezoid average)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 3:
        raise MeasurementError("power record is missing or truncated")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("power record is not finite")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("power window is not inside the record")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasurementError("power window holds too few points")
    # ngspice gives a source's current flowing into its positive node, so delivered power is -v i
    energy = np.trapezoid(-current[inside] * vdd, time[inside])
    return 1e3 * energy / (time[inside][-1] - time[inside][0])


def main():
    signoff = bench.environment()
    if signoff is None:
        print("power runs under signoff: signoff sim signoff/ramvsum.toml power --corner tt", file=sys.stderr)
        return 2
    folder, vdd, label = signoff["folder"], signoff["vdd"], signoff["corner"]
    deck = "\n".join(["* ramvsum supply power bench", f".include {signoff['header']}", bench.includes(signoff["netlist"]),
                      bench.circuit(vdd), ".end"])
    try:
        session = Session(log_path=Path(folder) / "ngspice.log")
        session.load(deck)
        stop = SETTLE + WINDOW
        powers = {}
        for pair in WORD_PAIRS:
            for prefix, word in zip(("wi", "wq"), pair):
                for name, level in zip(bench.bit_names(prefix), bench.word_levels(word, vdd)):
                    session.alter(f"v{name}", level)
            session.command(f"tran 0.5n {stop:.6g}")
            powers[pair] = supply_power_mw(session.vector("time"), session.vector("vsupply#branch"), vdd, SETTLE, stop)
        pair, power = worst(powers, "max")
    except MeasurementError as error:
        print(f"power failed at {label}: {error}", file=sys.stderr)
        return 1
    print(f"supply power at {label}, references included, logic not included")
    for each, value in powers.items():
        print(f"word pair {each[0]:2d}/{each[1]:<2d}  {value:8.3f} mW")
    print(f"largest at word pair {pair[0]}/{pair[1]}")
    print(f"pdc_mw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
