import copy
import json
import math

import pytest
from spice_reader import read_spice

from sugrid import blocks, netlist, prims, sizing
from sugrid.check import cell

CELLS = {
    "core": "bias_gen_core",
    "pair": "bias_gen_pair",
    "divider": "bias_gen_divider",
    "hbt": "bias_gen_hbt",
    "res": "bias_gen_res",
    "vcm": "bias_gen_vcm",
}
PORTS = ["vdd", "vss", "vcm", "itest", "ota_tail", "ota_start", "cmfb_tail", "servo_nbias", "servo_pbias"]


def instances(sizes):
    return {entry["name"]: entry["sizes"] for entry in sizes["instances"]}


def chain_ends(resistor):
    """The two ends of a series chain of segments, after following each minus to the next plus."""
    segments = resistor["devices"]
    for first, second in zip(segments, segments[1:]):
        assert first["minus"] == second["plus"]
    return segments[0]["plus"], segments[-1]["minus"]


# PTAT core current and VCM resistor

def test_ptat_current_by_hand():
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    current = thermal * math.log(8) / 21.5e3

    assert sizing.ptat_current() == pytest.approx(current, rel=1e-6)
    assert sizing.ptat_current() == pytest.approx(2.5016e-6, rel=1e-4)
    assert sizing.ptat_current(temperature=398.15) == pytest.approx(current * 398.15 / 300.15, rel=1e-6)


def test_vcm_resistance_by_hand():
    current = sizing.ptat_current()

    assert sizing.vcm_resistance() == pytest.approx(0.6 / current, rel=1e-9)
    assert sizing.vcm_resistance() == pytest.approx(239.85e3, rel=1e-4)
    assert sizing.vcm_resistance(current=1e-6) == pytest.approx(600e3, rel=1e-9)


def test_double_resistance_halves_the_current():
    assert sizing.ptat_current(resistance=43e3) == pytest.approx(sizing.ptat_current() / 2, rel=1e-9)


# mirror ratios of the outputs

def test_output_currents_by_hand():
    core = 2e-6
    unit = core / 2
    unit_aspect = 8.0 / 2.0
    mo1 = mv = 16.0 / 2.0
    mot = mct = mpn = 8.0 / 2.0
    mos = mnr = 4.0 / 4.0
    mndf = 0.4 / 6.6
    mpd_fingers, mdn_fingers = 5, 10

    itest = unit * mo1 / unit_aspect
    vcm = unit * mv / unit_aspect
    ota_tail = unit * mot / unit_aspect
    cmfb_tail = unit * mct / unit_aspect
    reference = unit * mpn / unit_aspect
    ota_start = reference * mos / mnr
    pdiv = reference * mndf / mnr
    servo_nbias = pdiv / mpd_fingers
    servo_pbias = servo_nbias / mdn_fingers / 2

    currents = sizing.bias_currents(core)
    expected = {"core": core, "itest": itest, "vcm": vcm, "ota_tail": ota_tail, "cmfb_tail": cmfb_tail,
                "ota_start": ota_start, "pdiv": pdiv, "servo_nbias": servo_nbias, "servo_pbias": servo_pbias}
    for name, value in expected.items():
        assert currents[name] == pytest.approx(value, rel=1e-9), name
    assert (itest, ota_tail, pdiv, servo_nbias, servo_pbias) == pytest.approx(
        (2e-6, 1e-6, 1e-6 / 16.5, 1e-6 / 82.5, 1e-6 / 1650))


def test_output_currents_follow_the_core():
    currents = sizing.bias_currents()
    core = sizing.ptat_current()

    assert currents["core"] == pytest.approx(core, rel=1e-9)
    assert currents["itest"] == currents["vcm"] == pytest.approx(core, rel=1e-9)
    for name in ("ota_tail", "cmfb_tail", "ota_start"):
        assert currents[name] == pytest.approx(core / 2, rel=1e-9), name
    assert currents["servo_nbias"] == pytest.approx(currents["pdiv"] / 5, rel=1e-9)
    assert currents["servo_pbias"] == pytest.approx(currents["servo_nbias"] / 20, rel=1e-9)


# block sizes

@pytest.fixture(scope="module")
def sizes():
    return sizing.bias_gen()


def test_block_ports_and_instances(sizes):
    assert sizes["ports"] == PORTS
    assert (sizes["kind"], sizes["ring"]) == ("block", "vss")
    assert {name: inner["cell"] for name, inner in instances(sizes).items()} == CELLS
    assert [entry["name"] for entry in sizes["instances"]] == list(CELLS)
    assert set(sizes["joined"]) >= {"va", "vb", "vr", "nref", "amirror", "pgate", "atail"}


def test_design_values(sizes):
    design = sizes["design"]

    assert design["vcm_resistance_ohm"] == pytest.approx(sizing.vcm_resistance(), rel=1e-9)
    for name, value in sizing.bias_currents().items():
        assert design[f"{name}_a"] == pytest.approx(value, rel=1e-9), name


