import json
import math
import os
import re
import shutil
import subprocess

import pytest
from conftest import ROOT

from sugrid.sim.ngspice import spiceinit

DECK = ROOT / "benches" / "rb_dc.sp"
HOT_FAST = ".lib cornerMOSlv.lib mos_ff\n.temp 125\n"
COLD_SLOW = ".lib cornerMOSlv.lib mos_ss\n.temp -40\n"
FIGURE = re.compile(r"^rb_gohm[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)


def stand_in(*lines):
    return "\n".join([".subckt cvc_rb inp outn inn outp vcm vss", *lines, ".ends cvc_rb", ""])


def resistors(first, second):
    return stand_in(f"rfirst inp outn {first}", f"rsecond inn outp {second}")


def ngspice(folder, deck):
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    return subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


def run_deck(folder, cell, header=""):
    title, body = DECK.read_text().split("\n", 1)
    (folder / "cvc_rb.spice").write_text(cell)
    return ngspice(folder, f"{title}\n{header}.include cvc_rb.spice\n{body}")


def figure(text):
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one rb_gohm line, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"rb_gohm is not a positive number: {found[0]}")
    return value


def measured(folder, cell):
    result = run_deck(folder, cell)
    assert result.returncode == 0, result.stdout + result.stderr
    return figure(result.stdout)


def assert_failed(folder, cell):
    result = run_deck(folder, cell)
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


# ideal stand-ins

def test_two_gohm(tmp_path):
    assert measured(tmp_path, resistors("2g", "2g")) == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("first, second", [("2g", "3g"), ("3g", "2g")])
def test_smaller_resistor_wins(tmp_path, first, second):
    assert measured(tmp_path, resistors(first, second)) == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("value", [1.58, 1.60])
def test_either_side_of_the_row_limit(tmp_path, value):
    assert measured(tmp_path, resistors(f"{value}g", "5g")) == pytest.approx(value, rel=0.002)


# The conductance rises linearly with the voltage across the stand-in, from half
# its zero-bias value at -0.1 V to 1.5 times at +0.1 V, so only the end of the
# sweep on the conducting side gives 2 / 1.5 GOhm.
@pytest.mark.parametrize("nodes", ["inp outn", "outn inp"])
def test_least_over_the_sweep(tmp_path, nodes):
    current = "i = v(%s) / 2e9 + 1.25e-9 * v(%s) * v(%s)" % ((nodes.replace(" ", ","),) * 3)
    cell = stand_in(f"bfirst {nodes} {current}", "rsecond inn outp 5g")
    assert measured(tmp_path, cell) == pytest.approx(2.0 / 1.5, rel=0.02)


# failed measurements

def test_no_conductance(tmp_path):
    assert_failed(tmp_path, stand_in("rfirst inp outn 2g", "csecond inn outp 1p"))


def test_negative_conductance(tmp_path):
    assert_failed(tmp_path, resistors("-2g", "2g"))


def test_no_operating_point(tmp_path):
    assert_failed(tmp_path, stand_in("rfirst inp outn 2g", "vsecond inn outp 0"))


def test_missing_cell(tmp_path):
    assert_failed(tmp_path, resistors("2g", "2g").replace("cvc_rb", "nocell"))


def test_garbled_cell(tmp_path):
    assert_failed(tmp_path, stand_in("rfirst inp outn 2g", "qsecond inn outp"))


# the schematic of cvc_rb against the sum of its devices

def device_conductance(folder, corner, width, length):
    deck = f"""device conductance at zero bias
{corner}vsource s 0 dc 0.6
vdrain d 0 dc 0.6
xdevice d d s s sg13_lv_pmos w={width}u l={length}u ng=1 m=1
.control
dc vsource 0.5999 0.6001 0.0001
print i(vsource)
.endc
.end
"""
    result = ngspice(folder, deck)
    assert result.returncode == 0, result.stdout + result.stderr
    currents = [float(line.split()[2]) for line in result.stdout.splitlines() if re.match(r"^[012]\s", line)]
    assert len(currents) == 3, result.stdout
    return (currents[0] - currents[2]) / 0.0002


# At zero bias every chain node sits at VCM, so the pseudo-resistor is the
# parallel pair of two series chains of the devices' own zero-bias conductances.
def device_sum_gohm(folder, built, corner):
    shutil.copy(spiceinit(), folder)
    devices = json.loads((built / "sizes" / "cvc_rb.json").read_text())["devices"]
    assert len({device["device"] for device in devices}) == len(devices), "segmented devices"

    conductance = {}
    chains = {}
    for device in devices:
        size = (device["w"], device["l"])
        if size not in conductance:
            conductance[size] = device_conductance(folder, corner, *size)
        chains.setdefault(device["name"][:3], []).append(1 / conductance[size])
    assert sorted(chains) == ["MNA", "MNB", "MPA", "MPB"]
    return 1e-9 / (1 / sum(chains["MPA"]) + 1 / sum(chains["MPB"]))


def cell_figure(folder, built, corner):
    result = run_deck(folder, (built / "spice" / "cvc_rb.spice").read_text(), corner)
    assert result.returncode == 0, result.stdout + result.stderr
    return figure(result.stdout)


# The deck reports the least transfer over +/- 0.1 V. The junctions from the
# chain nodes to the well on vcm take part of the current before it reaches the
# input, so at ff, 125 C the figure lies above the two-terminal device sum
# (1.7 times for the built cell), never below it by more than the 3 % of the
# sweep.
def test_cell_against_device_sum(tmp_path, built):
    expected = device_sum_gohm(tmp_path, built, HOT_FAST)
    measured_gohm = cell_figure(tmp_path, built, HOT_FAST)
    assert 0.9 * expected <= measured_gohm <= 2.5 * expected


# At ss, -40 C the operating point is the hard part, and the transfer there is
# near the resolution of the solution (about 1e-15 S), so only a lower bound is
# asked: the chain's own time constant makes 0.1 Hz read up to 15 % low.
def test_cell_converges_cold(tmp_path, built):
    expected = device_sum_gohm(tmp_path, built, COLD_SLOW)
    assert cell_figure(tmp_path, built, COLD_SLOW) >= 0.5 * expected


# reading the printed figure

@pytest.mark.parametrize("text", [
    "",
    "rb_gohm = \n",
    "rb_gohm = abc\n",
    "rb_gohm = nan\n",
    "rb_gohm = -2\n",
    "rb_gohm = 0\n",
    "rb_gohm = 2\nrb_gohm = 3\n",
])
def test_garbled_output_is_refused(text):
    with pytest.raises(ValueError):
        figure(text)


def test_figure_is_read():
    assert figure("No. of Data Rows : 1\nrb_gohm = 2.35571\nngspice-45 done\n") == 2.35571
