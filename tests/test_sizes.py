import pytest
from conftest import MOS_CELLS

from sugrid import prims, sizing


def by_name(sizes):
    return {entry["name"]: entry for entry in sizes["devices"]}


def test_quad_devices():
    sizes = sizing.rfc_quad()
    devices = by_name(sizes)

    assert sizes["kit"] == "ihp-sg13g2"
    assert (sizes["mos"], sizes["bulk"]) == ("nmos", "vss")
    assert sorted(devices) == ["M1a", "M1b", "M2a", "M2b"]
    for entry in devices.values():
        assert (entry["w"], entry["l"], entry["s"]) == (sizing.HALF_INPUT_W, sizing.HALF_INPUT_L, "tail")
    assert devices["M1a"]["g"] == devices["M1b"]["g"] == "inp"
    assert devices["M2a"]["g"] == devices["M2b"]["g"] == "inn"


def test_mirror_ratio_and_length():
    devices = by_name(sizing.rfc_mirror())

    for output, reference in (("M3a", "M3b"), ("M4a", "M4b")):
        assert devices[output]["w"] == pytest.approx(3 * devices[reference]["w"])
        assert devices[output]["l"] == devices[reference]["l"] == 5.0
        assert devices[output]["g"] == devices[reference]["g"]
        assert devices[output]["s"] == devices[reference]["s"] == "vdd"


@pytest.mark.parametrize("cascode, reference, diode", [("MX", "M3b", "mirror3"), ("MY", "M4b", "mirror4")])
def test_mirror_cascode_closes_the_diode(cascode, reference, diode):
    devices = by_name(sizing.rfc_mirror())

    assert devices[reference]["g"] == diode
    assert devices[cascode]["g"] == "vcas"
    assert {devices[cascode]["d"], devices[cascode]["s"]} == {diode, devices[reference]["d"]}
    assert devices[reference]["d"] != diode


def test_mirror_fingers():
    devices = by_name(sizing.rfc_mirror())

    for name in ("M3b", "M4b", "MX", "MY"):
        assert devices[name]["fingers"] == sizing.MIRROR_FINGERS, name
    for name in ("M3a", "M4a"):
        assert devices[name]["fingers"] == sizing.MIRROR_RATIO * sizing.MIRROR_FINGERS, name


def test_mirror_array_refuses_odd_fingers():
    groups = [({"output": "MO", "reference": "MR", "in": "ref", "out": "out"}, 3, 1)]
    with pytest.raises(prims.SizeError, match="even"):
        prims.mirror_array("mirror", "nmos", 6.0, 1.0, groups, True, 2, 6.0, 1.0, fingers=3)


def test_mirror_outputs():
    devices = by_name(sizing.rfc_mirror())
    assert (devices["M3a"]["d"], devices["M4a"]["d"]) == ("a", "b")


def test_currents():
    currents = sizing.currents()
    tail = currents["tail"]

    assert tail == pytest.approx(20e-6)
    assert currents["output_branch"] == pytest.approx((sizing.MIRROR_RATIO - 1) * tail / 4)
    assert currents["output_branch"] == pytest.approx(10e-6)
    assert currents["core_supply"] == pytest.approx(2 * tail)
    assert currents["core_supply"] == pytest.approx(40e-6)


@pytest.mark.parametrize("cell", MOS_CELLS)
def test_ports_reach_devices(cell):
    sizes = sizing.CELLS[cell]()
    bulks = {entry.get("b", sizes.get("bulk")) for entry in sizes["devices"]}
    rail = sizes.get("bulk", sizes.get("ring"))
    nets = {entry[terminal] for entry in sizes["devices"] for terminal in "dgs"} | bulks | {rail}

    assert rail in sizes["ports"]
    assert set(sizes["ports"]) <= nets


@pytest.mark.parametrize("text, ratio", [("3:1", (3, 1)), ("1:1", (1, 1)), ("4:3", (4, 3))])
def test_parse_ratio(text, ratio):
    assert prims.parse_ratio(text) == ratio


@pytest.mark.parametrize("text", ["0:1", "1:0", "-3:1", "3", "3:1:1", "a:b"])
def test_parse_ratio_refuses(text):
    with pytest.raises(prims.SizeError):
        prims.parse_ratio(text)


def test_wrong_kit_refused():
    prims.check_kit("ihp-sg13g2")
    with pytest.raises(prims.SizeError, match="nokit"):
        prims.check_kit("nokit")
