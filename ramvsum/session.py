"""One ngspice session in this process, through the shared library."""
import ctypes
import ctypes.util
import math
import os

import numpy as np

from ramvsum.ngspice import SimulationError, failures


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


# the kit's model cards need ngspice's hsa behaviour and no model check; one thread a run
STARTUP = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library():
    path = os.environ.get("RAMVSUM_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not path:
        for candidate in ("/usr/local/lib/libngspice.so.0", "/usr/lib/x86_64-linux-gnu/libngspice.so.0"):
            if os.path.exists(candidate):
                path = candidate
                break
    if not path:
        raise SimulationError("libngspice is not installed")
    return ctypes.CDLL(path)


class Session:
    """Loads one circuit and runs analyses on it; every failure raises.

    The library keeps global state, so a process holds one session at a time.
    """

    def __init__(self, log_path=None):
        self.lines = []
        self.log = open(log_path, "w", buffering=1) if log_path else None
        self.exited = None
        self.lib = _library()
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat),
                           _EXIT(self._on_exit), _BG_RUNNING(self._on_bg))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                              None, None, self._callbacks[3], None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        for line in STARTUP:
            self.command(line)

    # callbacks
    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def _on_bg(self, running, ident, user):
        return 0

    # commands
    def command(self, text, allowed=()):
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        new = self.lines[start:]
        bad = failures("\n".join(new), allowed)
        if status != 0 or bad or self.exited is not None:
            raise SimulationError(f"'{text}' failed: " + "; ".join(bad or new[-3:]))
        return new

    def load(self, deck_text):
        """Load a netlist (title line first, .end last)."""
        lines = [line for line in deck_text.splitlines()]
        array = (ctypes.c_char_p * (len(lines) + 1))()
        for index, line in enumerate(lines):
            array[index] = line.encode()
        array[len(lines)] = None
        start = len(self.lines)
        status = self.lib.ngSpice_Circ(array)
        bad = failures("\n".join(self.lines[start:]))
        if status != 0 or bad:
            raise SimulationError("netlist did not load: " + "; ".join(bad or self.lines[start:][-3:]))

    def use(self, title):
        """Make the loaded circuit with this title line the current one; ngspice numbers them newest first and keeps
        titles in lower case."""
        for line in self.command("setcirc")[1:]:
            fields = line.split("\t")
            if fields[-1].strip().lower() == title.strip().lower():
                self.command(f"setcirc {fields[-2].strip()}")
                return
        raise SimulationError(f"no loaded circuit has the title '{title}'")

    def vector(self, name):
        """A vector of the current plot as a numpy array (complex where ngspice holds it so)."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}")
        data = info.contents
        if data.length <= 0:
            raise SimulationError(f"vector {name} is empty")
        if data.real:
            values = np.array(data.real[:data.length], dtype=float)
        elif data.complex:
            values = np.array([complex(item.real, item.imag) for item in data.complex[:data.length]])
        else:
            raise SimulationError(f"vector {name} holds no data")
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"vector {name} is not finite")
        return values

    def value(self, name):
        values = self.vector(name)
        if len(values) != 1:
            raise SimulationError(f"vector {name} has {len(values)} points, not one")
        return values[0]

    def alter(self, source, volts):
        if not math.isfinite(volts):
            raise SimulationError(f"no finite value for {source}")
        self.command(f"alter {source} dc={volts:.6g}")

    def destroy(self):
        self.command("destroy all")

    def close(self):
        if self.log:
            self.log.close()
            self.log = None
