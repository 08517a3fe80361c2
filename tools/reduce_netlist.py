#!/usr/bin/env python3
# ------------------------------------------------------------------------
# reduce_netlist.py  smallest netlist that keeps an ngspice message
# ------------------------------------------------------------------------
"""Deletes device lines of one subcircuit while a message still comes.

    python3 tools/reduce_netlist.py NETLIST HEADER OUT --message TEXT

NETLIST holds one subcircuit, the dco cell as signoff extracts it. Each
trial puts the kept lines in the dco testbench of blocks/dco/oscillator.py
without its nodeset, solves the operating point, and keeps the trial only
where ngspice still prints TEXT there and the ring still runs: OUT must rise
through VDD/2 three times in 14 ns. The deletion search is ddmin, with the
trials of one round run side by side and the first that holds taken, so a
run gives the same lines on any number of workers.
"""

import argparse
import pathlib
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "dco"))

import oscillator  # noqa: E402

TIMEOUT_S = 120

CONTROL = """\
.control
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
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if any(line.startswith("+") for line in lines):
        raise ReduceError("continuation lines are not handled; join them first")
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or lines[0] != heads[0] or lines[-1] != ends[0]:
        raise ReduceError("the netlist must hold exactly one subcircuit and nothing else")
    devices = lines[1:-1]
    if any(line.startswith(".") for line in devices):
        raise ReduceError("the subcircuit holds a control line")
    return heads[0], devices, ends[0]


def bench(header, netlist, vdd):
    """The testbench without its nodeset, with the ring's checks."""
    text = oscillator.deck(header, netlist, vdd, title="reduction trial")
    text = re.sub(r"(?m)^\.nodeset .*\n", "", text)
    return text + CONTROL.format(level=vdd / 2) + ".end\n"


# ------------------------------------------------------------------------
# Trials
# ------------------------------------------------------------------------
class Trial:
    def __init__(self, head, tail, header, vdd, message, folder):
        self.head, self.tail = head, tail
        self.header, self.vdd = header, vdd
        self.message = message
        self.folder = pathlib.Path(folder)

    def holds(self, devices, worker):
        folder = self.folder / f"worker{worker}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "netlist.spice"
        netlist.write_text("\n".join([self.head, *devices, self.tail]) + "\n")
        deck = folder / "trial.sp"
        deck.write_text(bench(self.header, netlist, self.vdd))
        try:
            run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                 cwd=folder, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            return False
        output = run.stdout + run.stderr
        if self.message not in output:
            return False
        times = [re.search(rf"(?m)^{name}\s*=\s*(\S+)", output) for name in ("first", "second")]
        try:
            first, second = (float(found.group(1)) for found in times)
        except (AttributeError, ValueError):
            return False
        return second > first > 0


def reduce(devices, holds, workers):
    """ddmin over the device lines."""
    if not holds(devices, 0):
        raise ReduceError("the whole netlist does not give the message with a running ring")
    parts = 2
    with ThreadPoolExecutor(workers) as pool:
        while len(devices) >= 2:
            size = max(1, len(devices) // parts)
            trials = [devices[:k] + devices[k + size:] for k in range(0, len(devices), size)]
            kept = list(pool.map(lambda item: holds(item[1], item[0] % workers),
                                 enumerate(trials)))
            if any(kept):
                devices = trials[kept.index(True)]
                parts = max(parts - 1, 2)
                print(f"{len(devices)} lines", flush=True)
            elif size == 1:
                break
            else:
                parts = min(len(devices), parts * 2)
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
            kept = reduce(devices, trial.holds, args.workers)
    except (OSError, ReduceError) as error:
        sys.exit(f"reduce_netlist.py: {error}")

    banner = ["* generated by tools/reduce_netlist.py, do not edit",
              f"* {len(kept)} of {len(devices)} device lines kept, with {args.message!r}"]
    if args.note:
        banner.append(f"* {args.note}")
    pathlib.Path(args.out).write_text("\n".join(banner + [head, *kept, tail]) + "\n")
    print(f"{len(kept)} of {len(devices)} lines written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
