import json

import klayout.db as db
import pytest
from cli_run import assert_refused, replace
from conftest import HBT_ARGS
from spice_reader import read_spice
from test_layout import labels, read

from sugrid import build, cli, grid, netlist, prims, sizing

METAL_TEXT = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0)]
HBT_CELLS = {"ptat_hbt": ("sizes/ptat_hbt.json", "spice/ptat_hbt.spice", "gds/ptat_hbt.gds"),
             "hbt_array": ("prim/hbt_array.json", "prim/hbt_array.spice", "prim/hbt_array.gds")}


BAD_INPUTS = {
    "ratio 0:1": (replace(HBT_ARGS, "--ratio", "0:1"), r"HBT ratio must be positive, got '0:1'"),
    "ratio 1:0": (replace(HBT_ARGS, "--ratio", "1:0"), r"HBT ratio must be positive, got '1:0'"),
    "ratio 1:1": (replace(HBT_ARGS, "--ratio", "1:1"), r"1:1 has no common-centroid grid.*both counts must be even"),
    "ratio 1:3": (replace(HBT_ARGS, "--ratio", "1:3"), r"1:3 has no common-centroid grid"),
    "ratio 3:5": (replace(HBT_ARGS, "--ratio", "3:5"), r"3:5 has no common-centroid grid"),
    "garbled ratio": (replace(HBT_ARGS, "--ratio", "1to8"), r"UNIT:ARRAY.*'1to8'"),
    "three-part ratio": (replace(HBT_ARGS, "--ratio", "1:8:1"), r"UNIT:ARRAY.*'1:8:1'"),
    "negative ratio": (replace(HBT_ARGS, "--ratio", "-1:8"), r"UNIT:ARRAY.*'-1:8'"),
    "empty ratio": (replace(HBT_ARGS, "--ratio", ""), r"UNIT:ARRAY.*''"),
    "too many units": (replace(HBT_ARGS, "--ratio", "1:64"), r"65 npn13G2 units.*at most 64"),
    "no ratio": (["prim", "hbt-array", "--centroid"], r"--ratio"),
    "kit": (HBT_ARGS + ["--kit", "nokit"], r"kit 'nokit'"),
    "cell name": (HBT_ARGS + ["--name", "ptat-hbt"], r"'ptat-hbt' must be a plain identifier"),
}


@pytest.mark.parametrize("argv, message", BAD_INPUTS.values(), ids=BAD_INPUTS.keys())
def test_bad_input_fails_cleanly(argv, message, tmp_path, capsys):
    assert_refused(argv, message, tmp_path, capsys)


@pytest.mark.parametrize("ratio, shape", [("1:8", (3, 3)), ("2:3", (1, 5)), ("4:5", (3, 3)), ("1:14", (3, 5)),
                                          ("2:2", (2, 2)), ("1:2", (1, 3)), ("2:62", (8, 8))])
def test_smallest_common_centroid_grid(ratio, shape):
    sizes = prims.hbt_array("hbt", ratio, True)
    order = sizes["order"]
    unit, array = (int(part) for part in ratio.split(":"))

    assert (len(order), len(order[0])) == shape
    assert sum(line.count("QU") for line in order) == unit
    assert sum(line.count("QA") for line in order) == array
    assert grid.centroid(order, "QU") == pytest.approx(grid.centroid(order, "QA"))
    assert grid.centroid(order, "QU") == pytest.approx(((shape[0] - 1) / 2, (shape[1] - 1) / 2))


@pytest.mark.parametrize("ratio", ["2:3", "3:2", "1:4", "4:1"])
def test_either_side_may_be_larger(ratio):
    order = prims.hbt_array("hbt", ratio, True)["order"]
    assert grid.centroid(order, "QU") == pytest.approx(grid.centroid(order, "QA"))


def test_ptat_array_has_the_unit_in_the_centre():
    sizes = sizing.ptat_hbt()

    assert sizes["order"] == [["QA", "QA", "QA"], ["QA", "QU", "QA"], ["QA", "QA", "QA"]]
    assert sizes["centroid"] == [["QU", "QA"]]
    assert sizes["ring"] == "vss"
    assert sizes["ports"] == ["unit", "array", "vss"]


