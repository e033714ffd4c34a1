import shutil
import subprocess

import pytest
from conftest import ROOT

from sugrid.sim import corners, deck, ngspice

BENCHES = ROOT / "benches"
FIGURES = ("in_cm_shift_mv", "in_dm_shift_mv", "rb_gohm")
TT = corners.Corner("tt", "tt", 1.2, 27)


def quad(*lines):
    return "\n".join([".subckt rfc_quad inp inn a b mirror3 mirror4 tail vss", "rtail tail vss 10k", *lines,
                      ".ends rfc_quad", ""])


def pseudores(first="1g", second="1g"):
    return "\n".join([".subckt cvc_rb inp outn inn outp vcm vss", f"rfirst inp outn {first}",
                      f"rsecond inn outp {second}", ".ends cvc_rb", ""])


def simulate(folder, bench, quad_text, rb_text, expected=FIGURES, benches=BENCHES):
    netlists = []
    for name, text in (("rfc_quad", quad_text), ("cvc_rb", rb_text)):
        path = folder / "cells" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        netlists.append(path)
    text = deck.assemble(deck.read_bench(benches / f"{bench}.sp"), TT, netlists=netlists).text
    return ngspice.run(folder / "run", text, expected, time_out=300)


def measured(folder, quad_text, rb_text=None, bench="in_cm_study"):
    outcome = simulate(folder, bench, quad_text, rb_text or pseudores())
    assert outcome.passed, outcome.failures
    return outcome.figures


def assert_failed(folder, quad_text, rb_text=None, reason="", bench="in_cm_study"):
    outcome = simulate(folder, bench, quad_text, rb_text or pseudores())
    assert not outcome.passed
    assert not outcome.figures
    assert reason in (folder / "run" / "run.log").read_text()


# 1 pA through 1 GOhm to VCM

