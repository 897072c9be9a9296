# ---------------------------------------------------------------------------
# session.py  one ngspice session through the shared library
# ---------------------------------------------------------------------------

import ctypes
import ctypes.util
import os
import re

import numpy as np

from .errors import MeasurementError

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

# Lines that mean a run went wrong, whatever ngspice's return code says
FAILED = re.compile(r"(?i)(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|singular matrix|could not find|unknown subckt|can't find|unable to open")


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(ctypes.c_double)),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """ngspice kept open across many analyses, so the kit's models load once."""

    def __init__(self, log_path=None):
        if not os.path.exists(LIBRARY):
            raise MeasurementError(f"ngspice shared library not found: {LIBRARY}")
        self._lib = ctypes.CDLL(LIBRARY)
        self._lines = []
        self._exited = None
        self._log = open(log_path, "w", buffering=1) if log_path else None
        self._callbacks = (_PRINT(self._on_print), _STATUS(lambda *_: 0), _EXIT(self._on_exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.command("set num_threads=1")

    def _on_print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self._lines.append(line)
        if self._log:
            self._log.write(line + "\n")
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self._exited = status
        return 0

    # ---- commands ----------------------------------------------------------

    def command(self, text, check=True):
        start = len(self._lines)
        self._lib.ngSpice_Command(text.encode())
        if self._exited is not None:
            raise MeasurementError(f"ngspice exited ({self._exited}) at '{text}'")
        output = self._lines[start:]
        bad = [line for line in output if FAILED.search(line) and "warning" not in line.lower()]
        if check and bad:
            raise MeasurementError(f"ngspice failed at '{text}': {bad[0].strip()}")
        return output

    def kit(self, pdk_root):
        """The kit's compiled device models, which a batch run takes from its .spiceinit."""
        folder = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            path = os.path.join(folder, name)
            if not os.path.isfile(path):
                raise MeasurementError(f"kit model not found: {path}")
            self.command(f"osdi {path}")

    def load(self, deck_text):
        """Load a circuit given as text; its first line is the title."""
        lines = [line for line in deck_text.splitlines()]
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self._lines)
        self._lib.ngSpice_Circ(array)
        bad = [line for line in self._lines[start:] if FAILED.search(line) and "warning" not in line.lower()]
        if bad:
            raise MeasurementError(f"ngspice could not load the circuit: {bad[0].strip()}")

    def run(self, analysis):
        """Run one analysis and return the name of its plot."""
        self.command(analysis)
        return self._lib.ngSpice_CurPlot().decode()

    # ---- vectors -----------------------------------------------------------

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise MeasurementError(f"no vector {name}")
        vector = info.contents
        if vector.length <= 0:
            raise MeasurementError(f"vector {name} is empty")
        if vector.complex:
            raw = np.ctypeslib.as_array(vector.complex, shape=(2 * vector.length,)).copy()
            return raw[0::2] + 1j * raw[1::2]
        return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()

    def close(self):
        self.command("destroy all", check=False)
        if self._log:
            self._log.close()
