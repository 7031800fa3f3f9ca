import math

import numpy as np
import pytest

from ramvsum import spi

PERIOD = 20e-9
EDGE = 0.5e-9
VDD = 1.8


def mosi_at_edges(stimulus, frame_index=0):
    times, volts = stimulus["mosi"]
    return spi.sample_bits(times, volts, stimulus["rising"][frame_index], VDD)


def miso_for_reads(stimulus, entries):
    """miso as the table drives it: each entry bit launched on the falling edge before its clock."""
    changes = []
    for edges, entry in zip(stimulus["rising"], entries):
        for index in range(10):
            launch = edges[spi.FIRST_DATA_CLOCK - 1 + index] + PERIOD / 2
            changes.append((launch, (entry >> (9 - index)) & 1))
        changes.append((edges[15] + PERIOD / 2, 0))
    times, volts = spi.steps_to_pwl(0, changes, EDGE, VDD)
    return times + [stimulus["end"]], volts + [volts[-1]]


def test_write_frame_bits_msb_first():
    stimulus = spi.frames_to_pwl([spi.Frame.write(0b1010, 0b10011, 0b00101)], PERIOD, EDGE, VDD)
    assert mosi_at_edges(stimulus) == [0, 1, 0, 1, 0, 0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 1]


def test_read_frame_sets_bit_15():
    stimulus = spi.frames_to_pwl([spi.Frame.read(0b0011)], PERIOD, EDGE, VDD)
    assert mosi_at_edges(stimulus) == [1, 0, 0, 1, 1] + [0] * 11


def test_frame_timing():
    start = 100e-9
    frames = [spi.Frame.write(1, 2, 3), spi.Frame.read(1, clocks=32)]
    stimulus = spi.frames_to_pwl(frames, PERIOD, EDGE, VDD, start=start)
    first, second = stimulus["rising"]
    assert len(first) == 16 and len(second) == 32
    assert first[0] == pytest.approx(start + PERIOD / 2 + EDGE / 2)
    assert np.allclose(np.diff(first), PERIOD)
    times, volts = stimulus["cs_n"]
    assert spi.sample_bits(times, volts, first + second, VDD) == [0] * 48
    between = (first[-1] + second[0]) / 2
    assert spi.sample_bits(times, volts, [between], VDD) == [1]
    sclk_times, _ = stimulus["sclk"]
    assert sclk_times[-1] == pytest.approx(stimulus["end"])


def test_tail_bits_follow_the_word():
    frame = spi.Frame.read(0, clocks=20, tail=0b1011)
    assert frame.mosi_bits()[16:] == [1, 0, 1, 1]
    assert spi.Frame.write(15, 31, 31, clocks=15).mosi_bits() == [0] + [1] * 4 + [0] + [1] * 9


def test_read_back_known_entries_in_both_orders():
    first, second = (21 << 5) | 6, (4 << 5) | 30
    for entries in ([first, second], [second, first]):
        stimulus = spi.frames_to_pwl([spi.Frame.read(3), spi.Frame.read(12)], PERIOD, EDGE, VDD)
        times, volts = miso_for_reads(stimulus, entries)
        assert spi.read_back(times, volts, stimulus["rising"], VDD) == entries


def test_read_back_wants_whole_frames():
    stimulus = spi.frames_to_pwl([spi.Frame.read(3)], PERIOD, EDGE, VDD)
    times, volts = miso_for_reads(stimulus, [0x2AA])
    with pytest.raises(ValueError):
        spi.read_back(times, volts, [stimulus["rising"][0][:15]], VDD)


def test_truncated_record_raises():
    stimulus = spi.frames_to_pwl([spi.Frame.read(3)], PERIOD, EDGE, VDD)
    times, volts = miso_for_reads(stimulus, [0x155])
    cut = np.searchsorted(times, stimulus["rising"][0][12])
    with pytest.raises(ValueError, match="outside"):
        spi.read_back(times[:cut], volts[:cut], stimulus["rising"], VDD)


def test_nan_and_missing_records_raise():
    times = [0.0, 1e-9, 2e-9]
    with pytest.raises(ValueError):
        spi.sample_bits(times, [0.0, math.nan, 0.0], [0.5e-9], VDD)
    with pytest.raises(ValueError):
        spi.sample_bits([], [], [0.5e-9], VDD)
    with pytest.raises(ValueError):
        spi.sample_bits(times, [0.0, 0.0], [0.5e-9], VDD)
    with pytest.raises(ValueError):
        spi.sample_bits(times, [0.0, 0.0, 0.0], [math.nan], VDD)


def test_mid_level_raises():
    times = [0.0, 10e-9]
    assert spi.sample_bits(times, [0.3, 0.3], [5e-9], VDD) == [0]
    assert spi.sample_bits(times, [1.5, 1.5], [5e-9], VDD) == [1]
    with pytest.raises(ValueError, match="neither"):
        spi.sample_bits(times, [0.9, 0.9], [5e-9], VDD)
    with pytest.raises(ValueError, match="neither"):
        spi.sample_bits(times, [1.3, 1.3], [5e-9], VDD)


def test_word_ranges():
    assert spi.write_word(15, 31, 31) == 0x7BFF
    assert spi.read_word(15) == 0xF800
    with pytest.raises(ValueError):
        spi.write_word(16, 0, 0)
    with pytest.raises(ValueError):
        spi.write_word(0, 32, 0)


def test_pwl_source_lines():
    lines = spi.pwl_source("vsclk", "sclk_src", "0", [0, 1e-9, 2e-9], [0, 1.8, 1.8], per_line=2)
    assert lines[0] == "vsclk sclk_src 0 pwl("
    assert lines[1] == "+ 0.000000e+00 0.0000  1.000000e-09 1.8000"
    assert lines[-1] == "+ )"
    with pytest.raises(ValueError):
        spi.pwl_source("vbad", "a", "0", [0, 1e-9, 1e-9], [0, 0, 0])
