# ------------------------------------------------------------------------
# oscillator.py  deck and code measurement of the dco cell
# ------------------------------------------------------------------------
"""The dco cell in a testbench deck, measured code by code in one session."""

import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from nilgiri import spice  # noqa: E402

BITS      = 5
CODES     = 2**BITS
ENABLE_S  = 0.2e-9
VCTRL     = 0.6
LOAD      = "20f"
TARGET    = 200.0

# The first code is timed in a window long enough for the slowest corner.
FIRST_GUESS_S = 8e-9

# Period grows a little faster than linear between the end codes at the
# low codes, and one coarse step adds up to 9 %, so the window is stretched
# past the bilinear estimate or the next code's period.
GUESS_MARGIN = 1.15
WINDOW_TRIES = 3

# OUT is high while the ring is parked, so its first rising edge comes one
# period after the enable and the timed period ends after two. A window of
# 2.2 guesses holds that with the guess's margin.
WINDOW = 2.2

DECK = """\
{title}
* ------------------------------------------------------------------------
* dco testbench written by blocks/dco/oscillator.py
* ------------------------------------------------------------------------
.include {header}
.include {netlist}

* The kit's models are binned by finger width, so wnflag must be set for
* the multi-finger devices of the stages.
.options wnflag=1

{solver}

* The operating point starts from the parked ring. From every node at 0 V
* the first Newton step on some extracted netlists takes the VCTRL
* varactor's gate 100 to 300 V away from its well, where the kit's model
* overflows cosh and ngspice prints an error before gmin stepping recovers.
.nodeset {parked}

* ------------------------------------------------------------------------
* Supply, enable, control and codes
* ------------------------------------------------------------------------
VDD    VDD    0  {vdd}
VEN    EN     0  PWL(0 0 {enable} 0 {rise} {vdd})
VCTRL  VCTRL  0  {vctrl}
{codes}

* ------------------------------------------------------------------------
* Oscillator and its load
* ------------------------------------------------------------------------
XDCO OUT EN {coarse_nets} {fine_nets} VCTRL VDD 0 dco
COUT OUT 0 {load}
{extra}
"""


# The sparse KLU solver takes about a tenth less CPU time on the extracted
# netlist, with the same periods to five digits. On the R+C stand-in it
# stops at the first time step ("timestep too small"), where ngspice's
# default solver runs, so the stand-in's benches ask for that one.
SOLVERS = {
    "klu": "* KLU: about a tenth less CPU time on the extracted netlist, same periods\n"
           ".options klu",
    "sparse": "* ngspice's default sparse solver: KLU stops at the first time step of\n"
              "* the R+C stand-in",
}


class MeasureError(RuntimeError):
    pass


def coarse_source(bit):
    return f"vc{bit}"


def fine_source(bit):
    return f"vf{bit}"


# EN low holds N1, N3 and N5 high and N2 and N4 low.
PARKED_HIGH = ("n1", "n3", "n5")
PARKED_LOW  = ("n2", "n4")


def parked(vdd):
    """Nodeset of the ring nodes with EN low."""
    levels = {node: vdd for node in PARKED_HIGH} | {node: 0 for node in PARKED_LOW}
    return " ".join(f"v(xdco.{node})={levels[node]:g}" for node in sorted(levels))


def deck(header, netlist, vdd, title="dco testbench", vctrl=VCTRL, extra="", solver="klu"):
    """Testbench deck around the dco subcircuit of netlist, every code at 0."""
    if solver not in SOLVERS:
        raise MeasureError(f"unknown solver {solver!r}, not one of {', '.join(SOLVERS)}")
    bits = list(reversed(range(BITS)))
    codes = [f"VC{bit}  c{bit}  0  0" for bit in bits] + [f"VF{bit}  f{bit}  0  0" for bit in bits]
    return DECK.format(title=title, header=header, netlist=netlist, vdd=vdd,
                       enable=f"{ENABLE_S:g}", rise=f"{ENABLE_S + 50e-12:g}", vctrl=vctrl,
                       codes="\n".join(codes), load=LOAD, extra=extra, parked=parked(vdd),
                       solver=SOLVERS[solver],
                       coarse_nets=" ".join(f"c{bit}" for bit in bits),
                       fine_nets=" ".join(f"f{bit}" for bit in bits))


