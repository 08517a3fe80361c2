# ------------------------------------------------------------------------
# spice.py  ngspice shared-library sessions
# ------------------------------------------------------------------------
"""ngspice run in this process through libngspice, for searches over codes.

A session holds one circuit and one mismatch sample. Codes are voltage
sources that are changed with alter between transients, and the deck is
never parsed again, so the mismatch drawn at parse stays the same for
every code.
"""

import ctypes
import ctypes.util
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

STEP     = 5e-12
# At 50 ps the extracted oscillator's fastest code (275 MHz at tt) reads
# its period 0.14 % long against a 10 ps step, and the schematic's (428 MHz)
# 0.37 % against a 5 ps step, for less than half the CPU time of 20 ps.
MAX_STEP = 50e-12
WINDOW   = 2.5        # expected periods simulated after the enable
TAIL     = 8          # lines of output quoted in an error
SEED     = 1          # when neither the deck nor SIGNOFF_SEED gives one

# ngspice only warns of a nodeset on a node that does not exist, and drops it.
ERROR = re.compile(r"\berror\b|\bfatal\b|could not find|can't find|no such|not (?:or not yet )?available|"
                   r"singular matrix|timestep too small|aborted|cannot recover|not parsed|"
                   r"non-existent node", re.I)

# A measurement halts its transient at each crossing of the timed node, and
# a node that crosses more often than this is not a clock.
MAX_STOPS = 64

# quit and exit leave the library unusable, and reset parses the deck
# again. A background run would return before its data exists.
REFUSED = re.compile(r"\s*(quit|exit|reset|bg_\w*)\b", re.I)


class SpiceError(RuntimeError):
    pass


class WindowError(SpiceError):
    """Fewer than two rising crossings after the skip."""


@dataclass(frozen=True)
class Period:
    period_s: float
    mhz: float
    idd_ua: float
    start_s: float
    stop_s: float = math.nan


# ------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------
class _VectorInfo(ctypes.Structure):
    _fields_ = [("name",     ctypes.c_char_p),
                ("type",     ctypes.c_int),
                ("flags",    ctypes.c_short),
                ("real",     ctypes.POINTER(ctypes.c_double)),
                ("complex",  ctypes.c_void_p),
                ("length",   ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT      = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                              ctypes.c_int, ctypes.c_void_p)


class _Library:
    """The process's one libngspice, initialised once."""

    def __init__(self, name):
        try:
            self.dll = ctypes.CDLL(name)
        except OSError as error:
            raise SpiceError(f"cannot load the ngspice library {name}: {error}") from None
        self.name = name
        self.lines = []
        self.exited = None
        self.session = None

        self.dll.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.dll.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.dll.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.dll.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        # ctypes drops an exception raised in a callback, so the callbacks
        # only record. They are kept here while the library holds them.
        self.callbacks = (_SEND_CHAR(self._print), _SEND_STAT(self._status), _EXIT(self._exit))
        self.dll.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                              None, None, None, None)

    def _print(self, text, ident, user):
        for line in (text or b"").decode(errors="replace").splitlines():
            if line.startswith(("stdout ", "stderr ")):
                line = line[7:]
            self.lines.append(line.rstrip())
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, on_quit, ident, user):
        self.exited = (status, bool(on_quit))
        return 0

    def call(self, what, function, *arguments):
        """Run one library call. Returns its result and the lines it printed."""
        if self.exited:
            raise SpiceError("ngspice asked to exit earlier in this process and cannot be used again")
        self.lines = []
        result = function(*arguments)
        lines, self.lines = self.lines, []
        if self.session:
            self.session.record(what, lines)
        if self.exited:
            status, on_quit = self.exited
            cause = "on quit" if on_quit else "after an error"
            raise SpiceError(f"ngspice asked to exit {cause} (status {status}) during {what}"
                             + _excerpt(lines))
        errors = [line for line in lines if ERROR.search(line)]
        if errors:
            raise SpiceError(f"ngspice reported an error during {what}:\n  "
                             + "\n  ".join(errors[:5]) + _excerpt(lines))
        return result, lines


_library = None


def logical_lines(text, where):
    """[(first line number, line)] of a netlist, continuation lines joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise SpiceError(f"{where}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    return lines


def _excerpt(lines):
    return "\n last lines:\n  " + "\n  ".join(lines[-TAIL:]) if lines else ""


def locate(library=None):
    """The ngspice library to load: the argument, NGSPICE_LIBRARY or the system's."""
    name = library or os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not name:
        raise SpiceError("no ngspice shared library found; set NGSPICE_LIBRARY to libngspice.so")
    if os.sep in str(name) and not Path(name).is_file():
        raise SpiceError(f"no ngspice library at {name}")
    return str(name)


def _load(library):
    global _library
    name = locate(library)
    if _library is None:
        _library = _Library(name)
    elif library and name != _library.name:
        raise SpiceError(f"ngspice is already loaded from {_library.name} in this process")
    return _library


