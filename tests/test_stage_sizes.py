# ------------------------------------------------------------------------
# test_stage_sizes.py  ring stage schematics against stage_sizes.toml
# ------------------------------------------------------------------------
import math
import re
import tomllib
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
DCO     = ROOT / "blocks" / "dco"
SIZES   = DCO / "stage_sizes.toml"
NETLIST = ROOT / "build" / "netlist"

GROUPS = {"nand_stage": "nand", "tg_stage": "tg"}
DEVICES = {
    "nand_stage": {"MPA": "pmos_a", "MPB": "pmos_b", "MNA": "nmos_a", "MNB": "nmos_b"},
    "tg_stage":   {"MPI": "pmos_inv", "MNI": "nmos_inv", "MPT": "pmos_pass", "MNT": "nmos_pass"},
}
PORTS = {
    "nand_stage": ["A", "B", "Y", "VDD", "VSS"],
    "tg_stage":   ["A", "Y", "VDD", "VSS"],
}
KIT_SYMBOL = re.compile(r"sky130_fd_pr/[np]fet_01v8_lvt\.sym")

LENGTH       = 0.35
MIN_FINGER   = 0.42
WIDTH_GRID   = 0.01
COMPONENT    = re.compile(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*?)\}\s*$", re.M | re.S)
ATTRIBUTE    = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)')


# ------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------
def read_sizes(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    sizes = {}
    for cell, group in GROUPS.items():
        entries = data.get(group)
        if not isinstance(entries, dict):
            raise ValueError(f"{path.name}: no sizes for {group}")
        if set(entries) != set(DEVICES[cell].values()):
            raise ValueError(f"{path.name}: {group} lists {sorted(entries)}")
        for device, entry in entries.items():
            if not isinstance(entry, dict) or set(entry) != {"w", "l", "nf"}:
                raise ValueError(f"{path.name}: {group}.{device} is not {{w, l, nf}}")
            width, length, fingers = entry["w"], entry["l"], entry["nf"]
            if not all(type(value) in (int, float) and value > 0 for value in (width, length)):
                raise ValueError(f"{path.name}: {group}.{device} has no positive w and l")
            if type(fingers) is not int or fingers < 1:
                raise ValueError(f"{path.name}: {group}.{device} nf is not a count")
            sizes[cell, device] = (float(width), float(length), fingers)
    return sizes


def schematic_devices(path):
    devices = {}
    for symbol, body in COMPONENT.findall(path.read_text()):
        if not KIT_SYMBOL.fullmatch(symbol):
            continue
        attributes = dict(ATTRIBUTE.findall(body))
        name = attributes.get("name")
        if name is None or name in devices:
            raise ValueError(f"{path.name}: a kit device without a unique name")
        try:
            devices[name] = (float(attributes["W"]), float(attributes["L"]), int(attributes["nf"]))
        except (KeyError, ValueError) as error:
            raise ValueError(f"{path.name}: {name} has no readable W, L, nf ({error})") from None
    return devices


def netlist_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        fields = dict(re.findall(r"(\w+)=(\S+)", line))
        devices[line.split()[0][1:]] = (float(fields["W"]), float(fields["L"]), int(fields["nf"]))
    return devices


def mismatches(cell, devices, sizes):
    found = []
    expected = DEVICES[cell]
    if set(devices) != set(expected):
        found.append(f"{cell}: devices {sorted(devices)}, expected {sorted(expected)}")
    for name, device in expected.items():
        if name not in devices:
            continue
        width, length, fingers = devices[name]
        want = sizes[cell, device]
        same = (math.isclose(width, want[0], abs_tol=1e-9)
                and math.isclose(length, want[1], abs_tol=1e-9) and fingers == want[2])
        if not same:
            found.append(f"{cell} {name}: W={width} L={length} nf={fingers}, toml {want}")
    return found


def symbol_ports(path):
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) ", path.read_text(), re.M)


