import math

import numpy as np
import pytest

from ramvsum.measure import (
    MeasurementError, amp_rms_db, available_power_dbm, check_tran, dft_phasor, gain_min_db,
    load_power_dbm, p1db_in_dbm, phase_errors_deg, phase_rms_deg, reflection_max_db, worst,
)

CARRIER = 2.3e9
GRID = 6.0 * np.arange(16)


def jittered_time(stop, frequency=CARRIER, points_per_cycle=40, seed=1):
    """Non-uniform time points like a transient's, steps within +-30% of the mean."""
    rng = np.random.default_rng(seed)
    step = 1 / (frequency * points_per_cycle)
    steps = step * rng.uniform(0.7, 1.3, int(stop / step * 1.2) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# phase

def test_phases_on_grid_give_zero():
    assert phase_rms_deg(37.0 + GRID).value == pytest.approx(0, abs=1e-12)


def test_one_state_three_degrees_off():
    phases = GRID.copy()
    phases[9] += 3
    figure = phase_rms_deg(phases)
    assert figure.value == pytest.approx(math.sqrt(9 / 16))
    assert figure.state == 9
    assert figure.worst == pytest.approx(3)


def test_phase_wrapping_past_180():
    phases = 150.0 + GRID
    phases = (phases + 180) % 360 - 180
    assert phases[10] < 0
    assert np.allclose(phase_errors_deg(phases), 0, atol=1e-9)


def test_state_lagging_state_zero():
    phases = GRID.copy()
    phases[1] = -2.0
    assert phase_errors_deg(phases)[1] == pytest.approx(-8)


def test_error_sign_follows_lead():
    phases = GRID.copy()
    phases[4] += 2
    phases[12] -= 1
    errors = phase_errors_deg(phases)
    assert errors[4] == pytest.approx(2)
    assert errors[12] == pytest.approx(-1)


def test_shifter_turning_the_wrong_way_fails():
    assert phase_rms_deg(-GRID).value > 50


def test_sixteen_equal_phases_fail_the_row():
    assert phase_rms_deg(np.full(16, 20.0)).value > 3


@pytest.mark.parametrize("phases", [
    GRID[:15], np.append(GRID, 96.0), np.where(np.arange(16) == 3, np.nan, GRID),
    None, [], ["0"] * 15 + ["x"],
])
def test_phase_rejects_bad_input(phases):
    with pytest.raises(MeasurementError):
        phase_rms_deg(phases)


# gain

def test_amplitude_rms_and_least_gain():
    gains = np.full(16, -2.0)
    gains[:8] += 0.3
    gains[8:] -= 0.3
    gains[5] = -4.0
    mean = gains.mean()
    assert amp_rms_db(gains).value == pytest.approx(np.sqrt(np.mean((gains - mean) ** 2)))
    assert amp_rms_db(gains).state == 5
    assert amp_rms_db(np.full(16, -1.0) + np.tile([0.2, -0.2], 8)).value == pytest.approx(0.2)
    assert gain_min_db(gains)[:2] == (-4.0, 5)


def test_gain_rejects_nan():
    with pytest.raises(MeasurementError):
        amp_rms_db(np.append(np.zeros(15), np.nan))
    with pytest.raises(MeasurementError):
        gain_min_db(np.zeros(17))


# match

def test_s11_worst_state_and_frequency():
    frequencies = np.linspace(2.2e9, 2.4e9, 11)
    s11 = np.full((16, 11), 0.1 + 0.1j)
    s11[7, 3] = 0.3j
    figure = reflection_max_db(frequencies, s11)
    assert figure.value == pytest.approx(20 * math.log10(0.3))
    assert (figure.state, figure.frequency) == (7, frequencies[3])


@pytest.mark.parametrize("frequencies", [
    np.linspace(2.2e9, 2.4e9, 10), np.linspace(2.25e9, 2.4e9, 11), np.linspace(2.2e9, 2.35e9, 11),
    np.linspace(2.4e9, 2.2e9, 11),
])
def test_s11_grid_must_cover_band(frequencies):
    with pytest.raises(MeasurementError):
        reflection_max_db(frequencies, np.full((16, frequencies.size), 0.1))


def test_s22_worst_in_both_orders():
    frequencies = np.linspace(2.2e9, 2.4e9, 11)
    for first, second in ((0.2, 0.4), (0.4, 0.2)):
        s22 = np.full((16, 11), 0.05 + 0j)
        s22[0, 10] = first
        s22[15, 0] = second
        figure = reflection_max_db(frequencies, s22)
        assert figure.value == pytest.approx(20 * math.log10(0.4))
        assert figure.state == (0 if first > second else 15)


def test_s11_rejects_nan_and_missing_state():
    frequencies = np.linspace(2.2e9, 2.4e9, 11)
    s11 = np.full((16, 11), 0.1)
    s11[2, 2] = np.nan
    with pytest.raises(MeasurementError):
        reflection_max_db(frequencies, s11)
    with pytest.raises(MeasurementError):
        reflection_max_db(frequencies, np.full((15, 11), 0.1))


# worst over corners

def test_worst_in_both_orders():
    assert worst({"tt": 1.2, "ss_hot": 2.5}, "max") == ("ss_hot", 2.5)
    assert worst({"ss_hot": 2.5, "tt": 1.2}, "max") == ("ss_hot", 2.5)
    assert worst({"tt": -1.0, "ss_hot": -5.5}, "min") == ("ss_hot", -5.5)
    assert worst({"ss_hot": -5.5, "tt": -1.0}, "min") == ("ss_hot", -5.5)


@pytest.mark.parametrize("figures", [{}, {"tt": 1.0, "ss_hot": float("nan")}, {"tt": "garbled"}, {"tt": None}])
def test_worst_rejects_bad_input(figures):
    with pytest.raises(MeasurementError):
        worst(figures, "max")


def test_worst_needs_a_direction():
    with pytest.raises(MeasurementError):
        worst({"tt": 1.0}, "largest")


# single-bin DFT

def test_dft_of_cosine_and_sine():
    time = jittered_time(10e-9)
    omega = 2 * np.pi * CARRIER
    cosine = dft_phasor(time, 0.7 * np.cos(omega * time + np.radians(35)) + 0.2, CARRIER, 1e-9, 15)
    assert abs(cosine) == pytest.approx(0.7, rel=5e-3)
    assert np.degrees(np.angle(cosine)) == pytest.approx(35, abs=0.1)
    sine = dft_phasor(time, 0.4 * np.sin(omega * time), CARRIER, 2e-9, 10)
    assert abs(sine) == pytest.approx(0.4, rel=5e-3)
    assert np.degrees(np.angle(sine)) == pytest.approx(-90, abs=0.1)


def test_dft_rejects_bad_windows_and_records():
    time = jittered_time(10e-9)
    value = np.cos(2 * np.pi * CARRIER * time)
    with pytest.raises(MeasurementError):
        dft_phasor(time, value, CARRIER, 8e-9, 10)
    with pytest.raises(MeasurementError):
        dft_phasor(time, value, CARRIER, -1e-9, 5)
    with pytest.raises(MeasurementError):
        dft_phasor(time, value, CARRIER, 1e-9, 2.5)
    with pytest.raises(MeasurementError):
        dft_phasor(time, np.where(time > 3e-9, np.nan, value), CARRIER, 1e-9, 10)
    with pytest.raises(MeasurementError):
        dft_phasor(time[::4], value[::4], CARRIER, 1e-9, 10)
    with pytest.raises(MeasurementError):
        dft_phasor(time, value[:-1], CARRIER, 1e-9, 10)


# compression

def test_power_conversions():
    assert available_power_dbm(2 * math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0)
    assert load_power_dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0)


