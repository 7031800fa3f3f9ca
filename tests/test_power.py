import numpy as np
import pytest

from ramvsum.measure import MeasurementError
from ramvsum.power import supply_power_mw


def record(current=-0.02, ripple=0.0):
    time = np.linspace(0, 300e-9, 3001)
    return time, current + ripple * np.sin(2 * np.pi * 1e9 * time)


def test_known_power_from_source_current():
    time, current = record(-0.02, ripple=0.005)
    assert supply_power_mw(time, current, 1.8, 200e-9, 300e-9) == pytest.approx(36.0, rel=1e-3)


def test_sign_follows_the_source_convention():
    time, current = record(0.02)
    assert supply_power_mw(time, current, 1.8, 200e-9, 300e-9) == pytest.approx(-36.0, rel=1e-3)


@pytest.mark.parametrize("case", ["nan", "short", "outside", "reversed"])
def test_bad_records_fail(case):
    time, current = record()
    start, stop = 200e-9, 300e-9
    if case == "nan":
        current[100] = np.nan
    elif case == "short":
        time, current = time[:2], current[:2]
    elif case == "outside":
        stop = 400e-9
    else:
        start, stop = stop, start
    with pytest.raises(MeasurementError):
        supply_power_mw(time, current, 1.8, start, stop)