# ------------------------------------------------------------------------
# Idle devices
# ------------------------------------------------------------------------
KIT_PREFIX = "sky130_fd_pr__"

def _nets(tokens):
    """Nets of a device line, or None for a subcircuit of the project's own.

    Only kit devices and primitives are judged: an own subcircuit with every
    port on one net may still hold activity inside.
    """
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)
    kind = tokens[0][0].upper()
    if kind == "M" or kind == "X" and positional and positional[-1].startswith(KIT_PREFIX):
        return positional[:-1]
    if kind in "CRL":
        return positional[:2]
    return None


def without_idle(netlist, out):
    """Copy netlist to out without the devices whose every terminal is on one net.

    The coarse banks' dummy units tie every terminal to VSS. They carry no
    current and no charge, yet ngspice evaluates each of them at every step,
    about an eighth of the CPU time of the extracted oscillator. Returns the
    count dropped.
    """
    try:
        text = pathlib.Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read the netlist {netlist}: {error}") from None
    try:
        lines = spice.logical_lines(text, netlist)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None
    kept, dropped = [], 0
    for _, line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] not in "*.":
            nets = _nets(tokens)
            if nets and len(nets) >= 2 and len({net.lower() for net in nets}) == 1:
                dropped += 1
                continue
        kept.append(line)
    pathlib.Path(out).write_text("\n".join(kept) + "\n")
    return dropped


# ------------------------------------------------------------------------
# Parallel fingers
# ------------------------------------------------------------------------
# Source and drain parameters that trade places when a FET is turned round
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "sa": "sb", "sb": "sa"}
MULTIPLIER = "m"


def _device(tokens):
    """(model, nets, {parameter: value}) of a kit device line, else None."""
    nets = _nets(tokens)
    if tokens[0][0].upper() != "X" or nets is None:
        return None
    model = tokens[len(nets) + 1].lower()
    params = {}
    for token in tokens[len(nets) + 2:]:
        name, equals, value = token.partition("=")
        if not equals or not name or not value or name.lower() in params:
            return None
        params[name.lower()] = value.lower()
    return model, nets, params


def _key(scope, model, nets, params):
    """What two kit devices must share to act as one with their multipliers summed."""
    rest = {name: value for name, value in params.items() if name != MULTIPLIER}
    nets = [net.lower() for net in nets]
    if "fet" in model and len(nets) == 4:
        turned = {SWAPPED.get(name, name): value for name, value in rest.items()}
        drain = (nets[0], sorted((n, v) for n, v in rest.items() if n in ("ad", "pd", "sa")))
        source = (nets[2], sorted((n, v) for n, v in turned.items() if n in ("ad", "pd", "sa")))
        if source < drain:
            nets, rest = [nets[2], nets[1], nets[0], nets[3]], turned
    return scope, model, tuple(nets), tuple(sorted(rest.items()))


def merge_parallel(lines):
    """Lines with every group of alike kit devices on the same nets as one.

    The extraction lists each finger of a stage device and each varactor
    finger as its own instance. Fingers with the same model, terminals and
    parameters (a FET either way round) carry the same current and charge,
    so one instance with the multiplier summed simulates them exactly, and
    the varactor models dominate the CPU time. A device whose multiplier
    is not a whole number is left alone. Returns (lines, instances removed).
    """
    groups, order, scope = {}, [], None
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            scope = tokens[1].lower() if len(tokens) > 1 else ""
        elif tokens and tokens[0].lower() == ".ends":
            scope = None
        device = _device(tokens) if tokens and tokens[0][0] not in "*." else None
        multiplier = device and device[2].get(MULTIPLIER, "1")
        if not device or not multiplier.isdigit():
            order.append((index, None))
            continue
        key = _key(scope, *device)
        if key not in groups:
            groups[key] = [index, 0]
            order.append((index, key))
        groups[key][1] += int(multiplier)
    kept, removed = [], 0
    for index, key in order:
        line = lines[index]
        if key is None:
            kept.append(line)
            continue
        first, count = groups[key]
        if index != first:
            removed += 1
            continue
        tokens = [token for token in line.split()
                  if token.partition("=")[0].lower() != MULTIPLIER]
        kept.append(" ".join(tokens) + (f" m={count}" if count != 1 else ""))
    return kept, len(lines) - len(kept)


