import json

import klayout.db as db
import pytest

from sugrid import blocks, prims, sizing
from sugrid.check import cell as check_cell
from sugrid.check import extract

METAL5_TEXT = (67, 25)


def nets(sizes):
    found = set()
    if sizes["kind"] == "block":
        for instance in sizes["instances"]:
            found |= nets(instance["sizes"])
        return found
    for entry in sizes["devices"]:
        found |= {value for key, value in entry.items() if key in blocks.TERMINALS and isinstance(value, str)}
    return found


def test_rename_reaches_every_instance_of_a_block():
    renamed = blocks.rename(sizing.bias_gen(), "renamed_bias", {"servo_nbias": "nbias"})

    assert renamed["cell"] == "renamed_bias"
    assert "nbias" in renamed["ports"] and "servo_nbias" not in renamed["ports"]
    assert "nbias" in nets(renamed) and "servo_nbias" not in nets(renamed)
    assert "nbias" in renamed["joined"]
    assert [entry["sizes"]["cell"] for entry in renamed["instances"]] == [
        f"renamed_bias_{entry['name']}" for entry in renamed["instances"]]


def test_amplifier_keeps_its_blocks_whole():
    amplifier = sizing.cvc_amp()
    kinds = {entry["name"]: entry["sizes"]["kind"] for entry in amplifier["instances"]}

    assert kinds == {"bias": "block", "ota": "block", "dda": "block"}
    assert amplifier["ports"] == sizing.AMPLIFIER_PORTS


def test_block_port_left_open_is_refused():
    amplifier = sizing.cvc_amp()
    amplifier["ports"].remove("itest")

    with pytest.raises(prims.SizeError, match="itest"):
        blocks.check(amplifier)


def test_garbled_instance_of_a_nested_block_fails(tmp_path):
    amplifier = sizing.cvc_amp()
    del amplifier["instances"][1]["sizes"]["instances"][0]["sizes"]["devices"]
    path = tmp_path / "cvc_amp.json"
    path.write_text(json.dumps(amplifier))

    with pytest.raises(extract.InputError, match="instance ota: instance top: keys devices"):
        check_cell.read_block(path)


@pytest.mark.parametrize("cell", ["rfc_ota", "dda_cmfb"])
def test_block_ports_on_their_trunks(cell, built):
    sizes = json.loads((built / "sizes" / f"{cell}.json").read_text())
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    top = layout.top_cell()
    texts = {shape.text_string for shape in top.shapes(layout.layer(*METAL5_TEXT)).each(db.Shapes.STexts)}

    # a port that more than one instance brings out has a trunk, which carries its label
    shared = {net for net in sizes["ports"] if net != sizes["ring"]
              and sum(net in entry["sizes"]["ports"] for entry in sizes["instances"]) > 1}
    assert shared
    assert shared <= texts
