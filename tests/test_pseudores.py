import json
import shutil

import klayout.db as db
import pytest
from cli_run import assert_refused, replace
from conftest import PSEUDORES_ARGS
from spice_reader import micron, read_spice
from test_layout import METAL_TEXT, labels
from test_netlist import check_netlist

from sugrid import build, cli, netlist, prims, sizing
from sugrid.check import cell

LOW, HIGH = prims.LENGTH_RANGE
NWELL = (31, 0)


def devices_of(sizes):
    groups = {}
    for entry in sizes["devices"]:
        groups.setdefault(entry["device"], []).append(entry)
    return groups


def walk(sizes, chain):
    """The nets met from the chain's start to its end, checking that every device sits in series."""
    groups = devices_of(sizes)
    net = chain["start"]
    for name in chain["devices"]:
        segments = groups[name]
        drain = segments[-1]["d"]
        assert segments[0]["s"] == net, name
        for before, after in zip(segments, segments[1:]):
            assert after["s"] == before["d"], name
        for segment in segments:
            assert segment["g"] == drain, f"{segment['name']} is not diode-connected"
            assert segment["b"] == chain["well"], f"{segment['name']} has its bulk off its chain's well"
        net = drain
    assert net == chain["end"]


# bad command lines

BAD_INPUTS = {
    "stages 0": (replace(PSEUDORES_ARGS, "--stages", "0"), r"at least one big device.*stages = 0"),
    "stages negative": (replace(PSEUDORES_ARGS, "--stages", "-1"), r"--stages"),
    "big without length": (replace(PSEUDORES_ARGS, "--big", "5u"), r"--big.*W/L.*'5u'"),
    "big with three parts": (replace(PSEUDORES_ARGS, "--big", "5u/20u/1u"), r"--big.*W/L"),
    "garbled end": (replace(PSEUDORES_ARGS, "--end", "0.25u/abc"), r"--end.*W/L.*0\.25u/abc"),
    "zero width": (replace(PSEUDORES_ARGS, "--big", "0u/20u"), r"--big.*positive"),
    "zero length": (replace(PSEUDORES_ARGS, "--end", "0.25u/0"), r"--end.*positive"),
    "negative width": (replace(PSEUDORES_ARGS, "--big", "-5u/20u"), r"--big.*positive"),
    "negative length": (replace(PSEUDORES_ARGS, "--end", "0.25u/-1u"), r"--end.*positive"),
    "end too short": (replace(PSEUDORES_ARGS, "--end", "0.25u/0.1u"), r"L = 0\.1 um.*range of 0\.13 um to 10 um"),
    "width too narrow": (replace(PSEUDORES_ARGS, "--end", "0.1u/0.25u"), r"narrower than 0\.15 um"),
    "end needs too many segments": (replace(PSEUDORES_ARGS, "--end", "0.25u/100.01u"), r"11 segments.*10 at most"),
    "kit": (PSEUDORES_ARGS + ["--kit", "nokit"], r"kit 'nokit'"),
    "name": (PSEUDORES_ARGS + ["--name", "9rb"], r"'9rb'.*identifier"),
}


@pytest.mark.parametrize("argv, message", BAD_INPUTS.values(), ids=BAD_INPUTS.keys())
def test_bad_input_fails_cleanly(argv, message, tmp_path, capsys):
    assert_refused(argv, message, tmp_path, capsys)


# sizes

@pytest.mark.parametrize("text, size", [("5u/20u", (5.0, 20.0)), ("250n/0.25", (0.25, 0.25)), (" 1u / 2u ", (1.0, 2.0))])
def test_parse_size(text, size):
    assert prims.parse_size(text) == pytest.approx(size)


@pytest.mark.parametrize("text", ["5u", "5u/", "/20u", "5u/20u/1u", "a/b", "", "0/1u", "1u/0", "-1u/1u"])
def test_parse_size_refuses(text):
    with pytest.raises(prims.SizeError):
        prims.parse_size(text)


@pytest.mark.parametrize("length, segments", [
    (10.0, [10.0]),
    (10.01, [5.01, 5.0]),
    (20.0, [10.0, 10.0]),
    (20.05, [6.69, 6.68, 6.68]),
    (100.0, [10.0] * 10),
])
def test_segment_lengths(length, segments):
    assert prims.segment_lengths(length) == pytest.approx(segments)


@pytest.mark.parametrize("length", [100.01, 0.0, -1.0, 20.005])
def test_segment_lengths_refused(length):
    with pytest.raises(prims.SizeError):
        prims.segment_lengths(length)


def test_big_device_becomes_two_segments_on_one_gate():
    sizes = prims.pseudores("pseudores", (5.0, 20.0), (0.25, 0.25), 4)
    groups = devices_of(sizes)

    big = [name for name, segments in groups.items() if len(segments) > 1]
    assert len(big) == 2 * 4
    for name in big:
        first, second = groups[name]
        assert (first["w"], first["l"]) == (second["w"], second["l"]) == (5.0, 10.0)
        assert first["g"] == second["g"] == second["d"]
        assert first["b"] == second["b"] == "b"
        assert second["s"] == first["d"]
    for name in set(groups) - set(big):
        (entry,) = groups[name]
        assert (entry["w"], entry["l"]) == (0.25, 0.25)