# ------------------------------------------------------------------------
# Sizes as chosen
# ------------------------------------------------------------------------
@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_schematic_matches_sizes(cell):
    sizes = read_sizes(SIZES)
    devices = schematic_devices(DCO / f"{cell}.sch")
    assert mismatches(cell, devices, sizes) == []


def test_sizes_keep_the_rules():
    for (cell, device), (width, length, fingers) in read_sizes(SIZES).items():
        assert length == LENGTH, (cell, device)
        assert width / fingers >= MIN_FINGER - 1e-9, (cell, device)
        assert abs(width / WIDTH_GRID - round(width / WIDTH_GRID)) < 1e-6, (cell, device)


@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_symbol_and_pins_carry_the_ports(cell):
    assert symbol_ports(DCO / f"{cell}.sym") == PORTS[cell]
    labels = re.findall(r"^C \{(?:i|o|io)pin\.sym\} .*lab=(\w+)\}", (DCO / f"{cell}.sch").read_text(), re.M)
    assert sorted(labels) == sorted(PORTS[cell])


@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_netlist_matches_sizes(cell):
    path = NETLIST / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; make netlist builds it"
    text = path.read_text()
    assert re.search(rf"^\.subckt {cell} {' '.join(PORTS[cell])}\s*$", text, re.M)
    assert re.search(r"^\.ends", text, re.M)
    assert mismatches(cell, netlist_devices(path), read_sizes(SIZES)) == []


# ------------------------------------------------------------------------
# Garbled inputs
# ------------------------------------------------------------------------
GARBLED_SIZES = {
    "missing":  lambda text: re.sub(r"^nand\.nmos_b .*\n", "", text, flags=re.M),
    "string":   lambda text: re.sub(r"w = ([\d.]+)", r'w = "\1"', text, count=1),
    "no_nf":    lambda text: re.sub(r", nf = \d+\}", "}", text, count=1),
    "zero_nf":  lambda text: text.replace("nf = 3}", "nf = 0}", 1),
    "syntax":   lambda text: text.replace("tg.pmos_pass = {", "tg.pmos_pass = {{"),
    "extra":    lambda text: text + "tg.nmos_spare = {w = 0.42, l = 0.35, nf = 1}\n",
}


@pytest.mark.parametrize("kind", sorted(GARBLED_SIZES))
def test_garbled_sizes_fail(tmp_path, kind):
    text = SIZES.read_text()
    garbled = GARBLED_SIZES[kind](text)
    assert garbled != text
    path = tmp_path / "stage_sizes.toml"
    path.write_text(garbled)
    with pytest.raises((ValueError, tomllib.TOMLDecodeError)):
        read_sizes(path)


def test_changed_size_fails(tmp_path):
    path = tmp_path / "stage_sizes.toml"
    # nand.pmos_a half a micrometre wider than its schematic
    path.write_text(re.sub(r"^(nand\.pmos_a\s*= \{w = )([\d.]+)",
                           lambda found: f"{found.group(1)}{float(found.group(2)) + 0.5:g}",
                           SIZES.read_text(), count=1, flags=re.M))
    devices = schematic_devices(DCO / "nand_stage.sch")
    assert mismatches("nand_stage", devices, read_sizes(path))


def test_garbled_schematic_fails(tmp_path):
    text = (DCO / "tg_stage.sch").read_text()
    path = tmp_path / "tg_stage.sch"
    width = re.search(r"^W=([\d.]+)$", text, flags=re.M).group(1)
    path.write_text(text.replace(f"W={width}\n", f"W={width}u\n", 1))
    with pytest.raises(ValueError):
        schematic_devices(path)
    path.write_text(re.sub(rf"^W={re.escape(width)}\n", "", text, count=1, flags=re.M))
    with pytest.raises(ValueError):
        schematic_devices(path)


def test_missing_device_fails(tmp_path):
    text = (DCO / "nand_stage.sch").read_text()
    path = tmp_path / "nand_stage.sch"
    path.write_text(text.replace("name=MPB", "name=MPX"))
    devices = schematic_devices(path)
    assert mismatches("nand_stage", devices, read_sizes(SIZES))
