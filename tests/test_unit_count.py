import json
import pathlib
import sys

import klayout.db as db
import pytest
from test_check import failed, results, verdicts

from sugrid import build, prims, sizing
from sugrid.check import cell

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import layouts  # noqa: E402


def count_detail(name, drawn, asked):
    return f"unit count of {name}: {drawn} drawn, {asked} asked by the sizes file"


def assert_count_fails(found, name, drawn, asked):
    details = {result.item: result.detail for result in failed(found, "map")}
    assert details.get(name) == count_detail(name, drawn, asked), [result.line() for result in found]


def assert_map_passes(found):
    assert verdicts(found, "map") == [True], [result.line() for result in failed(found, "map")]


# plain shapes

@pytest.mark.parametrize("drawn, asked, name, drawn_count, asked_count", [
    ("ABB", "ABBA", "MA", 1, 2),
    ("ABBA", "ABB", "MA", 2, 1),
    ("ABA", "ABBA", "MB", 1, 2),
    ("ABBA", "ABA", "MB", 2, 1),
])
def test_mos_row_count(tmp_path, drawn, asked, name, drawn_count, asked_count):
    found = results(tmp_path, layouts.mos_row("case", drawn), layouts.mos_sizes("case", asked))

    assert_count_fails(found, name, drawn_count, asked_count)
    assert verdicts(found, "map", "-") == []


def test_mos_row_count_ignores_dummies(tmp_path):
    found = results(tmp_path, layouts.mos_row("case", "ABBA", dummies=2), layouts.mos_sizes("case", "ABBA", dummies=2))

    assert_map_passes(found)
    assert "4 units mapped to 2 devices" in [result.detail for result in found if result.check == "map"][0]


def test_units_that_fit_two_devices_are_not_counted(tmp_path):
    twins = {"MA": ("d", "g", "s"), "MB": ("d", "g", "s")}
    drawing = layouts.mos_row("case", "AB", devices=twins)
    found = results(tmp_path, drawing, layouts.mos_sizes("case", "AB", devices=twins))
    details = [result.detail for result in failed(found, "map")]

    assert len(details) == 2 and all(detail.endswith("fits MA, MB, too many units or more than one device")
                                     for detail in details), details


HBT_EIGHT = [["Q2", "Q2", "Q2"], ["Q2", "Q1", "Q2"], ["Q2", "Q2", "Q2"]]
HBT_SEVEN = [["Q2", "Q2", "Q2"], ["Q2", "Q1", "Q2"], ["Q2", "Q2"]]


MIM_FOUR = [["C1", "C2"], ["C2", "C1"]]
MIM_THREE = [["C1", "C2"], ["C2"]]


# a grid whose counted device is drawn with one unit fewer or one more, and the other device as asked
@pytest.mark.parametrize("draw, drawn, asked, device, other, drawn_count, asked_count", [
    (layouts.hbt_array, HBT_SEVEN, HBT_EIGHT, "Q2", "Q1", 7, 8),
    (layouts.hbt_array, HBT_EIGHT, HBT_SEVEN, "Q2", "Q1", 8, 7),
    (layouts.mim_pair, MIM_THREE, MIM_FOUR, "C1", "C2", 1, 2),
    (layouts.mim_pair, MIM_FOUR, MIM_THREE, "C1", "C2", 2, 1),
], ids=["hbt 7 of 8", "hbt 8 of 7", "mim 1 of 2", "mim 2 of 1"])
def test_grid_count(tmp_path, draw, drawn, asked, device, other, drawn_count, asked_count):
    drawing, _ = draw("cell", drawn)
    _, sizes = draw("cell", asked)
    found = results(tmp_path, drawing, dict(sizes, order=asked))

    assert_count_fails(found, device, drawn_count, asked_count)
    assert verdicts(found, "map", other) == []


