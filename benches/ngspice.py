"""One ngspice run inside this process, through libngspice, for benches that decide as they go."""

import ctypes
import ctypes.util
import os
import re

import numpy

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|singular matrix|"
                   r"no such (vector|variable|command)|is not available|undefined parameter|unable to open|could not find|"
                   r"too (few|many) parameters", re.I)
IGNORED = re.compile(r"^\s*(note|warning)\b", re.I)
# The shared library copies a command into a 1024-byte buffer without terminating a longer one.
COMMAND_LIMIT = 1023


class SimulationError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """Load a deck, send commands, read vectors. Every command's output is kept in self.log."""

    live = None

    def __init__(self, log_path=None):
        # One library serves the whole process, so a second object would take over the first one's circuit
        # and output. A bench that needs another deck replaces the circuit in the one run instead.
        if Ngspice.live is not None:
            raise SimulationError("an ngspice run is already open in this process; close it first")
        library = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.library = ctypes.CDLL(library)
        self.log, self.errors, self.exited = [], [], None
        self.log_file = open(log_path, "w") if log_path else None
        self._callbacks = (_SEND_CHAR(self._output), _SEND_STAT(lambda *_: 0), _EXIT(self._exit))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        Ngspice.live = self
        self._user_init()

    def _user_init(self):
        """The run's own .spiceinit (Verilog-A models, options), which the shared library does not read by itself."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            return
        path = os.path.join(folder, ".spiceinit")
        if not os.path.isfile(path):
            raise SimulationError(f"SPICE_USERINIT_DIR is {folder}, which has no .spiceinit")
        with open(path) as init:
            for line in init:
                if line.strip() and not line.lstrip().startswith("*"):
                    self.command(line.strip())

    def _output(self, text, _ident, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.log.append(line)
        if self.log_file:
            self.log_file.write(line + "\n")
            self.log_file.flush()
        if ERROR.search(line) and not IGNORED.match(line):
            self.errors.append(line.strip())
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one control command; any error line it prints raises."""
        if len(text.encode()) > COMMAND_LIMIT:
            raise SimulationError(f"ngspice: a command of {len(text.encode())} characters is longer than its "
                                  f"{COMMAND_LIMIT}-character buffer: {text[:60]!r}...")
        before = len(self.errors)
        self.library.ngSpice_Command(text.encode())
        if len(self.errors) > before or self.exited is not None:
            raise SimulationError(f"ngspice: {text!r}: {'; '.join(self.errors[before:]) or f'exited {self.exited}'}")

    def load(self, deck_text):
        """Load a deck given as text; its .control part, if any, is not used."""
        lines = [line for line in deck_text.split("\n") if line.strip()]
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        before = len(self.errors)
        self.library.ngSpice_Circ(array)
        if len(self.errors) > before:
            raise SimulationError("ngspice could not load the deck: " + "; ".join(self.errors[before:before + 3]))

    def vector(self, name):
        """A vector of the current plot as a numpy array, complex where the analysis is."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise SimulationError(f"ngspice has no vector {name!r} in plot {self.library.ngSpice_CurPlot().decode()}")
        length = info.contents.length
        if info.contents.real:
            return numpy.ctypeslib.as_array(info.contents.real, (length,)).copy()
        values = numpy.ctypeslib.as_array(info.contents.complex, (length,)).copy()
        return values["real"] + 1j * values["imag"] if values.dtype.names else values

    def close(self):
        if self.log_file:
            self.log_file.close()
        if Ngspice.live is self:
            Ngspice.live = None
