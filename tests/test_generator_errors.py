import copy
import json
import re

import pytest
from cli_run import assert_refused, replace
from conftest import PSEUDORES_ARGS

from sugrid import netlist, prims

BIG = (5.0, 20.0)
END = (0.25, 0.25)


def refused(big=BIG, end=END, stages=4, **options):
    with pytest.raises(prims.SizeError) as error:
        prims.pseudores("pseudores", big, end, stages, **options)
    return str(error.value)


def names(message, device, w, l):
    return message.startswith(f"{device} (") and f"W {w:g} um, L {l:g} um" in message


# command line

CLI_CASES = {
    "end narrower than the kit": ("--end", "0.14u/0.25u", "MRA0", 0.14, 0.25, r"a finger of 0\.14 um is narrower than 0\.15 um"),
    "big narrower than the kit": ("--big", "0.14u/20u", "MRA1", 0.14, 20, r"narrower than 0\.15 um"),
    "end shorter than the kit": ("--end", "0.25u/0.12u", "MRA0", 0.25, 0.12, r"L = 0\.12 um is outside .* 0\.13 um"),
    "big past ten segments": ("--big", "5u/100.01u", "MRA1", 5, 100.01, r"11 segments of at most 10 um.*10 at most"),
    "end width off the grid": ("--end", "0.255u/0.25u", "MRA0", 0.255, 0.25, r"finger width 0\.255 um and length 0\.25 um must be multiples of 0\.01 um"),
    "big length off the grid": ("--big", "5u/20.005u", "MRA1", 5, 20.005, r"length 20\.005 um must be a multiple of 0\.01 um"),
    "stages past the limit": ("--stages", str(prims.MAX_STAGES + 1), "MRA1", 5, 20,
                              rf"{prims.MAX_STAGES + 1} stages .* at most {prims.MAX_STAGES}"),
}


@pytest.mark.parametrize("option, value, device, w, l, rule", CLI_CASES.values(), ids=CLI_CASES.keys())
def test_command_names_the_device(option, value, device, w, l, rule, tmp_path, capsys):
    sizes = f"{device} \\((big|end) device, W {re.escape(f'{w:g}')} um, L {re.escape(f'{l:g}')} um\\): "
    assert_refused(replace(PSEUDORES_ARGS, option, value), f"sugrid: error: {sizes}.*{rule}", tmp_path, capsys)


# library

@pytest.mark.parametrize("big, end, device, w, l", [
    ((0.14, 20.0), END, "MRA1", 0.14, 20.0),
    (BIG, (0.14, 0.25), "MRA0", 0.14, 0.25),
    (BIG, (0.25, 0.12), "MRA0", 0.25, 0.12),
    ((5.0, 0.12), END, "MRA1", 5.0, 0.12),
    ((5.0, 100.01), END, "MRA1", 5.0, 100.01),
    (BIG, (0.25, 100.01), "MRA0", 0.25, 100.01),
    ((5.005, 20.0), END, "MRA1", 5.005, 20.0),
    (BIG, (0.25, 0.255), "MRA0", 0.25, 0.255),
    ((0.0, 20.0), END, "MRA1", 0.0, 20.0),
    (BIG, (0.25, -0.25), "MRA0", 0.25, -0.25),
])
def test_device_past_a_limit_is_named(big, end, device, w, l):
    assert names(refused(big, end), device, w, l)


@pytest.mark.parametrize("big, end", [
    ((0.15, 20.0), END), (BIG, (0.15, 0.13)), ((5.0, 100.0), END), (BIG, (0.25, 100.0)), ((5.01, 20.01), END),
])
def test_device_at_a_limit_is_placed(big, end):
    sizes = prims.pseudores("pseudores", big, end, 1)

    assert {entry["device"] for entry in sizes["devices"]} == {"MRA0", "MRA1", "MRA2", "MRB0", "MRB1", "MRB2"}


