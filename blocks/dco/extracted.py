# ------------------------------------------------------------------------
# extracted.py  a candidate's cells, built, extracted and joined at the top
# ------------------------------------------------------------------------
"""Builds the oscillator's cells of a candidate in its own folder.

The stage and bank layouts come from the same generators as make's, the
schematics from the same writers, and `signoff extract` gives each cell's
Magic netlist with its wiring capacitance. The oscillator's netlist is the
schematic top level (xschem) with each cell's subcircuit replaced by its
extracted one, so a run sees the cells as drawn and the top-level wiring
as an allowance (see wiring.py).

signoff extracts at nominal wiring. A corner's run scales the extracted
wiring capacitors (Magic's Cw lines) by factors read from the kit's Magic
technology file: those of a coarse unit's bottom plate by the unit's own
hand model at the corner's variant (coarse_unit.py), every other by the
bound of wiring.py.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import bank_schematics  # noqa: E402
import banks  # noqa: E402
import dco_schematic  # noqa: E402
import stages  # noqa: E402

CELLS = ("nand_stage", "tg_stage", "coarse_bank", "fine_bank")
CONFIG = "signoff/dco.toml"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
STAGE_DEVICES = {
    "nand_stage": {"MPA": ("nand", "pmos_a"), "MPB": ("nand", "pmos_b"),
                   "MNA": ("nand", "nmos_a"), "MNB": ("nand", "nmos_b")},
    "tg_stage":   {"MPI": ("tg", "pmos_inv"), "MNI": ("tg", "nmos_inv"),
                   "MPT": ("tg", "pmos_pass"), "MNT": ("tg", "nmos_pass")},
}
SUBCKT = re.compile(r"(?ms)^\.subckt (\S+) .*?^\.ends\b[^\n]*\n?")
WIRING = re.compile(r"(?m)^(Cw\S* \S+ \S+ )(\S+)(.*)$")


class ExtractError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------
def stage_schematic(text, cell, sizes):
    """A stage schematic with each device's W and nf set from stage sizes."""
    for name, (group, device) in STAGE_DEVICES[cell].items():
        width, _, fingers = sizes[group][device]
        pattern = re.compile(r"(\{name=" + name + r"\n(?:[^}]*?\n)??)W=[^\n]*\n(nf=)[^\n]*\n")
        text, count = pattern.subn(lambda m: f"{m.group(1)}W={width:g}\n{m.group(2)}{fingers}\n",
                                   text)
        if count != 1:
            raise ExtractError(f"{cell}.sch: device {name} has no W and nf lines to set")
    return text


def write_stage_schematics(stage_sizes_path, folder=HERE):
    """The stage schematics of this folder with the W and nf of a sizes file, into folder."""
    sizes = stages.load_sizes(stage_sizes_path)
    for cell in STAGE_DEVICES:
        text = (HERE / f"{cell}.sch").read_text()
        (pathlib.Path(folder) / f"{cell}.sch").write_text(stage_schematic(text, cell, sizes))