# ------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------
def prepare(deck):
    """The deck as it is loaded, with a seed and an .end card."""
    lines = deck.rstrip().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SpiceError("a deck must start with its title line")
    if re.search(r"(?im)^\s*\.control\b", deck):
        raise SpiceError("a session's deck holds no .control section; commands are sent by the session")

    # Without a seed ngspice draws one from the clock. With two, the first
    # is taken, so a seed of an included header must not be preceded.
    if not holds_seed(deck):
        seed = os.environ.get("SIGNOFF_SEED", "").strip() or str(SEED)
        if not re.fullmatch(r"[1-9]\d*", seed):
            raise SpiceError(f"SIGNOFF_SEED = {seed!r} is not a positive integer")
        lines.insert(1, f".option seed={seed}")

    if lines[-1].strip().lower() != ".end":
        lines.append(".end")
    return "\n".join(lines) + "\n"


def holds_seed(text, depth=0):
    """Whether the deck or a file that it includes sets the seed."""
    if re.search(r"(?im)^\s*\.options?\b.*\bseed\s*=", text):
        return True
    for name in re.findall(r"(?im)^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", text):
        path = Path(name)
        if depth < 10 and path.is_file() and holds_seed(path.read_text(errors="replace"), depth + 1):
            return True
    return False


def _number(value, what, least=0.0):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpiceError(f"{what} = {value!r} is not a number") from None
    if not math.isfinite(value) or value < least:
        raise SpiceError(f"{what} = {value} is out of range")
    return value


