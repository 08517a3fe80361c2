# ------------------------------------------------------------------------
# test_stages.py  tests of the ring stage layouts
# ------------------------------------------------------------------------
import pathlib
import re
import sys

import klayout.db as kdb
import pytest

from nilgiri import guard, tech
from nilgiri.cell import LayoutError

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import stages  # noqa: E402

PORTS = {"nand_stage": ["A", "B", "Y", "VDD", "VSS"], "tg_stage": ["A", "Y", "VDD", "VSS"]}
LINE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8_lvt) L=(\S+) W=(\S+) nf=(\d+)")


@pytest.fixture(scope="module")
def built():
    sizes = stages.load_sizes()
    return {name: builder(sizes, name=name) for name, builder in stages.BUILDERS.items()}


def devices(lines):
    """Sorted (model, W, L, nf) of each device line."""
    found = []
    for line in lines:
        match = LINE.match(line)
        if match:
            found.append((match.group(5), float(match.group(7)), float(match.group(6)),
                          int(match.group(8))))
    return sorted(found)


# ------------------------------------------------------------------------
# Structure
# ------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(PORTS))
def test_every_port_is_labelled_on_metal(built, name):
    cell = built[name]
    assert cell.ports == PORTS[name]
    labels = {}
    for spec in (tech.MET1_LABEL, tech.MET2_LABEL):
        for shape in cell.cell.shapes(cell.layer(spec)).each():
            labels[shape.text.string] = spec
    assert sorted(labels) == sorted(PORTS[name])


@pytest.mark.parametrize("name", sorted(PORTS))
def test_each_row_sits_in_a_closed_ring(built, name):
    cell = built[name]
    rings = guard.closed_rings(cell)
    assert len(rings) == 2
    wells = kdb.Region(cell.cell.begin_shapes_rec(cell.layer(tech.NWELL))).merged()
    pmos = kdb.Region(cell.cell.begin_shapes_rec(cell.layer(tech.PSDM))) & \
        kdb.Region(cell.cell.begin_shapes_rec(cell.layer(tech.DIFF)))
    nmos = kdb.Region(cell.cell.begin_shapes_rec(cell.layer(tech.NSDM))) & \
        kdb.Region(cell.cell.begin_shapes_rec(cell.layer(tech.DIFF)))
    assert not pmos.is_empty() and not nmos.is_empty()
    assert (pmos - wells).is_empty()
    assert (nmos & wells).is_empty()
    scale = cell.layout.dbu
    holes = []
    for ring in rings:
        polygon = ring.to_itype(scale)
        hull = kdb.Polygon(list(polygon.each_point_hull()))
        holes.append(kdb.Region(hull) - kdb.Region(polygon))
    for devices_of_kind in (pmos, nmos):
        assert sum((devices_of_kind - hole).is_empty() for hole in holes) == 1


@pytest.mark.parametrize("name", sorted(PORTS))
def test_own_netlist_matches_stage_sizes(built, name):
    sizes = stages.load_sizes()
    stage = "nand" if name == "nand_stage" else "tg"
    expected = sorted((("sky130_fd_pr__pfet_01v8_lvt" if key.startswith("pmos")
                        else "sky130_fd_pr__nfet_01v8_lvt"), w, l, nf)
                      for key, (w, l, nf) in sizes[stage].items())
    assert devices(built[name].devices) == expected


@pytest.mark.parametrize("name", sorted(PORTS))
def test_drawn_gates_match_stage_sizes(built, name):
    cell = built[name]
    layer = lambda spec: kdb.Region(cell.cell.begin_shapes_rec(cell.layer(spec)))
    gates = (layer(tech.POLY) & layer(tech.DIFF)).merged()
    drawn = sum(g.area() for g in gates.each()) * cell.layout.dbu ** 2
    expected = sum(w * l for _, w, l, _ in devices(cell.devices))
    assert drawn == pytest.approx(expected, abs=1e-6)


# ------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------
GARBLED = {
    "missing": lambda text: re.sub(r"^tg\.nmos_pass .*\n", "", text, flags=re.M),
    "no_nf":   lambda text: text.replace("w = 0.42, l = 0.35, nf = 1}", "w = 0.42, l = 0.35}"),
    "extra":   lambda text: text.replace("nf = 3}", "nf = 3, m = 2}", 1),
    "syntax":  lambda text: text.replace("nand.pmos_a  = {", "nand.pmos_a  = {{"),
    "small":   lambda text: text.replace("w = 0.42", "w = 0.40"),
}


@pytest.mark.parametrize("kind", sorted(GARBLED))
def test_garbled_sizes_fail(tmp_path, kind):
    text = stages.SIZES.read_text()
    garbled = GARBLED[kind](text)
    assert garbled != text
    path = tmp_path / "stage_sizes.toml"
    path.write_text(garbled)
    with pytest.raises(LayoutError):
        sizes = stages.load_sizes(path)
        for builder in stages.BUILDERS.values():
            builder(sizes)


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(LayoutError):
        stages.load_sizes(tmp_path / "none.toml")
