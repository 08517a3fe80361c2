# ------------------------------------------------------------------------
# test_joined_fingers.py  periods with alike fingers joined
# ------------------------------------------------------------------------
"""The schematic oscillator netlists one varactor instance a finger. Joined
into one instance a bit with the multiplier summed, the periods must not
move, at the fastest and slowest codes."""
import json
import os
import pathlib
import subprocess
import sys

import pytest
from conftest import kit_header

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "dco.spice"
VDD = 1.2
CODES = ((0, 0), (31, 31))

SCRIPT = """
import json, sys
sys.path.insert(0, "blocks/dco")
import oscillator
from nilgiri import spice
header, netlist, folder, join = json.loads(sys.argv[1])
active = folder + "/netlist.spice"
counts = oscillator.active_copy(netlist, active, join=join)
text = oscillator.deck(header, active, 1.2, title="joined fingers case")
with spice.Session(text, folder) as session:
    ring = oscillator.Oscillator(session, 1.2)
    found = [ring.period(c, f).period_s for c, f in json.loads(sys.argv[2])]
print(json.dumps([counts, found]))
"""


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST}; run make first")
    return kit_header(tmp_path_factory.mktemp("tt"), "tt", VDD)


def periods(header, folder, join):
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [str(header), str(NETLIST), str(folder), join]
    done = subprocess.run([sys.executable, "-c", SCRIPT, json.dumps(arguments), json.dumps(CODES)],
                          cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    counts, found = json.loads(done.stdout.splitlines()[-1])
    return counts, dict(zip(CODES, found))


def test_joined_varactor_fingers_keep_the_periods(header, tmp_path, capsys):
    plain_counts, plain = periods(header, tmp_path / "plain", False)
    joined_counts, joined = periods(header, tmp_path / "joined", True)
    assert plain_counts[1] == 0
    # the fine bank's bits 1 to 4 hold 2 + 4 + 8 + 16 fingers
    assert joined_counts[1] >= 26
    with capsys.disabled():
        for code in CODES:
            print(f"\n  schematic C={code[0]} F={code[1]}: {plain[code] * 1e9:.6f} ns apart, "
                  f"{joined[code] * 1e9:.6f} ns joined")
    # a tenth of the 0.02 % between successive periods
    for code in CODES:
        assert joined[code] == pytest.approx(plain[code], rel=2e-5)
