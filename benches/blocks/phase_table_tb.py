#!/usr/bin/env python3
"""Runs phase_table_tb.sp (RTL through d_cosim) and checks miso and wi/wq; exits non-zero on any mismatch."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ramvsum import spi

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches/blocks/phase_table_tb.sp"
MODULE = ROOT / "build/rtl/phase_table.vvp"

VDD = 1.8
PERIOD = 20e-9
EDGE = 0.5e-9
LEAD = 1e-9
CODE_STEP = 40e-9
SETTLE = 30e-9

PATTERN = [(31, 31), (0, 1), (1, 0), (21, 10), (10, 21), (16, 8), (8, 16), (3, 28),
           (28, 3), (17, 2), (2, 17), (30, 15), (15, 30), (5, 26), (26, 5), (12, 19)]

# Messages that mean the cosimulation did not run as built
LOG_ERRORS = ("error", "unable to open", "mismatched xspice", "impossible delay",
              "event is in the past", "cannot open", "failed")


def entry_word(wi, wq):
    return (wi << 5) | wq


class Scenario:
    """Frames with their gaps, code and rst_n changes, and what each check expects."""

    def __init__(self):
        self.frames = []
        self.gaps = []
        self.table = list(PATTERN)
        self.sweeps = []
        self.expect_reads = []
        self.code_changes = []
        self.reset_frame = None
        self.miso_checks = []

    def add(self, frame, gap=PERIOD, expect=None, label=""):
        self.frames.append(frame)
        self.gaps.append(gap)
        if expect is not None:
            self.expect_reads.append((len(self.frames) - 1, expect, label))
        return len(self.frames) - 1

    def read_all(self, label, sweep_after=True):
        for address in range(16):
            last = address == 15 and sweep_after
            gap = 16 * CODE_STEP + PERIOD if last else PERIOD
            index = self.add(spi.Frame.read(address), gap, entry_word(*self.table[address]),
                             f"{label} read {address}")
        if sweep_after:
            self.sweeps.append((index, list(self.table), label))


def build():
    scenario = Scenario()

    for address, (wi, wq) in enumerate(PATTERN):
        scenario.add(spi.Frame.write(address, wi, wq))
    scenario.read_all("pattern")

    # 15 clocks: dropped
    scenario.add(spi.Frame.write(2, 9, 9, clocks=15))

    # 17 clocks: commits once
    scenario.add(spi.Frame.write(4, 7, 25, clocks=17, tail=1))
    scenario.table[4] = (7, 25)

    # 32 clocks whose tail is a valid write to entry 11: only entry 9 may change
    scenario.add(spi.Frame.write(9, 22, 11, clocks=32, tail=spi.write_word(11, 0, 0)))
    scenario.table[9] = (22, 11)

    # 32-clock read whose tail writes entry 0: the entry comes back and zeros follow
    scenario.add(spi.Frame.read(0, clocks=32, tail=spi.write_word(0, 0, 0)),
                 expect=entry_word(*scenario.table[0]) << 16, label="32-clock read 0")

    # read cut short while miso is high: miso must fall with cs_n
    scenario.miso_checks.append((scenario.add(spi.Frame.read(0, clocks=10)), "short read"))

    # code moves from 6 to 7 on the commit edge of a write to entry 7
    scenario.commit_frame = scenario.add(spi.Frame.write(7, 19, 4))
    scenario.commit_before = scenario.table[6]
    scenario.table[7] = (19, 4)
    scenario.read_all("after special frames")

    # rst_n pulsed during a read of entry 0 (all ones) at bit 8
    scenario.reset_frame = scenario.add(spi.Frame.read(0))
    scenario.reset_before = scenario.table[0]
    scenario.table = [(0, 0)] * 16
    scenario.read_all("after reset")
    return scenario


def timeline(scenario):
    stimulus = spi.frames_to_pwl(scenario.frames, PERIOD, EDGE, VDD, start=60e-9, gap=scenario.gaps)
    rising = stimulus["rising"]
    code_changes = []
    output_checks = []

    for index, table, label in scenario.sweeps:
        start = rising[index][-1] + PERIOD
        for code in range(16):
            time = start + code * CODE_STEP
            code_changes.append((time, code))
            output_checks.append((time + SETTLE, table[code], f"{label} code {code}"))

    # the commit edge case
    edges = rising[scenario.commit_frame]
    code_changes.append((edges[0], 6))
    code_changes.append((edges[15] - EDGE / 2, 7))
    output_checks.append((edges[15] - LEAD - EDGE, scenario.commit_before, "code 6 before commit"))
    output_checks.append((edges[15] + SETTLE, (19, 4), "code 7 after commit"))

    # reset in the middle of a read, with code on entry 0
    edges = rising[scenario.reset_frame]
    code_changes.append((edges[0], 0))
    reset_start = edges[8] - 5e-9
    reset_end = edges[8] + 12e-9
    output_checks.append((reset_start - LEAD, scenario.reset_before, "entry 0 before reset"))
    output_checks.append((reset_end - LEAD, (0, 0), "during reset"))
    miso_levels = [(reset_start - LEAD, 1, "miso before reset"), (reset_end - LEAD, 0, "miso during reset")]

    for index, label in scenario.miso_checks:
        edges = rising[index]
        miso_levels.append((edges[-1] - LEAD, 1, f"{label} last bit"))

    # miso low in every gap between frames
    for index, edges in enumerate(rising):
        miso_levels.append((edges[-1] + 1.5 * PERIOD, 0, f"gap after frame {index}"))

    code_changes.sort()
    rst_changes = [(30e-9, 1), (reset_start, 0), (reset_end, 1)]
    return stimulus, code_changes, rst_changes, output_checks, miso_levels


def write_stimulus(path, stimulus, code_changes, rst_changes):
    lines = ["* written by phase_table_tb.py", f".param tstop={stimulus['end'] + 20e-9:.6e}"]
    for name in ("sclk", "cs_n", "mosi"):
        lines += spi.pwl_source(f"v{name}", f"{name}_src", "0", *stimulus[name])
    lines += spi.pwl_source("vrst", "rst_n_src", "0", *spi.steps_to_pwl(0, rst_changes, EDGE, VDD))
    for bit in range(4):
        changes = [(time, (code >> bit) & 1) for time, code in code_changes]
        lines += spi.pwl_source(f"vcode{bit}", f"code{bit}_src", "0",
                                *spi.steps_to_pwl(0, changes, EDGE, VDD))
    path.write_text("\n".join(lines) + "\n")


def run_ngspice(run_dir):
    log = run_dir / "phase_table_tb.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=run_dir, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text()
    bad = [line for line in text.splitlines() if any(word in line.lower() for word in LOG_ERRORS)]
    if result.returncode != 0 or bad:
        sys.exit(f"ngspice failed (exit {result.returncode}): " + "; ".join(bad[:5]))
    return run_dir / "phase_table_tb.txt"


def load(path):
    if not path.is_file():
        sys.exit(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        sys.exit(f"waveform file {path} is garbled")
    return {name: data[:, column] for column, name in enumerate(names)}


def main():
    if not MODULE.is_file():
        sys.exit(f"{MODULE} is missing: run make rtl")
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    run_dir.mkdir(parents=True, exist_ok=True)

    # ngspice lower-cases the d_cosim path, so the module goes into the run folder under a lower-case name
    link = run_dir / "phase_table.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(MODULE)

    scenario = build()
    stimulus, code_changes, rst_changes, output_checks, miso_levels = timeline(scenario)
    write_stimulus(run_dir / "phase_table_stimulus.spice", stimulus, code_changes, rst_changes)
    waves = load(run_ngspice(run_dir))
    time = waves["time"]
    failures = []

    # read-back
    frames = [scenario.expect_reads[i][0] for i in range(len(scenario.expect_reads))]
    words = spi.read_back(time, waves["v(miso)"], [stimulus["rising"][i] for i in frames], VDD, LEAD)
    for word, (_, expect, label) in zip(words, scenario.expect_reads):
        if word != expect:
            failures.append(f"{label}: read {word:#x}, expected {expect:#x}")

    # miso levels
    levels = spi.sample_bits(time, waves["v(miso)"], [t for t, _, _ in miso_levels], VDD)
    for level, (sample, expect, label) in zip(levels, miso_levels):
        if level != expect:
            failures.append(f"{label}: miso {level} at {sample * 1e9:.1f} ns, expected {expect}")

    # wi and wq
    samples = [t for t, _, _ in output_checks]
    wi_bits = [spi.sample_bits(time, waves[f"v(wi{bit})"], samples, VDD) for bit in range(4, -1, -1)]
    wq_bits = [spi.sample_bits(time, waves[f"v(wq{bit})"], samples, VDD) for bit in range(4, -1, -1)]
    for index, (sample, expect, label) in enumerate(output_checks):
        got = (spi.bits_to_int([bits[index] for bits in wi_bits]),
               spi.bits_to_int([bits[index] for bits in wq_bits]))
        if got != tuple(expect):
            failures.append(f"{label}: wi/wq {got}, expected {tuple(expect)} at {sample * 1e9:.1f} ns")

    for line in failures:
        print("FAIL", line)
    print(f"frames = {len(scenario.frames)}")
    print(f"reads_checked = {len(words)}")
    print(f"output_checks = {len(output_checks)}")
    print(f"miso_checks = {len(miso_levels)}")
    print(f"failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