def test_p1db_of_cubic_limiter():
    saturation = 0.2
    period = 1 / CARRIER
    time = jittered_time(6 * period)
    pin = np.arange(-40.0, 1.0, 1.0)
    pout = []
    for power in pin:
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
        incident = amplitude * np.cos(2 * np.pi * CARRIER * time)
        output = 2 * (incident - incident**3 / (3 * saturation**2))
        pout.append(load_power_dbm(abs(dft_phasor(time, output, CARRIER, period, 4))))

    # fundamental 2A(1 - A^2/(4 Vs^2)), 1 dB down where A^2 = 4 Vs^2 (1 - 10^-0.05)
    amplitude = math.sqrt(4 * saturation**2 * (1 - 10 ** -0.05))
    expected = 10 * math.log10(amplitude**2 / (2 * 50) / 1e-3)
    assert p1db_in_dbm(pin, pout) == pytest.approx(expected, abs=0.1)
    assert p1db_in_dbm(pin, gain_db=np.array(pout) - pin) == pytest.approx(expected, abs=0.1)


def test_p1db_of_tanh_limiter():
    saturation = 0.3
    theta = 2 * np.pi * np.arange(4096) / 4096

    def gain_db(power):
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
        output = saturation * np.tanh(amplitude * np.cos(theta) / saturation)
        return 20 * math.log10(2 * np.mean(output * np.cos(theta)) / amplitude)

    low, high = -30.0, 10.0
    small = gain_db(-60)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if small - gain_db(middle) < 1 else (low, middle)
    pin = np.arange(-30.0, 6.0, 1.0)
    assert p1db_in_dbm(pin, gain_db=[gain_db(power) for power in pin]) == pytest.approx(low, abs=0.1)


