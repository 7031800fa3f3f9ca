"""Corner names as a designer types them: a locked corner, or a process with a temperature and supply."""
import tomllib
from pathlib import Path

from ramvsum.bench import ROOT
from ramvsum.measure import MeasurementError

LIMITS = ROOT / "signoff" / "ramvsum.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
ROOM = 27.0


def locked(path=LIMITS):
    """The locked corners, in the order the limits file gives them."""
    try:
        with open(path, "rb") as stream:
            corners = tomllib.load(stream).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"the locked corners can't be read from {path}: {error}") from None
    if not corners or any("name" not in corner or "process" not in corner or "temp" not in corner for corner in corners):
        raise MeasurementError(f"{path} holds no usable corner")
    return corners


def _number(text, what):
    if text in (None, ""):
        return None
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} must be a number, not {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasurementError(f"{what} must be finite")
    return value


def resolve(name, temp=None, vdd=None, corners=None):
    """(locked corner, {"temp": ..., "vdd": ...}) for a corner or process name.

    A process name takes the supply and passives of the locked corner of that process nearest in
    temperature (to TEMP, or to room temperature when none is given); the first in the file wins a tie.
    TEMP and VDD, where given, override that corner's own.
    """
    corners = locked() if corners is None else corners
    temp = _number(temp, "TEMP")
    vdd = _number(vdd, "VDD")
    by_name = {corner["name"]: corner for corner in corners}
    if name in by_name:
        chosen = by_name[name]
    elif name in PROCESSES:
        candidates = [corner for corner in corners if corner["process"] == name]
        if not candidates:
            raise MeasurementError(f"no locked corner has process {name}")
        aim = ROOM if temp is None else temp
        chosen = min(candidates, key=lambda corner: abs(corner["temp"] - aim))
    else:
        raise MeasurementError(f"unknown corner {name!r}: a process ({', '.join(PROCESSES)}) or one of "
                               + ", ".join(by_name))
    at = {}
    if temp is not None:
        at["temp"] = temp
    if vdd is not None:
        at["vdd"] = vdd
    return chosen["name"], at
