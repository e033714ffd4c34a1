import pytest
from conftest import MOS_CELLS

from sugrid import order, sizing
from sugrid.order import is_common_centroid


def centre_of(row, names):
    places = [index for index, value in enumerate(row) if value in names]
    return sum(places) / len(places)


def test_abba_repeats():
    assert order.centroid("ABBA", ["A1", "B1"], 4) == ["A1", "B1", "B1", "A1", "A1", "B1", "B1", "A1"]


def test_baab_is_common_centroid():
    row = order.centroid("BAAB", ["A1", "B1"], 4)
    assert row == ["B1", "A1", "A1", "B1", "B1", "A1", "A1", "B1"]
    assert is_common_centroid(row)


@pytest.mark.parametrize("pattern", ["AABB", "ABAB", "BBAA"])
def test_off_centre_pattern_refused(pattern):
    with pytest.raises(order.OrderError, match="not common-centroid"):
        order.centroid(pattern, ["A1", "B1"], 4)


def test_unequal_counts_refused():
    with pytest.raises(order.OrderError, match="unequal"):
        order.centroid("ABBBBA", ["A1", "B1"], 4)


@pytest.mark.parametrize("pattern, names", [("ABBA", ["A1"]), ("ABCA", ["A1", "B1"]), ("", ["A1", "B1"])])
def test_pattern_letters_must_match_devices(pattern, names):
    with pytest.raises(order.OrderError, match="letters"):
        order.centroid(pattern, names, 4)


@pytest.mark.parametrize("fingers", [0, 3, -2])
def test_abba_needs_even_fingers(fingers):
    with pytest.raises(order.OrderError, match="multiple of 2"):
        order.centroid("ABBA", ["A1", "B1"], fingers)


def test_one_slot_off_centre_is_caught_both_ways():
    row = ["A", "B", "B", "A", "A", "B"]
    assert not is_common_centroid(row)
    assert not is_common_centroid(row[::-1])


def test_symmetric_rows_are_common_centroid():
    assert is_common_centroid(["A", "B", "B", "A"])
    assert is_common_centroid(["A", "B", "C", "C", "B", "A"])
    assert is_common_centroid(["A", "B", "B", "B", "B", "A"])


@pytest.mark.parametrize("output_units, reference_units", [(3, 1), (2, 1), (1, 1), (4, 3), (1, 2)])
def test_interdigitated_mirror(output_units, reference_units):
    row = order.mirrors([("MO", "MR", output_units, reference_units)], True)

    assert is_common_centroid(row)
    assert row.count("MO") == 2 * output_units
    assert row.count("MR") == 2 * reference_units
    assert len(row) == 2 * (output_units + reference_units)


def test_interdigitated_mirrors_with_cascodes():
    groups = [("M3a", "M3b", 3, 1), ("M4a", "M4b", 3, 1)]
    row = order.mirrors(groups, True, ["MX", "MY"])

    assert is_common_centroid(row)
    assert row[:2] == ["MX", "MY"] and row[-2:] == ["MY", "MX"]
    for output, reference, output_units, reference_units in groups:
        assert row.count(output) == 2 * output_units
        assert row.count(reference) == 2 * reference_units


@pytest.mark.parametrize("fingers, cascode_fingers", [(4, 4), (4, 2), (2, 4), (6, 2)])
def test_mirror_fingers(fingers, cascode_fingers):
    groups = [("M3a", "M3b", 3, 1), ("M4a", "M4b", 3, 1)]
    row = order.mirrors(groups, True, ["MX", "MY"], fingers, cascode_fingers)

    assert is_common_centroid(row)
    assert row.count("MX") == row.count("MY") == cascode_fingers
    assert row[:2] == ["MX", "MY"] and row[-2:] == ["MY", "MX"]
    for output, reference, output_units, reference_units in groups:
        assert row.count(output) == fingers * output_units
        assert row.count(reference) == fingers * reference_units


def test_mirror_fingers_not_interdigitated():
    row = order.mirrors([("MO", "MR", 3, 1)], False, fingers=4)
    assert row == ["MO"] * 12 + ["MR"] * 4


@pytest.mark.parametrize("fingers, cascode_fingers", [(3, 2), (2, 3), (0, 2), (2, 0), (-2, 2), (2.0, 2), ("4", 2)])
def test_mirror_fingers_must_be_even(fingers, cascode_fingers):
    with pytest.raises(order.OrderError, match="positive even number"):
        order.mirrors([("MO", "MR", 3, 1)], True, ["MX"], fingers, cascode_fingers)


def test_quad_order():
    row = sizing.rfc_quad()["order"]
    centre = (len(row) - 1) / 2

    assert is_common_centroid(row)
    groups = [{"M1a", "M2a"}, {"M1b", "M2b"}, {"M1a", "M1b"}, {"M2a", "M2b"}]
    for group in groups:
        assert centre_of(row, group) == pytest.approx(centre), sorted(group)


@pytest.mark.parametrize("cell", MOS_CELLS)
def test_order_gives_each_device_its_fingers(cell):
    sizes = sizing.CELLS[cell]()
    row = sizes["order"]

    assert is_common_centroid(row)
    assert sorted(set(row)) == sorted(entry["name"] for entry in sizes["devices"])
    for entry in sizes["devices"]:
        assert row.count(entry["name"]) == entry["fingers"], entry["name"]
