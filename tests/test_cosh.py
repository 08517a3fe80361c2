# ------------------------------------------------------------------------
# test_cosh.py  the varactor model's cosh message and the parked nodeset
# ------------------------------------------------------------------------
"""The kit's varactor model takes log(cosh()) of its gate-to-well voltage.

From every node at 0 V, the first Newton step of the operating point of
some extracted oscillator netlists takes the VCTRL varactor's gate hundreds
of volts from its well, and ngspice prints 'out of range for cosh' before
gmin stepping recovers. tests/cases/cosh_ring.spice is such a netlist, cut
down by tools/reduce_netlist.py from the extracted dco at the fs corner to 22
of its 971 device lines: the stages, the output buffer and the VCTRL
varactor on N3, without the banks and the wiring capacitance.
The testbench of blocks/dco/oscillator.py starts the operating point from
the parked ring (.nodeset), and the message does not come.
"""
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from conftest import kit_header  # noqa: E402
from nilgiri import spice  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cosh_ring.spice"
VDD = 1.2
MESSAGE = "out of range for cosh"
CODES = ((0, 0),)        # the cut-down ring holds no bank

# spice.ERROR with the cosh message let through, for the comparison only.
LET_THROUGH = re.compile(rf"^(?!.*{MESSAGE}\b).*(?:{spice.ERROR.pattern})", re.I)

# A different range error of a behavioural source: acosh of 0.5 at the
# operating point, which ngspice reports as a square root out of range.
OTHER_ERROR = "BBAD bad 0 V=acosh(v(vdd)-0.7)\nRBAD bad 0 1k\n"


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    if not CASE.is_file():
        pytest.fail(f"no {CASE}")
    return kit_header(tmp_path_factory.mktemp("fs"), "fs", VDD)


# Each case runs in a process of its own: a later session in one process
# loads the kit's library more slowly each time (4, 11 and 19 s of CPU time
# for the first three sessions of this deck).
SCRIPT = """
import json, pathlib, re, sys
sys.path.insert(0, "blocks/dco")
sys.path.insert(0, "tools")
import oscillator
import reduce_netlist
from nilgiri import spice
header, folder, nodeset, extra, let_through = json.loads(sys.argv[1])
text = oscillator.deck(header, sys.argv[2], 1.2, title="cosh case", extra=extra)
if not nodeset:
    text = reduce_netlist.without_nodeset(text)
if let_through:
    spice.ERROR = re.compile(let_through, re.I)
try:
    with spice.Session(text, folder) as session:
        measured = oscillator.Oscillator(session, 1.2)
        found = [measured.period(c, f).period_s for c, f in json.loads(sys.argv[3])]
except spice.SpiceError as error:
    found = str(error)
log = (pathlib.Path(folder) / "session.log").read_text()
print(json.dumps([found, log]))
"""


def periods(header, folder, nodeset=True, extra="", let_through=False):
    """Periods of CODES, or the error's text, and the session's log."""
    arguments = [str(header), str(folder), nodeset, extra,
                 LET_THROUGH.pattern if let_through else ""]
    done = subprocess.run([sys.executable, "-c", SCRIPT, json.dumps(arguments), str(CASE),
                           json.dumps(CODES)], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    found, log = json.loads(done.stdout.splitlines()[-1])
    return (dict(zip(CODES, found)) if isinstance(found, list) else found), log


def test_case_gives_the_message_without_the_nodeset(header, tmp_path):
    found, _ = periods(header, tmp_path, nodeset=False)
    assert isinstance(found, str) and MESSAGE in found


def test_message_changes_no_period(header, tmp_path, capsys):
    parked, log = periods(header, tmp_path / "parked")
    assert isinstance(parked, dict), parked
    assert MESSAGE not in log

    let_through, log = periods(header, tmp_path / "zero", nodeset=False, let_through=True)
    assert isinstance(let_through, dict), let_through
    assert MESSAGE in log
    with capsys.disabled():
        for code in CODES:
            print(f"\n  cosh case C={code[0]} F={code[1]}: {parked[code] * 1e9:.6f} ns parked, "
                  f"{let_through[code] * 1e9:.6f} ns from 0 V with the message")
    # Ten times under a tenth of the 0.02 % between successive periods.
    for code in CODES:
        assert let_through[code] == pytest.approx(parked[code], rel=2e-5)


def test_other_error_still_stops_with_the_message_let_through(header, tmp_path):
    found, _ = periods(header, tmp_path, extra=OTHER_ERROR, let_through=True)
    assert isinstance(found, str) and "out of range for sqrt" in found
