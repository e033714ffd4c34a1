import json
import re
import shutil
import subprocess

import klayout.db as db
import pytest
from cli_run import assert_refused, replace
from conftest import MIM_ARGS, RES_ARGS, ROOT
from spice_reader import micron, read_spice
from test_layout import METAL_TEXT, labels, read

from sugrid import netlist, passives, prims, sizing
from sugrid.order import is_common_centroid

BUILT = {
    "mim": ("prim/mim.json", "prim/mim.spice", "prim/mim.gds"),
    "res": ("prim/res.json", "prim/res.spice", "prim/res.gds"),
    "cvc_cfb": ("sizes/cvc_cfb.json", "spice/cvc_cfb.spice", "gds/cvc_cfb.gds"),
    "ptat_res": ("sizes/ptat_res.json", "spice/ptat_res.spice", "gds/ptat_res.gds"),
}


BAD_INPUTS = {
    "zero capacitance": (replace(MIM_ARGS, "--c", "0"), r"--c must be positive, got '0'"),
    "negative capacitance": (replace(MIM_ARGS, "--c", "-50f"), r"--c must be positive, got '-50f'"),
    "garbled capacitance": (replace(MIM_ARGS, "--c", "fifty"), r"--c 'fifty' is not a number"),
    "capacitance with a stray unit": (replace(MIM_ARGS, "--c", "50x"), r"--c '50x' is not a number"),
    "unit under the smallest cmim": (replace(MIM_ARGS, "--c", "4f"), r"side of 1\.1\d* um, outside .* 1\.14 um"),
    "unit over the largest cmim": (replace(MIM_ARGS, "--c", "17p"), r"side of 75\.\d+ um, outside .* 75 um"),
    "pair of three units": (MIM_ARGS + ["--units", "3"], r"even unit count.*got 3"),
    "mim kit": (MIM_ARGS + ["--kit", "nokit"], r"kit 'nokit'"),
    "zero resistance": (replace(RES_ARGS, "--value", "0"), r"--value must be positive, got '0'"),
    "negative resistance": (replace(RES_ARGS, "--value", "-21.5k"), r"--value must be positive, got '-21.5k'"),
    "garbled resistance": (replace(RES_ARGS, "--value", "21.5q"), r"--value '21\.5q' is not a number"),
    "empty resistance": (replace(RES_ARGS, "--value", ""), r"--value '' is not a number"),
    "unknown resistor type": (replace(RES_ARGS, "--type", "rpoly"), r"unknown resistor type 'rpoly': use rsil or rppd"),
    "resistor too short": (RES_ARGS[:-1] + ["12.3", "--segments", "1"], r"under the kit's 0\.5 um"),
    "resistor too narrow": (RES_ARGS + ["--w", "0.45u"], r"at least 0\.5 um wide, got 0\.45 um"),
    "zero segments": (RES_ARGS + ["--segments", "0"], r"segment count.*1 to 200, got 0"),
    "too many segments": (RES_ARGS + ["--segments", "201"], r"segment count.*1 to 200, got 201"),
    "res kit": (RES_ARGS + ["--kit", "nokit"], r"kit 'nokit'"),
}


@pytest.mark.parametrize("argv, message", BAD_INPUTS.values(), ids=BAD_INPUTS.keys())
def test_bad_input_fails_cleanly(argv, message, tmp_path, capsys):
    assert_refused(argv, message, tmp_path, capsys)


@pytest.mark.parametrize("text, value", [
    ("50f", 50e-15), ("21.5k", 21.5e3), ("1.2meg", 1.2e6), ("1.2MEG", 1.2e6), ("2m", 2e-3), ("4.7", 4.7),
    (".5p", 0.5e-12), ("1e3", 1e3), ("3K", 3e3),
])
def test_parse_value(text, value):
    assert passives.parse_value(text, "--value") == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k", "5kk", "5 k", "5ohm", "1..2k", "nan", "inf", "0", "-1k", "0f"])
def test_parse_value_refuses(text):
    with pytest.raises(prims.SizeError):
        passives.parse_value(text, "--value")


