import json

import klayout.db as db
import pytest
from conftest import PAIR_ARGS

from sugrid import cli, sizing

METAL_TEXT = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0), (67, 25): (67, 0), (126, 25): (126, 0)}


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def labels(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text_string, []).append((key, shape.text.trans.disp))
    return found


@pytest.mark.parametrize("cell", sizing.CELLS)
def test_top_cell_and_ring(cell, built):
    layout = read(built / "gds" / f"{cell}.gds")

    assert [top.name for top in layout.top_cells()] == [cell]
    ring = layout.cell(f"{cell}_ring")
    assert ring is not None
    assert ring.cell_index() in list(layout.top_cell().each_child_cell())


@pytest.mark.parametrize("cell", sizing.CELLS)
def test_every_port_labelled(cell, built):
    sizes = json.loads((built / "sizes" / f"{cell}.json").read_text())
    layout = read(built / "gds" / f"{cell}.gds")
    found = labels(layout, layout.top_cell())

    for port in sizes["ports"]:
        layers = [key for key, _ in found.get(port, [])]
        assert any(key in METAL_TEXT for key in layers), f"{port} has no metal label, only {layers}"


@pytest.mark.parametrize("cell", sizing.CELLS)
def test_labels_sit_on_their_metal(cell, built):
    layout = read(built / "gds" / f"{cell}.gds")
    top = layout.top_cell()

    for port, places in labels(layout, top).items():
        for key, point in places:
            if key not in METAL_TEXT:
                continue
            metal = db.Region(top.begin_shapes_rec(layout.layer(*METAL_TEXT[key])))
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not spot.interacting(metal).is_empty(), f"{port} label at {point} is off its metal"


def test_prim_pair_run(tmp_path):
    out = tmp_path / "prim"
    assert cli.main(PAIR_ARGS + ["--out", str(out)]) == 0

    for suffix in ("json", "spice", "gds"):
        assert (out / f"pair.{suffix}").is_file()
    layout = read(out / "pair.gds")
    assert [top.name for top in layout.top_cells()] == ["pair"]
    assert layout.cell("pair_ring") is not None

    sizes = json.loads((out / "pair.json").read_text())
    found = labels(layout, layout.top_cell())
    assert all(any(key in METAL_TEXT for key, _ in found.get(port, [])) for port in sizes["ports"])
