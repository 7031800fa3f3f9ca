"""Serial port stimulus and read-back for the phase table."""
from dataclasses import dataclass

import numpy as np

FRAME_BITS = 16
DATA_BITS = 10
FIRST_DATA_CLOCK = FRAME_BITS - DATA_BITS


def write_word(address, wi, wq):
    for name, value, limit in (("address", address, 16), ("wi", wi, 32), ("wq", wq, 32)):
        if not 0 <= value < limit:
            raise ValueError(f"{name} {value} out of range")
    return (address << 11) | (wi << 5) | wq


def read_word(address):
    if not 0 <= address < 16:
        raise ValueError(f"address {address} out of range")
    return (1 << 15) | (address << 11)


@dataclass(frozen=True)
class Frame:
    """One cs_n-low period: a 16-bit word, the number of sclk cycles and the mosi bits after bit 0."""

    word: int
    clocks: int = FRAME_BITS
    tail: int = 0

    @classmethod
    def write(cls, address, wi, wq, clocks=FRAME_BITS, tail=0):
        return cls(write_word(address, wi, wq), clocks, tail)

    @classmethod
    def read(cls, address, clocks=FRAME_BITS, tail=0):
        return cls(read_word(address), clocks, tail)

    @property
    def is_read(self):
        return bool(self.word >> 15)

    def mosi_bits(self):
        bits = [(self.word >> (FRAME_BITS - 1 - i)) & 1 for i in range(FRAME_BITS)]
        extra = self.clocks - FRAME_BITS
        if extra > 0:
            bits += [(self.tail >> (extra - 1 - i)) & 1 for i in range(extra)]
        return bits[: self.clocks]


class Waveform:
    """Piecewise-linear logic waveform built from level changes with a fixed edge time."""

    def __init__(self, level, vdd, edge, start=0.0):
        self.vdd = vdd
        self.edge = edge
        self.level = level
        self.times = [start]
        self.volts = [level * vdd]

    def set(self, time, level):
        if level == self.level:
            return
        if time < self.times[-1]:
            raise ValueError(f"edge at {time:g} s overlaps the previous one")
        if time > self.times[-1]:
            self.times.append(time)
            self.volts.append(self.level * self.vdd)
        self.times.append(time + self.edge)
        self.volts.append(level * self.vdd)
        self.level = level


def frames_to_pwl(frames, period=20e-9, edge=0.5e-9, vdd=1.8, start=0.0, gap=None):
    """Build sclk, cs_n and mosi for a list of frames in SPI mode 0.

    cs_n falls at the start of a frame and mosi changes just after each falling sclk edge.
    Returns a dict with (times, volts) for each signal, the sclk rising edges of every frame
    (times of the vdd/2 crossing) and the time at which the last frame has ended. cs_n stays
    high for `gap` after each frame, either one time for all or a list with one per frame.
    """
    if not 0 < edge < period / 4:
        raise ValueError("edge must be positive and shorter than a quarter period")
    half = period / 2
    gap = period if gap is None else gap
    gaps = list(gap) if np.iterable(gap) else [gap] * len(frames)
    if len(gaps) != len(frames):
        raise ValueError("give one gap per frame")
    sclk = Waveform(0, vdd, edge, 0.0)
    cs_n = Waveform(1, vdd, edge, 0.0)
    mosi = Waveform(0, vdd, edge, 0.0)
    rising = []
    time = start
    for frame, idle in zip(frames, gaps):
        if frame.clocks < 1:
            raise ValueError("a frame needs at least one clock")
        bits = frame.mosi_bits()
        cs_n.set(time, 0)
        mosi.set(time, bits[0])
        edges = []
        for index, bit in enumerate(bits):
            rise = time + half + index * period
            if index:
                mosi.set(rise - half + edge, bit)
            sclk.set(rise, 1)
            sclk.set(rise + half, 0)
            edges.append(rise + edge / 2)
        end = time + len(bits) * period + half
        cs_n.set(end, 1)
        mosi.set(end, 0)
        rising.append(edges)
        time = end + idle
    for waveform in (sclk, cs_n, mosi):
        if waveform.times[-1] < time:
            waveform.times.append(time)
            waveform.volts.append(waveform.level * vdd)
    return {
        "sclk": (sclk.times, sclk.volts),
        "cs_n": (cs_n.times, cs_n.volts),
        "mosi": (mosi.times, mosi.volts),
        "rising": rising,
        "end": time,
    }


def steps_to_pwl(initial, changes, edge=0.5e-9, vdd=1.8):
    """PWL for a logic signal from its initial level and a list of (time, level) changes."""
    waveform = Waveform(initial, vdd, edge)
    for time, level in sorted(changes):
        waveform.set(time, level)
    return waveform.times, waveform.volts


def sample_bits(times, volts, sample_times, vdd=1.8):
    """Logic levels of a sampled waveform, threshold vdd/2.

    Raises ValueError for an empty, mismatched, non-finite or unordered record, for a sample
    outside the record, and for a level between 20% and 80% of vdd.
    """
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    sample_times = np.atleast_1d(np.asarray(sample_times, dtype=float))
    if times.ndim != 1 or times.size < 2 or times.shape != volts.shape:
        raise ValueError("waveform record is missing or its columns differ in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
        raise ValueError("waveform record holds a non-finite value")
    if np.any(np.diff(times) < 0):
        raise ValueError("waveform times are not in order")
    if not np.all(np.isfinite(sample_times)):
        raise ValueError("non-finite sample time")
    outside = (sample_times < times[0]) | (sample_times > times[-1])
    if np.any(outside):
        first = sample_times[outside][0]
        raise ValueError(f"sample at {first:g} s is outside the record {times[0]:g} to {times[-1]:g} s")
    levels = np.interp(sample_times, times, volts)
    unclear = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(unclear):
        index = int(np.flatnonzero(unclear)[0])
        raise ValueError(f"level {levels[index]:.3f} V at {sample_times[index]:g} s is neither low nor high")
    return [int(level > vdd / 2) for level in levels]


def bits_to_int(bits):
    value = 0
    for bit in bits:
        value = (value << 1) | bit
    return value


def read_back(times, volts, rising, vdd=1.8, lead=1e-9):
    """Words read over miso, one per frame, each from samples `lead` before its rising edges.

    `rising` holds the rising edge times of each read frame. The entry occupies frame bits 9..0,
    so a 16-clock frame gives a 10-bit word; the bits of any extra clocks follow as lower bits.
    """
    words = []
    for edges in rising:
        if len(edges) < FRAME_BITS:
            raise ValueError(f"read frame has {len(edges)} clocks, {FRAME_BITS} needed")
        sample_times = np.asarray(edges[FIRST_DATA_CLOCK:]) - lead
        words.append(bits_to_int(sample_bits(times, volts, sample_times, vdd)))
    return words


def pwl_source(name, plus, minus, times, volts, per_line=4):
    """ngspice lines of a PWL voltage source."""
    times = [float(time) for time in times]
    if not times or len(times) != len(volts):
        raise ValueError(f"{name}: PWL lists are empty or differ in length")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{name}: PWL times must increase")
    points = [f"{time:.6e} {float(volt):.4f}" for time, volt in zip(times, volts)]
    lines = [f"{name} {plus} {minus} pwl("]
    for index in range(0, len(points), per_line):
        lines.append("+ " + "  ".join(points[index:index + per_line]))
    lines.append("+ )")
    return lines