@pytest.mark.parametrize("drawn, asked, drawn_count, asked_count", [("PPN", "PN", 2, 1), ("PN", "PPN", 1, 2)])
def test_servo_count(tmp_path, drawn, asked, drawn_count, asked_count):
    bulks = {"MP": "vdd", "MN": "vss"}
    found = results(tmp_path, layouts.well_row("case", drawn), layouts.well_sizes("case", asked, bulks))

    assert_count_fails(found, "MP", drawn_count, asked_count)
    assert verdicts(found, "map", "MN") == []


def block_results(folder, drawn, asked):
    drawing = layouts.mos_row("case", drawn)
    top = drawing.layout.create_cell("blk")
    top.insert(db.CellInstArray(drawing.cell.cell_index(), db.Trans()))
    gds = folder / "blk.gds"
    sizes_path = folder / "blk.json"
    drawing.write(gds)
    inner = layouts.mos_sizes("case", asked)
    sizes = {"cell": "blk", "kind": "block", "ports": inner["ports"], "ring": "vss",
             "instances": [{"name": "X1", "sizes": inner}]}
    sizes_path.write_text(json.dumps(sizes, indent=1) + "\n")
    return cell.check(gds, sizes_path)


def test_block_instance_count(tmp_path):
    found = block_results(tmp_path, "ABB", "ABBA")

    assert_count_fails(found, "MA", 1, 2)
    assert all(result.cell == "case" for result in failed(found, "map"))


def test_block_instance_of_the_asked_count(tmp_path):
    assert_map_passes(block_results(tmp_path, "ABBA", "ABBA"))


# kit cells

def kit_results(folder, drawn, asked):
    """drawn built through the kit's PCells into folder, then checked against the sizes of asked."""
    name = drawn["cell"]
    gds = folder / f"{name}.gds"
    build.cell(drawn, folder / f"{name}.json", folder / f"{name}.spice", gds)
    asked_path = folder / "asked" / f"{name}.json"
    asked_path.parent.mkdir()
    asked_path.write_text(json.dumps(asked, indent=1) + "\n")
    return cell.check(gds, asked_path)


def test_ptat_hbt_at_one_to_seven_fails_map(tmp_path):
    drawn = prims.hbt_array("ptat_hbt", "1:7", False)
    found = kit_results(tmp_path, drawn, sizing.ptat_hbt())

    assert sizing.PTAT_RATIO == "1:8"
    assert_count_fails(found, "QA", 7, 8)


def test_ptat_hbt_as_asked_passes_map(tmp_path):
    assert_map_passes(kit_results(tmp_path, sizing.ptat_hbt(), sizing.ptat_hbt()))


@pytest.mark.parametrize("drawn_ratio, asked_ratio, drawn_count, asked_count",
                         [("2:1", "3:1", 4, 6), ("3:1", "2:1", 6, 4)])
def test_kit_mirror_count(tmp_path, drawn_ratio, asked_ratio, drawn_count, asked_count):
    def mirror(ratio):
        return prims.mirror("mirror", "nmos", 2.0, 1.0, ratio, False, False, 1)

    found = kit_results(tmp_path, mirror(drawn_ratio), mirror(asked_ratio))

    assert_count_fails(found, "MO", drawn_count, asked_count)
    assert verdicts(found, "map", "MR") == []


def test_kit_mirror_as_asked_passes_map(tmp_path):
    sizes = prims.mirror("mirror", "nmos", 2.0, 1.0, "3:1", False, False, 1)

    assert_map_passes(kit_results(tmp_path, sizes, sizes))


def pseudores(stages):
    return prims.pseudores("pseudores", (0.5, 10.0), (0.25, 0.5), stages)


def test_pseudores_with_a_stage_fewer_fails_map(tmp_path):
    found = kit_results(tmp_path, pseudores(1), pseudores(2))
    counts = [result.detail for result in failed(found, "map") if "unit count" in result.detail]

    assert counts and all(detail.endswith(": 0 drawn, 1 asked by the sizes file") for detail in counts), counts


def test_pseudores_as_asked_passes_map(tmp_path):
    assert_map_passes(kit_results(tmp_path, pseudores(2), pseudores(2)))
