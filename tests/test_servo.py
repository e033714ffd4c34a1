import collections
import json

import pytest
from conftest import ROOT
from spice_reader import micron, read_spice

import klayout.db as klayout_db
import pya  # noqa: F401  (sugrid.layout draws with it)

from sugrid import build, netlist, prims, sizing
from sugrid.check import cell, extract, placement
from sugrid.layout import servo as servo_layout
from sugrid.sim import corners, deck, ngspice

CANDIDATE = ROOT / "benches" / "input_leakage" / "in_servo_attempt5.spice"


def devices_of(text, cell="in_servo"):
    """Every instance of the cell as (model, W, L, fingers, drain, gate, source, bulk), names dropped."""
    circuit = read_spice(text)[cell]
    found = collections.Counter()
    for instance in circuit["instances"].values():
        parameters = instance["parameters"]
        assert int(parameters.get("m", "1")) == 1
        found[(instance["model"], round(micron(parameters["w"]), 4), round(micron(parameters["l"]), 4),
               int(parameters["ng"]), *instance["nets"])] += 1
    return circuit["ports"], found


def difference(text, reference):
    """Devices of text missing from reference and extra in text, as two lists."""
    ports, found = devices_of(text)
    reference_ports, wanted = devices_of(reference)
    assert ports == reference_ports
    return sorted((wanted - found).elements()), sorted((found - wanted).elements())


def sizes_devices(sizes):
    return collections.Counter(
        (f"sg13_lv_{entry['mos']}", entry["w"], entry["l"], entry["fingers"], entry["d"], entry["g"], entry["s"],
         entry["b"])
        for entry in sizes["devices"]
    )


@pytest.fixture
def fresh(tmp_path):
    sizes_path = sizing.write("in_servo", tmp_path)
    spice_path = netlist.write(sizes_path, tmp_path / "in_servo.spice")
    return sizes_path, spice_path


def test_netlist_matches_candidate(fresh):
    _, spice_path = fresh
    missing, extra = difference(spice_path.read_text(), CANDIDATE.read_text())
    assert missing == []
    assert extra == []


def test_built_netlist_matches_candidate(built):
    missing, extra = difference((built / "spice" / "in_servo.spice").read_text(), CANDIDATE.read_text())
    assert (missing, extra) == ([], [])


def test_sizes_list_the_candidate_devices(fresh):
    sizes = json.loads(fresh[0].read_text())
    _, wanted = devices_of(CANDIDATE.read_text())

    assert sizes["ports"] == read_spice(CANDIDATE.read_text())["in_servo"]["ports"]
    assert sizes_devices(sizes) == wanted
    assert (sizes["ring"], sizes["centroid"]) == ("vss", [])
    assert sorted(sizes["order"]) == sorted(entry["name"] for entry in sizes["devices"])


def test_matched_pairs_side_by_side():
    sizes = sizing.in_servo()
    order = sizes["order"]
    by_name = {entry["name"]: entry for entry in sizes["devices"]}
    for first, second in sizes["pairs"]:
        assert abs(order.index(first) - order.index(second)) == 1
        assert by_name[first]["s"] == by_name[second]["s"]


