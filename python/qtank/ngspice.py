# ============================================================================
#  ngspice.py            ngspice shared-library sessions and batch runs
# ============================================================================

import contextlib
import ctypes
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field

import numpy as np

LIBRARY    = "/usr/local/lib/libngspice.so"
EXECUTABLE = "ngspice"
STARTUP    = ("set ngbehavior=hsa", "set num_threads=1")

# ngSpice_Command copies the command into a buffer of this size
COMMAND_LIMIT = 1023

ANALYSES = {"ac", "dc", "disto", "noise", "op", "pss", "pz", "reset", "resume", "run", "sens",
            "sp", "tf", "tran"}
COSIM = re.compile(r"\bd_cosim\b", re.IGNORECASE)

ERROR_FORMS = re.compile(
    r"^(error|fatal)(?!\w)(?!\s*=)"
    r"|timestep too small"
    r"|simulation\(s\) aborted"
    r"|no such command"
    r"|^doanalyses:"
    r"|could not find a valid modelname"
    r"|cannot recover"
    r"|error executing"
    r"|is not available or has zero length"
    r"|^meas\w*\s.*\sfailed!"
    r"|can not be reused",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def error_lines(lines):
    """Lines in ngspice's error forms, each 'Error on line' with the deck
    line that ngspice prints after it."""
    found = []
    for index, line in enumerate(lines):
        if ERROR_FORMS.search(line.strip()):
            found.append(line.strip())
            if line.strip().lower().startswith("error on line") and index + 1 < len(lines):
                found.append(lines[index + 1].strip())
    return found


def _failure(what, found, lines):
    shown = "\n  ".join(found or [line.strip() for line in lines[-10:]])
    return SimulationError(f"{what}:\n  {shown}")


# ----------------------------------------------------------------------------
#  Shared-library interface
# ----------------------------------------------------------------------------

class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name",     ctypes.c_char_p),
        ("v_type",     ctypes.c_int),
        ("v_flags",    ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(_Complex)),
        ("v_length",   ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_BackgroundRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_state = {"libraries": {}, "active": None, "callbacks": [], "cosim_ran": False}


def _open_library(path):
    if path in _state["libraries"]:
        return _state["libraries"][path]
    try:
        library = ctypes.CDLL(path)
    except OSError as error:
        raise SimulationError(f"cannot load {path}: {error}") from error

    library.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, ctypes.c_void_p,
                                     ctypes.c_void_p, _BackgroundRunning, ctypes.c_void_p]
    library.ngSpice_Init.restype = ctypes.c_int
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.restype = ctypes.c_int
    library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    library.ngSpice_Circ.restype = ctypes.c_int
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    library.ngSpice_CurPlot.argtypes = []
    library.ngSpice_CurPlot.restype = ctypes.c_char_p
    _state["libraries"][path] = library
    return library


# ----------------------------------------------------------------------------
#  Session
# ----------------------------------------------------------------------------

class Session:
    """One ngspice instance in this process, driven by commands.

    The shared library holds a single simulator per process. Opening a new
    Session initialises it again and retires the previous Session, whose
    calls then raise. Plots and circuits of earlier sessions stay in memory.
    """

    def __init__(self, library=LIBRARY):
        self.log = []
        self._mark = 0
        self._exit_status = None
        self._cosim = False
        self._library = _open_library(library)

        callbacks = (
            _SendChar(self._on_text),
            _SendStat(lambda text, ident, user: 0),
            _ControlledExit(self._on_exit),
            _BackgroundRunning(lambda running, ident, user: 0),
        )
        # kept for the life of the process, as the library holds the pointers
        _state["callbacks"].append(callbacks)
        _state["active"] = self

        # ngSpice_nospiceinit crashes this build when called before
        # ngSpice_Init, so the library reads ./.spiceinit or ~/.spiceinit
        # on its own at init.
        status = self._library.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2],
                                            None, None, callbacks[3], None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")
        self._raise_on_errors("ngspice start-up failed", self._new_lines())

        # The library ignores SPICE_USERINIT_DIR, which the ngspice program
        # reads when the working folder has no .spiceinit, so that file is
        # sourced here. The start-up settings follow it by command so that
        # they hold whatever the file says.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if folder and not os.path.exists(".spiceinit"):
            startup = os.path.join(folder, ".spiceinit")
            if os.path.isfile(startup):
                self.run(f"source {startup}")
        for command in STARTUP:
            self.run(command)

    # callbacks

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.log.append(line)
        return 0

    def _on_exit(self, status, unload, quit_requested, ident, user):
        self._exit_status = status
        self.log.append(f"ngspice exited with status {status}")
        return 0

    # helpers

    def _check_usable(self):
        if _state["active"] is not self:
            raise SimulationError("this Session was replaced by a newer one")
        if self._exit_status is not None:
            raise SimulationError(
                f"ngspice stopped with status {self._exit_status} and needs a new Session")

    @contextlib.contextmanager
    def _foreign_output(self):
        # Code models and the Icarus library print to the process's own
        # stdout and stderr, not through the callback. Icarus says there,
        # and only there, that it cannot run a second time. Both streams
        # are therefore caught around every call and added to the log.
        sys.stdout.flush()
        sys.stderr.flush()
        saved = [os.dup(1), os.dup(2)]
        with tempfile.TemporaryFile() as sink:
            os.dup2(sink.fileno(), 1)
            os.dup2(sink.fileno(), 2)
            try:
                yield
            finally:
                os.dup2(saved[0], 1)
                os.dup2(saved[1], 2)
                for descriptor in saved:
                    os.close(descriptor)
                sink.seek(0)
                self.log.extend(sink.read().decode(errors="replace").splitlines())

    def _new_lines(self):
        lines = self.log[self._mark:]
        self._mark = len(self.log)
        return lines

    def _raise_on_errors(self, what, lines):
        found = error_lines(lines)
        if found or self._exit_status is not None:
            raise _failure(what, found, lines)

    # commands

    def load(self, deck_text):
        """Load a circuit from deck text, the first line being its title."""
        self._check_usable()
        self._new_lines()

        lines = deck_text.splitlines()
        if not lines:
            raise SimulationError("empty deck")

        # A d_cosim model gives one analysis per process. A second one on
        # Icarus either hangs or leaves the outputs at zero, in ngspice -b
        # too, so a deck that names d_cosim is held to one analysis here.
        if COSIM.search(deck_text):
            if _state["cosim_ran"]:
                raise SimulationError(
                    "a d_cosim deck already ran in this process, use run_batch")
            self._cosim = True
        if not any(line.strip().lower() == ".end" for line in lines):
            lines.append(".end")
        encoded = [line.encode() for line in lines]
        array = (ctypes.c_char_p * (len(encoded) + 1))(*encoded, None)
        with self._foreign_output():
            status = self._library.ngSpice_Circ(array)

        output = self._new_lines()
        if status != 0:
            raise _failure(f"deck did not load (status {status})", error_lines(output), output)
        self._raise_on_errors("deck did not load", output)
        return output

    def run(self, command):
        """Run one command synchronously and return the lines it printed."""
        self._check_usable()
        if len(command.encode()) > COMMAND_LIMIT:
            raise SimulationError(f"command longer than {COMMAND_LIMIT} bytes")
        words = command.split()
        if self._cosim and words and words[0].lower().removeprefix("bg_") in ANALYSES:
            if _state["cosim_ran"]:
                raise SimulationError(
                    f"'{command}' would be a second analysis with d_cosim, use run_batch")
            _state["cosim_ran"] = True
        self._new_lines()
        with self._foreign_output():
            status = self._library.ngSpice_Command(command.encode())
        output = self._new_lines()
        if status != 0:
            raise SimulationError(f"'{command}' returned status {status}")
        self._raise_on_errors(f"'{command}' failed", output)
        return output

    def vector(self, name):
        """A vector of the current plot: complex for AC, real otherwise."""
        self._check_usable()
        pointer = self._library.ngGet_Vec_Info(name.encode())
        self._new_lines()
        if not pointer:
            raise SimulationError(f"no vector '{name}' in plot {self.plot()}")

        info = pointer.contents
        length = info.v_length
        if length <= 0:
            raise SimulationError(f"vector '{name}' is empty")
        if info.v_compdata:
            pairs = np.ctypeslib.as_array(
                ctypes.cast(info.v_compdata, ctypes.POINTER(ctypes.c_double)),
                shape=(length, 2))
            return pairs[:, 0] + 1j * pairs[:, 1]
        if info.v_realdata:
            return np.ctypeslib.as_array(info.v_realdata, shape=(length,)).copy()
        raise SimulationError(f"vector '{name}' holds no data")

    def plot(self):
        """Name of the current plot (ac1, tran2, ...)."""
        self._check_usable()
        name = self._library.ngSpice_CurPlot()
        return name.decode() if name else ""


