# ------------------------------------------------------------------------
# test_tech.py  tests of the layer and rule table
# ------------------------------------------------------------------------
import pytest

from nilgiri import tech

# Areas (um2) have no grid of their own.
RULES = {name: value for name, value in vars(tech).items()
         if name.isupper() and isinstance(value, float) and name not in ("GRID", "DBU")
         and not name.endswith("_AREA")}


def test_rule_table_is_not_empty():
    assert len(RULES) > 40


@pytest.mark.parametrize("name", sorted(RULES))
def test_rule_lies_on_the_grid(name):
    assert tech.on_grid(RULES[name]), f"{name} = {RULES[name]} is off the 5 nm grid"


@pytest.mark.parametrize("value,expected", [(0.1225, 0.12), (0.1226, 0.125), (0.0, 0.0), (-0.0026, -0.005)])
def test_snap_rounds_to_the_grid(value, expected):
    assert tech.snap(value) == pytest.approx(expected)


@pytest.mark.parametrize("value,expected", [(0.1201, 0.125), (0.12, 0.12), (0.1249999999, 0.125)])
def test_snap_up_never_rounds_down(value, expected):
    assert tech.snap_up(value) == pytest.approx(expected)


def test_off_grid_value_is_found():
    assert not tech.on_grid(0.0025)
    assert tech.on_grid(0.005)


def test_layers_are_distinct():
    layers = [value for name, value in vars(tech).items()
              if name.isupper() and isinstance(value, tuple)]
    assert len(layers) == len(set(layers))