@pytest.mark.parametrize("cell", HBT_CELLS)
def test_ports_reach_devices(cell, built):
    sizes = json.loads((built / HBT_CELLS[cell][0]).read_text())
    nets = {entry[terminal] for entry in sizes["devices"] for terminal in "cbe"}

    assert sizes["ring"] in sizes["ports"]
    assert set(sizes["ports"]) == nets
    for entry in sizes["devices"]:
        assert sum(line.count(entry["name"]) for line in sizes["order"]) == entry["units"], entry["name"]


def test_limit_of_units():
    assert len(prims.hbt_array("hbt", "1:63", False)["order"]) == 8
    with pytest.raises(prims.SizeError, match="at most 64"):
        prims.hbt_array("hbt", "1:64", False)


def test_without_centroid_any_ratio_is_placed():
    order = prims.hbt_array("hbt", "1:3", False)["order"]
    assert order == [["QU", "QA"], ["QA", "QA"]]


def check_netlist(sizes, text):
    circuits = read_spice(text)
    assert list(circuits) == [sizes["cell"]]
    circuit = circuits[sizes["cell"]]
    assert circuit["ports"] == sizes["ports"]

    expected = {}
    for entry in sizes["devices"]:
        names = [entry["name"]] if entry["units"] == 1 else [f"{entry['name']}_{index + 1}" for index in range(entry["units"])]
        expected.update({name: entry for name in names})
    assert sorted(circuit["instances"]) == sorted(expected)
    for name, entry in expected.items():
        instance = circuit["instances"][name]
        assert instance["model"] == "npn13G2", name
        assert instance["nets"] == [entry["c"], entry["b"], entry["e"], sizes["substrate"]], name
        assert instance["parameters"]["nx"] == "1", name
        assert instance["parameters"].get("m", "1") == "1", name


@pytest.mark.parametrize("cell", HBT_CELLS)
def test_built_netlist_holds_the_sizes_devices(cell, built):
    sizes_file, spice_file, _ = HBT_CELLS[cell]
    sizes = json.loads((built / sizes_file).read_text())
    check_netlist(sizes, (built / spice_file).read_text())


@pytest.mark.parametrize("ratio", ["1:8", "4:5", "2:3"])
def test_fresh_netlist_holds_the_sizes_devices(ratio, tmp_path):
    sizes = prims.hbt_array("hbt", ratio, True)
    sizes_path = tmp_path / "hbt.json"
    sizes_path.write_text(json.dumps(sizes))
    check_netlist(sizes, netlist.write(sizes_path, tmp_path / "hbt.spice").read_text())


def net_of(layout, label):
    """Every shape of the metal stack joined to the metal label, layer by layer."""
    top = layout.top_cell()
    regions = [db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged() for spec in STACK]
    (key, point), = [place for place in labels(layout, top)[label] if place[0] in METAL_TEXT]
    start = STACK.index(METAL_TEXT[key])
    found = [db.Region() for _ in STACK]
    found[start] = regions[start].interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    while True:
        sizes = [region.count() for region in found]
        for index in range(len(STACK)):
            for neighbour in (index - 1, index + 1):
                if 0 <= neighbour < len(STACK) and not found[neighbour].is_empty():
                    found[index] = regions[index].interacting(found[neighbour]) + found[index]
                    found[index].merge()
        if [region.count() for region in found] == sizes:
            return dict(zip(STACK, found))


def devices(layout):
    top = layout.top_cell()
    return [instance for instance in top.each_inst() if instance.cell.name.startswith("npn13G2")]


def pins(layout, instance, spec, text):
    """The pin box of a device terminal, in the top cell's coordinates."""
    cell = instance.cell
    texts = [shape.text for shape in cell.shapes(layout.layer(63, 0)).each(db.Shapes.STexts) if shape.text_string == text]
    boxes = [shape.box for shape in cell.shapes(layout.layer(*spec)).each() if shape.is_box()]
    box, = [box for box in boxes if any(box.contains(point.trans.disp) for point in texts)]
    return db.Region(box).transformed(instance.trans)


