import json

import pytest
from conftest import MOS_CELLS
from spice_reader import micron, read_spice

from sugrid import prims, sizing

LOW, HIGH = prims.LENGTH_RANGE
SIZES_FILES = ["sizes/rfc_quad.json", "sizes/rfc_mirror.json", "prim/pair.json", "prim/mirror.json",
               "sizes/cvc_rb.json", "prim/pseudores.json"]
SPICE_FILES = ["spice/rfc_quad.spice", "spice/rfc_mirror.spice", "prim/pair.spice", "prim/mirror.spice",
               "spice/cvc_rb.spice", "prim/pseudores.spice"]


def test_range_is_the_kit_model_range():
    assert prims.LENGTH_RANGE == (0.13, 10.0)


@pytest.mark.parametrize("cell", MOS_CELLS)
def test_cell_lengths_in_range(cell):
    sizes = sizing.CELLS[cell]()
    for entry in sizes["devices"] + sizes["dummies"]["left"] + sizes["dummies"]["right"]:
        assert LOW <= entry["l"] <= HIGH, entry


@pytest.mark.parametrize("name", SIZES_FILES)
def test_built_sizes_lengths_in_range(name, built):
    sizes = json.loads((built / name).read_text())
    for entry in sizes["devices"] + sizes["dummies"]["left"] + sizes["dummies"]["right"]:
        assert LOW <= entry["l"] <= HIGH, entry


@pytest.mark.parametrize("name", SPICE_FILES)
def test_built_netlist_lengths_in_range(name, built):
    circuits = read_spice((built / name).read_text())
    instances = [instance for circuit in circuits.values() for instance in circuit["instances"].values()]
    assert instances
    for instance in instances:
        assert LOW <= micron(instance["parameters"]["l"]) <= HIGH, instance


@pytest.mark.parametrize("length", [10.01, 0.12, 20.0, 0.05])
def test_length_outside_range_refused(length):
    with pytest.raises(prims.SizeError, match=r"outside the kit model's range of 0\.13 um to 10 um"):
        prims.device("M1", 1.0, length, 1, "d", "g", "s")


@pytest.mark.parametrize("length", [10.0, 9.99, 0.13, 0.14])
def test_length_inside_range_accepted(length):
    entry = prims.device("M1", 1.0, length, 1, "d", "g", "s")
    assert entry["l"] == pytest.approx(length)


def test_pair_refuses_long_length():
    with pytest.raises(prims.SizeError, match="range"):
        prims.pair("pair", "nmos", 24.0, 10.01, 8, "ABBA", 2)


def test_mirror_refuses_short_cascode():
    with pytest.raises(prims.SizeError, match="range"):
        prims.mirror("mirror", "nmos", 4.0, 1.0, "3:1", True, True, 2, cascode_l=0.12)
