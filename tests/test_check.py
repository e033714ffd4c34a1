import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from sugrid import build, cli, order, sizing
from sugrid.check import cell, extract, layers, placement, ring

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import layouts  # noqa: E402

GAP_NM = round(ring.CONTACT_GAP * 1000)
CENTROID_NM = round(placement.CENTROID_TOLERANCE * 1000)
THREE = "ABCCBA"


def results(folder, drawing, sizes):
    gds, sizes_path = layouts.write(drawing, sizes, folder)
    return cell.check(gds, sizes_path)


def verdicts(found, check, item=None):
    return [result.passed for result in found if result.check == check and (item is None or result.item == item)]


def failed(found, check):
    return [result for result in found if result.check == check and not result.passed]


def row(tmp_path, drawn="ABBA", asked=None, devices=layouts.PAIR_DEVICES, **options):
    name = "case"
    drawing = layouts.mos_row(name, drawn, devices=devices, **options)
    return results(tmp_path, drawing, layouts.mos_sizes(name, asked or drawn, devices=devices))


def test_clean_row_passes(tmp_path):
    found = row(tmp_path)

    assert all(result.passed for result in found), [result.line() for result in found]
    assert {result.check for result in found} >= {"map", "dummies", "order", "size", "centroid", "ring.diffusion",
                                                 "ring.contact", "ring.metal", "ring.tie"}


# guard ring

@pytest.mark.parametrize("gaps, passed", [
    ({"bottom": GAP_NM + 5}, False),
    ({"bottom": GAP_NM - 5}, True),
    ({"bottom": GAP_NM + 5, "top": GAP_NM - 100}, False),
    ({"bottom": GAP_NM - 100, "top": GAP_NM + 5}, False),
    ({"bottom": GAP_NM - 5, "top": GAP_NM - 100}, True),
    ({"bottom": GAP_NM - 100, "top": GAP_NM - 5}, True),
])
def test_contact_gap_against_tolerance(tmp_path, gaps, passed):
    found = row(tmp_path, ring_options={"gaps": gaps})

    assert verdicts(found, "ring.contact") == [passed]
    largest = max(gaps.values()) / 1000
    assert f"largest gap {largest:.3f} um" in failed(found, "ring.contact")[0].detail if not passed else True
    assert verdicts(found, "ring.diffusion") == verdicts(found, "ring.metal") == [True]


def test_reported_gap_is_the_drawn_one(tmp_path):
    found = row(tmp_path, ring_options={"gaps": {"top": 430}})

    assert "largest gap 0.430 um" in [result for result in found if result.check == "ring.contact"][0].detail


def test_ring_with_a_tap_across_passes(tmp_path):
    found = row(tmp_path, bridge=True)

    assert all(result.passed for result in found), [result.line() for result in found if not result.passed]


def test_ring_cut_in_diffusion_fails(tmp_path):
    found = row(tmp_path, ring_options={"cut": "diffusion"})

    assert verdicts(found, "ring.diffusion") == [False]
    assert verdicts(found, "ring.contact") == [False]
    assert verdicts(found, "ring.metal") == [True]


def test_ring_cut_in_metal_fails(tmp_path):
    found = row(tmp_path, ring_options={"cut": "metal"})

    assert verdicts(found, "ring.metal") == [False]
    assert verdicts(found, "ring.diffusion") == [True]


def test_ring_not_tied_to_its_label_fails(tmp_path):
    found = row(tmp_path, ring_options={"label": None})

    assert verdicts(found, "ring.tie") == [False]
    assert "not on label vss" in failed(found, "ring.tie")[0].detail


def test_ring_tied_through_diffusion_only_fails(tmp_path):
    found = row(tmp_path, ring_options={"label": "diffusion"})

    assert verdicts(found, "ring.tie") == [False]
    assert verdicts(found, "ring.diffusion") == verdicts(found, "ring.metal") == [True]


def test_ring_on_another_label_fails(tmp_path):
    found = row(tmp_path, ring_options={"label": "s"})

    assert verdicts(found, "ring.tie") == [False]
    assert "label s sits on 2 separate nets" in [result.detail for result in failed(found, "label")]


