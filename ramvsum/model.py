"""Behavioural model of the 16 states: the whole circuit's S21 from its blocks, word pair by word pair.

The blocks are small-signal port runs at 2.3 GHz, at the corner in force:

- the core side (the core, both DACs and the bias, on ideal supplies), one VGA swept with the other at word 0,
  with sum held at each level V_k of a grid of DC levels. Its ports are sum and the four pads,
  P = (sum, vdd, vdd_dump, vss, vss_in). With every port at AC ground and the input source at 1 V, J(w, V_k) is
  the current out of each port: at sum the VGAs' short-circuit current T G(w). With port q at 1 V and the source
  off, column q of Y(w, V_k) is the current out of each port; its sum entry is -(Y_L + Y_out,I + Y_out,Q).
  I_dc(w, V_k) is the DC current out of the core at sum.
- the buffer into 50 ohm on ideal supplies, its input held at each level of a finer grid over the same span: its
  ports (bufin, vdd_buf, vss_buf) give the current out of each port, Yb, and the output voltage h for 1 V on each.
- the package: each pad's lead impedance Z_p to the board.

A word pair (wi, wq) takes the two VGAs' responses by superposition at each level,

    f(wi, wq, V) = f(wi, 0, V) + f(0, wq, V) - f(0, 0, V)     for f = J, Y, I_dc,

and sits at the DC level V(wi, wq) where I_dc(wi, wq, V) = 0 (the buffer's input draws none); J, Y, Yb and h
are read there by linear interpolation in the grid. Sum's level moves by half a volt over the word pairs, and the
steering devices' output at sum moves with it, so the pair is taken at its own level, not at each VGA's alone.
At every joined node the currents out of the blocks flow into the leads, so the node voltages V (sum, the six
pads) solve

    (Y_core + Y_buffer - diag(1 / Z_p)) V = -J,

and S21 = 2 h . V_buffer for a 1 V source behind 50 ohm. With the pads ideal this is the architecture's
S21 = 2 H_buf (T_I G_I + T_Q G_Q) / (Y_L + Y_out,I + Y_out,Q + Y_buf); the pads add the package's supply vector,
each pad's voltage set by the load, dump and input currents of the pair through the leads and the die's
decoupling. Coupling between the core and the buffer other than at sum (their shared bias net) is left out.
"""
from typing import NamedTuple

import numpy as np

from ramvsum import search
from ramvsum.measure import MeasurementError, wrap_deg

CORE_PORTS = ("sum", "vdd", "vdd_dump", "vss", "vss_in")
BUFFER_PORTS = ("bufin", "vdd_buf", "vss_buf")
# the joined nodes: sum (the core's sum and the buffer's input) and the six pads
NODES = ("sum", "vdd", "vdd_dump", "vss", "vss_in", "vdd_buf", "vss_buf")
PADS = NODES[1:]
_CORE_AT = [NODES.index(port) for port in CORE_PORTS]
_BUFFER_AT = [NODES.index("sum" if port == "bufin" else port) for port in BUFFER_PORTS]


class Sweep(NamedTuple):
    """One VGA swept over its 32 words, the other at word 0, with sum held at each DC level of the grid."""
    j: np.ndarray      # (32, K, 5) current out of each core port, input source at 1 V, ports at AC ground
    y: np.ndarray      # (32, K, 5, 5) current out of port p for 1 V on port q, source off
    i_dc: np.ndarray   # (32, K) DC current out of the core at sum


class Buffer(NamedTuple):
    """The buffer into 50 ohm, its input held at each DC level of a grid of its own."""
    levels: np.ndarray  # (L,) DC levels of its input, rising
    y: np.ndarray       # (L, 3, 3) current out of port p for 1 V on port q
    h: np.ndarray       # (L, 3) output voltage for 1 V on port q


class Model(NamedTuple):
    levels: np.ndarray  # (K,) DC levels of sum, rising
    sweep_i: Sweep
    sweep_q: Sweep
    buffer: Buffer
    leads: dict         # pad name -> lead impedance to the board at 2.3 GHz, ohm


def _check(array, shape, name, dtype=complex):
    array = np.asarray(array, dtype=dtype)
    if array.shape != shape:
        raise MeasurementError(f"{name} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a non-finite value")
    return array


def check(model):
    """The model's block responses, each of its shape and finite; the two sweeps agree at word pair (0, 0)."""
    words = search.WORDS
    levels = _check(model.levels, (len(model.levels),), "DC levels of sum", float)
    k = len(levels)
    if k < 2 or np.any(np.diff(levels) <= 0):
        raise MeasurementError("the model needs at least two rising DC levels of sum")
    ports = len(CORE_PORTS)
    for name, sweep in (("I sweep", model.sweep_i), ("Q sweep", model.sweep_q)):
        _check(sweep.j, (words, k, ports), f"{name} J")
        _check(sweep.y, (words, k, ports, ports), f"{name} Y")
        _check(sweep.i_dc, (words, k), f"{name} DC current at sum", float)
    for name in ("j", "y", "i_dc"):
        at_i, at_q = getattr(model.sweep_i, name), getattr(model.sweep_q, name)
        scale = np.max(np.abs(at_i))
        if not np.allclose(at_i[0], at_q[0], rtol=1e-6, atol=1e-9 * scale):
            raise MeasurementError(f"the two sweeps' {name} disagree at word pair (0, 0)")
    buffer_levels = _check(model.buffer.levels, (len(model.buffer.levels),), "buffer levels", float)
    if len(buffer_levels) < 2 or np.any(np.diff(buffer_levels) <= 0):
        raise MeasurementError("the buffer needs at least two rising DC levels")
    _check(model.buffer.y, (len(buffer_levels), 3, 3), "buffer Y")
    _check(model.buffer.h, (len(buffer_levels), 3), "buffer h")
    missing = [pad for pad in PADS if pad not in model.leads]
    if missing:
        raise MeasurementError(f"no lead impedance for {', '.join(missing)}")
    if not all(np.isfinite(complex(model.leads[pad])) and model.leads[pad] != 0 for pad in PADS):
        raise MeasurementError("a lead impedance is zero or non-finite")