def test_long_end_device_becomes_segments():
    sizes = prims.pseudores("pseudores", (0.5, 10.0), (0.25, 12.0), 2)
    groups = devices_of(sizes)

    for chain in sizes["chains"]:
        for name in (chain["devices"][0], chain["devices"][-1]):
            assert [entry["l"] for entry in groups[name]] == [6.0, 6.0]
        walk(sizes, chain)


@pytest.mark.parametrize("stages", [0, -1, 1.5, True])
def test_stage_count_refused(stages):
    with pytest.raises(prims.SizeError, match="at least one big device"):
        prims.pseudores("pseudores", (5.0, 20.0), (0.25, 0.25), stages)


def test_chains_are_anti_parallel():
    sizes = prims.pseudores("pseudores", (5.0, 20.0), (0.25, 0.25), 4)
    first, second = sizes["chains"]

    assert (first["start"], first["end"]) == ("a", "b")
    assert (second["start"], second["end"]) == ("b", "a")
    for chain in sizes["chains"]:
        assert len(chain["devices"]) == 4 + 2
        walk(sizes, chain)
    assert sizes["ports"] == ["a", "b", "vss"]
    assert (sizes["centroid"], sizes["ring"]) == ([], "vss")


def test_every_chain_well_is_on_vcm():
    sizes = sizing.cvc_rb()
    assert {entry["b"] for entry in sizes["devices"]} == {"vcm"}
    assert {chain["well"] for chain in sizes["chains"]} == {"vcm"}


def test_prim_wells_on_the_second_end():
    sizes = prims.pseudores("pseudores", (5.0, 20.0), (0.25, 0.25), 4)
    assert {chain["well"] for chain in sizes["chains"]} == {"b"}


def test_cvc_rb_sizes():
    sizes = sizing.cvc_rb()
    groups = devices_of(sizes)

    assert sizes["ports"] == ["inp", "outn", "inn", "outp", "vcm", "vss"]
    ends = {(chain["start"], chain["end"]) for chain in sizes["chains"]}
    assert ends == {("inp", "outn"), ("outn", "inp"), ("inn", "outp"), ("outp", "inn")}
    for chain in sizes["chains"]:
        names = chain["devices"]
        assert len(names) == 8 + 2
        for name in (names[0], names[-1]):
            assert [(entry["w"], entry["l"]) for entry in groups[name]] == [(0.15, 0.5)]
        for name in names[1:-1]:
            assert [(entry["w"], entry["l"]) for entry in groups[name]] == [(0.5, 10.0)]
        walk(sizes, chain)


def test_order_holds_every_device_once():
    for sizes in (sizing.cvc_rb(), prims.pseudores("pseudores", (5.0, 20.0), (0.25, 0.25), 4)):
        placed = [name for row in sizes["order"] for name in row]
        assert sorted(placed) == sorted(entry["name"] for entry in sizes["devices"])
        assert len(sizes["order"]) == len(sizes["chains"])


# netlist

@pytest.mark.parametrize("make", [
    sizing.cvc_rb,
    lambda: prims.pseudores("pseudores", (5.0, 20.0), (0.25, 0.25), 4),
    lambda: prims.pseudores("pseudores", (0.5, 25.0), (0.25, 10.5), 1),
], ids=["cvc_rb", "5u/20u", "long ends"])
def test_netlist_matches_sizes(make, tmp_path):
    sizes = make()
    sizes_path = tmp_path / "sizes.json"
    sizes_path.write_text(json.dumps(sizes))
    text = netlist.write(sizes_path, tmp_path / "cell.spice").read_text()

    check_netlist(sizes, text)
    for instance in read_spice(text)[sizes["cell"]]["instances"].values():
        assert LOW <= micron(instance["parameters"]["l"]) <= HIGH, instance


# layout