def test_mim_side_limits():
    low, high = passives.MIM_SIDE_RANGE
    assert passives.mim_side(passives.mim_capacitance(low, low)) == low
    assert passives.mim_side(passives.mim_capacitance(high, high)) == high
    with pytest.raises(prims.SizeError, match="outside"):
        passives.mim_side(passives.mim_capacitance(low - 0.01, low - 0.01))
    with pytest.raises(prims.SizeError, match="outside"):
        passives.mim_side(passives.mim_capacitance(high + 0.01, high + 0.01))


def test_mim_side_meets_its_value():
    for capacitance in (2.5, 25.0, 50.0, 1000.0):
        side = passives.mim_side(capacitance)
        assert passives.mim_capacitance(side, side) == pytest.approx(capacitance, rel=2e-3)


def test_resistor_length_limit():
    shortest = passives.segment_resistance("rsil", 1.0, passives.RESISTOR_MIN_L)
    sizes = passives.serpentine("r", "rsil", shortest + 0.01, 1.0, segments=1)
    assert sizes["devices"][0]["l"] >= passives.RESISTOR_MIN_L
    with pytest.raises(prims.SizeError, match="under the kit's"):
        passives.serpentine("r", "rsil", shortest - 0.05, 1.0, segments=1)


@pytest.mark.parametrize("kind", sorted(passives.RESISTORS))
@pytest.mark.parametrize("value", [1e3, 21.5e3, 200e3])
def test_serpentine_sums_to_its_value(kind, value):
    sizes = passives.serpentine("r", kind, value, 1.0)
    drawn = sum(passives.segment_resistance(kind, entry["w"], entry["l"]) for entry in sizes["devices"])

    assert drawn == pytest.approx(value, rel=1e-3)
    assert [entry["plus"] for entry in sizes["devices"]][0] == "plus"
    assert [entry["minus"] for entry in sizes["devices"]][-1] == "minus"
    for first, second in zip(sizes["devices"], sizes["devices"][1:]):
        assert first["minus"] == second["plus"]


def test_cvc_cfb_sizes():
    sizes = sizing.cvc_cfb()
    devices = {entry["name"]: entry for entry in sizes["devices"]}

    assert sizes["ports"] == ["inp", "outn", "inn", "outp", "vss"]
    assert (devices["CFBp"]["top"], devices["CFBp"]["bottom"]) == ("inp", "outn")
    assert (devices["CFBn"]["top"], devices["CFBn"]["bottom"]) == ("inn", "outp")
    for entry in devices.values():
        total = entry["units"] * passives.mim_capacitance(entry["w"], entry["l"])
        assert total == pytest.approx(50.0, rel=2e-3)
    assert sizes["order"] == ["CFBp", "CFBn", "CFBn", "CFBp"]
    assert is_common_centroid(sizes["order"])
    assert sizes["centroid"] == [["CFBp", "CFBn"]]
    assert sizes["ring"] == "vss"
    for entry in sizes["dummies"]["left"] + sizes["dummies"]["right"]:
        assert (entry["top"], entry["bottom"]) == ("vss", "vss")


def test_ptat_res_sizes():
    sizes = sizing.ptat_res()

    assert sizes["type"] == "rsil"
    assert sizes["ports"] == ["plus", "minus", "vss"]
    assert sizes["drawn_ohm"] == pytest.approx(21.5e3, rel=1e-3)
    assert sizes["order"] == [entry["name"] for entry in sizes["devices"]]
    assert sizes["centroid"] == []
    assert sizes["ring"] == "vss"


def test_single_mim_has_no_centroid_group():
    sizes = passives.mim("mim", 50.0, False, 2, 1)
    assert sizes["order"] == ["C", "C"]
    assert sizes["centroid"] == []


def expected_instances(sizes):
    instances = {}
    if sizes["kind"] == "mim_row":
        dummies = sizes["dummies"]["left"] + sizes["dummies"]["right"]
        for entry in sizes["devices"] + dummies:
            for unit in range(entry["units"]):
                name = entry["name"] if entry["units"] == 1 else f"{entry['name']}_{unit + 1}"
                instances[name] = ("cap_cmim", [entry["top"], entry["bottom"]], entry)
    else:
        for entry in sizes["devices"]:
            instances[entry["name"]] = (sizes["type"], [entry["plus"], entry["minus"], entry["bulk"]], entry)
    return instances


