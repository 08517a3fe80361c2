# ------------------------------------------------------------------------
# sim_figures.py  figures printed by signoff sim
# ------------------------------------------------------------------------
"""Reads the 'BENCH CORNER: name=value, ...' lines that signoff sim prints."""

import math
import re
import subprocess

LINE = re.compile(r"^(?P<bench>[\w.-]+) (?P<corner>[\w.-]+): (?P<figures>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)=(?P<value>\S+)$")


class FigureError(ValueError):
    """A bench's figures are missing, garbled or against their sense."""


def parse(text, bench, corner):
    """{name: value} of one bench at one corner; every other line is ignored."""
    found = None
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] != bench or match["corner"] != corner:
            continue
        if found is not None:
            raise FigureError(f"{bench} at {corner} is printed twice")
        found = {}
        for item in match["figures"].split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise FigureError(f"{bench} at {corner}: cannot read {item.strip()!r}")
            try:
                value = float(figure["value"])
            except ValueError:
                raise FigureError(f"{bench} at {corner}: {figure['name']} is not a number: "
                                  f"{figure['value']!r}") from None
            if not math.isfinite(value):
                raise FigureError(f"{bench} at {corner}: {figure['name']} is {value}")
            found[figure["name"]] = value
    if found is None:
        raise FigureError(f"no figures of {bench} at {corner} were printed")
    return found


def simulate(config, bench, corner, cwd=None, timeout=600):
    """Run signoff sim for one bench at one corner and return its figures."""
    command = ["signoff", "sim", config, bench, "--corner", corner]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout,
                                cwd=cwd)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FigureError(f"{' '.join(command)} did not finish: {error}") from None
    if result.returncode != 0:
        raise FigureError(f"{' '.join(command)} exited {result.returncode}: "
                          f"{result.stdout[-400:]}{result.stderr[-400:]}")
    return parse(result.stdout, bench, corner)


def fine_sense(figures):
    """Raise unless the fine bank adds capacitance at F=31 over F=0."""
    for name in ("c_f0_ff", "c_f31_ff"):
        if name not in figures:
            raise FigureError(f"finebank printed no {name}")
    low, high = figures["c_f0_ff"], figures["c_f31_ff"]
    if low <= 0:
        raise FigureError(f"finebank gives {low} fF at F=0")
    if high <= low:
        raise FigureError(f"F=31 gives {high} fF, not more than the {low} fF of F=0")
    return high - low
