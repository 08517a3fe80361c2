# ------------------------------------------------------------------------
# drc.py  runs the kit's KLayout DRC deck on one cell
# ------------------------------------------------------------------------
import os
import pathlib
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from collections import Counter

DECK = pathlib.Path("sky130A/libs.tech/klayout/drc/sky130A_mr.drc")
TIMEOUT = 600

# The deck only lists the rules of the groups it ran, so a report without
# these names means the FEOL or BEOL checks were skipped.
FEOL_RULES = ("difftap.1", "poly.1a", "licon.1")
BEOL_RULES = ("li.1", "ct.1", "m1.2")


class DrcError(RuntimeError):
    """The DRC could not be run or its report could not be read."""


def deck_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrcError("PDK_ROOT is not set, so the DRC deck cannot be found")
    path = pathlib.Path(root) / DECK
    if not path.is_file():
        raise DrcError(f"no DRC deck at {path}")
    return path


def run_drc(gds_path, top_cell, workdir, timeout=TIMEOUT):
    """Violations of one top cell as a sorted list of (rule, count)."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DrcError("klayout is not on PATH")
    deck = deck_path()
    gds = pathlib.Path(gds_path).resolve()
    if not gds.is_file():
        raise DrcError(f"no layout at {gds}")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # stale report
    report = workdir / f"{top_cell}.lyrdb"
    if report.exists():
        report.unlink()

    command = [klayout, "-b", "-r", str(deck),
               "-rd", f"input={gds}",
               "-rd", f"top_cell={top_cell}",
               "-rd", f"report={report}",
               "-rd", "feol=true",
               "-rd", "beol=true",
               "-rd", "thr=1"]
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise DrcError(f"DRC of {top_cell} timed out after {timeout} s") from None
    log = workdir / f"{top_cell}.drc.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise DrcError(f"klayout exited with {result.returncode} on {top_cell} "
                       f"(log {log}):\n{tail}")
    return read_report(report, top_cell)


def read_report(path, top_cell):
    """Count the items of a .lyrdb report by rule."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DrcError(f"no DRC report at {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DrcError(f"DRC report {path} is not readable: {error}") from None
    if root.tag != "report-database":
        raise DrcError(f"{path} is not a report database")

    # header
    found_top = root.findtext("top-cell")
    if found_top != top_cell:
        raise DrcError(f"{path} is a report on {found_top!r}, not {top_cell!r}")
    categories = root.find("categories")
    if categories is None:
        raise DrcError(f"{path} has no categories section")
    rules = {category.findtext("name") for category in categories.iter("category")}
    missing = [rule for rule in FEOL_RULES + BEOL_RULES if rule not in rules]
    if missing:
        raise DrcError(f"{path} lacks rules {', '.join(missing)}, so the deck did not run them")

    # items
    items = root.find("items")
    if items is None:
        raise DrcError(f"{path} has no items section")
    counts = Counter()
    for item in items.iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            raise DrcError(f"{path} has an item of unknown rule {rule!r}")
        counts[rule] += 1
    return sorted(counts.items())
