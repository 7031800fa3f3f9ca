"""Phase, gain, match, compression and transient figures of ramvsum."""
import math
from typing import NamedTuple

import numpy as np

STATES = 16
STEP_DEG = 6.0
BAND_HZ = (2.2e9, 2.4e9)
BAND_POINTS = 11


class MeasurementError(ValueError):
    """An input that cannot give a figure: missing, NaN, truncated or garbled."""


class StateFigure(NamedTuple):
    """A figure over the 16 states, its worst state and that state's own error (or gain)."""
    value: float
    state: int
    worst: float


class ReflectionFigure(NamedTuple):
    value: float
    state: int
    frequency: float


def _finite(values, name, length=None, dtype=float):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim == 0:
        array = array.reshape(1)
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    if length is not None and array.shape[0] != length:
        raise MeasurementError(f"{name} has {array.shape[0]} entries, expected {length}")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is NaN or infinite")
    return number


def wrap_deg(angle):
    """Wrap degrees into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


# phase and amplitude over the states

def phase_errors_deg(phases_deg):
    """Error of each state against the 6-degree grid, phase taken relative to state 0."""
    phases = _finite(phases_deg, "phases", STATES)
    relative = wrap_deg(phases - phases[0])
    return relative - STEP_DEG * np.arange(STATES)


def phase_rms_deg(phases_deg):
    errors = phase_errors_deg(phases_deg)
    state = int(np.argmax(np.abs(errors)))
    return StateFigure(float(np.sqrt(np.mean(errors**2))), state, float(errors[state]))


def amp_rms_db(gains_db):
    gains = _finite(gains_db, "gains", STATES)
    deviations = gains - gains.mean()
    state = int(np.argmax(np.abs(deviations)))
    return StateFigure(float(np.sqrt(np.mean(deviations**2))), state, float(deviations[state]))


def gain_min_db(gains_db):
    gains = _finite(gains_db, "gains", STATES)
    state = int(np.argmin(gains))
    return StateFigure(float(gains[state]), state, float(gains[state]))


def reflection_max_db(frequencies_hz, reflections):
    """Worst |S11| or |S22| in dB over the band; complex or linear magnitude, one row per state."""
    frequencies = _finite(frequencies_hz, "frequencies")
    reflection = np.abs(_finite(reflections, "reflection", STATES, dtype=complex))
    if reflection.ndim != 2 or reflection.shape[1] != frequencies.size:
        raise MeasurementError(f"reflection has shape {reflection.shape}, expected ({STATES}, {frequencies.size})")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("frequencies are not strictly increasing")

    # ngspice's lin sweep can end a few ulps short of its stop frequency
    low, high = BAND_HZ
    slack = 1e-6 * high
    if frequencies[0] > low + slack or frequencies[-1] < high - slack:
        raise MeasurementError(
            f"grid {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    in_band = (frequencies >= low - slack) & (frequencies <= high + slack)
    if np.count_nonzero(in_band) < BAND_POINTS:
        raise MeasurementError(f"{np.count_nonzero(in_band)} points in band, at least {BAND_POINTS} needed")
    if np.any(reflection[:, in_band] <= 0):
        raise MeasurementError("reflection holds a zero magnitude")

    band = reflection[:, in_band]
    state, index = np.unravel_index(int(np.argmax(band)), band.shape)
    return ReflectionFigure(float(20 * np.log10(band[state, index])), int(state), float(frequencies[in_band][index]))


# corners and samples

def worst(figures, direction):
    """(label, figure) of the worst entry of {label: figure}; direction is "max" or "min"."""
    if direction not in ("max", "min"):
        raise MeasurementError(f"direction must be max or min, not {direction!r}")
    if not figures:
        raise MeasurementError("no figures")
    values = {label: _scalar(value, f"figure {label}") for label, value in figures.items()}
    pick = max if direction == "max" else min
    label = pick(values, key=values.get)
    return label, values[label]


# single-bin DFT

def dft_phasor(time, value, frequency, start, cycles, points_per_cycle=64, min_points_per_cycle=16):
    """Phasor A*exp(j*phase) of A*cos(2*pi*f*t + phase) over whole cycles from start.

    The phase is referred to t = 0 of the record, so windows of one run compare directly.
    """
    times = _finite(time, "time")
    values = _finite(value, "value")
    if times.shape != values.shape or times.ndim != 1:
        raise MeasurementError(f"time and value differ in shape: {times.shape} and {values.shape}")
    if times.size < 2 or np.any(np.diff(times) < 0):
        raise MeasurementError("time is not increasing")
    frequency = _scalar(frequency, "frequency")
    start = _scalar(start, "window start")
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a whole number of at least 1, not {cycles!r}")
    cycles = int(cycles)

    period = 1.0 / frequency
    stop = start + cycles * period
    tolerance = 1e-6 * period
    if start < times[0] - tolerance or stop > times[-1] + tolerance:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is not inside the record {times[0]:.6g} to {times[-1]:.6g} s")

    # sparsity is judged on the record's own steps across the window, edges included
    first = max(int(np.searchsorted(times, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(times, stop, side="left")), times.size - 1)
    steps = np.diff(times[first:last + 1])
    if steps.size == 0 or steps.max() > period / min_points_per_cycle:
        raise MeasurementError(
            f"record too sparse: largest step {steps.max() if steps.size else float('inf'):.3g} s "
            f"against {period / min_points_per_cycle:.3g} s allowed")

    count = cycles * points_per_cycle
    grid = start + period * np.arange(count) / points_per_cycle
    samples = np.interp(grid, times, values)
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)))


# power and compression

def available_power_dbm(emf_amplitude, r_source=50.0):
    """Available power of a sine source of peak emf amplitude behind r_source."""
    emf = _finite(emf_amplitude, "emf amplitude")
    if np.any(emf <= 0):
        raise MeasurementError("emf amplitude must be positive")
    power = 10 * np.log10(emf**2 / (8 * r_source) / 1e-3)
    return float(power[0]) if np.ndim(emf_amplitude) == 0 else power


def load_power_dbm(amplitude, r_load=50.0):
    """Power of a sine of peak amplitude across r_load."""
    peak = _finite(amplitude, "amplitude")
    if np.any(peak <= 0):
        raise MeasurementError("amplitude must be positive")
    power = 10 * np.log10(peak**2 / (2 * r_load) / 1e-3)
    return float(power[0]) if np.ndim(amplitude) == 0 else power


def p1db_in_dbm(pin_dbm, pout_dbm=None, *, gain_db=None, small_signal_points=2, flat_db=0.1):
    """Available input power at which the fundamental gain is 1 dB under the small-signal gain.

    The small-signal gain is the mean of the lowest small_signal_points levels, which must
    agree within flat_db, and the crossing is interpolated linearly between its neighbours.
    """
    pin = _finite(pin_dbm, "input power")
    if (pout_dbm is None) == (gain_db is None):
        raise MeasurementError("give exactly one of output power and gain")
    if gain_db is None:
        gain = _finite(pout_dbm, "output power", pin.size) - pin
    else:
        gain = _finite(gain_db, "gain", pin.size)
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("input power is not strictly increasing")
    if pin.size < small_signal_points + 1:
        raise MeasurementError(f"{pin.size} levels are too few")

    lowest = gain[:small_signal_points]
    if np.ptp(lowest) > flat_db:
        raise MeasurementError(
            f"gain moves {np.ptp(lowest):.3f} dB over the lowest levels: the sweep starts compressed")
    compression = lowest.mean() - gain
    beyond = np.nonzero(compression >= 1.0)[0]
    if beyond.size == 0:
        raise MeasurementError(f"the sweep compresses only {compression.max():.3f} dB")
    index = int(beyond[0])
    if index < small_signal_points:
        raise MeasurementError("the sweep starts compressed")
    c0, c1 = compression[index - 1], compression[index]
    return float(pin[index - 1] + (1.0 - c0) / (c1 - c0) * (pin[index] - pin[index - 1]))


# whole-circuit transient

def _entries(words, name):
    if words is None:
        raise MeasurementError(f"{name} is missing")
    entries = []
    for entry in words:
        parts = entry if isinstance(entry, (tuple, list, np.ndarray)) else (entry,)
        try:
            if any(float(part) != int(part) for part in parts):
                raise ValueError
            entries.append(tuple(int(part) for part in parts))
        except (TypeError, ValueError, OverflowError):
            raise MeasurementError(f"{name} holds a garbled entry {entry!r}") from None
    if len(entries) != STATES:
        raise MeasurementError(f"{name} has {len(entries)} entries, expected {STATES}")
    return entries


def check_tran(readback, written, windows, ac_gains_db, *, time, output, frequency,
               incident_amplitude, limit_db=3.0):
    """Phase RMS of a stepped transient, or MeasurementError if the run cannot be trusted.

    windows holds one (start, cycles) pair per state, in state order. Gain is taken as
    |V_out| / incident_amplitude, which is S21 for matched 50 ohm ports (incident = emf / 2).
    """
    written_entries = _entries(written, "written table")
    readback_entries = _entries(readback, "read-back table")
    for state, (wrote, read) in enumerate(zip(written_entries, readback_entries)):
        if wrote != read:
            raise MeasurementError(f"entry {state} read back as {read}, written as {wrote}")

    ac_gains = _finite(ac_gains_db, ".ac gains", STATES)
    incident = _scalar(incident_amplitude, "incident amplitude")
    if incident <= 0:
        raise MeasurementError("incident amplitude must be positive")
    try:
        windows = list(windows)
    except TypeError:
        raise MeasurementError("windows are missing") from None
    if len(windows) != STATES:
        raise MeasurementError(f"{len(windows)} windows, expected {STATES}")

    period = 1.0 / _scalar(frequency, "frequency")
    phases = np.empty(STATES)
    previous_stop = -math.inf
    for state, window in enumerate(windows):
        try:
            start, cycles = window
        except (TypeError, ValueError):
            raise MeasurementError(f"window {state} is garbled: {window!r}") from None
        start = _scalar(start, f"window {state} start")
        if start < previous_stop:
            raise MeasurementError(f"window {state} overlaps or precedes window {state - 1}")
        phasor = dft_phasor(time, output, frequency, start, cycles)
        previous_stop = start + int(cycles) * period

        amplitude = abs(phasor)
        if not math.isfinite(amplitude) or amplitude <= 0:
            raise MeasurementError(f"state {state} has no carrier at the output")
        gain = 20 * math.log10(amplitude / incident)
        if abs(gain - ac_gains[state]) > limit_db:
            raise MeasurementError(
                f"state {state} gain {gain:.2f} dB is more than {limit_db} dB from its .ac gain {ac_gains[state]:.2f} dB")
        phases[state] = math.degrees(math.atan2(phasor.imag, phasor.real))

    return phase_rms_deg(phases)