def superpose(at_i, at_q, at_zero):
    """The pair's response from the two single-VGA sweeps: f(wi, 0) + f(0, wq) - f(0, 0), indexed [wi, wq]."""
    at_i, at_q = np.asarray(at_i), np.asarray(at_q)
    return at_i[:, None] + at_q[None, :] - at_zero


def dc_level(model):
    """Sum's DC level at every word pair: where the superposed DC current out of the core at sum is zero.

    The buffer's input draws no DC current, so the core's own current at sum balances. Between grid levels the
    current is taken as linear; a pair whose balance lies off the grid fails.
    """
    current = superpose(model.sweep_i.i_dc, model.sweep_q.i_dc, model.sweep_i.i_dc[0])   # (32, 32, K)
    levels = model.levels
    sign = np.sign(current)
    crossings = np.nonzero(sign[..., :-1] * sign[..., 1:] <= 0)
    found = np.full(current.shape[:2], -1)
    found[crossings[0], crossings[1]] = crossings[2]
    if np.any(found < 0):
        wi, wq = np.argwhere(found < 0)[0]
        raise MeasurementError(f"sum's DC level at word pair ({wi}, {wq}) lies off the grid "
                               f"{levels[0]:.3f} to {levels[-1]:.3f} V")
    low = np.take_along_axis(current, found[..., None], -1)[..., 0]
    high = np.take_along_axis(current, found[..., None] + 1, -1)[..., 0]
    fraction = low / (low - high)
    return levels[found] + fraction * (levels[found + 1] - levels[found])


def at_level(values, levels, v_dc):
    """values (..., K, ...) on the grid, read at each pair's DC level by linear interpolation along the grid axis.

    values is indexed [wi, wq, k, ...] and v_dc [wi, wq]."""
    index = np.clip(np.searchsorted(levels, v_dc) - 1, 0, len(levels) - 2)
    fraction = (v_dc - levels[index]) / (levels[index + 1] - levels[index])
    extra = (1,) * (values.ndim - 3)
    low = np.take_along_axis(values, index.reshape(index.shape + (1,) + extra), 2)[:, :, 0]
    high = np.take_along_axis(values, index.reshape(index.shape + (1,) + extra) + 1, 2)[:, :, 0]
    return low + fraction.reshape(fraction.shape + extra) * (high - low)


def buffer_at(buffer, v_dc):
    """The buffer's Y and h at each pair's DC level, by linear interpolation in its own grid; off the grid fails."""
    low, high = buffer.levels[0], buffer.levels[-1]
    if np.any(v_dc < low - 1e-9) or np.any(v_dc > high + 1e-9):
        raise MeasurementError(f"sum's DC level {v_dc.min():.3f} to {v_dc.max():.3f} V lies off the buffer's grid "
                               f"{low:.3f} to {high:.3f} V")
    grid = np.broadcast_to(np.arange(len(buffer.levels)), v_dc.shape + (len(buffer.levels),))
    return at_level(buffer.y[grid], buffer.levels, v_dc), at_level(buffer.h[grid], buffer.levels, v_dc)


def s21_table(model):
    """The model's S21 at 2.3 GHz for every word pair, a 32 x 32 table indexed [wi, wq]."""
    check(model)
    i, q = model.sweep_i, model.sweep_q
    v_dc = dc_level(model)
    shape = v_dc.shape
    j = at_level(superpose(i.j, q.j, i.j[0]), model.levels, v_dc)
    y_core = at_level(superpose(i.y, q.y, i.y[0]), model.levels, v_dc)
    y_buffer, h = buffer_at(model.buffer, v_dc)

    nodes = len(NODES)
    system = np.zeros(shape + (nodes, nodes), dtype=complex)
    for block, at in ((y_core, _CORE_AT), (y_buffer, _BUFFER_AT)):
        for a, node_a in enumerate(at):
            for b, node_b in enumerate(at):
                system[..., node_a, node_b] += block[..., a, b]
    for pad in PADS:
        k = NODES.index(pad)
        system[..., k, k] -= 1.0 / complex(model.leads[pad])
    drive = np.zeros(shape + (nodes,), dtype=complex)
    drive[..., _CORE_AT] = -j
    voltages = np.linalg.solve(system, drive[..., None])[..., 0]
    return 2 * np.sum(h * voltages[..., _BUFFER_AT], axis=-1)


class Agreement(NamedTuple):
    value: float        # worst |difference| in phase relative to state 0, degrees
    state: int
    errors: np.ndarray  # per state, model minus transistors, degrees


def agreement(model_s21, confirmed_s21):
    """model_err_deg: phase relative to state 0, model against the confirmed transistors, worst of the 16 states."""
    model_s21 = _check(model_s21, (search.STATES,), "model S21")
    confirmed_s21 = _check(confirmed_s21, (search.STATES,), "confirmed S21")
    if np.any(model_s21 == 0) or np.any(confirmed_s21 == 0):
        raise MeasurementError("a state has zero S21")
    relative_model = np.degrees(np.angle(model_s21 / model_s21[0]))
    relative_confirmed = np.degrees(np.angle(confirmed_s21 / confirmed_s21[0]))
    errors = wrap_deg(relative_model - relative_confirmed)
    state = int(np.argmax(np.abs(errors)))
    return Agreement(float(abs(errors[state])), state, errors)