def test_no_ring_asked(tmp_path):
    drawing = layouts.mos_row("case", "ABBA")
    found = results(tmp_path, drawing, layouts.mos_sizes("case", "ABBA", ring_net=None))

    assert verdicts(found, "ring", "none") == [True]
    assert not verdicts(found, "ring.diffusion")


# common centroid

@pytest.mark.parametrize("finger", [0, 1])
@pytest.mark.parametrize("offset, passed", [(CENTROID_NM + 5, False), (CENTROID_NM - 5, True)])
def test_centroid_offset_against_tolerance(tmp_path, finger, offset, passed):
    found = row(tmp_path, shifts={finger: 2 * offset})

    assert verdicts(found, "centroid") == [passed]
    assert f"spread {offset / 1000:.4f} um" in [result for result in found if result.check == "centroid"][0].detail


@pytest.mark.parametrize("shifts", [{0: 2 * (CENTROID_NM + 5), 2: 2 * (CENTROID_NM - 8)},
                                    {0: 2 * (CENTROID_NM - 8), 2: 2 * (CENTROID_NM + 5)}])
def test_worst_centroid_of_three_in_both_orders(tmp_path, shifts):
    found = row(tmp_path, THREE, devices=layouts.TRIPLE_DEVICES, shifts={index: -shift if index else shift
                                                                        for index, shift in shifts.items()})

    assert verdicts(found, "centroid") == [False]


@pytest.mark.parametrize("drawn, asked", [("AABB", "ABBA"), ("ABBA", "AABB"), ("BAAB", "ABBA"), ("ABBA", "BAAB")])
def test_order_differs_fails(tmp_path, drawn, asked):
    found = row(tmp_path, drawn, asked)

    assert verdicts(found, "order") == [False]
    assert verdicts(found, "map") == [True]


@pytest.mark.parametrize("split", [(), ("x",)])
def test_internal_net_bound_once(tmp_path, split):
    devices = layouts.CASCODE_DEVICES
    drawing = layouts.mos_row("case", "ABBA", devices=devices, internal=("x",), split=split)
    found = results(tmp_path, drawing, layouts.mos_sizes("case", "ABBA", devices=devices, internal=("x",)))

    assert verdicts(found, "map") == ([True] if not split else [False])
    if split:
        assert "net x is drawn as 2 separate nets" in failed(found, "map")[0].detail


def test_labelled_internal_net_maps(tmp_path):
    devices = layouts.CASCODE_DEVICES
    drawing = layouts.mos_row("case", "ABBA", devices=devices)
    found = results(tmp_path, drawing, layouts.mos_sizes("case", "ABBA", devices=devices, internal=("x",)))

    assert verdicts(found, "map") == [True]


def test_missing_dummy_fails(tmp_path):
    drawing = layouts.mos_row("case", "ABBA", dummies=1)
    found = results(tmp_path, drawing, layouts.mos_sizes("case", "ABBA", dummies=2))

    assert verdicts(found, "dummies") == [False, False]


def test_wrong_finger_size_fails(tmp_path):
    drawing = layouts.mos_row("case", "ABBA")
    sizes = layouts.mos_sizes("case", "ABBA")
    sizes["devices"][0]["l"] = 0.6
    found = results(tmp_path, drawing, sizes)

    assert verdicts(found, "size", "MA") == [False]
    assert verdicts(found, "size", "MB") == [True]


def test_row_of_the_other_type_fails(tmp_path):
    drawing = layouts.mos_row("case", "ABBA")
    found = results(tmp_path, drawing, dict(layouts.mos_sizes("case", "ABBA"), mos="pmos"))

    assert verdicts(found, "type") == [False]


# bulk

def wells(tmp_path, fingers, bulks, devices=layouts.WELL_DEVICES, internal=(), ring_net="vss", **options):
    drawing = layouts.well_row("case", fingers, devices, internal=internal, **options)
    return results(tmp_path, drawing, layouts.well_sizes("case", fingers, bulks, devices, internal, ring_net))


def others(found, check="bulk"):
    return [result.line() for result in found if result.check != check and not result.passed]


