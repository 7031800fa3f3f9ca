"""DAC word table search: predict from two sweeps, pick, refine on the whole circuit."""
import itertools

import numpy as np

from ramvsum.measure import MeasurementError, amp_rms_db, phase_rms_deg, wrap_deg

STATES = 16
STEP_DEG = 6.0
WORDS = 32
# one dB of amplitude error weighs as much as six degrees of phase error, as the two limits do
DB_WEIGHT = 6.0


def predict(s21_i, s21_q):
    """S21(wi, wq) = S21(wi, 0) + S21(0, wq) - S21(0, 0) from the two single-VGA sweeps."""
    s21_i = np.asarray(s21_i, dtype=complex)
    s21_q = np.asarray(s21_q, dtype=complex)
    if s21_i.shape != (WORDS,) or s21_q.shape != (WORDS,):
        raise MeasurementError("each sweep needs 32 words")
    if not (np.all(np.isfinite(s21_i)) and np.all(np.isfinite(s21_q))):
        raise MeasurementError("a sweep holds a non-finite value")
    if abs(s21_i[0] - s21_q[0]) > 1e-6 * max(abs(s21_i[0]), 1e-12) + 1e-12:
        raise MeasurementError("the two sweeps disagree at word pair (0, 0)")
    return s21_i[:, None] + s21_q[None, :] - s21_i[0]


def span_deg(s21_i_full, s21_q_full):
    """I-Q span: the angle from S21(31, 0) to S21(0, 31), positive when Q leads."""
    return float(wrap_deg(np.degrees(np.angle(s21_q_full) - np.angle(s21_i_full))))


def _costs(phases_deg, levels_db, target_deg, amplitude_db):
    """Cost of every candidate against one state's target."""
    phase = wrap_deg(phases_deg - target_deg)
    return phase ** 2 + (DB_WEIGHT * (levels_db - amplitude_db)) ** 2


def _figures(values):
    phases = np.degrees(np.angle(values))
    gains = 20 * np.log10(np.abs(values))
    return phase_rms_deg(phases).value, amp_rms_db(gains).value


def table_score(values):
    """The search's cost of a table's 16 S21 values: squared RMS phase error plus weighted squared RMS amplitude error."""
    phase, amplitude = _figures(values)
    return phase ** 2 + (DB_WEIGHT * amplitude) ** 2


def pick(candidates, reference_deg, amplitudes):
    """Best pair per state.

    candidates: for each state, a dict {(wi, wq): S21}. Every reference phase and target amplitude in
    the grids is tried, and the choice with the least combined RMS phase and amplitude error wins.
    """
    if len(candidates) != STATES or any(not group for group in candidates):
        raise MeasurementError("every state needs candidates")
    best = None
    keys = [list(group) for group in candidates]
    values = [np.array([group[key] for key in keys[state]]) for state, group in enumerate(candidates)]
    if any(np.any(np.abs(group) == 0) or not np.all(np.isfinite(group)) for group in values):
        raise MeasurementError("a candidate has no finite, nonzero S21")
    phases = [np.degrees(np.angle(group)) for group in values]
    levels = [20 * np.log10(np.abs(group)) for group in values]
    for reference, amplitude in itertools.product(reference_deg, amplitudes):
        amplitude_db = 20 * np.log10(amplitude)
        chosen = []
        for state in range(STATES):
            cost = _costs(phases[state], levels[state], reference + STEP_DEG * state, amplitude_db)
            chosen.append(int(np.argmin(cost)))
        picked = np.array([values[state][index] for state, index in enumerate(chosen)])
        score = table_score(picked)
        if best is None or score < best[0]:
            best = (score, [keys[state][index] for state, index in enumerate(chosen)], reference, amplitude)
    return best[1], best[2], best[3]


def initial_table(predicted):
    """Pairs for the 16 states from the predicted 32 x 32 table."""
    predicted = np.asarray(predicted)
    if predicted.shape != (WORDS, WORDS) or not np.all(np.isfinite(predicted)):
        raise MeasurementError("prediction must be a finite 32 x 32 table")
    span = span_deg(predicted[WORDS - 1, 0], predicted[0, WORDS - 1])
    centre = np.degrees(np.angle(predicted[WORDS - 1, 0])) + (span - STEP_DEG * (STATES - 1)) / 2
    references = centre + np.arange(-3.0, 3.01, 1.0)
    largest = min(abs(predicted[WORDS - 1, 0]), abs(predicted[0, WORDS - 1]))
    amplitudes = largest * np.linspace(0.5, 1.05, 45)
    everything = {(wi, wq): predicted[wi, wq] for wi in range(WORDS) for wq in range(WORDS)}
    pairs, reference, amplitude = pick([everything] * STATES, references, amplitudes)
    return pairs, reference, amplitude


def neighbourhood(pair):
    """The 3 x 3 words around a pair, clipped to the DAC range."""
    wi, wq = pair
    return [(i, q) for i in range(wi - 1, wi + 2) for q in range(wq - 1, wq + 2)
            if 0 <= i < WORDS and 0 <= q < WORDS]


def refined_table(pairs, measured, reference, amplitude):
    """Re-pick each state within the measured neighbourhood of its first pick."""
    candidates = []
    for pair in pairs:
        group = {}
        for key in neighbourhood(pair):
            if key not in measured:
                raise MeasurementError(f"pair {key} was not simulated")
            group[key] = measured[key]
        candidates.append(group)
    references = reference + np.arange(-3.0, 3.01, 0.5)
    amplitudes = amplitude * np.linspace(0.9, 1.1, 21)
    chosen, _, _ = pick(candidates, references, amplitudes)
    return chosen



def superposition_offset_deg(measured, predicted):
    """Phase of a pair on the whole circuit against its superposition S(wi, 0) + S(0, wq) - S(0, 0), positive when
    the pair leads. A supply or ground impedance that carries a state-dependent current turns it."""
    values = np.array([measured, predicted], dtype=complex)
    if not np.all(np.isfinite(values)) or np.any(np.abs(values) == 0):
        raise MeasurementError("the superposition offset needs two finite, nonzero vectors")
    return float(wrap_deg(np.degrees(np.angle(values[0] / values[1]))))
