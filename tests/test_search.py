import numpy as np
import pytest

from ramvsum import search
from ramvsum.measure import MeasurementError


def sweeps(leak=0.01):
    words = np.arange(search.WORDS) / (search.WORDS - 1)
    s21_i = leak + words * np.exp(-1j * np.pi / 4)
    s21_q = leak + words * np.exp(1j * np.pi / 4)
    return s21_i, s21_q


def test_prediction_adds_both_vectors():
    s21_i, s21_q = sweeps()
    predicted = search.predict(s21_i, s21_q)
    assert predicted[31, 31] == pytest.approx(s21_i[31] + s21_q[31] - s21_i[0])
    assert predicted[0, 0] == pytest.approx(s21_i[0])


def test_span_sign_follows_q_leading():
    assert search.span_deg(np.exp(-1j * np.pi / 4), np.exp(1j * np.pi / 4)) == pytest.approx(90)
    assert search.span_deg(np.exp(1j * np.pi / 4), np.exp(-1j * np.pi / 4)) == pytest.approx(-90)
    assert search.span_deg(1, np.exp(1j * np.pi / 4)) == pytest.approx(45)


def test_table_on_ideal_vectors_is_on_the_grid():
    s21_i, s21_q = sweeps(leak=0)
    s21_i[0] = s21_q[0] = 1e-6
    pairs, _, _ = search.initial_table(search.predict(s21_i, s21_q))
    values = np.array([search.predict(s21_i, s21_q)[pair] for pair in pairs])
    phases = np.degrees(np.angle(values))
    errors = np.angle(np.exp(1j * np.radians(phases - phases[0]))) * 180 / np.pi - 6 * np.arange(16)
    assert np.sqrt(np.mean(errors ** 2)) < 1.5
    assert pairs[0][1] <= 1 and pairs[-1][0] <= 1


@pytest.mark.parametrize("bad", ["short", "nan", "disagree"])
def test_prediction_rejects_bad_sweeps(bad):
    s21_i, s21_q = sweeps()
    if bad == "short":
        s21_i = s21_i[:20]
    elif bad == "nan":
        s21_q[5] = np.nan
    else:
        s21_q[0] = 0.5
    with pytest.raises(MeasurementError):
        search.predict(s21_i, s21_q)


def test_refinement_needs_every_neighbour():
    pairs = [(5, 5)] * 16
    with pytest.raises(MeasurementError):
        search.refined_table(pairs, {(5, 5): 1.0}, 0.0, 1.0)



def test_superposition_offset_known_answers():
    s21_i, s21_q = sweeps(leak=0.02)
    predicted = search.predict(s21_i, s21_q)[20, 25]
    assert search.superposition_offset_deg(predicted, predicted) == pytest.approx(0, abs=1e-12)
    turned = predicted * np.exp(1j * np.radians(1.2))
    assert search.superposition_offset_deg(turned, predicted) == pytest.approx(1.2)
    assert search.superposition_offset_deg(predicted, turned) == pytest.approx(-1.2)
    # amplitude alone does not move it
    assert search.superposition_offset_deg(2 * turned, predicted) == pytest.approx(1.2)


@pytest.mark.parametrize("bad", [(np.nan, 1), (1, 0), (None, 1)])
def test_superposition_offset_rejects_garbled_vectors(bad):
    with pytest.raises((MeasurementError, TypeError)):
        search.superposition_offset_deg(*bad)


def _table(phase_errors_deg, gains_db):
    phases = np.radians(6.0 * np.arange(16) + np.asarray(phase_errors_deg))
    return 10 ** (np.asarray(gains_db) / 20) * np.exp(1j * phases)


def test_table_score_known_answer():
    assert search.table_score(_table(np.zeros(16), np.zeros(16))) == pytest.approx(0, abs=1e-20)
    # a 1 dB step on half the states is 0.5 dB RMS, weighed as 3 deg of phase
    gains = np.r_[np.zeros(8), np.ones(8)]
    assert search.table_score(_table(np.zeros(16), gains)) == pytest.approx((search.DB_WEIGHT * 0.5) ** 2)


def test_better_table_in_both_orders():
    from ramvsum.states import better_table

    good = _table(np.r_[0.0, 0.5 * np.ones(15)], np.zeros(16))
    bad = _table(np.r_[0.0, 3.0 * np.ones(15)], np.zeros(16))
    assert better_table(bad, good)
    assert not better_table(good, bad)
    assert not better_table(good, good)
