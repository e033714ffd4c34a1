import json

import pytest

from sugrid import netlist, sizing


def test_missing_sizes_file(tmp_path):
    spice = tmp_path / "out" / "missing.spice"
    with pytest.raises(FileNotFoundError):
        netlist.write(tmp_path / "missing.json", spice)
    assert not spice.exists()
    assert not spice.parent.exists()


def good_text():
    return json.dumps(sizing.rfc_quad(), indent=1)


def without_gate(text):
    sizes = json.loads(text)
    del sizes["devices"][0]["g"]
    return json.dumps(sizes)


def with_unknown_mos(text):
    sizes = json.loads(text)
    sizes["mos"] = "bjt"
    return json.dumps(sizes)


def with_kind(kind):
    def garble(text):
        sizes = json.loads(text)
        if kind is None:
            del sizes["kind"]
        else:
            sizes["kind"] = kind
        return json.dumps(sizes)

    return garble


GARBLED = {
    "truncated": lambda text: text[: len(text) // 2],
    "not json": lambda text: "cell rfc_quad\nM1a 96u 1u\n",
    "empty": lambda text: "",
    "a list": lambda text: json.dumps([json.loads(text)]),
    "device without gate": without_gate,
    "unknown device type": with_unknown_mos,
    "unknown cell kind": with_kind("nokind"),
    "no cell kind": with_kind(None),
}


@pytest.mark.parametrize("garble", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_sizes_file(garble, tmp_path):
    sizes = tmp_path / "rfc_quad.json"
    sizes.write_text(garble(good_text()))
    spice = tmp_path / "out" / "rfc_quad.spice"

    with pytest.raises(Exception):
        netlist.write(sizes, spice)
    assert not spice.exists()
    assert not spice.parent.exists()