@pytest.mark.parametrize("drawn, asked", [("vdd", "vdd"), ("s", "s"), ("vdd", "s"), ("s", "vdd")])
def test_pmos_well_against_its_bulk(tmp_path, drawn, asked):
    found = wells(tmp_path, "PN", {"MP": asked, "MN": "vss"}, taps=[(drawn,), ()])

    assert verdicts(found, "bulk", "MP") == [drawn == asked]
    assert verdicts(found, "bulk", "MN") == [True]
    assert not others(found)
    if drawn != asked:
        assert f"1 NWell on {drawn}, but the sizes file asks {asked}" in failed(found, "bulk")[0].detail


@pytest.mark.parametrize("drawn, asked", [("vdd", "vdd"), ("x", "x"), ("vdd", "x"), ("x", "vdd")])
def test_pmos_well_on_an_unlabelled_net(tmp_path, drawn, asked):
    found = wells(tmp_path, "PQ", {"MP": "vdd", "MQ": asked}, layouts.CHAIN_DEVICES, ("x",), taps=[("vdd",), (drawn,)])

    assert verdicts(found, "bulk", "MQ") == [drawn == asked]
    assert verdicts(found, "bulk", "MP") == [True]
    assert not others(found)


def test_pmos_well_on_a_floating_net_fails(tmp_path):
    found = wells(tmp_path, "PN", {"MP": "vdd", "MN": "vss"}, internal=("y",), taps=[("y",), ()])

    assert verdicts(found, "bulk", "MP") == [False]
    assert "on no mapped terminal" in failed(found, "bulk")[0].detail


def test_pmos_well_without_tap_fails(tmp_path):
    found = wells(tmp_path, "PN", {"MP": "vdd", "MN": "vss"}, taps=[(), ()])

    assert verdicts(found, "bulk", "MP") == [False]
    assert "carries no ntap" in failed(found, "bulk")[0].detail
    assert not others(found)


@pytest.mark.parametrize("nets", [("vdd", "s"), ("s", "vdd")])
def test_pmos_well_with_taps_on_two_nets_fails(tmp_path, nets):
    found = wells(tmp_path, "P", {"MP": "vdd"}, taps=[nets])

    assert verdicts(found, "bulk", "MP") == [False]
    assert "carries ntaps on nets s, vdd" in failed(found, "bulk")[0].detail


@pytest.mark.parametrize("taps, passed", [((("vdd",), ("s",)), False), ((("s",), ("vdd",)), False),
                                          ((("vdd",), ("vdd",)), True)])
def test_device_in_two_wells(tmp_path, taps, passed):
    found = wells(tmp_path, "PP", {"MP": "vdd"}, taps=list(taps))

    assert verdicts(found, "bulk", "MP") == [passed]
    assert not others(found)
    if not passed:
        assert "the bodies of its units are on different nets" in failed(found, "bulk")[0].detail
    else:
        assert "2 units in 2 NWells on vdd" in [result.detail for result in found if result.check == "bulk"][0]


@pytest.mark.parametrize("drawn, asked", [("vss", "vss"), ("sub", "sub"), ("vss", "sub"), ("sub", "vss")])
def test_nmos_against_the_substrate(tmp_path, drawn, asked):
    found = wells(tmp_path, "N", {"MN": asked}, layouts.NMOS_DEVICES, ring_net=drawn, ring_options={"label": drawn})

    assert verdicts(found, "bulk", "MN") == [drawn == asked]
    assert not others(found)
    if drawn != asked:
        assert f"the substrate on {drawn}, but the sizes file asks {asked}" in failed(found, "bulk")[0].detail


def test_substrate_with_taps_on_two_nets_fails(tmp_path):
    found = wells(tmp_path, "PN", {"MP": "s", "MN": "vss"}, taps=[("s",), ("s",)])

    assert verdicts(found, "bulk", "MN") == [False]
    assert verdicts(found, "bulk", "MP") == [True]
    assert "the ptaps are on nets s, vss" in failed(found, "bulk")[0].detail


def test_substrate_without_tap_fails(tmp_path):
    found = wells(tmp_path, "N", {"MN": "vss"}, layouts.NMOS_DEVICES, ring_net=None, with_ring=False)

    assert verdicts(found, "bulk", "MN") == [False]
    assert "the substrate has no ptap" in failed(found, "bulk")[0].detail


