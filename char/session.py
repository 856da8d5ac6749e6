"""One ngspice session driven from Python through the shared library (libngspice): the kit models and
the cell are loaded once, then every run is a command of the session, so that a constraint search can
choose its next trial from what the last run gave (char/search.py).

The session writes two files into its run folder: <name>.sp, a deck replaying every command in the
order it was given (`ngspice -b <name>.sp` runs the same transients again; each search run is
followed by a comment with the trial and the verdict taken from it), and <name>.log, everything
ngspice printed.  It counts its transient analyses and the time they simulated, the cost a
characterisation is bounded by (tests/test_char_cost.py), and refuses to run more than `max_runs`
of them when a bound is given.  Every run's vectors are destroyed once read (`destroy all`): ngspice
otherwise keeps them all, and a time point gets dearer as the session's memory grows.

One session at a time in a process: the library holds one circuit.  Worker processes of a pool each
load the library for themselves.
"""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

from char.spice import BAD, SPICEINIT
from obtrace.errors import ObtraceError

LIBRARY = "libngspice.so.0"
# what the kit's combined/spinit sets (spice.SPICEINIT for batch decks); one thread per session
OPTIONS = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)")
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Library:
    """libngspice, loaded and initialised once per process; output goes to the open session."""

    def __init__(self):
        try:
            self.dll = ctypes.CDLL(LIBRARY)
        except OSError as err:
            raise ObtraceError(f"ngspice shared library {LIBRARY} not found ({err}): it comes with "
                               "ngspice built with --with-ngshared") from err
        self.sink = None
        self.exited = None
        # the callbacks are kept referenced for as long as the library may call them
        self._cb = (_PRINT(self._print), _STAT(lambda text, ident, user: 0), _EXIT(self._exit))
        self.dll.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.dll.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.dll.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        if self.dll.ngSpice_Init(*self._cb, None, None, None, None) != 0:
            raise ObtraceError("libngspice: ngSpice_Init failed")
        self.pid = os.getpid()

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        if self.sink is not None:
            self.sink(line)
        return 0

    def _exit(self, status, unload, on_quit, ident, user):
        self.exited = (status, on_quit)
        return 0


_lib = None


def _library():
    global _lib
    if _lib is None or _lib.pid != os.getpid():
        _lib = _Library()
    return _lib


def seconds(word):
    """A SPICE number with an optional scale letter ('4.65n') in seconds."""
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word.lower())
    if not m:
        raise ObtraceError(f"ngspice session: cannot read the time {word!r}")
    return float(m.group(1)) * _SI.get(m.group(2), 1.0)


class Session:
    """One ngspice session: `circuit` (deck lines without .control and .end) loaded once in run_dir.

        with Session(run_dir, "ob_dlxtp_1", lines) as s:
            s.run(["alter ...", "tran ...", "meas ...", "echo RES k $&x"])
            t, q = s.trace("n_q")
            s.discard()
        s.results()  -> {key: [floats]} from every 'RES key numbers' line printed
    """

    def __init__(self, run_dir, name, circuit, max_runs=None):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.max_runs = max_runs
        self.runs = 0  # transient analyses run
        # the time they simulated (ns) and the time points they took, counted as each run's vectors
        # are discarded: a run stopped early counts where it stopped
        self.sim_ns = 0.0
        self.points = 0
        # the replay deck: ngbehavior and ng_nomodcheck come from .spiceinit there, as for batch decks
        (self.run_dir / ".spiceinit").write_text(SPICEINIT)
        self.deck = list(circuit) + [".control", OPTIONS[-1]]
        self.printed = []
        self._res, self._read = {}, 0
        self.log = (self.run_dir / f"{name}.log").open("w")
        self.lib = _library()
        self.lib.sink = self._printed
        self.lib.exited = None
        for line in OPTIONS:
            self._command(line)
        lines = list(circuit) + [".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        start = len(self.printed)
        if self.lib.dll.ngSpice_Circ(array) != 0:
            self._fail("the circuit did not load")
        self._check(start, "loading the circuit")

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def _printed(self, line):
        self.printed.append(line)
        self.log.write(line + "\n")

    def _fail(self, what):
        self.close()
        raise ObtraceError(f"ngspice: {what} (log: {self.name}.log in {self.run_dir.name})")

    def _check(self, start, what):
        bad = [l for l in self.printed[start:] if BAD.search(l)]
        if bad or self.lib.exited:
            self._fail(bad[0].strip() if bad else f"exited ({self.lib.exited[0]}) while {what}")

    def _command(self, line):
        if self.lib.dll.ngSpice_Command(line.encode()) != 0:
            self._fail(f"command refused: {line.strip()}")

    def cmd(self, line):
        """Give one command; a tran counts as a run.  Any error line stops the session."""
        m = TRAN.match(line)
        if m:
            if self.max_runs is not None and self.runs >= self.max_runs:
                self._fail(f"more than {self.max_runs} transient runs (the bound this session was given)")
            self.runs += 1
        self.deck.append(line)
        self.log.write(f"> {line}\n")
        start = len(self.printed)
        self._command(line)
        self._check(start, line.strip())

    def run(self, lines):
        for line in lines:
            self.cmd(line)

    def note(self, text):
        """A comment in the replay deck (a search's trial and verdict)."""
        self.deck.append(f"* {text}")

    def trace(self, *nodes):
        """(time in ns, [v(node) ...]) of the last run, as lists."""
        out = []
        for name in ("time",) + nodes:
            info = self.lib.dll.ngGet_Vec_Info(name.encode())
            if not info or not info.contents.v_realdata:
                self._fail(f"no vector {name} after the last run")
            v = info.contents
            out.append(v.v_realdata[:v.v_length])
        return [t * 1e9 for t in out[0]], out[1:]

    def discard(self):
        """Count the last run's time points, then destroy every plot: the next run starts with the
        session's memory as it was."""
        info = self.lib.dll.ngGet_Vec_Info(b"time")
        if info and info.contents.v_realdata and info.contents.v_length:
            self.points += info.contents.v_length
            self.sim_ns += info.contents.v_realdata[info.contents.v_length - 1] * 1e9  # where it ended
        self.cmd("destroy all")

    def results(self):
        """{key: [floats]} from the 'RES key numbers' lines printed so far."""
        for line in self.printed[self._read:]:
            words = line.split()
            if len(words) >= 2 and words[0] == "RES":
                try:
                    self._res[words[1]] = [float(w) for w in words[2:]]
                except ValueError:
                    self._fail(f"cannot read the result line {line.strip()!r}")
        self._read = len(self.printed)
        return dict(self._res)

    def close(self):
        if self.log.closed:
            return
        self.lib.sink = None
        self.lib.dll.ngSpice_Command(b"destroy all")
        self.lib.dll.ngSpice_Command(b"remcirc")
        (self.run_dir / f"{self.name}.sp").write_text("\n".join(self.deck + ["quit", ".endc", ".end"]) + "\n")
        self.log.close()