# ------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------
class Session:
    """One circuit and one mismatch sample, loaded into libngspice.

    A new session removes the previous one's circuit, and the previous
    session then refuses every call.
    """

    def __init__(self, deck, folder, library=None):
        self.folder = Path(folder)
        self.closed = False
        text = prepare(deck)
        self.ngspice = _load(library)

        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "session.sp").write_text(text)
        self.log = open(self.folder / "session.log", "w")
        if self.ngspice.session is not None:
            self.ngspice.session.close()
        self.ngspice.session = self

        try:
            self.command("set num_threads=1")
            lines = [line.encode() for line in text.splitlines()]
            circuit = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
            self.ngspice.call("deck load", self.ngspice.dll.ngSpice_Circ, circuit)

            # The operating point table of every transient names all nodes,
            # and a node name could read as an error.
            self.command("option noinit")
        except SpiceError:
            self.close()
            raise

    def record(self, what, lines):
        self.log.write(f"* {what}\n" + "".join(line + "\n" for line in lines))
        self.log.flush()

    def _check_open(self):
        if self.closed:
            raise SpiceError(f"the session of {self.folder} is closed")

    def command(self, text):
        self._check_open()
        if REFUSED.match(text):
            raise SpiceError(f"the command {text.split()[0]!r} is not used in a session")
        _, lines = self.ngspice.call(f"command {text!r}", self.ngspice.dll.ngSpice_Command,
                                     text.encode())
        return lines

    def alter(self, source, value):
        if not re.fullmatch(r"[A-Za-z]\w*", source):
            raise SpiceError(f"{source!r} is not a source name")
        self.command(f"alter {source} = {_number(value, source, -math.inf)!r}")

    def transient(self, stop_s, step_s=STEP, max_step_s=MAX_STEP):
        stop_s = _number(stop_s, "stop time")
        step_s = _number(step_s, "step")
        max_step_s = _number(max_step_s, "maximum step")
        if not 0 < step_s <= stop_s or max_step_s <= 0:
            raise SpiceError(f"tran {step_s} {stop_s} 0 {max_step_s} is not a transient")

        # Old plots and stops are dropped, so no vector of an earlier run can
        # be read and no halt of a measurement cuts this run short.
        self.command("destroy all")
        self.command("delete all")
        self.command(f"tran {step_s!r} {stop_s!r} 0 {max_step_s!r}")
        time = self.vector("time")
        if time[-1] < stop_s * (1 - 1e-9):
            raise SpiceError(f"the transient ended at {time[-1]:.4g} s, before {stop_s:.4g} s")
        return time

    def vector(self, name):
        self._check_open()
        pointer, _ = self.ngspice.call(f"vector {name!r}", self.ngspice.dll.ngGet_Vec_Info,
                                       name.encode())
        if not pointer:
            raise SpiceError(f"no vector {name}")
        info = pointer.contents
        if not info.real or info.length < 1:
            raise SpiceError(f"the vector {name} holds no real values")
        values = numpy.ctypeslib.as_array(info.real, (info.length,)).copy()
        if not numpy.all(numpy.isfinite(values)):
            raise SpiceError(f"the vector {name} holds a value that is not finite")
        return values

    def period(self, expected_s, enable_s, node="out", supply="vdd", level=None, periods=WINDOW):
        """One period of the node after the enable, with the supply's mean current.

        The window bounds the transient, which halts just past the second
        rising crossing after the skip.
        """
        expected_s = _number(expected_s, "expected period")
        enable_s = _number(enable_s, "enable time")
        periods = _number(periods, "window in periods")
        if expected_s <= 0 or periods <= 1.5:
            raise SpiceError("the window must hold more than half a period and one period more")
        if level is None:
            level = self.vector(f"@{supply}[dc]")[0] / 2
        level = _number(level, "crossing level")
        if level <= 0:
            raise SpiceError(f"the crossing level of {node} is {level} V; give it")

        after = enable_s + expected_s / 2
        stop_s = enable_s + periods * expected_s
        time, wave = self._run_to_crossings(node, level, after, stop_s)
        found = measure(time, wave, self.vector(f"i({supply})"), level, after, stop_s)
        return Period(found.period_s, found.mhz, found.idd_ua, found.start_s, float(time[-1]))

    def _run_to_crossings(self, node, level, after, stop_s, step_s=STEP, max_step_s=MAX_STEP):
        """Time and wave of a transient that halts once the node has risen through
        the level twice after `after`, or at stop_s."""
        if not re.fullmatch(r"[A-Za-z_][\w.\[\]]*", node):
            raise SpiceError(f"{node!r} is not a node name")
        below, above = f"v({node}) < {level!r}", f"v({node}) > {level!r}"

        # The run is set to end well past stop_s, and a stop halts it there.
        # A stop whose condition is met on the last point of a finished run
        # stays pending in ngspice and halts the next run at its start.
        def stops(condition):
            self.command("delete all")
            self.command(f"stop when time > {stop_s!r}")
            self.command(f"stop when {condition}")

        self.command("destroy all")
        stops(below)
        lines = self.command(f"tran {step_s!r} {2 * stop_s!r} 0 {max_step_s!r}")
        for count in range(1, MAX_STOPS + 1):
            time, wave = self.vector("time"), self.vector(f"v({node})")
            if not any("simulation interrupted" in line for line in lines):
                raise SpiceError(f"the transient ended at {time[-1]:.4g} s without halting "
                                 f"at {stop_s:.4g} s")
            if time[-1] >= stop_s:
                break
            if count % 2 == 0 and len(rising_crossings(time, wave, level, after)) >= 2:
                break
            stops(above if count % 2 else below)
            lines = self.command("resume")
        else:
            raise SpiceError(f"v({node}) crossed {level:.4g} V more than {MAX_STOPS} times "
                             f"before {stop_s:.4g} s")
        self.command("delete all")
        return time, wave

    def close(self):
        if self.closed:
            return
        self.closed = True
        library = self.ngspice
        if library.session is self:
            if not library.exited:
                try:
                    library.call("close", library.dll.ngSpice_Command, b"destroy all")
                    library.call("close", library.dll.ngSpice_Command, b"remcirc")
                except SpiceError:
                    pass
            library.session = None
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# ------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------
def _waveform(time, wave):
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise SpiceError(f"time and wave of {time.shape} and {wave.shape} points are not one waveform")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(wave))):
        raise SpiceError("a waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise SpiceError("the time of a waveform runs backwards")
    return time, wave


def rising_crossings(time, wave, level, after):
    """Times after `after` at which the wave rises through the level, interpolated linearly."""
    time, wave = _waveform(time, wave)
    level = _number(level, "level", -math.inf)
    after = _number(after, "after", -math.inf)
    below = wave[:-1] < level
    reach = wave[1:] >= level
    found = []
    for k in numpy.nonzero(below & reach)[0]:
        fraction = (level - wave[k]) / (wave[k + 1] - wave[k])
        crossing = time[k] + fraction * (time[k + 1] - time[k])
        if crossing > after:
            found.append(float(crossing))
    return found


def mean_between(time, values, start, stop):
    """Mean of a piecewise-linear waveform from start to stop."""
    time, values = _waveform(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise SpiceError(f"{start:.4g} s to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(points, time, values)
    return float(numpy.trapezoid(samples, points)) / (stop - start)


def measure(time, wave, current, level, after, before=math.inf):
    """The first full period of the wave between `after` and `before`, and the
    mean supply current over it.

    The current is that of the supply source as ngspice gives it, which is
    negative while the circuit draws from the supply.
    """
    crossings = [crossing for crossing in rising_crossings(time, wave, level, after)
                 if crossing <= before]
    if len(crossings) < 2:
        low, high = float(numpy.min(wave)), float(numpy.max(wave))
        until = f" and before {before:.4g} s" if math.isfinite(before) else ""
        raise WindowError(f"{len(crossings)} rising crossing(s) of {level:.4g} V after {after:.4g} s"
                         f"{until}, where two are needed; the window is too short or the node, which spans "
                         f"{low:.4g} V to {high:.4g} V, does not swing")
    start, stop = crossings[:2]
    period = stop - start
    idd_ua = -mean_between(time, current, start, stop) * 1e6
    if not (period > 0 and math.isfinite(idd_ua)):
        raise SpiceError(f"a period of {period} s and a current of {idd_ua} uA are not a measurement")
    return Period(period_s=period, mhz=1e-6 / period, idd_ua=idd_ua, start_s=start)