def test_row_bulk_other_than_the_substrate_fails(tmp_path):
    drawing = layouts.mos_row("case", "ABBA")
    found = results(tmp_path, drawing, dict(layouts.mos_sizes("case", "ABBA"), bulk="vdd"))

    assert verdicts(found, "bulk") == [False, False, False]
    assert [result.item for result in failed(found, "bulk")] == ["MA", "MB", "dummies"]
    assert not others(found)


@pytest.mark.parametrize("bulk", [None, "", 3])
def test_device_without_bulk_net_fails(tmp_path, bulk):
    sizes = layouts.well_sizes("case", "PN", {"MP": "vdd", "MN": "vss"})
    entry = sizes["devices"][0]
    if bulk is None:
        del entry["b"]
    else:
        entry["b"] = bulk
    found = results(tmp_path, layouts.well_row("case", "PN"), sizes)

    assert verdicts(found, "bulk", "MP") == [False]
    assert "gives no bulk net for MP" in failed(found, "bulk")[0].detail


# further kinds

HBT_GOOD = [["Q2", "Q2", "Q2"], ["Q2", "Q1", "Q2"], ["Q2", "Q2", "Q2"]]
HBT_CORNER = [["Q1", "Q2", "Q2"], ["Q2", "Q2", "Q2"], ["Q2", "Q2", "Q2"]]


@pytest.mark.parametrize("drawn, asked, passed", [
    (HBT_GOOD, HBT_GOOD, True), (HBT_CORNER, HBT_GOOD, False), (HBT_GOOD, HBT_CORNER, False),
])
def test_hbt_array(tmp_path, drawn, asked, passed):
    drawing, sizes = layouts.hbt_array("hbt", drawn)
    found = results(tmp_path, drawing, dict(sizes, order=asked))

    assert verdicts(found, "order") == [passed, passed, True]
    assert verdicts(found, "centroid") == [drawn == HBT_GOOD]
    assert verdicts(found, "ring.tie") == [True]


MIM_GOOD = [["C1", "C2"], ["C2", "C1"]]
MIM_SIDE = [["C1", "C2"], ["C1", "C2"]]


@pytest.mark.parametrize("drawn, asked", [(MIM_GOOD, MIM_GOOD), (MIM_SIDE, MIM_GOOD), (MIM_GOOD, MIM_SIDE)])
def test_mim_pair(tmp_path, drawn, asked):
    drawing, sizes = layouts.mim_pair("mim", drawn)
    found = results(tmp_path, drawing, dict(sizes, order=asked))

    assert all(verdicts(found, "order")) == (drawn == asked)
    assert verdicts(found, "centroid") == [drawn == MIM_GOOD]


@pytest.mark.parametrize("drawn, passed", [(["R1", "R2", "R3", "R4"], True), (["R1", "R3", "R2", "R4"], False)])
def test_resistor_serpentine(tmp_path, drawn, passed):
    drawing, sizes = layouts.res_row("res", drawn)
    found = results(tmp_path, drawing, sizes)

    assert verdicts(found, "map") == [True], [result.line() for result in found if not result.passed]
    assert verdicts(found, "order") == [passed]
    assert all(verdicts(found, "size")) and len(verdicts(found, "size")) == 4
    assert verdicts(found, "ring.tie") == [True]


def test_kind_not_read_yet_fails(tmp_path):
    drawing = layouts.mos_row("case", "ABBA")
    found = results(tmp_path, drawing, dict(layouts.mos_sizes("case", "ABBA"), kind="spiral"))

    assert [(result.check, result.passed) for result in found] == [("kind", False)]
    assert "cannot read kind 'spiral'" in found[0].detail


# inputs

def check_command(argv, capsys):
    code = cli.main(["check"] + [str(item) for item in argv])
    return code, capsys.readouterr().out


@pytest.fixture
def case_files(tmp_path):
    return layouts.write(layouts.mos_row("case", "ABBA"), layouts.mos_sizes("case", "ABBA"), tmp_path)