def test_p1db_rejects_sweeps_without_a_crossing():
    pin = np.arange(-30.0, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        p1db_in_dbm(pin, gain_db=-0.02 * (pin + 30))
    with pytest.raises(MeasurementError):
        p1db_in_dbm(pin, gain_db=-0.8 * (pin + 30))
    with pytest.raises(MeasurementError):
        p1db_in_dbm(pin, gain_db=np.where(pin > -10, np.nan, 0.0))
    with pytest.raises(MeasurementError):
        p1db_in_dbm(pin[::-1], gain_db=-0.1 * (pin + 30))
    with pytest.raises(MeasurementError):
        p1db_in_dbm(pin, gain_db=np.zeros(10))


# whole-circuit transient

SETTLE = 10e-9
CYCLES = 20


def stepped_record(phases_deg, gains_db, incident=0.05, states=16):
    period = 1 / CARRIER
    starts = [SETTLE + k * (SETTLE + CYCLES * period) for k in range(states)]
    time = jittered_time(starts[-1] + CYCLES * period + 1e-9)
    output = np.zeros_like(time)
    for k in range(states):
        inside = time >= starts[k] - SETTLE / 2
        amplitude = incident * 10 ** (gains_db[k] / 20)
        output[inside] = amplitude * np.cos(2 * np.pi * CARRIER * time[inside] + np.radians(phases_deg[k]))
    windows = [(start, CYCLES) for start in starts]
    return time, output, windows


def tran_inputs(phases_deg=None, gains_db=None):
    phases = 40.0 + GRID if phases_deg is None else phases_deg
    gains = np.full(16, -1.5) if gains_db is None else gains_db
    time, output, windows = stepped_record(phases, gains)
    table = [(k, 31 - k) for k in range(16)]
    return dict(readback=list(table), written=table, windows=windows, ac_gains_db=np.full(16, -1.5),
                time=time, output=output, frequency=CARRIER, incident_amplitude=0.05)


def test_tran_record_on_grid():
    phases = 40.0 + GRID
    phases[6] += 2
    figure = check_tran(**tran_inputs(phases))
    assert figure.state == 6
    assert figure.value == pytest.approx(2 * math.sqrt(15) / 16, abs=0.05)


def test_tran_equal_phases_fail_the_row():
    assert check_tran(**tran_inputs(np.full(16, 40.0))).value > 3


def test_tran_read_back_must_match():
    inputs = tran_inputs()
    inputs["readback"][11] = (0, 0)
    with pytest.raises(MeasurementError):
        check_tran(**inputs)
    inputs = tran_inputs()
    inputs["readback"] = inputs["readback"][:15]
    with pytest.raises(MeasurementError):
        check_tran(**inputs)


def test_tran_truncated_run_fails():
    inputs = tran_inputs()
    keep = inputs["time"] < inputs["windows"][15][0] + 5 / CARRIER
    inputs["time"], inputs["output"] = inputs["time"][keep], inputs["output"][keep]
    with pytest.raises(MeasurementError):
        check_tran(**inputs)


def test_tran_nan_phase_fails():
    inputs = tran_inputs()
    inputs["output"][len(inputs["output"]) // 2] = np.nan
    with pytest.raises(MeasurementError):
        check_tran(**inputs)


def test_tran_amplitude_must_follow_ac_gain():
    gains = np.full(16, -1.5)
    gains[3] = -5.0
    with pytest.raises(MeasurementError):
        check_tran(**tran_inputs(gains_db=gains))
    gains[3] = 1.2
    assert check_tran(**tran_inputs(gains_db=gains)).value == pytest.approx(0, abs=0.05)


def test_tran_windows_in_state_order():
    inputs = tran_inputs()
    inputs["windows"][4], inputs["windows"][5] = inputs["windows"][5], inputs["windows"][4]
    with pytest.raises(MeasurementError):
        check_tran(**inputs)
    inputs = tran_inputs()
    inputs["windows"] = inputs["windows"][:15]
    with pytest.raises(MeasurementError):
        check_tran(**inputs)