@pytest.mark.parametrize("source, inp, gate", [("ileak 0 inp 1p", 0.601, 1.0), ("ileak inp 0 1p", 0.599, -1.0)])
def test_one_picoampere(tmp_path, source, inp, gate):
    figures = measured(tmp_path, quad(source))
    assert figures["gate_pa"] == pytest.approx(gate, abs=1e-6)
    assert figures["inp_v"] == pytest.approx(inp, abs=2e-5)
    assert figures["inn_v"] == pytest.approx(0.6, abs=2e-5)
    assert figures["in_cm_shift_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["in_dm_shift_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["rb_gohm"] == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("sources", [("ifirst 0 inp 1p", "isecond 0 inn 2p"), ("ifirst 0 inp 2p", "isecond 0 inn 1p")])
def test_larger_shift_wins(tmp_path, sources):
    figures = measured(tmp_path, quad(*sources))
    assert figures["in_cm_shift_mv"] == pytest.approx(2.0, abs=0.02)
    assert figures["in_dm_shift_mv"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("current, shift", [("99p", 99.0), ("101p", 101.0)])
def test_either_side_of_the_row_limit(tmp_path, current, shift):
    figures = measured(tmp_path, quad(f"ileak inp 0 {current}", f"iother inn 0 {current}"))
    assert figures["in_cm_shift_mv"] == pytest.approx(shift, abs=0.1)
    assert figures["in_dm_shift_mv"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("first, second", [("1g", "3g"), ("3g", "1g")])
def test_smaller_resistor_wins(tmp_path, first, second):
    assert measured(tmp_path, quad(), pseudores(first, second))["rb_gohm"] == pytest.approx(1.0, rel=0.01)


# The common mode and the difference are found in turn, so each input's current
# here follows the other input: with x and y the shifts of inp and inn,
# x = 0.5 y + 2 mV and y = -0.25 x - 1 mV, so x = 4/3 mV and y = -4/3 mV.
def test_coupled_inputs(tmp_path):
    figures = measured(tmp_path, quad("vref ref 0 0.6", "gfirst 0 inp inn ref 0.5n", "gsecond 0 inn inp ref -0.25n",
                                      "ifirst 0 inp 2p", "isecond inn 0 1p"))
    assert figures["inp_v"] == pytest.approx(0.6 + 4e-3 / 3, abs=2e-5)
    assert figures["inn_v"] == pytest.approx(0.6 - 4e-3 / 3, abs=2e-5)
    assert figures["in_cm_shift_mv"] == pytest.approx(4 / 3, abs=0.02)
    assert figures["in_dm_shift_mv"] == pytest.approx(8 / 3, abs=0.02)


# A well junction of 1 GOhm from inp to vcm, which the bench holds at 0.6 V,
# halves the shift of 1 pA.
def test_reference_port(tmp_path):
    rb = pseudores().replace(".ends cvc_rb", "rwellp inp vcm 1g\n.ends cvc_rb")
    figures = measured(tmp_path, quad("ileak 0 inp 1p"), rb)
    assert figures["inp_v"] == pytest.approx(0.6005, abs=2e-5)
    assert figures["in_cm_shift_mv"] == pytest.approx(0.5, abs=0.02)


# failed searches

def test_no_crossing_in_range(tmp_path):
    assert_failed(tmp_path, quad("ileak 0 inp 1n"), reason="0 stable crossings")


def test_two_settling_points(tmp_path):
    current = "i = -1e-6 * (v(inp) - 0.3) * (v(inp) - 0.6) * (v(inp) - 0.9)"
    assert_failed(tmp_path, quad(f"bleak 0 inp {current}"), pseudores("1e15", "1g"), "2 stable crossings")


def test_no_dc_path(tmp_path):
    rb = "\n".join([".subckt cvc_rb inp outn inn outp vcm vss", "cfirst inp outn 1p", "csecond inn outp 1p",
                    ".ends cvc_rb", ""])
    assert_failed(tmp_path, quad(), rb, "0 stable crossings")


def test_negative_resistor(tmp_path):
    assert_failed(tmp_path, quad(), pseudores("-1g", "3g"), "0 stable crossings")


# Each input's current here follows the other input so strongly that three
# passes of each search leave moves of several millivolts.
def test_unsettled_search(tmp_path):
    assert_failed(tmp_path, quad("vref ref 0 0.6", "gfirst 0 inp inn ref 0.9n", "gsecond 0 inn inp ref -0.9n",
                                 "ifirst 0 inp 20p"), reason="not settled")


def test_missing_cell(tmp_path):
    assert_failed(tmp_path, quad().replace("rfc_quad", "nocell"), reason="unknown subckt")


def test_garbled_cell(tmp_path):
    assert_failed(tmp_path, quad("qbroken inp inn"), reason="too few nodes")


# the other benches on the same stand-in

def test_cascoded_bench(tmp_path):
    figures = measured(tmp_path, quad("ileak 0 inp 1p"), bench="in_cm_cascode")
    assert figures["in_cm_shift_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["in_dm_shift_mv"] == pytest.approx(1.0, abs=0.02)


def test_settling_bench(tmp_path):
    outcome = simulate(tmp_path, "in_cm_settle", quad("ileak inp 0 1p"), pseudores(),
                       ("inp_v", "inn_v", "in_cm_shift_mv"))
    assert outcome.passed, outcome.failures
    assert outcome.figures["inp_v"] == pytest.approx(0.599, abs=2e-5)
    assert outcome.figures["in_cm_shift_mv"] == pytest.approx(1.0, abs=0.02)


# With 1e15 Ohm to VCM, 1 pA charges the 4.5 pF of inp at 0.2 V/s to the end of the run.
def test_settling_bench_still_moving(tmp_path):
    outcome = simulate(tmp_path, "in_cm_settle", quad("ileak 0 inp 1p"), pseudores("1e15", "1g"),
                       ("inp_v", "inn_v", "in_cm_shift_mv"))
    assert not outcome.passed
    assert not outcome.figures
    assert "still moving" in (tmp_path / "run" / "run.log").read_text()


def test_shifted_sweep_fault(tmp_path):
    patch = ROOT / "tests" / "faults" / "in_cm_sweep_shifted.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(BENCHES / "in_cm_study.sp", copy / "benches")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    outcome = simulate(tmp_path, "in_cm_study", quad("ileak 0 inp 1p"), pseudores(), benches=copy / "benches")
    assert not outcome.passed
    assert not outcome.figures
    assert "sweep point 110 is not at VCM" in (tmp_path / "run" / "run.log").read_text()
