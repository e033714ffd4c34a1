import json

import klayout.db as db
import pytest
from spice_reader import read_spice

from sugrid import blocks, netlist, prims, sizing
from sugrid.check import cell as check_cell
from sugrid.check import extract, layers

STRAP = {"cmfb_out": "cmfb", "cmfb_in": "cmfb"}


def amplifier(sizes):
    return next(entry for entry in sizes["instances"] if entry["name"] == "amp")


def probe(wiring, trunks=None):
    parts = [("rb", sizing.cvc_rb()), ("cfb", sizing.cvc_cfb()), ("servo", sizing.in_servo()),
             ("amp", sizing.cvc_amp(), wiring)]
    return blocks.block("probe", sizing.CVC_PORTS, parts, [["rb", "cfb", "servo"], ["amp"]], trunks=trunks)


def amplifier_nets(sizes, folder):
    sizes_path = folder / f"{sizes['cell']}.json"
    sizes_path.write_text(json.dumps(sizes))
    circuits = read_spice(netlist.write(sizes_path, folder / f"{sizes['cell']}.spice").read_text())
    instances = circuits[sizes["cell"]]["instances"]
    ports = circuits[instances["amp"]["model"]]["ports"]
    return dict(zip(ports, instances["amp"]["nets"])), instances


class Labels:
    def __init__(self, names):
        self.labels = {7: set(names)}
        self.stray_labels = []


def label_results(names, straps):
    results = []
    check_cell._label_checks(Labels(names), lambda *result: results.append(result), straps)
    return [passed for _, _, passed, _ in results]


def test_cvc_straps_cmfb_and_leaves_itest_open():
    sizes = sizing.cvc()
    wiring = blocks.connections(amplifier(sizes))

    assert wiring["cmfb_out"] == wiring["cmfb_in"] == "cmfb"
    assert wiring["itest"] is None
    assert sizes["joined"] == blocks.joined(sizes) == sizing.CVC_TRUNKS


def test_trunks_lead_and_the_rest_follow_sorted():
    sizes = probe({"nets": STRAP, "open": ["itest"]}, trunks=["vss", "inp"])
    rest = sorted(set(sizing.CVC_TRUNKS) - {"vss", "inp"})

    assert sizes["joined"] == ["vss", "inp", *rest]
    assert blocks.joined({**sizes, "trunks": None}) == sorted(sizing.CVC_TRUNKS)


def test_cvc_netlist_straps_cmfb_and_opens_itest(tmp_path):
    nets, instances = amplifier_nets(sizing.cvc(), tmp_path)

    assert nets["cmfb_out"] == nets["cmfb_in"] == "cmfb"
    assert nets["itest"] == "amp_itest"
    assert sum(instance["nets"].count("amp_itest") for instance in instances.values()) == 1
    assert all("itest" not in instance["nets"] for instance in instances.values())


@pytest.mark.parametrize("wiring, trunks, culprit", [
    ({"nets": {**STRAP, "cmfb_mid": "cmfb"}, "open": ["itest"]}, None, "cmfb_mid"),
    ({"nets": STRAP, "open": ["itest", "ibias"]}, None, "ibias"),
    ({"nets": STRAP, "open": ["itest", "cmfb_in"]}, None, r"\['cmfb_in'\] are both wired and open"),
    ({"nets": STRAP, "open": ["itest"], "straps": ["cmfb"]}, None, "straps"),
    ({"nets": STRAP, "open": ["itest"]}, [*sizing.CVC_TRUNKS, "inp"], "trunks"),
    ({"nets": STRAP, "open": ["itest"]}, [*sizing.CVC_TRUNKS, "itest"], r"\['itest'\], which the block does not join"),
])
def test_wiring_refused(wiring, trunks, culprit):
    with pytest.raises(prims.SizeError, match=culprit):
        probe(wiring, trunks)


@pytest.mark.parametrize("wiring", [{"nets": STRAP, "open": "itest"}, {"nets": ["cmfb_out"], "open": ["itest"]}])
def test_garbled_wiring_refused(wiring):
    with pytest.raises(prims.SizeError, match="itest|nets"):
        probe(wiring)


def test_rename_keeps_the_wiring():
    renamed = blocks.rename(sizing.cvc(), "cvc_copy", {"cmfb": "loop", "itest": "spare", "inp": "plus"})
    wiring = blocks.connections(amplifier(renamed))

    assert wiring["cmfb_out"] == wiring["cmfb_in"] == "loop"
    assert wiring["spare"] is None and "itest" not in wiring
    assert renamed["trunks"] == ["plus", *sizing.CVC_TRUNKS[1:6], "loop", *sizing.CVC_TRUNKS[7:]]
    assert renamed["joined"] == renamed["trunks"]
    blocks.check(renamed)


def test_open_port_apart_from_a_block_net_of_its_name():
    renamed = blocks.rename(sizing.cvc(), "cvc_named", {"vcm": "amp_itest"})

    with pytest.raises(prims.SizeError, match="amp_itest"):
        blocks.check(renamed)


def test_strapped_labels_pass_only_with_their_strap():
    straps = check_cell._straps(sizing.cvc())

    assert straps == [frozenset({"cmfb_out", "cmfb_in"})]
    assert label_results({"cmfb_out", "cmfb_in"}, straps) == [True]
    assert label_results({"cmfb_out", "cmfb_in"}, []) == [False]
    assert label_results({"cmfb_out", "vcm"}, straps) == [False]
    assert label_results({"cmfb_out", "cmfb_in", "vcm"}, straps) == [False]


def test_strap_across_instances_passes():
    sizes = {"instances": [{"name": "one", "sizes": {"kind": "mos_row", "ports": ["a"]}, "nets": {"a": "b"}},
                           {"name": "two", "sizes": {"kind": "mos_row", "ports": ["b"]}}]}

    assert label_results({"a", "b"}, check_cell._straps(sizes)) == [True]


def test_built_cvc_labels(built):
    sizes = json.loads((built / "sizes" / "cvc.json").read_text())
    layout = db.Layout()
    layout.read(str(built / "gds" / "cvc.gds"))
    results = []
    check_cell._label_checks(extract.Extraction(layout), lambda *result: results.append(result),
                             check_cell._straps(sizes))

    assert [(item, passed) for _, item, passed, _ in results] == [("cmfb_in+cmfb_out", True)]


def test_rb_inputs_drop_to_their_own_trunks(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "cvc.gds"))
    top = layout.top_cell()
    shift = next(instance.trans for instance in top.each_inst() if instance.cell.name == "cvc_rb")
    ends = {shape.text_string: shift * db.Point(shape.text.trans.disp)
            for shape in layout.cell("cvc_rb").shapes(layout.layer(layers.METAL1[0], 25)).each(db.Shapes.STexts)}
    trunks = {shape.text_string: db.Point(shape.text.trans.disp)
              for shape in top.shapes(layout.layer(layers.METAL5[0], 25)).each(db.Shapes.STexts)}
    # the inputs share a Metal1 column in cvc_rb, so one of them leaves it on a Metal2 jog
    assert ends["inn"].x == ends["inp"].x
    top.flatten(True)
    metal = extract.Connectivity(layout, top, devices=False)

    for net in ("inn", "inp"):
        end = metal.net(layers.METAL1, ends[net])
        assert end.key == metal.net(layers.METAL5, trunks[net]).key
        assert end.labels == {net}