def test_command_passes_and_exits_zero(case_files, capsys):
    gds, sizes = case_files
    code, out = check_command([gds, "--sizes", sizes], capsys)

    assert code == 0
    assert "FAIL" not in out
    assert re.search(r"^pass  case  ring.tie  vss", out, re.M)


@pytest.mark.parametrize("damage, message", [
    ("missing", r"no such file"),
    ("empty", r"the file is empty"),
    ("text", r"not a GDS file"),
    ("truncated", r"unreadable GDS"),
])
def test_bad_gds_fails(case_files, capsys, damage, message):
    gds, sizes = case_files
    if damage == "missing":
        gds.unlink()
    elif damage == "empty":
        gds.write_bytes(b"")
    elif damage == "text":
        gds.write_text("this is a netlist, not a layout\n")
    else:
        gds.write_bytes(gds.read_bytes()[:40])
    code, out = check_command([gds, "--sizes", sizes], capsys)

    assert code == 1
    assert re.search(rf"^FAIL  case  input  -  .*{message}", out, re.M), out


@pytest.mark.parametrize("damage, message", [
    ("missing", r"no such sizes file"),
    ("garbled", r"not a JSON sizes file"),
    ("keys", r"keys centroid, ring are missing"),
    ("order", r"\"order\" must be a list"),
    ("unknown device", r"devices MZ are named but not described"),
    ("dummies", r"\"dummies\" must map left and right to lists of devices"),
])
def test_bad_sizes_fails(case_files, capsys, damage, message):
    gds, sizes = case_files
    content = json.loads(sizes.read_text())
    if damage == "missing":
        sizes.unlink()
    elif damage == "garbled":
        sizes.write_text(sizes.read_text()[:-40])
    elif damage == "keys":
        sizes.write_text(json.dumps({key: value for key, value in content.items() if key not in ("centroid", "ring")}))
    elif damage == "order":
        sizes.write_text(json.dumps(dict(content, order="MA MB MB MA")))
    elif damage == "dummies":
        sizes.write_text(json.dumps(dict(content, dummies={"left": 2, "right": 2})))
    else:
        sizes.write_text(json.dumps(dict(content, centroid=[["MA", "MZ"]])))
    code, out = check_command([gds, "--sizes", sizes], capsys)

    assert code == 1
    assert re.search(rf"^FAIL  \S+  input  -  .*{message}", out, re.M), out


def test_crash_is_a_failure(case_files, capsys):
    gds, sizes = case_files
    content = json.loads(sizes.read_text())
    content["devices"][0]["fingers"] = 0
    sizes.write_text(json.dumps(content))
    code, out = check_command([gds, "--sizes", sizes], capsys)

    assert code == 1
    assert re.search(r"^FAIL  case  crash  -  the check stopped: ZeroDivisionError", out, re.M), out


def test_gds_and_all_together_fail(case_files, capsys):
    gds, _ = case_files
    code, out = check_command([gds, "--all", gds.parent], capsys)

    assert code == 1
    assert "not both" in out


def test_top_cell_of_another_name_fails(tmp_path, capsys):
    gds, sizes = layouts.write(layouts.mos_row("other", "ABBA"), layouts.mos_sizes("case", "ABBA"), tmp_path, "case")
    code, out = check_command([gds, "--sizes", sizes], capsys)

    assert code == 1
    assert "top cell other, but the sizes file describes case" in out


def test_all_pairs_every_built_cell(tmp_path, capsys):
    layouts.write(layouts.mos_row("one", "ABBA"), layouts.mos_sizes("one", "ABBA"), tmp_path / "gds", "one")
    (tmp_path / "gds" / "one.json").rename(tmp_path / "one.json")
    (tmp_path / "sizes").mkdir()
    (tmp_path / "one.json").rename(tmp_path / "sizes" / "one.json")
    layouts.write(layouts.mos_row("two", "ABBA"), layouts.mos_sizes("two", "ABBA"), tmp_path / "prim", "two")
    code, out = check_command(["--all", tmp_path], capsys)

    assert code == 0, out
    assert re.search(r"^pass  one  order", out, re.M) and re.search(r"^pass  two  order", out, re.M)

    (tmp_path / "prim" / "two.json").unlink()
    code, out = check_command(["--all", tmp_path], capsys)

    assert code == 1
    assert re.search(r"^FAIL  two  input  -  .*two.json: no such sizes file", out, re.M), out


