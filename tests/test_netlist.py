import json

import pytest
from conftest import MOS_CELLS
from spice_reader import micron, read_spice

from sugrid import netlist, sizing

BUILT = {
    "rfc_quad": ("sizes/rfc_quad.json", "spice/rfc_quad.spice"),
    "rfc_mirror": ("sizes/rfc_mirror.json", "spice/rfc_mirror.spice"),
    "pair": ("prim/pair.json", "prim/pair.spice"),
    "mirror": ("prim/mirror.json", "prim/mirror.spice"),
    "cvc_rb": ("sizes/cvc_rb.json", "spice/cvc_rb.spice"),
    "pseudores": ("prim/pseudores.json", "prim/pseudores.spice"),
}


def entries(sizes):
    return sizes["devices"] + sizes["dummies"]["left"] + sizes["dummies"]["right"]


def check_netlist(sizes, text):
    circuits = read_spice(text)
    assert list(circuits) == [sizes["cell"]]
    circuit = circuits[sizes["cell"]]
    assert circuit["ports"] == sizes["ports"]

    expected = {entry["name"]: entry for entry in entries(sizes)}
    assert len(expected) == len(entries(sizes)), "device names repeat in the sizes file"
    assert sorted(circuit["instances"]) == sorted(expected)

    for name, entry in expected.items():
        instance = circuit["instances"][name]
        parameters = instance["parameters"]
        assert instance["model"] == f"sg13_lv_{sizes['mos']}", name
        assert micron(parameters["w"]) == pytest.approx(entry["w"]), name
        assert micron(parameters["l"]) == pytest.approx(entry["l"]), name
        assert int(parameters["ng"]) == entry["fingers"], name
        assert int(parameters.get("m", "1")) == 1, name
        bulk = entry.get("b", sizes.get("bulk"))
        assert instance["nets"] == [entry["d"], entry["g"], entry["s"], bulk], name


@pytest.mark.parametrize("cell", BUILT)
def test_built_netlist_matches_sizes(cell, built):
    sizes_file, spice_file = BUILT[cell]
    sizes = json.loads((built / sizes_file).read_text())
    check_netlist(sizes, (built / spice_file).read_text())


@pytest.mark.parametrize("cell", MOS_CELLS)
def test_fresh_netlist_matches_sizes(cell, tmp_path):
    sizes_path = sizing.write(cell, tmp_path)
    spice_path = netlist.write(sizes_path, tmp_path / f"{cell}.spice")
    check_netlist(json.loads(sizes_path.read_text()), spice_path.read_text())


def test_dummies_sit_on_bulk():
    for cell in MOS_CELLS:
        sizes = sizing.CELLS[cell]()
        for entry in sizes["dummies"]["left"] + sizes["dummies"]["right"]:
            assert (entry["d"], entry["g"], entry["s"]) == (sizes["bulk"],) * 3