def test_hbt_units_on_va_and_vr(sizes):
    hbt = instances(sizes)["hbt"]
    devices = {entry["name"]: entry for entry in hbt["devices"]}

    def unit(name):
        return tuple(devices[name][key] for key in ("units", "c", "b", "e"))

    assert hbt["ports"] == ["va", "vr", "vss"]
    assert unit("QU") == (1, "va", "va", "vss")
    assert unit("QA") == (8, "vr", "vr", "vss")


def test_resistors_and_their_ends(sizes):
    res = instances(sizes)["res"]
    vcm = instances(sizes)["vcm"]

    assert chain_ends(res) == ("vb", "vr")
    assert res["ports"] == ["vb", "vr", "vss"]
    assert (res["type"], res["resistance_ohm"]) == ("rsil", 21.5e3)
    assert chain_ends(vcm) == ("vcm", "vss")
    assert vcm["ports"] == ["vcm", "vss"]
    assert vcm["type"] == "rppd"
    assert vcm["resistance_ohm"] == pytest.approx(sizing.vcm_resistance(), rel=1e-9)


def test_mos_lengths_in_model_range(sizes):
    lengths = []
    for inner in instances(sizes).values():
        if inner["kind"] in ("mos_row", "servo"):
            dummies = inner.get("dummies") or {}
            entries = inner["devices"] + dummies.get("left", []) + dummies.get("right", [])
            lengths += [entry["l"] for entry in entries]

    assert len(lengths) == len(sizing.BIAS_CORE) + len(sizing.BIAS_DIVIDER) + 2 + 2
    assert 0.13 <= min(lengths)
    assert max(lengths) <= 10.0


def test_amplifier_pair_matched(sizes):
    pair = instances(sizes)["pair"]
    devices = {entry["name"]: entry for entry in pair["devices"]}

    def size(name):
        return devices[name]["w"], devices[name]["l"], devices[name]["fingers"]

    assert sorted(devices) == ["MA1", "MA2"]
    assert size("MA1") == size("MA2") == sizing.BIAS_AMPLIFIER
    assert devices["MA1"]["s"] == devices["MA2"]["s"] == "atail"
    assert pair["centroid"] == [["MA1", "MA2"]]
    assert pair["dummies"]["left"] and pair["dummies"]["right"]


# renaming an instance's nets

def test_rename_nets_of_a_row():
    original = sizing.rfc_quad()
    kept = copy.deepcopy(original)
    renamed = blocks.rename(original, "quad", {"vss": "gnd", "inp": "vb", "tail": "atail"})

    assert original == kept
    assert renamed["cell"] == "quad"
    assert (renamed["bulk"], renamed["ring"]) == ("gnd", "gnd")
    assert renamed["ports"] == ["vb", "inn", "a", "b", "mirror3", "mirror4", "atail", "gnd"]
    devices = {entry["name"]: entry for entry in renamed["devices"]}
    assert (devices["M1a"]["g"], devices["M1a"]["s"], devices["M2a"]["g"]) == ("vb", "atail", "inn")
    for entry in renamed["dummies"]["left"] + renamed["dummies"]["right"]:
        assert (entry["d"], entry["g"], entry["s"]) == ("gnd", "gnd", "gnd")


def test_rename_substrate_and_repeated_port():
    hbt = blocks.rename(sizing.ptat_hbt(), "hbt", {"vss": "gnd"})
    resistor = blocks.rename(sizing.ptat_res(), "res", {"plus": "vcm", "minus": "vss"})

    assert (hbt["substrate"], hbt["ring"], hbt["ports"]) == ("gnd", "gnd", ["unit", "array", "gnd"])
    assert resistor["ports"] == ["vcm", "vss"]
    assert chain_ends(resistor) == ("vcm", "vss")


# refused block descriptions

def without(key):
    def change(sizes):
        del sizes[key]

    return change


def setting(key, value):
    def change(sizes):
        sizes[key] = value

    return change


def instance_of(name, inner):
    def change(sizes):
        sizes["instances"].append({"name": name, "sizes": inner})
        sizes["rows"][-1].append(name)

    return change


def rows(value):
    return setting("rows", value)


def port_added(sizes):
    sizes["ports"].append("spare")


def pdiv_brought_out(sizes):
    next(entry for entry in sizes["instances"] if entry["name"] == "divider")["sizes"]["ports"].append("pdiv")


