import json

from spice_reader import read_spice

from sugrid import sizing, study_leakage


def test_cascoded_quad_resizes_only_the_halves(tmp_path):
    path = study_leakage.write("cascoded", tmp_path)
    sizes = json.loads((tmp_path / "sizes" / "rfc_quad.json").read_text())
    built = sizing.rfc_quad()
    assert sizes["ports"] == built["ports"]
    assert sizes["order"] == built["order"]
    assert sizes["centroid"] == built["centroid"]
    assert sizes["ring"] == built["ring"]
    for entry, reference in zip(sizes["devices"], built["devices"]):
        assert (entry["name"], entry["d"], entry["g"], entry["s"]) == (
            reference["name"], reference["d"], reference["g"], reference["s"])
        assert (entry["w"], entry["l"], entry["fingers"]) == (100.8, 1.05, 16)

    circuit = read_spice(path.read_text())["rfc_quad"]
    assert circuit["ports"] == built["ports"]


def test_uncascoded_amplifier_drains_the_halves_on_the_folding_nodes(tmp_path):
    path = study_leakage.write("uncascoded", tmp_path)
    circuits = read_spice(path.read_text())

    assert circuits["cvc_amp"]["ports"] == sizing.AMPLIFIER_PORTS
    quad = circuits["rfc_ota_quad"]["instances"]
    assert quad["M1a"]["nets"][0] == "a" and quad["M2a"]["nets"][0] == "b"
    assert quad["M1b"]["nets"][0] == "mirror4" and quad["M2b"]["nets"][0] == "mirror3"
    names = {name for circuit in circuits.values() for name in circuit["instances"]}
    assert not {"MCASA", "MCASB", "MCAS3", "MCAS4", "MSHIFT", "MSHIFTFEED"} & names
    assert {"M5", "M6", "M0", "MPCAS"} <= names
