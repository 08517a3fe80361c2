#!/usr/bin/env python3
# ------------------------------------------------------------------------
# reduce_netlist.py  smallest netlist that keeps an ngspice message
# ------------------------------------------------------------------------
"""Deletes device lines of one subcircuit while a message still comes.

    python3 tools/reduce_netlist.py NETLIST HEADER OUT --message TEXT

NETLIST holds one subcircuit, the dco cell as signoff extracts it. Each
trial puts the kept lines in the dco testbench of blocks/dco/oscillator.py
without its nodeset, solves the operating point, and keeps the trial only
where ngspice still prints TEXT there, prints no other line that
nilgiri/spice.py reads as an error, and the ring still runs: OUT must rise
through VDD/2 three times in 14 ns. reduce() deletes runs of lines, halving
the run at each pass, with trials run side by side; OUT is rewritten at each
deletion.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "dco"))

import oscillator  # noqa: E402
from nilgiri import spice  # noqa: E402

# One thread, and the operating point's last resort, a transient of its
# own, cut from 10 us in 100 ns steps to 10 ns in 0.2 ns steps, so that a
# trial whose operating point falls back to it ends in seconds.
SETTINGS = """\
set num_threads=1
optran 1 1 1 1n 10n 0
"""

OPERATING_POINT = """\
.control
""" + SETTINGS + """\
op
.endc
"""

CONTROL = """\
.control
""" + SETTINGS + """\
tran 5p 14n 0 50p
meas tran first when v(out)={level} rise=2
meas tran second when v(out)={level} rise=3
.endc
"""


class ReduceError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------
def split(text):
    """(.subckt line, device lines, .ends line) of a netlist of one subcircuit."""
    try:
        joined = spice.logical_lines(text, "netlist")
    except spice.SpiceError as error:
        raise ReduceError(str(error)) from None
    lines = [line for _, line in joined if line.strip() and not line.startswith("*")]
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or lines[0] != heads[0] or lines[-1] != ends[0]:
        raise ReduceError("the netlist must hold exactly one subcircuit and nothing else")
    devices = lines[1:-1]
    if any(line.startswith(".") for line in devices):
        raise ReduceError("the subcircuit holds a control line")
    return heads[0], devices, ends[0]


def without_nodeset(text):
    """The oscillator testbench with its one nodeset line taken out."""
    text, count = re.subn(r"(?m)^\.nodeset .*\n", "", text)
    if count != 1:
        raise ReduceError(f"the testbench holds {count} nodeset lines, not one")
    return text


def bench(header, netlist, vdd, control):
    """The testbench without its nodeset, with the given control section."""
    text = without_nodeset(oscillator.deck(header, netlist, vdd, title="reduction trial"))
    return text + control.format(level=vdd / 2) + ".end\n"


# ------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------
class Trial:
    def __init__(self, head, tail, header, vdd, message, folder):
        self.head, self.tail = head, tail
        self.header, self.vdd = header, vdd
        self.message = message
        self.folder = pathlib.Path(folder)

    def run(self, folder, netlist, control):
        deck = folder / "trial.sp"
        deck.write_text(bench(self.header, netlist, self.vdd, control))
        # ngspice ends each trial by its own iteration counts.
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                             cwd=folder, env=os.environ | {"OMP_NUM_THREADS": "1"})
        return run.stdout + run.stderr

    def holds(self, devices, worker):
        folder = self.folder / f"worker{worker}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "netlist.spice"
        netlist.write_text("\n".join([self.head, *devices, self.tail]) + "\n")

        # The operating point alone rejects most trials in a third of the time.
        if self.message not in self.run(folder, netlist, OPERATING_POINT):
            return False
        output = self.run(folder, netlist, CONTROL)
        if self.message not in output:
            return False

        # A trial must run in a session with only the message let through.
        if any(spice.ERROR.search(line) and self.message not in line
               for line in output.splitlines()):
            return False
        times = [re.search(rf"(?m)^{name}\s*=\s*(\S+)", output) for name in ("first", "second")]
        try:
            first, second = (float(found.group(1)) for found in times)
        except (AttributeError, ValueError):
            return False
        return second > first > 0


def reduce(devices, holds, workers, kept=lambda devices: None):
    """Delete runs of lines while holds(lines, worker) stays true.

    Each pass tries deleting every run of size lines from the front, up to
    workers runs side by side, takes the first that holds and goes on from
    its place. The size halves after each pass, and passes of single lines
    repeat until one deletes nothing, so no single line can go at the end.
    The first that holds is taken in the order of the lines, so the result
    is the same on any number of workers. kept(lines) is called at each
    deletion.
    """
    if workers < 1:
        raise ReduceError("at least one worker is needed")
    if not holds(devices, 0):
        raise ReduceError("the whole netlist does not give the message with a running ring")
    size = max(1, len(devices) // 2)
    with ThreadPoolExecutor(workers) as pool:
        while devices:
            start, deleted = 0, False
            while start < len(devices):
                starts = list(range(start, len(devices), size))[:workers]
                trials = [devices[:k] + devices[k + size:] for k in starts]
                held = list(pool.map(holds, trials, range(len(trials))))
                if True in held:
                    first = held.index(True)
                    devices, start, deleted = trials[first], starts[first], True
                    kept(devices)
                else:
                    start = starts[-1] + size
            if size == 1 and not deleted:
                break
            size = max(1, size // 2)
    return devices


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Reduce a netlist while a message comes.")
    parser.add_argument("netlist")
    parser.add_argument("header", help="models, temperature and parameters of the corner")
    parser.add_argument("out")
    parser.add_argument("--message", required=True)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--note", default="", help="a line on where the netlist came from")
    args = parser.parse_args(argv)

    try:
        head, devices, tail = split(pathlib.Path(args.netlist).read_text())
        header = pathlib.Path(args.header).resolve()
        with tempfile.TemporaryDirectory() as folder:
            trial = Trial(head, tail, header, args.vdd, args.message, folder)
            kept = reduce(devices, trial.holds, args.workers,
                          lambda lines: write(args, head, lines, tail, len(devices)))
            write(args, head, kept, tail, len(devices))
    except (OSError, ReduceError) as error:
        sys.exit(f"reduce_netlist.py: {error}")
    print(f"{len(kept)} of {len(devices)} lines written to {args.out}")
    return 0


def write(args, head, kept, tail, total):
    """OUT with the lines kept so far, so that a stopped run leaves them."""
    banner = ["* generated by tools/reduce_netlist.py, do not edit",
              f"* {len(kept)} of {total} device lines kept, with {args.message!r}"]
    if args.note:
        banner.append(f"* {args.note}")
    pathlib.Path(args.out).write_text("\n".join(banner + [head, *kept, tail]) + "\n")
    print(f"{len(kept)} lines", flush=True)


if __name__ == "__main__":
    sys.exit(main())