def test_all_without_cells_fails(tmp_path, capsys):
    code, out = check_command(["--all", tmp_path], capsys)

    assert code == 1
    assert "no built cells" in out


def test_no_gds_named_fails(capsys):
    code, out = check_command([], capsys)

    assert code == 1
    assert "name a GDS file" in out


# built cells and kit

BUILT = [(name, "gds") for name in sizing.CELLS] + [(name, "prim") for name in
                                                     ("pair", "mirror", "hbt_array", "pseudores", "mim", "res")]


def leaves(sizes):
    """The sizes of every cell that a block holds, through the blocks among its instances."""
    if sizes["kind"] != "block":
        return [sizes]
    return [leaf for entry in sizes["instances"] for leaf in leaves(entry["sizes"])]


@pytest.mark.parametrize("name, folder", BUILT)
def test_built_cells_pass(built, name, folder):
    sizes = built / ("sizes" if folder == "gds" else "prim") / f"{name}.json"
    found = cell.check(built / folder / f"{name}.gds", sizes)
    checks = {result.check for result in found}

    assert all(result.passed for result in found), [result.line() for result in found if not result.passed]
    assert {"map", "order", "ring.diffusion", "ring.contact", "ring.metal", "ring.tie"} <= checks
    described = json.loads(sizes.read_text())
    parts = leaves(described)
    assert "centroid" in checks or not any(part["centroid"] for part in parts)
    assert ("bulk" in checks) == any(cell.KINDS[part["kind"]] == "mos" for part in parts)


def test_sizes_name_groups_and_ring():
    quad = sizing.rfc_quad()
    mirror = sizing.rfc_mirror()

    assert quad["centroid"] == [["M1a", "M2a", "M1b", "M2b"]] and quad["ring"] == "vss"
    assert sorted(map(sorted, mirror["centroid"])) == [["M3a", "M3b", "M4a", "M4b"], ["MX", "MY"]]
    assert mirror["ring"] == "vdd"


def test_layer_numbers_match_the_kit():
    table = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    text = table.read_text()
    for (number, datatype), name in layers.NAMES.items():
        assert re.search(rf"<name>{name}\.drawing</name>\s*<source>{number}/{datatype}</source>", text), name


def test_kit_hbt_mim_and_resistor_pcells_are_read(tmp_path):
    gds = tmp_path / "kit_devices.gds"
    script = pathlib.Path(__file__).parent / "cases" / "kit_devices.py"
    command = ["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}"]
    ran = subprocess.run(command, env=build.klayout_env(), capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0 and gds.is_file(), ran.stdout + ran.stderr
    extraction = extract.Extraction(extract.read(gds))

    units, problems = extraction.hbt_units()
    assert (len(units), problems) == (9, [])
    for role in "cbe":
        assert len({unit.nets[role] for unit in units}) == 9
    assert all(len({unit.nets[role] for role in "cbe"}) == 3 for unit in units)

    plates, problems = extraction.mim_units()
    assert (len(plates), problems) == (2, [])
    assert all(plate.nets["top"] != plate.nets["bottom"] for plate in plates)

    bodies, problems = extraction.res_units()
    assert (len(bodies), problems) == (3, [])
    assert all(len(set(body.nets["ends"])) == 2 for body in bodies)
    assert {(body.size["w"], body.size["l"]) for body in bodies} == {(1.0, 5.0)}


def test_matched_groups_follow_the_mirrored_order():
    size = {"MO": (2.0, 1.0), "MR": (2.0, 1.0), "MC": (2.0, 0.5), "MD": (2.0, 0.5)}.get

    assert order.matched_groups(["MC", "MO", "MR", "MR", "MO", "MC"], size) == [["MO", "MR"]]
    assert order.matched_groups(["MD", "MC", "MO", "MO", "MR", "MR", "MC", "MD"], size) == [["MD", "MC"]]
    assert order.matched_groups(["MO", "MO", "MR", "MR"], size) == []
