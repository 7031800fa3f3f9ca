"""Batch ngspice runs and readers for their output."""
import math
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

import numpy as np

from ramvsum.measure import MeasurementError

TIMEOUT_S = 3600

# lines that ngspice prints when an analysis, a measure or the netlist has failed
FAILURES = [
    re.compile(r"\bError\b"),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bmeas\b.*\bfailed!"),
    # d_cosim runs on with its outputs stuck at 0 when the simulator cannot open the module
    re.compile(r"unable to open", re.IGNORECASE),
    re.compile(r"mismatched xspice", re.IGNORECASE),
]


class SimulationError(MeasurementError):
    """ngspice did not finish a run cleanly."""


def _allowed(line, measures):
    for name in measures:
        name = re.escape(name.lower())
        text = line.lower()
        if re.search(rf"error: measure\s+{name}\s", text) or re.search(rf"\bmeas\s+\w+\s+{name}\s.*failed!", text):
            return True
    return False


def failures(log, allowed_measures=()):
    """Lines of an ngspice log that show a failure, less the named measures that may fail."""
    return [line for line in log.splitlines()
            if any(pattern.search(line) for pattern in FAILURES) and not _allowed(line, allowed_measures)]


def run_deck(deck, folder, *, outputs=(), allowed_measures=(), timeout=TIMEOUT_S):
    """Run deck with ngspice -b in folder and return its log (stdout then stderr)."""
    folder = Path(folder)
    deck = Path(deck)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")
    if not folder.is_dir():
        raise SimulationError(f"run folder {folder} does not exist")
    if not (folder / deck).is_file():
        raise SimulationError(f"deck {folder / deck} does not exist")

    # one thread per run; an existing start-up file must say the same
    startup = folder / ".spiceinit"
    if not startup.exists():
        startup.write_text("set num_threads=1\n")
    elif "num_threads=1" not in startup.read_text().replace(" ", ""):
        raise SimulationError(f"{startup} does not set num_threads=1")

    # stale outputs from an earlier run would otherwise pass as this run's
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    process = subprocess.Popen([executable, "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise SimulationError(f"{deck} did not finish within {timeout} s") from None
    log = stdout + stderr
    (folder / (deck.name + ".log")).write_text(log)

    if process.returncode != 0:
        raise SimulationError(f"{deck} exited with {process.returncode}:\n" + "\n".join(log.splitlines()[-20:]))
    found = failures(log, allowed_measures)
    if found:
        raise SimulationError(f"{deck} reported failures:\n" + "\n".join(found))
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{deck} wrote no {name}")
    return log


def run_text(text, folder, name="bench.spice", **options):
    """Write text as deck name in folder and run it as run_deck does."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return run_deck(name, folder, **options)


def _number(token, path, row):
    try:
        value = float(token)
    except ValueError:
        raise MeasurementError(f"{path} line {row}: garbled value {token!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path} line {row}: {token}")
    return value


def read_wrdata(path, names, *, complex_data=False, single_scale=False):
    """Read an ngspice wrdata file of the vectors in names.

    Without wr_singlescale every vector brings its own scale column, and a complex vector
    takes two columns (real, imaginary). A wr_vecnames header is checked against names.
    Returns the scale and a dict of arrays by name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    names = list(names)
    if not names:
        raise MeasurementError("no vector names given")
    width = 2 if complex_data else 1
    columns = 1 + width * len(names) if single_scale else (1 + width) * len(names)

    lines = [(row, line.split()) for row, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if lines and not _is_number(lines[0][1][0]):
        _check_header(path, lines.pop(0)[1], names, width, single_scale, columns)
    if not lines:
        raise MeasurementError(f"{path} holds no data")

    table = np.empty((len(lines), columns))
    for index, (row, tokens) in enumerate(lines):
        if len(tokens) != columns:
            raise MeasurementError(f"{path} line {row}: {len(tokens)} columns, expected {columns}")
        table[index] = [_number(token, path, row) for token in tokens]

    scale = table[:, 0]
    vectors = {}
    for position, name in enumerate(names):
        first = 1 + width * position if single_scale else (1 + width) * position + 1
        if not single_scale and not np.array_equal(table[:, first - 1], scale):
            raise MeasurementError(f"{path}: scale of {name} differs from the first vector's")
        data = table[:, first:first + width]
        vectors[name] = data[:, 0] + 1j * data[:, 1] if complex_data else data[:, 0].copy()
    return scale, vectors


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _check_header(path, tokens, names, width, single_scale, columns):
    if len(tokens) != columns:
        raise MeasurementError(f"{path}: header has {len(tokens)} names, expected {columns}")
    headed = tokens[1:] if single_scale else [token for index, token in enumerate(tokens) if index % (1 + width)]
    expected = [name.lower() for name in names for _ in range(width)]
    if [token.lower() for token in headed] != expected:
        raise MeasurementError(f"{path}: header names {headed} differ from {names}")


VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*([-+]?[\w.+-]+)(?:,([-+]?[\w.+-]+))?(?:\s|$)")


def read_values(log, names=None):
    """Values of `name = value` lines in an ngspice log (complex where printed as re,im).

    A requested name that is missing, not finite, or printed twice with different values
    raises. Without names every such line is returned.
    """
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, real, imaginary = match.groups()
        try:
            value = float(real) if imaginary is None else complex(float(real), float(imaginary))
        except ValueError:
            if names is not None and name in names:
                raise MeasurementError(f"garbled value in {line.strip()!r}") from None
            continue
        found.setdefault(name, []).append(value)

    if names is None:
        return {name: values[-1] for name, values in found.items()}
    result = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{name} was not printed")
        values = found[name]
        if not all(np.isfinite(value) for value in values):
            raise MeasurementError(f"{name} is not finite")
        if not np.allclose(values, values[0], rtol=1e-5, atol=0):
            raise MeasurementError(f"{name} was printed with different values {values}")
        result[name] = values[0]
    return result