def test_both_devices_past_a_limit_name_the_big_one():
    assert names(refused((0.14, 20.0), (0.14, 0.25)), "MRA1", 0.14, 20.0)


def test_stage_limit():
    assert len(prims.pseudores("pseudores", BIG, END, prims.MAX_STAGES)["chains"][0]["devices"]) == prims.MAX_STAGES + 2
    message = refused(stages=prims.MAX_STAGES + 1)

    assert names(message, "MRA1", *BIG)
    assert f"a chain holds at most {prims.MAX_STAGES}" in message


def test_absurd_stage_count_fails_at_once():
    message = refused(stages=10**9)

    assert names(message, "MRA1", *BIG) and "1000000000 stages" in message


def test_device_is_named_after_its_resistor():
    message = refused(end=(0.1, 0.5), resistors=[("P", "inp", "outn"), ("N", "inn", "outp")])

    assert names(message, "MPA0", 0.1, 0.5)


@pytest.mark.parametrize("big", [(5.0, "20"), (5.0,), None, (True, 20.0)])
def test_garbled_size_is_named(big):
    assert refused(big).startswith("MRA1 (big device): the size must be a pair of numbers")


def test_no_resistor_refused():
    assert "at least one resistor" in refused(resistors=[])


def test_stage_count_message_kept():
    assert refused(stages=0) == "a chain needs at least one big device, got stages = 0"


# sizes files edited by hand

def edited(change):
    sizes = copy.deepcopy(prims.pseudores("pseudores", BIG, (0.25, 0.5), 1))
    change(sizes["devices"])
    with pytest.raises(prims.SizeError) as error:
        prims.check_chain_entries(sizes)
    return str(error.value)


def test_built_sizes_pass_the_entry_check():
    prims.check_chain_entries(prims.pseudores("pseudores", BIG, END, 4))
    prims.check_chain_entries(prims.pseudores("pseudores", (0.5, 10.0), (0.25, 12.0), 2))


@pytest.mark.parametrize("index, values, head, rule", [
    (0, {"w": 0.14}, "MRA0 (W 0.14 um, L 0.5 um)", "narrower than 0.15 um"),
    (0, {"l": 0.12}, "MRA0 (W 0.25 um, L 0.12 um)", "outside the kit model's range"),
    (1, {"l": 10.01}, "MRA1 (W 5 um, L 10.01 um, segment MRA1s1)", "outside the kit model's range of 0.13 um to 10 um"),
    (2, {"w": 5.005}, "MRA1 (W 5.005 um, L 10 um, segment MRA1s2)", "finger width 5.005 um and length 10 um must be multiples of 0.01 um"),
    (0, {"w": 0.2534}, "MRA0 (W 0.2534 um, L 0.5 um)", "finger width 0.2534 um and length 0.5 um must be multiples of 0.01 um"),
])
def test_edited_entry_is_named(index, values, head, rule):
    message = edited(lambda devices: devices[index].update(values))

    assert message.startswith(f"{head}: ") and rule in message, message


@pytest.mark.parametrize("change", [lambda entry: entry.update(w="0.25"), lambda entry: entry.pop("l")])
def test_garbled_entry_is_named(change):
    message = edited(lambda devices: change(devices[0]))

    assert message.startswith("MRA0: W and L must be numbers in um"), message


# the netlist generator refuses what the layout refuses

def test_netlist_refuses_an_edited_segment(tmp_path):
    sizes = copy.deepcopy(prims.pseudores("pseudores", BIG, (0.25, 0.5), 1))
    sizes["devices"][1]["l"] = 12.0
    sizes_path = tmp_path / "pseudores.json"
    sizes_path.write_text(json.dumps(sizes))
    with pytest.raises(prims.SizeError, match=r"^MRA1 \(W 5 um, L 12 um, segment MRA1s1\): L = 12 um is outside"):
        netlist.write(sizes_path, tmp_path / "pseudores.spice")
    assert not (tmp_path / "pseudores.spice").exists()
