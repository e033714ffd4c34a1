import math
import os
import re
import shutil
import subprocess

import pytest
from conftest import ROOT

DECK = ROOT / "benches" / "rb_dc.sp"
FIGURE = re.compile(r"^rb_gohm[ \t]*=[ \t]*(\S+)[ \t]*$", re.MULTILINE)


def stand_in(*lines):
    return "\n".join([".subckt cvc_rb inp outn inn outp vss", *lines, ".ends cvc_rb", ""])


def resistors(first, second):
    return stand_in(f"rfirst inp outn {first}", f"rsecond inn outp {second}")


def run_deck(folder, cell):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    title, body = DECK.read_text().split("\n", 1)
    (folder / "cvc_rb.spice").write_text(cell)
    (folder / "run.sp").write_text(f"{title}\n.include cvc_rb.spice\n{body}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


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
