"""The behavioural model's equations on blocks with known answers, and its port cut of the top netlist."""
import numpy as np
import pytest

from ramvsum import model, ports, search
from ramvsum.measure import MeasurementError

LEVELS = np.array([1.2, 1.5, 1.8])
WORDS = np.arange(search.WORDS)


def sweep(current, i_dc):
    """A sweep whose only response is the short-circuit current at sum and a load of 1 S there."""
    k = len(LEVELS)
    j = np.zeros((search.WORDS, k, len(model.CORE_PORTS)), dtype=complex)
    j[:, :, 0] = np.asarray(current)[:, None]
    y = np.zeros((search.WORDS, k, len(model.CORE_PORTS), len(model.CORE_PORTS)), dtype=complex)
    y[:, :, 0, 0] = -1.0
    return model.Sweep(j, y, np.asarray(i_dc, dtype=float))


def quadrature(i_dc_i=None, i_dc_q=None):
    """Two ideal VGAs in quadrature: word w of I gives cos(6 (15 - w)) and word w of Q gives j sin(6 w), each at
    full scale from word 15 on, so the pair (15 - k, k) lands on 6 k degrees at unit amplitude. The buffer halves
    sum into the output: S21 = J."""
    angle = np.radians(6.0) * np.minimum(WORDS, 15)
    flat = (LEVELS - 1.5)[None, :] * np.ones((search.WORDS, 1)) * 1e-3
    i_sweep = sweep(np.cos(np.radians(90.0) - angle), flat if i_dc_i is None else i_dc_i)
    q_current = 1j * np.sin(angle)
    q_current[0] = i_sweep.j[0, 0, 0]
    q_sweep = sweep(q_current, flat if i_dc_q is None else i_dc_q)
    buffer = model.Buffer(LEVELS, np.zeros((len(LEVELS), 3, 3), dtype=complex),
                          np.tile([0.5, 0.0, 0.0], (len(LEVELS), 1)).astype(complex))
    return i_sweep, q_sweep, buffer, {pad: 1.0 for pad in model.PADS}


def states_of(table):
    return np.array([table[15 - k, k] for k in range(search.STATES)])


def test_two_ideal_vectors_in_quadrature_give_the_six_degree_grid():
    i_sweep, q_sweep, buffer, leads = quadrature()
    # word 0 of Q is I's word-0 response by construction; I's word 15 is cos(90) = 0 there
    table = model.s21_table(model.Model(LEVELS, i_sweep, q_sweep, buffer, leads))
    s21 = states_of(table)
    phases = np.degrees(np.angle(s21))
    assert phases == pytest.approx(6.0 * np.arange(search.STATES), abs=1e-9)
    assert np.abs(s21) == pytest.approx(np.ones(search.STATES), abs=1e-9)
    assert model.agreement(s21, np.exp(1j * np.radians(6.0 * np.arange(16)))).value == pytest.approx(0, abs=1e-9)
    pairs, _, _ = search.initial_table(table)
    assert pairs == [(15 - k, k) for k in range(search.STATES)]


def test_load_and_buffer_scale_the_output():
    # 4 S at sum and a buffer gain of 0.25: S21 = 2 * 0.25 * J / 4, with J's own sign
    i_sweep, q_sweep, buffer, leads = quadrature()
    i_sweep = i_sweep._replace(y=i_sweep.y * 4)
    q_sweep = q_sweep._replace(y=q_sweep.y * 4)
    buffer = buffer._replace(h=buffer.h * 0.5)
    table = model.s21_table(model.Model(LEVELS, i_sweep, q_sweep, buffer, leads))
    assert table[15, 0] == pytest.approx(0.125)
    assert table[0, 15] == pytest.approx(0.125j)
    assert table[10, 0] == pytest.approx(np.cos(np.radians(30.0)) / 8)


def test_swapped_i_and_q_is_caught():
    i_sweep, q_sweep, buffer, leads = quadrature()
    # the Q VGA's sweep in the I slot: the pair (15 - k, k) then reads Q at 15 - k and I at k
    swapped = model.s21_table(model.Model(LEVELS, q_sweep._replace(j=q_sweep.j.copy()), i_sweep, buffer, leads))
    ideal = np.exp(1j * np.radians(6.0 * np.arange(16)))
    assert model.agreement(states_of(swapped), ideal).value > 1.5


