"""Noise figure from an ngspice .noise run with noiseless port resistors."""
import numpy as np

from ramvsum.measure import MeasurementError, _finite

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(onoise, gain, r_source=50.0):
    """F = 1 + N_added / N_source at T0.

    onoise is the output noise density in V/sqrt(Hz) (ngspice's onoise_spectrum) with the
    source and load resistors set noisy=0, so all of it is added by the circuit. gain is
    H = v(out) / v(emf) from an .ac run at the same operating point (complex or magnitude).
    """
    density = _finite(onoise, "output noise density")
    transfer = np.abs(_finite(gain, "gain", dtype=complex))
    if density.shape != transfer.shape:
        raise MeasurementError(f"noise and gain differ in shape: {density.shape} and {transfer.shape}")
    if np.any(density < 0):
        raise MeasurementError("output noise density is negative")
    if np.any(transfer <= 0):
        raise MeasurementError("gain is zero")
    if not r_source > 0:
        raise MeasurementError(f"source resistance must be positive, not {r_source!r}")

    source = transfer**2 * 4 * BOLTZMANN * T0 * r_source
    factor = 1 + density**2 / source
    return float(factor[0]) if np.ndim(onoise) == 0 else factor


def nf_db(onoise, gain, r_source=50.0):
    """Noise figure in dB, arguments as for noise_factor."""
    return 10 * np.log10(noise_factor(onoise, gain, r_source))