def wells(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return layout, top, db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()


@pytest.mark.parametrize("sizes_file, gds_file", [
    ("sizes/cvc_rb.json", "gds/cvc_rb.gds"),
    ("prim/pseudores.json", "prim/pseudores.gds"),
])
def test_one_well_for_each_chain(sizes_file, gds_file, built):
    sizes = json.loads((built / sizes_file).read_text())
    layout, top, region = wells(built / gds_file)

    assert top.name == sizes["cell"]
    assert region.count() == len(sizes["chains"])
    assert layout.cell(f"{sizes['cell']}_ring") is not None


def assert_ports_on_metal(layout, top, ports):
    found = labels(layout, top)
    for port in ports:
        places = [(key, point) for key, point in found.get(port, []) if key in METAL_TEXT]
        assert places, f"{port} has no metal label"
        for key, point in places:
            metal = db.Region(top.begin_shapes_rec(layout.layer(*METAL_TEXT[key])))
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not spot.interacting(metal).is_empty(), f"{port} label at {point} is off its metal"


def test_prim_pseudores_run(tmp_path, capsys):
    out = tmp_path / "prim"
    assert cli.main(PSEUDORES_ARGS + ["--name", "rb", "--out", str(out)]) == 0

    printed = capsys.readouterr().out.split()
    for suffix in ("json", "spice", "gds"):
        assert (out / f"rb.{suffix}").is_file()
        assert str(out / f"rb.{suffix}") in printed
    layout, top, region = wells(out / "rb.gds")
    assert [cell.name for cell in layout.top_cells()] == ["rb"]
    assert layout.cell("rb_ring") is not None
    assert_ports_on_metal(layout, top, ["a", "b", "vss"])


def test_prim_long_end_devices(tmp_path):
    out = tmp_path / "prim"
    argv = ["prim", "pseudores", "--big", "0.5u/10u", "--end", "0.25u/12u", "--stages", "1", "--out", str(out)]
    assert cli.main(argv) == 0

    sizes = json.loads((out / "pseudores.json").read_text())
    lengths = sorted(entry["l"] for entry in sizes["devices"])
    assert lengths == [6.0] * 8 + [10.0] * 2
    check_netlist(sizes, (out / "pseudores.spice").read_text())
    layout, top, region = wells(out / "pseudores.gds")
    assert region.count() == 2
    assert_ports_on_metal(layout, top, sizes["ports"])


def test_ends_that_would_share_a_bar_refused(tmp_path):
    sizes = prims.pseudores("crossed", (0.5, 10.0), (0.25, 0.5), 1,
                            resistors=[("P", "x", "y"), ("N", "z", "y"), ("Q", "x", "w")])
    sizes_path = tmp_path / "crossed.json"
    sizes_path.write_text(json.dumps(sizes))

    with pytest.raises(build.BuildError, match="nets z and x would share a bar|nets x and z would share a bar"):
        build.layout(sizes_path, tmp_path / "crossed.gds")
    assert not (tmp_path / "crossed.gds").exists()


@pytest.mark.parametrize("gds_file", ["gds/cvc_rb.gds", "prim/pseudores.gds"])
def test_gate_pads_clear_of_diffusion(gds_file, built):
    # the gate pad of a 0.25 um gate is wider than the gate and must stay 70 nm from the diffusion (Gat.d)
    layout = db.Layout()
    layout.read(str(built / gds_file))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged()
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()

    assert poly.separation_check(activ, 70).is_empty()


# the shared well of each chain, read from the layout

def chain_results(gds, sizes):
    sizes_path = gds.parent / "sizes.json"
    sizes_path.write_text(json.dumps(sizes))
    return {result.item: result for result in cell.check(gds, sizes_path) if result.item.startswith("chain ")}


def test_chain_wells_of_the_built_cell(built):
    found = chain_results(built / "gds" / "cvc_rb.gds", json.loads((built / "sizes" / "cvc_rb.json").read_text()))
    assert sorted(found) == ["chain NA", "chain NB", "chain PA", "chain PB"]
    assert all(result.passed for result in found.values()), [result.line() for result in found.values()]


@pytest.mark.parametrize("change, message", [
    (lambda chain: chain.update(well="outn"), "is on vcm, but the sizes file asks outn"),
    (lambda chain: chain.pop("well"), "gives no well net for chain PA"),
])
def test_chain_well_against_a_changed_sizes_file(built, tmp_path, change, message):
    shutil.copy(built / "gds" / "cvc_rb.gds", tmp_path / "cvc_rb.gds")
    sizes = json.loads((built / "sizes" / "cvc_rb.json").read_text())
    change(next(chain for chain in sizes["chains"] if chain["name"] == "PA"))
    found = chain_results(tmp_path / "cvc_rb.gds", sizes)
    assert not found["chain PA"].passed
    assert message in found["chain PA"].detail
    assert found["chain PB"].passed


# A cut across the well of chain PA between two of its devices leaves two wells,
# each still tapped on vcm, so only the chain check can see it.
def test_chain_well_cut_in_two(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "gds" / "cvc_rb.gds"))
    chain_cell = layout.cell("cvc_rb_PA")
    nwell = layout.layer(*NWELL)
    region = db.Region(chain_cell.shapes(nwell))
    box = region.bbox()
    middle = box.center().x
    cut = db.Box(middle - 300, box.bottom - 10, middle + 300, box.top + 10)
    chain_cell.shapes(nwell).clear()
    chain_cell.shapes(nwell).insert(region - db.Region(cut))
    layout.write(str(tmp_path / "cvc_rb.gds"))

    found = chain_results(tmp_path / "cvc_rb.gds", json.loads((built / "sizes" / "cvc_rb.json").read_text()))
    assert not found["chain PA"].passed
    assert "lie in 2 NWells" in found["chain PA"].detail
    assert found["chain PB"].passed