def test_agreement_names_the_worst_state_in_either_order():
    ideal = np.exp(1j * np.radians(6.0 * np.arange(16)))
    moved = ideal.copy()
    moved[3] *= np.exp(1j * np.radians(2.0))
    moved[12] *= np.exp(-1j * np.radians(1.0))
    forward = model.agreement(moved, ideal)
    assert (forward.state, forward.value) == (3, pytest.approx(2.0))
    moved[3], moved[12] = ideal[3] * np.exp(1j * np.radians(1.0)), ideal[12] * np.exp(-1j * np.radians(2.0))
    backward = model.agreement(moved, ideal)
    assert (backward.state, backward.value) == (12, pytest.approx(2.0))
    assert backward.errors[12] == pytest.approx(-2.0)


def test_sum_level_balances_the_superposed_dc_current():
    # 1 mS of load about 1.5 V; I's word w sinks 2 uA per word, Q's 5 uA per word
    i_dc_i = (LEVELS[None, :] - 1.5) * 1e-3 - 2e-6 * WORDS[:, None]
    i_dc_q = (LEVELS[None, :] - 1.5) * 1e-3 - 5e-6 * WORDS[:, None]
    i_sweep, q_sweep, buffer, leads = quadrature(i_dc_i, i_dc_q)
    level = model.dc_level(model.Model(LEVELS, i_sweep, q_sweep, buffer, leads))
    assert level[10, 3] == pytest.approx(1.5 + 0.002 * 10 + 0.005 * 3)
    assert level[3, 10] == pytest.approx(1.5 + 0.002 * 3 + 0.005 * 10)


def test_sum_level_off_the_grid_fails():
    i_dc = (LEVELS[None, :] - 1.5) * 1e-3 - 1e-4 * WORDS[:, None]
    i_sweep, q_sweep, buffer, leads = quadrature(i_dc, i_dc)
    with pytest.raises(MeasurementError, match="off the grid"):
        model.dc_level(model.Model(LEVELS, i_sweep, q_sweep, buffer, leads))


def test_response_read_between_levels():
    values = np.zeros((2, 2, 3, 1))
    values[..., 0] = [1.0, 2.0, 4.0]
    read = model.at_level(values, LEVELS, np.array([[1.35, 1.2], [1.65, 1.8]]))
    assert read[..., 0] == pytest.approx(np.array([[1.5, 1.0], [3.0, 4.0]]))


@pytest.mark.parametrize("garble", ["nan", "shape", "lead", "zero lead", "levels", "disagree"])
def test_missing_or_garbled_block_fails(garble):
    i_sweep, q_sweep, buffer, leads = quadrature()
    levels = LEVELS
    if garble == "nan":
        j = i_sweep.j.copy()
        j[4, 1, 0] = np.nan
        i_sweep = i_sweep._replace(j=j)
    elif garble == "shape":
        q_sweep = q_sweep._replace(y=q_sweep.y[:31])
    elif garble == "lead":
        leads = {pad: 1.0 for pad in model.PADS[:-1]}
    elif garble == "zero lead":
        leads = dict(leads, vss=0.0)
    elif garble == "levels":
        levels = LEVELS[::-1]
    elif garble == "disagree":
        y = q_sweep.y.copy()
        y[0, :, 0, 0] *= 1.01
        q_sweep = q_sweep._replace(y=y)
    with pytest.raises(MeasurementError):
        model.s21_table(model.Model(levels, i_sweep, q_sweep, buffer, leads))


TOP = """* top
.subckt ramvsum rfin rfout vdd vss
xcore rfin sum vdd vss core
xbuffer sum rfout vdd
+ vss buffer
.ends ramvsum
"""


def test_cut_takes_the_buffer_off_sum():
    cut = ports.cut_top(TOP).splitlines()
    assert cut[0] == ".subckt ramvsum_ports rfin rfout vdd vss sum bufin"
    assert "xcore rfin sum vdd vss core" in cut
    assert "xbuffer bufin rfout vdd vss buffer" in cut
    assert cut[-1] == ".ends ramvsum_ports"


@pytest.mark.parametrize("garbled", [
    TOP.replace("xbuffer sum", "xbuffer rfin"),
    TOP.replace(".ends ramvsum\n", ""),
    TOP.replace("xbuffer sum rfout vdd\n+ vss buffer\n", ""),
    TOP.replace("xbuffer sum rfout vdd\n+ vss buffer\n", "xbuffer sum rfout vdd vss buffer\nxb2 sum o vdd vss buffer\n"),
    "* no top here\n",
])
def test_cut_of_a_garbled_top_fails(garbled):
    with pytest.raises(MeasurementError):
        ports.cut_top(garbled)