REFUSED = {
    "no rows": (without("rows"), "keys rows are missing"),
    "no ring": (without("ring"), "keys ring are missing"),
    "instance of an unknown kind": (instance_of("rb", {**sizing.cvc_rb(), "kind": "nokind"}), "is of kind 'nokind'"),
    "two instances named core": (instance_of("core", sizing.ptat_hbt()), "instance names repeat"),
    "rows leave vcm out": (rows([["pair", "core"], ["hbt", "res"], ["divider"]]), "must place every instance once"),
    "rows place hbt twice": (rows([["pair", "core", "hbt"], ["hbt", "res", "vcm"], ["divider"]]),
                             "must place every instance once"),
    "port on no instance": (port_added, r"ports \['spare'\] are brought out by no instance"),
    "ring net not a port": (setting("ring", "nref"), "ring net 'nref' must be a port"),
    "net taken by no other": (pdiv_brought_out, "instance divider brings out pdiv, which no other"),
    "wrong kit": (setting("kit", "nokit"), "unknown kit 'nokit'"),
}


@pytest.mark.parametrize("change, message", REFUSED.values(), ids=REFUSED.keys())
def test_check_refuses(sizes, change, message):
    changed = copy.deepcopy(sizes)
    change(changed)

    with pytest.raises(prims.SizeError, match=message):
        blocks.check(changed)


def test_check_takes_the_block(sizes):
    assert blocks.check(copy.deepcopy(sizes))["cell"] == "bias_gen"


# netlist

def test_netlist_of_the_block(sizes):
    circuits = read_spice(netlist.spice(netlist.GENERATORS["block"](sizes)))
    top = circuits["bias_gen"]

    assert top["ports"] == PORTS
    assert sorted(top["instances"]) == sorted(CELLS)
    for name, inner in instances(sizes).items():
        assert top["instances"][name]["model"] == CELLS[name]
        assert top["instances"][name]["nets"] == inner["ports"]
        assert circuits[CELLS[name]]["ports"] == inner["ports"]
    assert sorted(circuits) == sorted(["bias_gen", *CELLS.values()])


# layout check of the built block

@pytest.fixture(scope="module")
def block_results(built):
    return cell.check(built / "gds" / "bias_gen.gds", built / "sizes" / "bias_gen.json")


def lines(found):
    return [result.line() for result in found]


def write_changed(built, tmp_path, change):
    sizes = json.loads((built / "sizes" / "bias_gen.json").read_text())
    change(sizes)
    path = tmp_path / "bias_gen.json"
    path.write_text(json.dumps(sizes))
    return path


def test_built_block_passes(block_results):
    assert block_results
    failed = [result.line() for result in block_results if not result.passed]
    assert failed == []


def test_built_block_names_each_instance(block_results):
    named = {result.cell for result in block_results}
    mapped = {result.cell for result in block_results if result.check == "map"}

    assert named == {"bias_gen", *CELLS.values()}
    assert mapped == set(CELLS.values())
    assert {result.check for result in block_results if result.cell == "bias_gen"} >= {
        "ring.diffusion", "ring.contact", "ring.metal", "ring.tie"}


def test_instance_cell_missing_from_gds(built, tmp_path):
    def change(sizes):
        sizes["instances"][0]["sizes"]["cell"] = "bias_gen_spare"

    found = cell.check(built / "gds" / "bias_gen.gds", write_changed(built, tmp_path, change))
    failed = [result for result in found if not result.passed]

    assert [(result.check, result.item) for result in failed] == [("instance", "core")]
    assert "no cell bias_gen_spare" in failed[0].detail


def no_instances(sizes):
    del sizes["instances"]


def empty_instances(sizes):
    sizes["instances"] = []


def core_without_sizes(sizes):
    del sizes["instances"][0]["sizes"]


def core_without_devices(sizes):
    del sizes["instances"][0]["sizes"]["devices"]


def core_devices_as_names(sizes):
    core = sizes["instances"][0]["sizes"]
    core["devices"] = [entry["name"] for entry in core["devices"]]


GARBLED = [
    pytest.param(no_instances, id="no instances"),
    pytest.param(empty_instances, id="empty instances"),
    pytest.param(core_without_sizes, id="instance without sizes"),
    pytest.param(core_without_devices, id="instance without devices"),
    pytest.param(core_devices_as_names, id="devices as bare names"),
]


@pytest.mark.parametrize("change", GARBLED)
def test_garbled_block_sizes_fail_on_input(built, tmp_path, change):
    found = cell.check(built / "gds" / "bias_gen.gds", write_changed(built, tmp_path, change))

    assert [(result.check, result.passed) for result in found] == [("input", False)], lines(found)


def test_truncated_block_sizes_fail_on_input(built, tmp_path):
    path = tmp_path / "bias_gen.json"
    path.write_text((built / "sizes" / "bias_gen.json").read_text()[:900])

    found = cell.check(built / "gds" / "bias_gen.gds", path)

    assert [(result.check, result.passed) for result in found] == [("input", False)], lines(found)
    assert "not a JSON sizes file" in found[0].detail


def test_missing_block_sizes_fail_on_input(built, tmp_path):
    found = cell.check(built / "gds" / "bias_gen.gds", tmp_path / "bias_gen.json")

    assert [(result.check, result.passed) for result in found] == [("input", False)], lines(found)
    assert "no such sizes file" in found[0].detail