# the comparison itself: a device dropped or added, a net moved, a size changed, a type turned round
def edited(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


COMPARISON_FAULTS = {
    "device dropped": lambda text: edited(text, "xsinkn sinkn ctldown inn vcm sg13_lv_pmos w=0.3u l=10u ng=1 m=1\n", ""),
    "device added": lambda text: edited(text, ".ends", "xextra ctlup ctlup vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1\n.ends"),
    "bulk moved": lambda text: edited(text, "xsinkp sinkp ctldown inp vcm", "xsinkp sinkp ctldown inp inp"),
    "gate moved": lambda text: edited(text, "xdiffn inn outn difftail", "xdiffn inn outp difftail"),
    "length changed": lambda text: edited(text, "xdifftail difftail pbias vdd vdd sg13_lv_pmos w=0.15u l=10u",
                                          "xdifftail difftail pbias vdd vdd sg13_lv_pmos w=0.15u l=9.99u"),
    "fingers changed": lambda text: edited(text, "xrefdown ctlrise vcm taildown vss sg13_lv_nmos w=2u l=2u ng=2",
                                           "xrefdown ctlrise vcm taildown vss sg13_lv_nmos w=2u l=2u ng=1"),
    "type changed": lambda text: edited(text, "xrefup ctlfall vcm tailup vss sg13_lv_nmos",
                                        "xrefup ctlfall vcm tailup vss sg13_lv_pmos"),
}


@pytest.mark.parametrize("fault", COMPARISON_FAULTS.values(), ids=COMPARISON_FAULTS.keys())
def test_comparison_finds_a_changed_device(fault, fresh):
    changed = fault(CANDIDATE.read_text())
    missing, extra = difference(fresh[1].read_text(), changed)
    assert missing or extra
    missing, extra = difference(changed, fresh[1].read_text())
    assert missing or extra


# garbled sizes files of kind servo
def garbled(change):
    def garble(sizes):
        change(sizes)
        return json.dumps(sizes)

    return garble


def named(sizes, name):
    return next(entry for entry in sizes["devices"] if entry["name"] == name)


def drop(key, name="MSENSEDOWNP"):
    return garbled(lambda sizes: named(sizes, name).pop(key))


def setting(key, value, device=None):
    def change(sizes):
        target = sizes if device is None else sizes["devices"][device]
        target[key] = value

    return garbled(change)


GARBLED = {
    "truncated": (lambda sizes: json.dumps(sizes)[:900], "not JSON|Expecting|Unterminated"),
    "device without bulk": (drop("b"), "MSENSEDOWNP has no b"),
    "device without type": (drop("mos"), "MSENSEDOWNP has no mos"),
    "unknown device type": (setting("mos", "bjt", 2), "unknown device type 'bjt'"),
    "width as text": (setting("w", "2u", 3), "gives w as no number"),
    "finger narrower than the kit's": (setting("w", 0.14, 9), "narrower than 0.15 um"),
    "length past the model": (setting("l", 10.01, 14), "outside the kit model's range"),
    "order short of a device": (garbled(lambda sizes: sizes["order"].pop()), "\"order\" must name every device"),
    "pair apart": (setting("pairs", [["MSENSEDOWNP", "MSENSEDOWNN"]]), "is not side by side"),
    "port on no device": (garbled(lambda sizes: sizes["ports"].append("vcas")), r"ports \['vcas'\] are on no device"),
    "empty bulk": (setting("b", "", 0), "needs a name for b"),
    "wrong kit": (setting("kit", "nokit"), "unknown kit 'nokit'"),
    "quiet net on no device": (setting("quiet", ["inp", "vcas"]), r"quiet nets \['vcas'\] are on no device"),
    "quiet as text": (setting("quiet", "inp"), "\"quiet\" must be a list of net names"),
}


@pytest.mark.parametrize("case", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_sizes_file_writes_no_netlist(case, tmp_path):
    garble, message = case
    sizes = tmp_path / "in_servo.json"
    sizes.write_text(garble(sizing.in_servo()))
    spice = tmp_path / "out" / "in_servo.spice"

    with pytest.raises((prims.SizeError, ValueError), match=message):
        netlist.write(sizes, spice)
    assert not spice.exists()
    assert not spice.parent.exists()


def test_garbled_sizes_file_writes_no_layout(tmp_path):
    sizes = sizing.in_servo()
    named(sizes, "MSENSEDOWNP").pop("b")
    sizes_path = tmp_path / "in_servo.json"
    sizes_path.write_text(json.dumps(sizes))
    gds = tmp_path / "out" / "in_servo.gds"

    with pytest.raises(build.BuildError, match="MSENSEDOWNP has no b"):
        build.layout(sizes_path, gds)
    assert not gds.exists()


# layout check of the cell, with one device's type turned round in the sizes file
def test_layout_check_passes(built):
    found = cell.check(built / "gds" / "in_servo.gds", built / "sizes" / "in_servo.json")
    assert [result.line() for result in found if not result.passed] == []
    assert {result.item for result in found if result.check == "type"} == {
        entry["name"] for entry in sizing.in_servo()["devices"]}


@pytest.mark.parametrize("device, asked", [("MSINKP", "nmos"), ("MSENSEDOWNP", "pmos")])
def test_layout_check_finds_a_device_of_the_other_type(built, tmp_path, device, asked):
    sizes = json.loads((built / "sizes" / "in_servo.json").read_text())
    named(sizes, device)["mos"] = asked
    sizes_path = tmp_path / "in_servo.json"
    sizes_path.write_text(json.dumps(sizes))

    found = cell.check(built / "gds" / "in_servo.gds", sizes_path)
    assert [result.item for result in found if not result.passed] == [device]
    assert [result.check for result in found if not result.passed] == ["type"]


# in_cm_servo at ss_cold_low on the devices as drawn
COLD = corners.pick(corners.read_corners(), ["ss_cold_low"])[0]
DRAWN = ROOT / "tests" / "cases" / "input_leakage" / "in_servo_drawn.spice"


def cold_run(folder, servo_path, built):
    netlists = [servo_path, built / "spice" / "rfc_quad.spice", built / "spice" / "cvc_rb.spice"]
    text = deck.assemble(deck.read_bench(ROOT / "benches" / "in_cm_servo.sp"), COLD, netlists=netlists).text
    return ngspice.run(folder, text, ("in_cm_shift_mv", "servo_p_pa"), time_out=300)


def test_drawn_devices_before_layout_settle_cold(built, tmp_path):
    servo_path = tmp_path / "in_servo.spice"
    servo_path.write_text(DRAWN.read_text().replace(" pre_layout=0", ""))

    outcome = cold_run(tmp_path / "run", servo_path, built)
    assert outcome.passed, outcome.failures
    assert 0 < outcome.figures["in_cm_shift_mv"] < 50


def test_drawn_devices_after_layout_settle_cold(built, tmp_path):
    outcome = cold_run(tmp_path / "run", DRAWN, built)
    assert outcome.passed, outcome.failures
    assert 0 < outcome.figures["in_cm_shift_mv"] < 50


def test_sense_pairs_drawn_in_one_orientation(built):
    sizes = json.loads((built / "sizes" / "in_servo.json").read_text())
    extraction = extract.Extraction(extract.read(built / "gds" / "in_servo.gds"))
    units, problems = extraction.mos_units()
    matcher = placement.Matcher("mos", sizes["devices"], sizes["ports"])
    assert problems == [] and matcher.match(units) == ([], {})

    def name(net):
        return net.label or matcher.bindings[net.key]

    # each finger of a two-finger device is a unit of its own, and every one must face the same way
    ends = collections.defaultdict(list)
    for unit in units:
        ends[unit.device].append(tuple(name(net) for net in unit.nets["ends"]))
    by_name = {entry["name"]: entry for entry in sizes["devices"]}
    assert sizes["pairs"] == [["MSENSEDOWNP", "MREFDOWN"], ["MREFUP", "MSENSEUPN"]]
    for pair in sizes["pairs"]:
        for device in pair:
            entry = by_name[device]
            assert ends[device] == [(entry["s"], entry["d"])] * entry["fingers"]


# rows of the tracks: a quiet net keeps the next row clear over its span, and only there
@pytest.mark.parametrize("gap, row", [(999, -1800), (1001, 0)])
def test_track_beside_a_quiet_net(gap, row):
    spans = {("low", "inp"): [0, 10000], ("low", "ctl"): [10000 + gap, 20000], ("low", "vdd"): [0, 30000]}
    found = servo_layout._rows(spans, "low", ["vdd", "ctl", "inp"], 0, -600, ["inp"])
    assert found["inp"] == 0
    assert found["vdd"] == -1200
    assert found["ctl"] == row


@pytest.mark.parametrize("quiet", [["inp"], []])
def test_quiet_rows_in_either_order(quiet):
    spans = {("low", "inp"): [0, 10000], ("low", "vdd"): [0, 30000]}
    for nets in (["vdd", "inp"], ["inp", "vdd"]):
        found = servo_layout._rows(spans, "low", nets, 0, -600, quiet)
        if quiet:
            assert (found["inp"], found["vdd"]) == (0, -1200)
        else:
            assert abs(found["inp"] - found["vdd"]) == 600


def test_built_inputs_have_no_track_beside_them(built):
    sizes = json.loads((built / "sizes" / "in_servo.json").read_text())
    assert sizes["quiet"] == ["inp", "inn"]
    layout = klayout_db.Layout()
    layout.read(str(built / "gds" / "in_servo.gds"))
    top = layout.top_cell()
    metal2 = klayout_db.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged()
    labels = {shape.text_string: shape.text.trans.disp
              for shape in top.shapes(layout.layer(10, 25)).each(klayout_db.Shapes.STexts)}
    for net in sizes["quiet"]:
        point = labels[net]
        track = metal2.interacting(klayout_db.Region(klayout_db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        assert track.count() == 1
        # the next row lies one pitch away, so a band of 0.6 um either side holds no other Metal2
        box = track.bbox()
        band = klayout_db.Region(klayout_db.Box(box.left, box.bottom - 600, box.right, box.top + 600))
        others = (metal2 - track).interacting(band) & band
        assert others.is_empty(), f"{net}: Metal2 of other nets beside its track at {others.bbox()}"


def test_layout_check_finds_a_bulk_on_another_net(built, tmp_path):
    sizes = json.loads((built / "sizes" / "in_servo.json").read_text())
    named(sizes, "MSINKP")["b"] = "vdd"
    sizes_path = tmp_path / "in_servo.json"
    sizes_path.write_text(json.dumps(sizes))

    found = cell.check(built / "gds" / "in_servo.gds", sizes_path)
    assert [result.item for result in found if not result.passed] == ["MSINKP"]