MISMATCH = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)", re.I | re.M)


def mismatch_on(header):
    """True unless the model header switches the kit's mismatch off.

    Joined fingers would share one mismatch draw where the fingers each
    have their own, so a header that does not say is taken as a sample.
    """
    try:
        found = MISMATCH.findall(pathlib.Path(header).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read the model header {header}: {error}") from None
    return not found or any(value.strip("'\"{}") != "0" for value in found)


def active_copy(netlist, out, join=True):
    """Copy netlist to out for simulation: idle devices dropped, alike fingers joined.

    Returns (idle devices dropped, instances joined into others).
    """
    dropped = without_idle(netlist, out)
    if not join:
        return dropped, 0
    lines = pathlib.Path(out).read_text().splitlines()
    kept, removed = merge_parallel(lines)
    pathlib.Path(out).write_text("\n".join(kept) + "\n")
    return dropped, removed


# ------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------
class Oscillator:
    """measure(C, F) in MHz over one session, with each code's period kept."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = float(vdd)
        self.levels = {}
        self.periods = {}
        self.retries = 0

    def _set(self, source, level):
        if self.levels.get(source) != level:
            self.session.alter(source, self.vdd if level else 0.0)
            self.levels[source] = level

    def expected(self, coarse, fine):
        """A period guess from the codes measured so far."""
        top = CODES - 1
        guesses = [self.periods[(coarse + dc, fine + df)].period_s * GUESS_MARGIN
                   for dc, df in ((-1, 0), (1, 0), (0, -1), (0, 1))
                   if (coarse + dc, fine + df) in self.periods]
        ends = {code: self.periods[code].period_s
                for code in ((0, 0), (top, 0), (0, top), (top, top)) if code in self.periods}
        if len(ends) == 4:
            x, y = coarse / top, fine / top
            low = ends[(0, 0)] * (1 - y) + ends[(0, top)] * y
            high = ends[(top, 0)] * (1 - y) + ends[(top, top)] * y
            guesses.append((low * (1 - x) + high * x) * GUESS_MARGIN)
        if guesses:
            return min(guesses)
        if not ends:
            return FIRST_GUESS_S
        if len(ends) < 4:
            # Raised codes are slower. The whole coarse range is taken as at
            # most 4 times and the fine range as at most 1.6 times.
            (c, f), known = min(ends.items(), key=lambda item: abs(item[0][0] - coarse)
                                + abs(item[0][1] - fine))
            return known * (1 + 3.0 * abs(coarse - c) / top + 0.6 * abs(fine - f) / top)

    def period(self, coarse, fine, again=False):
        for value in (coarse, fine):
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
                raise MeasureError(f"code ({coarse}, {fine}) is not two {BITS}-bit codes")
        if (coarse, fine) in self.periods and not again:
            return self.periods[(coarse, fine)]
        for bit in range(BITS):
            self._set(coarse_source(bit), (coarse >> bit) & 1)
            self._set(fine_source(bit), (fine >> bit) & 1)
        # A code far slower than its guess, as under a layout fault, gets a
        # longer window. A node that never swings fails all of them.
        expected = self.expected(coarse, fine)
        for attempt in range(WINDOW_TRIES):
            try:
                result = self.session.period(expected * 2**attempt, ENABLE_S, periods=WINDOW)
                break
            except spice.WindowError:
                if attempt == WINDOW_TRIES - 1:
                    raise
                self.retries += 1
        if not (math.isfinite(result.mhz) and result.mhz > 0):
            raise MeasureError(f"code ({coarse}, {fine}) gave {result.mhz} MHz")
        self.periods.setdefault((coarse, fine), result)
        return result

    def measure(self, coarse, fine):
        return self.period(coarse, fine).mhz
