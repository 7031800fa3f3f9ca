"""The `p1db` bench: its own table search, then state 8 in transient over input power."""
import sys
from pathlib import Path

import numpy as np

from ramvsum import bench, measure, states
from ramvsum.measure import MeasurementError
from ramvsum.session import Session

STATE = 8
# The die's supply ring, a few mV at rfout, moves the 2.3 GHz bin by 0.6 dB at -30 dBm, so the sweep starts where
# the carrier is well above it; the small-signal level must then agree with the .ac gain of the same pair.
LEVELS_DBM = np.arange(-20.0, 6.01, 2.0)
AC_AGREEMENT_DB = 0.5
SETTLE_CYCLES = 20
WINDOW_CYCLES = 16
POINTS_PER_CYCLE = 64


def emf_amplitude(power_dbm):
    """Open-circuit source amplitude that makes this available power into 50 ohm."""
    return np.sqrt(8 * bench.R_PORT * 1e-3 * 10 ** (power_dbm / 10))


def output_amplitude(session, power_dbm):
    period = 1 / bench.FREQUENCY
    amplitude = emf_amplitude(power_dbm)
    session.command(f"alter @vs[sin] = [ 0 {amplitude:.6g} {bench.FREQUENCY:.6g} 0 0 0 ]")
    # one spare cycle, because the record can end a few femtoseconds short of its stop time
    stop = (SETTLE_CYCLES + WINDOW_CYCLES + 1) * period
    step = period / POINTS_PER_CYCLE
    session.command(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
    time = session.vector("time")
    output = session.vector("rfout")
    session.destroy()
    phasor = measure.dft_phasor(time, output, bench.FREQUENCY, SETTLE_CYCLES * period, WINDOW_CYCLES)
    return abs(phasor)


def sweep(session, out=print):
    pin = []
    pout = []
    for level in LEVELS_DBM:
        amplitude = output_amplitude(session, level)
        pin.append(level)
        pout.append(measure.load_power_dbm(amplitude, bench.R_PORT))
        out(f"  pin {level:6.1f} dBm   pout {pout[-1]:7.2f} dBm   gain {pout[-1] - level:6.2f} dB")
        if len(pin) > 3 and (pout[0] - pin[0]) - (pout[-1] - level) > 1.5:
            break
    gains = np.array(pout) - np.array(pin)
    return measure.p1db_in_dbm(np.array(pin), np.array(pout)), float(gains[:2].mean())


def main():
    signoff = bench.environment()
    if signoff is None:
        print("p1db runs under signoff: signoff sim signoff/ramvsum.toml p1db --corner tt", file=sys.stderr)
        return 2
    folder, header, netlist, vdd = signoff["folder"], signoff["header"], signoff["netlist"], signoff["vdd"]
    label = signoff["corner"]

    source = f"vs src 0 dc 0 ac 1 sin(0 0 {bench.FREQUENCY:.6g} 0 0 0)"
    deck = "\n".join(["* ramvsum input compression bench", f".include {header}",
                      bench.includes(netlist), bench.circuit(vdd, source=source), ".end"])
    try:
        session = Session(log_path=Path(folder) / "ngspice.log")
        session.load(deck)
        whole = states.Whole(session, vdd)
        _, _, table = states.search_and_confirm(whole)
        pair = table[STATE]
        print(f"state {STATE} at {label}: words {pair[0]} and {pair[1]}, from this bench's own search")
        ac_gain = 20 * np.log10(abs(whole.s21(pair)))
        whole.set_words(pair)
        p1db, small_signal = sweep(session)
        print(f"small-signal gain {small_signal:.2f} dB in transient, {ac_gain:.2f} dB in .ac")
        if abs(small_signal - ac_gain) > AC_AGREEMENT_DB:
            raise MeasurementError(f"transient small-signal gain {small_signal:.2f} dB is more than "
                                   f"{AC_AGREEMENT_DB} dB from the .ac gain {ac_gain:.2f} dB")
    except MeasurementError as error:
        print(f"p1db failed at {label}: {error}", file=sys.stderr)
        return 1
    print(f"p1db_in_dbm = {p1db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