def write_schematics(sizes_path, stage_sizes_path, folder):
    """Stage, bank and oscillator schematics of a candidate into folder."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_stage_schematics(stage_sizes_path, folder)
    for cell in STAGE_DEVICES:
        shutil.copy(HERE / f"{cell}.sym", folder)
    bank_schematics.write_all(sizes_path, folder)
    dco_schematic.write(sizes_path, folder, symbols=folder)


def xschem(folder, cell, out):
    rc = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/xschem/xschemrc"
    tcl = f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{folder}"
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", tcl,
                             "-o", str(out), "-N", f"{cell}.spice", str(folder / f"{cell}.sch")],
                            capture_output=True, text=True, timeout=120)
    path = pathlib.Path(out) / f"{cell}.spice"
    text = path.read_text() if path.is_file() else ""
    if (result.returncode != 0 or "IS MISSING" in text
            or not re.search(rf"(?m)^\.subckt {cell} ", text)):
        raise ExtractError(f"xschem did not netlist {folder / f'{cell}.sch'}: "
                           f"{result.stderr[-400:]}")
    return path


# ------------------------------------------------------------------------
# Layouts and extraction
# ------------------------------------------------------------------------
def write_layouts(sizes_path, stage_sizes_path, folder):
    gds = pathlib.Path(folder) / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    stage_sizes = stages.load_sizes(stage_sizes_path)
    for name, builder in stages.BUILDERS.items():
        builder(stage_sizes, name=name).write_gds(gds / f"{name}.gds")
    sizes = bank_schematics.load_sizes(sizes_path)
    for name, builder in banks.BUILDERS.items():
        builder(sizes, name=name).write_gds(gds / f"{name}.gds")


def extract(folder, cells=CELLS, cores=1, config=CONFIG, build=True, parasitics=None):
    """signoff extract of cells into folder; returns {cell: netlist path}.

    With build set, the configuration's layouts and schematics are read from
    folder (its [vars] build), as for a candidate. parasitics, where given,
    is how the dco configuration extracts the stages and the coarse bank (its
    stagepex). The sizing's wiring factors find the bottom plates by their
    net names, which an R and C extraction splits, so it asks for C only.
    """
    folder = pathlib.Path(folder).resolve()
    command = [SIGNOFF, "extract", config, *cells, "-j", str(cores),
               "--out", str(folder / "signoff"), "--to", str(folder / "extracted")]
    if parasitics:
        command += ["-D", f"stagepex={parasitics}"]
    if build:
        command[3 + len(cells):3 + len(cells)] = ["-D", f"build={folder}"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ExtractError(f"{' '.join(command[:2])} did not run: {error}") from None
    paths = {cell: folder / "extracted" / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if result.returncode != 0 or missing:
        raise ExtractError(f"signoff extract failed for {', '.join(missing) or 'the cells'} "
                           f"in {folder}: {(result.stdout + result.stderr)[-600:]}")
    return paths


def build(sizes_path, stage_sizes_path, folder, cores=1, parasitics="c"):
    """Schematics, netlists, layouts and extracted cells of a candidate.

    Returns (schematic dco netlist, {cell: extracted netlist}).
    """
    folder = pathlib.Path(folder).resolve()
    schematics = folder / "schematic"
    write_schematics(sizes_path, stage_sizes_path, schematics)
    netlists = folder / "netlist"
    netlists.mkdir(parents=True, exist_ok=True)
    for cell in CELLS + ("dco",):
        xschem(schematics, cell, netlists)
    write_layouts(sizes_path, stage_sizes_path, folder)
    return netlists / "dco.spice", extract(folder, cores=cores, parasitics=parasitics)


# ------------------------------------------------------------------------
# Joined netlist
# ------------------------------------------------------------------------
def scaled_wiring(text, factor):
    """Every Cw line of an extracted netlist with its value scaled.

    factor is a number, or a function of the line's two nets that gives one.
    """
    def scale(match):
        try:
            value = float(match.group(2))
        except ValueError:
            raise ExtractError(f"unreadable wiring capacitor: {match.group(0)}") from None
        first, second = match.group(1).split()[1:3]
        times = factor(first, second) if callable(factor) else factor
        return f"{match.group(1)}{value * times:.6g}{match.group(3)}"
    return WIRING.sub(scale, text)


def plates(text, top="N"):
    """Bottom-plate nets of the MIM units whose top plate is on top."""
    found = set(re.findall(rf"(?m)^X\S* {re.escape(top)} (\S+) sky130_fd_pr__cap_mim_m3_1 ", text))
    if not found:
        raise ExtractError(f"no MIM unit with its top plate on {top}")
    return found


def plate_factor(bottom, to_top, to_ground, other, top="N"):
    """Scale of a coarse bank's wiring line: by the unit's own groups where it
    touches a bottom plate, and by other elsewhere."""
    def factor(first, second):
        if first in bottom or second in bottom:
            return to_top if top in (first, second) else to_ground
        return other
    return factor


def joined(schematic_path, extracted, out, factor=1.0, factors=None):
    """The dco netlist with each extracted cell in place of its schematic subcircuit.

    factors maps a cell to its own wiring scale (a number or a function of a
    line's two nets); other cells take factor.
    """
    text = pathlib.Path(schematic_path).read_text()
    blocks = {match.group(1): match.group(0) for match in SUBCKT.finditer(text)}
    if "dco" not in blocks:
        raise ExtractError(f"{schematic_path} has no .subckt dco")
    for cell, path in extracted.items():
        if cell not in blocks:
            raise ExtractError(f"{schematic_path} has no .subckt {cell} to replace")
        body = pathlib.Path(path).read_text()
        found = {match.group(1): match.group(0) for match in SUBCKT.finditer(body)}
        if cell not in found or not re.search(r"(?m)^X", found[cell]):
            raise ExtractError(f"{path} has no .subckt {cell} with devices")
        old = re.search(rf"(?m)^\.subckt {re.escape(cell)} (.*)$", blocks[cell]).group(1).split()
        new = re.search(rf"(?m)^\.subckt {re.escape(cell)} (.*)$", found[cell]).group(1).split()
        if old != new:
            raise ExtractError(f"{cell}: extracted ports {new} differ from the schematic's {old}")
        own = (factors or {}).get(cell, factor)
        text = text.replace(blocks[cell], scaled_wiring(found[cell], own))
    out = pathlib.Path(out)
    out.write_text(f"* dco with extracted cells (wiring x {factor:g} outside the coarse "
                   f"plates), joined by blocks/dco/extracted.py\n" + text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rewrite the stage schematics' sizes "
                                                 "from stage_sizes.toml.")
    parser.add_argument("--stage-sizes", default=str(stages.SIZES))
    args = parser.parse_args(argv)
    try:
        write_stage_schematics(args.stage_sizes)
    except (ExtractError, stages.LayoutError, OSError) as error:
        print(f"extracted.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