def check_netlist(sizes, text):
    circuits = read_spice(text)
    assert list(circuits) == [sizes["cell"]]
    circuit = circuits[sizes["cell"]]
    assert circuit["ports"] == sizes["ports"]

    expected = expected_instances(sizes)
    assert sorted(circuit["instances"]) == sorted(expected)
    for name, (model, nets, entry) in expected.items():
        instance = circuit["instances"][name]
        assert instance["model"] == model, name
        assert instance["nets"] == nets, name
        assert micron(instance["parameters"]["w"]) == pytest.approx(entry["w"]), name
        assert micron(instance["parameters"]["l"]) == pytest.approx(entry["l"]), name
        assert int(instance["parameters"].get("m", "1")) == 1, name


@pytest.mark.parametrize("cell", BUILT)
def test_built_netlist_matches_sizes(cell, built):
    sizes_file, spice_file, _ = BUILT[cell]
    sizes = json.loads((built / sizes_file).read_text())
    check_netlist(sizes, (built / spice_file).read_text())


def test_netlist_check_sees_a_missing_unit(built):
    sizes = json.loads((built / "sizes/cvc_cfb.json").read_text())
    text = (built / "spice/cvc_cfb.spice").read_text()
    broken = re.sub(r"xCFBn_2\n\+ [^\n]*\n\+ cap_cmim\n\+ [^\n]*\n", "", text)
    assert broken != text
    with pytest.raises(AssertionError):
        check_netlist(sizes, broken)


@pytest.mark.parametrize("cell", BUILT)
def test_top_cell_ring_and_port_labels(cell, built):
    sizes_file, _, gds_file = BUILT[cell]
    sizes = json.loads((built / sizes_file).read_text())
    layout = read(built / gds_file)
    top = layout.top_cell()

    assert [cell.name for cell in layout.top_cells()] == [sizes["cell"]]
    assert layout.cell(f"{sizes['cell']}_ring") is not None
    found = labels(layout, top)
    for port in sizes["ports"]:
        layers = [key for key, _ in found.get(port, [])]
        assert any(key in METAL_TEXT for key in layers), f"{port} has no metal label, only {layers}"


def test_mim_prim_unit_count(built):
    sizes = json.loads((built / "prim/mim.json").read_text())
    layout = read(built / "prim/mim.gds")
    mim_layer = layout.layer(36, 0)
    units = sum(entry["units"] for entry in sizes["devices"]) + len(sizes["dummies"]["left"] + sizes["dummies"]["right"])

    plates = db.Region(layout.top_cell().begin_shapes_rec(mim_layer)).merged()
    assert plates.count() == units == 6


def test_fresh_rppd_netlist(tmp_path):
    sizes = passives.serpentine("rppd_probe", "rppd", 10e3, 0.5)
    path = tmp_path / "rppd_probe.json"
    path.write_text(json.dumps(sizes))
    spice = netlist.write(path, tmp_path / "rppd_probe.spice")
    check_netlist(sizes, spice.read_text())


def test_cfb_shorted_patch_applies(tmp_path):
    patch = ROOT / "tests" / "faults" / "cfb_shorted.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    copy = tmp_path / "sugrid" / "layout"
    copy.mkdir(parents=True)
    shutil.copy(ROOT / "sugrid" / "layout" / "mim.py", copy / "mim.py")

    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_resistor_longest_segment():
    longest = passives.segment_resistance("rsil", 1.0, passives.RESISTOR_MAX_L)
    sizes = passives.serpentine("r", "rsil", longest, 1.0, segments=1)
    assert sizes["devices"][0]["l"] == passives.RESISTOR_MAX_L
    with pytest.raises(prims.SizeError, match="over the kit's 1000 um"):
        passives.serpentine("r", "rsil", longest + 1.0, 1.0, segments=1)


def test_automatic_segment_count_stays_in_range():
    sizes = passives.serpentine("r", "rppd", 50e6, 0.5)
    assert len(sizes["devices"]) == passives.RESISTOR_MAX_SEGMENTS
    assert sizes["drawn_ohm"] == pytest.approx(50e6, rel=1e-3)
