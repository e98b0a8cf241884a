import ctypes
import ctypes.util
import os
from pathlib import Path

import numpy as np

# Lines that ngspice prints when an analysis or a netlist went wrong
FAILURES = ("error", "timestep too small", "simulation(s) aborted", "singular matrix",
            "could not find a valid modelname", "unknown subckt", "no such vector")


class SimulationError(RuntimeError):
    pass


def kit_init(pdk_root=None):
    """The set lines of the kit's ngspice init for sky130A (its compatibility mode and model checks), read
    where the kit lies. Signoff runs every bench with them, so a characterisation must too."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the kit's ngspice init {path} ({error.strerror})") from None
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    for line in lines:
        if not line.startswith("set "):
            raise SimulationError(f"{path}: cannot read line {line!r}; only set lines are expected")
    if not lines:
        raise SimulationError(f"{path}: no set line")
    return lines


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One libngspice instance. The library keeps global state, so a process holds one session."""

    _active = None

    def __init__(self, library=None):
        if Session._active is not None:
            raise SimulationError("a process can hold only one ngspice session")
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        name = library or ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self.lib = ctypes.CDLL(name)
        except OSError as error:
            raise SimulationError(f"cannot load libngspice ({error})") from None
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.output = []
        self.exited = None
        self._callbacks = (_SendChar(self._print), _SendStat(lambda *_: 0), _Exit(self._exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        Session._active = self
        self.transients = 0

    def _print(self, text, _id, _user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    def _failures(self, start):
        found = []
        for line in self.output[start:]:
            lowered = line.lower()
            if any(word in lowered for word in FAILURES) and "warning" not in lowered:
                found.append(line.strip())
        return found

    def _checked(self, start, what):
        if self.exited is not None:
            raise SimulationError(f"ngspice stopped (status {self.exited}) during {what}")
        failures = self._failures(start)
        if failures:
            raise SimulationError(f"ngspice failed during {what}: {'; '.join(failures[:3])}")

    def circuit(self, lines):
        start = len(self.output)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        if self.lib.ngSpice_Circ(array) != 0:
            raise SimulationError("ngspice refused the circuit")
        self._checked(start, "loading the circuit")

    def command(self, text):
        start = len(self.output)
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused the command '{text}'")
        self._checked(start, f"'{text}'")

    def alter(self, **parameters):
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:.6e}")
        self.command("reset")

    def transient(self, step, stop, max_step):
        self.command(f"tran {step:.6e} {stop:.9e} 0 {max_step:.6e}")
        self.transients += 1
        time = self.vector("time")
        if len(time) < 2 or time[-1] < stop * (1 - 1e-9):
            raise SimulationError(f"transient stopped at {time[-1] if len(time) else 0:.4e} s of {stop:.4e} s")
        return time

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise SimulationError(f"ngspice has no vector {name}")
        data = info.contents
        return np.ctypeslib.as_array(data.v_realdata, (data.v_length,)).copy()


def init_lines():
    """The kit's set lines and one thread: the mode of every characterisation and of signoff's benches."""
    return kit_init() + ["set num_threads=1"]


def kit_session():
    """A Session that has run init_lines()."""
    session = Session()
    for line in init_lines():
        session.command(line)
    return session


def spiceinit(folder):
    """Write init_lines() as the .spiceinit of folder, which ngspice -b reads when it runs there, so that a
    plain deck runs in the mode of the characterisation."""
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(init_lines()) + "\n")
    return path
