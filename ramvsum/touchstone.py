"""The states' Touchstone files read back with scikit-rf, and the band's figures from them."""
from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf

from ramvsum.measure import MeasurementError

Z0 = 50.0
POINTS = (2.2e9, 2.3e9, 2.4e9)
BAND = (2.2e9, 2.4e9)


def read(path):
    """One two-port on 50 ohm from a Touchstone file; a missing, garbled or other file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no Touchstone file {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises many kinds on a garbled file
        raise MeasurementError(f"{path.name} does not read as Touchstone: {error}") from error
    if network.nports != 2:
        raise MeasurementError(f"{path.name} holds {network.nports} ports, not two")
    if not np.allclose(network.z0, Z0):
        raise MeasurementError(f"{path.name} is not on {Z0:g} ohm")
    if len(network.f) < 2 or not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path.name} holds too few points or a non-finite value")
    return network


def at(network, frequency):
    """The 2 x 2 S matrix at a frequency the file holds, to 1 kHz."""
    index = int(np.argmin(np.abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > 1e3:
        raise MeasurementError(f"{network.name} has no point at {frequency / 1e9:g} GHz")
    return network.s[index]


def db(value):
    return 20 * np.log10(np.abs(value))


class Worst(NamedTuple):
    value_db: float
    state: int
    frequency: float


def worst_reflection(networks, i, j=None):
    """Largest |S_ii| in dB over the band, over every state, with the state and frequency it falls on."""
    j = i if j is None else j
    best = None
    for state, network in enumerate(networks):
        inside = (network.f >= BAND[0] - 1e3) & (network.f <= BAND[1] + 1e3)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"state {state} has fewer than two points in the band")
        values = db(network.s[inside, i, j])
        k = int(np.argmax(values))
        if best is None or values[k] > best.value_db:
            best = Worst(float(values[k]), state, float(network.f[inside][k]))
    return best


def figures(networks):
    """Per state S21 gain and phase at 2.2, 2.3 and 2.4 GHz; the worst S11 and S22 in band."""
    if not networks:
        raise MeasurementError("no states to read")
    table = []
    for network in networks:
        s21 = [at(network, frequency)[1, 0] for frequency in POINTS]
        table.append((db(np.array(s21)), np.degrees(np.angle(s21))))
    return table, worst_reflection(networks, 0), worst_reflection(networks, 1)


def report(networks, label, out=print):
    table, s11, s22 = figures(networks)
    heads = "  ".join(f"{f / 1e9:.1f} GHz dB  deg" for f in POINTS)
    out(f"S-parameters of the 16 states at {label}, read back with scikit-rf")
    out(f" state  {heads}")
    for state, (gains, phases) in enumerate(table):
        cells = "  ".join(f"{gain:10.2f} {phase:7.2f}" for gain, phase in zip(gains, phases))
        out(f"  {state:4d}  {cells}")
    for name, worst in (("S11", s11), ("S22", s22)):
        out(f"worst {name} in band: {worst.value_db:.2f} dB, state {worst.state} at {worst.frequency / 1e9:.2f} GHz at {label}")
    return table, s11, s22
