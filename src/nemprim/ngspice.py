"""ngspice's shared library in this process, for benches that run many analyses of one circuit."""

import ctypes
import ctypes.util
import os
import re
import time
from pathlib import Path

import numpy

from .spice import KIT, SpiceError, error_lines, kit_paths

LIBRARY = "ngspice"

# ngspice prints these as warnings, but a bench that loses a node or a device has no meaning
LOAD_ERRORS = ("non-existent node", "unknown parameter", "could not find a valid modelname",
               "unknown subckt", "no such device")


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)


class _Library:
    """The shared library, loaded and initialised once per process, and what it printed since the last command."""

    def __init__(self):
        path = ctypes.util.find_library(LIBRARY)
        if path is None:
            raise SpiceError("the ngspice shared library (libngspice) is not installed")
        self.handle = ctypes.CDLL(path)
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Command.restype = ctypes.c_int
        self.handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lines = []
        self.exit_status = None
        # the callbacks must outlive the library, so they are kept here
        self.callbacks = (SEND_CHAR(self._print), SEND_STAT(self._status), CONTROLLED_EXIT(self._exit))
        self.handle.ngSpice_Init(*self.callbacks, None, None, None, None)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exit_status = status
        return 0


_library = None


def library():
    global _library
    if _library is None:
        _library = _Library()
    return _library


class Session:
    """A circuit loaded once into the shared ngspice, and the analyses run on it.

    Every command's output is appended to session.log in folder. Output lines that look like errors
    fail the command unless they match one of its tolerated patterns.
    """

    def __init__(self, folder, kit=KIT, pdk_root=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        root, self.spiceinit = kit_paths(kit, pdk_root)
        os.environ.update(PDK_ROOT=str(root), PDK=kit, OMP_NUM_THREADS="1")
        self.library = library()
        self.log = self.folder / "session.log"
        self.log.write_text("")
        self.analyses = 0
        self.iterations = 0
        self.command("destroy all")
        self.command("remcirc", tolerated=(r"no circuit",))
        for line in self.spiceinit.read_text().splitlines():
            line = line.strip()
            if line and not line.startswith("*"):
                self.command(line)
        self.command("set num_threads=1")

    def command(self, text, tolerated=()):
        """Run one ngspice command and return what it printed."""
        library = self.library
        if library.exit_status is not None:
            raise SpiceError(f"ngspice has exited with status {library.exit_status}; '{text}' was not run")
        library.lines = []
        started = time.perf_counter()
        status = library.handle.ngSpice_Command(text.encode())
        seconds = time.perf_counter() - started
        printed = library.lines
        library.lines = []
        with self.log.open("a") as log:
            log.write(f"> {text}\n")
            log.writelines(f"{line}\n" for line in printed)
            if seconds > 0.1:
                log.write(f"# {seconds:.2f} s\n")
        errors = [line for line in error_lines("\n".join(printed))
                  if not any(re.search(pattern, line, re.IGNORECASE) for pattern in tolerated)]
        if status != 0 or errors or library.exit_status is not None:
            shown = "\n".join(errors[:10]) or "\n".join(printed[-10:])
            raise SpiceError(f"ngspice failed on '{text[:120]}' (status {status}):\n{shown}")
        return printed

    def load(self, deck, name="deck.sp"):
        """Load a deck (title line, circuit, no control block) as the session's circuit."""
        path = self.folder / name
        path.write_text(deck)
        printed = self.command(f"source {path}")
        lost = [line for line in printed if any(word in line.lower() for word in LOAD_ERRORS)]
        if lost:
            raise SpiceError(f"ngspice lost part of '{deck.splitlines()[0].strip()}':\n" + "\n".join(lost[:10]))
        return printed

    def analysis(self, text, tolerated=()):
        """Run an analysis in a new plot; the vectors of earlier analyses are dropped first."""
        self.command("destroy all")
        self.analyses += 1
        printed = self.command(text, tolerated)
        self.iterations = self._iterations()
        return printed

    def _iterations(self):
        for line in self.command("rusage totiter"):
            if line.startswith("Total iterations"):
                return int(line.split()[-1])
        raise SpiceError("ngspice printed no iteration count")

    def vector(self, name):
        """A copy of a vector of the current plot, or a SpiceError if it has none."""
        info = self.library.handle.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SpiceError(f"ngspice has no real vector {name}")
        return numpy.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def value(self, expression):
        """The first value of an expression that ngspice evaluates, such as a device parameter."""
        self.command(f"let nemprim_value = {expression}")
        return float(self.vector("nemprim_value")[0])