# ----------------------------------------------------------------------------
#  Batch runs
# ----------------------------------------------------------------------------

def run_batch(deck_path, cwd=None):
    """Run ngspice -b on a deck and return its log."""
    try:
        finished = subprocess.run(
            [EXECUTABLE, "-b", str(deck_path)],
            cwd=cwd, capture_output=True, text=True, errors="replace", check=False)
    except FileNotFoundError as error:
        raise SimulationError(f"cannot start {EXECUTABLE}: {error}") from error

    log = finished.stdout + finished.stderr
    lines = log.splitlines()
    found = error_lines(lines)
    if finished.returncode != 0 or found:
        raise _failure(f"ngspice -b {deck_path} exited with {finished.returncode}", found, lines)
    return log


# ----------------------------------------------------------------------------
#  Model parameter check
# ----------------------------------------------------------------------------

CHECK_ECHO = "modelcheck_nomodcheck"

CHECKING   = re.compile(r"^Checking parameters for .* model (\S+)")
REFUSED    = re.compile(r"^Fatal:\s*(.*?)\s*$")
DETECTED   = re.compile(r"^Fatal error: detected during .*parameter checking", re.IGNORECASE)
NAMED      = re.compile(r"model\s+(\S+)\s+of device instance\s+(\S+)")


@dataclass
class ModelCheck:
    devices: dict = field(default_factory=dict)
    voltage: float = None

    @property
    def errors(self):
        return len(self.devices)