@pytest.mark.parametrize("cell", HBT_CELLS)
def test_layout_has_top_cell_ring_and_labels(cell, built):
    sizes_file, _, gds_file = HBT_CELLS[cell]
    sizes = json.loads((built / sizes_file).read_text())
    layout = read(built / gds_file)

    assert [top.name for top in layout.top_cells()] == [sizes["cell"]]
    assert layout.cell(f"{sizes['cell']}_ring") is not None
    found = labels(layout, layout.top_cell())
    for port in sizes["ports"]:
        assert any(key in METAL_TEXT for key, _ in found.get(port, [])), port


@pytest.mark.parametrize("cell", HBT_CELLS)
def test_unit_lies_in_the_centre(cell, built):
    sizes_file, _, gds_file = HBT_CELLS[cell]
    sizes = json.loads((built / sizes_file).read_text())
    layout = read(built / gds_file)
    unit_metal = net_of(layout, "unit")[(8, 0)]
    array_metal = net_of(layout, "array")[(8, 0)]

    units = [instance for instance in devices(layout) if pins(layout, instance, (8, 2), "C").interacting(unit_metal)]
    arrays = [instance for instance in devices(layout) if pins(layout, instance, (8, 2), "C").interacting(array_metal)]
    everything = devices(layout)
    assert len(units) == sum(line.count("QU") for line in sizes["order"])
    assert len(arrays) == sum(line.count("QA") for line in sizes["order"])
    assert len(everything) == len(units) + len(arrays)

    def centre(instances):
        return (sum(item.trans.disp.x for item in instances) / len(instances),
                sum(item.trans.disp.y for item in instances) / len(instances))

    assert centre(units) == pytest.approx(centre(everything), abs=1)
    assert centre(arrays) == pytest.approx(centre(everything), abs=1)
    if cell == "ptat_hbt":
        xs = sorted({item.trans.disp.x for item in everything})
        ys = sorted({item.trans.disp.y for item in everything})
        assert (len(xs), len(ys)) == (3, 3)
        assert (units[0].trans.disp.x, units[0].trans.disp.y) == (xs[1], ys[1])


@pytest.mark.parametrize("cell", HBT_CELLS)
def test_every_emitter_reaches_vss_in_metal(cell, built):
    layout = read(built / HBT_CELLS[cell][2])
    vss = net_of(layout, "vss")

    for instance in devices(layout):
        assert pins(layout, instance, (10, 2), "E").interacting(vss[(10, 0)]), instance.trans
    assert net_of(layout, "unit")[(10, 0)].interacting(vss[(10, 0)]).is_empty()
    assert net_of(layout, "array")[(10, 0)].interacting(vss[(10, 0)]).is_empty()


def test_prim_run_prints_what_it_wrote(tmp_path, capsys):
    out = tmp_path / "prim"
    assert cli.main(HBT_ARGS + ["--out", str(out)]) == 0

    printed = capsys.readouterr().out.split("\n")
    for suffix in ("json", "spice", "gds"):
        assert f"wrote {out / f'hbt_array.{suffix}'}" in printed


def test_netlist_of_a_device_without_emitter_fails(tmp_path):
    sizes = prims.hbt_array("hbt", "1:8", True)
    del sizes["devices"][1]["e"]
    sizes_path = tmp_path / "hbt.json"
    sizes_path.write_text(json.dumps(sizes))
    spice = tmp_path / "out" / "hbt.spice"

    with pytest.raises(KeyError):
        netlist.write(sizes_path, spice)
    assert not spice.exists()


@pytest.mark.parametrize("damage, message", [
    (lambda sizes: sizes["order"][1].pop(), "rows of the order differ"),
    (lambda sizes: sizes["devices"][1].update(e="gnd"), "every emitter and the ring must be on one port"),
    (lambda sizes: sizes["devices"][1].update(c="unit", b="unit"), "two collector nets"),
])
def test_layout_of_a_damaged_sizes_file_fails(damage, message, tmp_path):
    sizes = prims.hbt_array("hbt", "1:8", True)
    damage(sizes)
    out = tmp_path / "out"

    with pytest.raises(build.BuildError, match=message):
        build.cell(sizes, out / "hbt.json", out / "hbt.spice", out / "hbt.gds")
    assert not out.exists()