def model_check_control(node):
    """A .control block that says whether ng_nomodcheck is set, then runs
    the operating point and prints the node's voltage."""
    return f""".control
echo {CHECK_ECHO} $?ng_nomodcheck
op
print v({node})
.endc
"""


def read_model_check(text, node):
    """Devices whose model parameters ngspice refused, each once with its
    messages, and the node's voltage where the operating point was reached.

    A log that does not show the check on, or shows neither an operating
    point nor a refused device, raises.
    """
    lines = [line.strip() for line in text.splitlines()]

    # check state
    states = [line.split()[1:] for line in lines if line.split()[:1] == [CHECK_ECHO]]
    if not states:
        raise _failure(f"the log never says whether ng_nomodcheck was set ({CHECK_ECHO} missing)",
                       error_lines(lines), lines)
    if states[-1] == ["1"]:
        raise SimulationError("ng_nomodcheck was set, so ngspice checked no model")
    if states[-1] != ["0"]:
        raise SimulationError(f"unreadable line '{CHECK_ECHO} {' '.join(states[-1])}'")

    # refused parameters, grouped under the model being checked
    messages = {}
    named = []
    model = None
    for index, line in enumerate(lines):
        if found := CHECKING.match(line):
            model = found[1]
        elif DETECTED.match(line):
            # the model and instance follow on the next line
            following = " ".join(lines[index:index + 2])
            found = NAMED.search(following)
            named.append((found[1], found[2]) if found else (None, f"unnamed device at log line {index + 1}"))
        elif found := REFUSED.match(line):
            messages.setdefault(model, []).append(found[1])

    # one entry a device, whichever order stdout and stderr came in
    devices = {}
    for model, instance in named:
        devices.setdefault(instance, []).extend(messages.pop(model, []))
    for model, refused in messages.items():
        devices[model or "unnamed device"] = refused

    # operating point
    probe = re.compile(rf"^v\({re.escape(node)}\)\s*=\s*(.*)$", re.IGNORECASE)
    voltage = None
    for line in lines:
        if found := probe.match(line):
            try:
                voltage = float(found[1])
            except ValueError:
                raise SimulationError(f"unreadable voltage in '{line}'") from None
            if not np.isfinite(voltage):
                raise SimulationError(f"v({node}) is {found[1]}")

    if not devices:
        if found := error_lines(lines):
            raise _failure("ngspice failed with no refused model", found, lines)
        if voltage is None:
            raise _failure("no operating point and no refused model in the log", [], lines)
    return ModelCheck(devices, voltage)
