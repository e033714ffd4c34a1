import math
import pathlib

import bench_run
import pytest
from bench_run import assert_failed, passed
from conftest import ROOT

from sugrid import cli
from sugrid.sim import corners, deck, ngspice

BENCH = ROOT / "benches" / "dm_path.sp"
LIMITS = ROOT / "benches" / "input_network.toml"
CASES = ROOT / "tests" / "cases" / "input_network"
TT = corners.Corner("tt", "tt", 1.2, 27)
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
SLOPE = 1.25

# every stand-in carries a kit device as xmdiffp, because the bench reads pair_pa from
# that device path; a forced 1 nA through it touches none of the ports under test
PAIR = ("ipair vdd pairsource 1n", "xmdiffp vss vss pairsource pairsource sg13_lv_pmos w=0.15u l=8u ng=1 m=1")


def servo(*lines, pair=PAIR):
    return "\n".join([".subckt in_servo inp inn outn outp vcm nbias pbias vdd vss", "rnbias nbias vss 1meg",
                      "rpbias pbias vss 1meg", *pair, *lines, ".ends in_servo", ""])


def steering(conductance):
    """G sources that deliver conductance times outp - outn into inn and take as much from inp."""
    half = f"{conductance / 2:.6e}"
    return f"gsteerp vss inp outn outp {half}", f"gsteern vss inn outp outn {half}"


def sim(folder, netlist):
    return bench_run.run(folder, BENCH, netlist, "in_servo", LIMITS)


def assembled(folder, bench, netlist, expected):
    """The bench through the sugrid sim deck assembly and reader at tt, without the limits table."""
    text = deck.assemble(deck.read_bench(bench), TT, netlists=[netlist]).text
    return ngspice.run(folder / "run", text, expected, time_out=300)


# flat conductance and the limits

@pytest.mark.parametrize("picosiemens, meets", [(24, "no"), (26, "yes")])
def test_dc_either_side_of_the_limit(tmp_path, picosiemens, meets):
    result = sim(tmp_path, servo(*steering(picosiemens * 1e-12)))
    figures = passed(result)
    assert figures["g_dc_ps"] == pytest.approx(picosiemens, rel=1e-4)
    assert result.meets["g_dc_ps"] == meets
    assert result.meets["g_2k_ns"] == "yes"


@pytest.mark.parametrize("nanosiemens, meets", [(0.62, "yes"), (0.64, "no")])
def test_band_either_side_of_the_limit(tmp_path, nanosiemens, meets):
    result = sim(tmp_path, servo(*steering(nanosiemens * 1e-9)))
    figures = passed(result)
    assert figures["g_2k_ns"] == pytest.approx(nanosiemens, rel=1e-4)
    assert figures["g_20k_ns"] == pytest.approx(nanosiemens, rel=1e-4)
    assert result.meets["g_2k_ns"] == meets
    assert result.meets["g_dc_ps"] == "yes"


def test_linear_path(tmp_path):
    figures = passed(sim(tmp_path, CASES / "dm_path_linear.spice"))
    assert figures["g_dc_ps"] == pytest.approx(100, rel=1e-4)
    assert figures["dm_100mv_pa"] == pytest.approx(10, rel=0.01)
    assert figures["cross_ff"] == pytest.approx(0, abs=1e-6)
    assert figures["pair_pa"] == pytest.approx(1000, rel=1e-3)


# 10 pA tanh(vd / 100 mV) has 100 pS at the origin and 7.62 pA at 100 mV
def test_large_signal_is_its_own_operating_point(tmp_path):
    swing = "5p * tanh((v(outp) - v(outn)) / 0.1)"
    cell = servo(f"bsteerp inp vss i = {swing}", f"bsteern vss inn i = {swing}")
    figures = passed(sim(tmp_path, cell))
    assert figures["g_dc_ps"] == pytest.approx(100, rel=1e-3)
    assert figures["dm_100mv_pa"] == pytest.approx(10 * math.tanh(1), rel=1e-3)


def test_wrong_sense(tmp_path):
    result = sim(tmp_path, CASES / "dm_path_reversed.spice")
    assert_failed(result, "dm_path: the path does not steer the inputs apart")


# path with a pole

POLE = 100.0
RISE = 1e6
STEERED = 10e-9
RISING = {"dm_path_pole_low": 5e-12, "dm_path_pole_high": 50e-12}


def frequencies():
    """The points of the bench's ac dec 10 2k 20meg."""
    return [2e3 * 10 ** (index / 10) for index in range(41)]


def conductance(frequency, rising):
    ratio = (frequency / RISE) ** 2
    return STEERED / (1 + (frequency / POLE) ** 2) + rising * ratio / (1 + ratio)


@pytest.mark.parametrize("case, end", [("dm_path_pole_low", "low"), ("dm_path_pole_high", "high")])
def test_pole_largest_value_in_the_band(tmp_path, case, end):
    band = [frequency for frequency in frequencies() if frequency >= 2e3]
    values = [conductance(frequency, RISING[case]) for frequency in band]
    largest = max(values)
    assert values.index(largest) == (0 if end == "low" else len(band) - 1)
    assert largest > 1.5 * min(values[0], values[-1])

    result = sim(tmp_path, CASES / f"{case}.spice")
    figures = passed(result)
    assert figures["g_dc_ps"] == pytest.approx(STEERED * 1e12, rel=1e-3)
    assert figures["g_2k_ns"] == pytest.approx(largest * 1e9, rel=1e-3)
    near = max(frequency for frequency in frequencies() if frequency <= 2e4 + 1)
    assert figures["g_20k_ns"] == pytest.approx(conductance(near, RISING[case]) * 1e9, rel=1e-3)
    assert result.meets["g_dc_ps"] == "yes"
    assert result.meets["g_2k_ns"] == "yes"


# capacitive coupling

# A capacitance C from outp to inp carries j w C times half the difference into
# inp, which reads as -C / 2 per volt of outp - outn.
@pytest.mark.parametrize("lines, femtofarad", [
    (("csame outp inp 10f",), -5.0),
    (("ccross outp inn 10f",), 5.0),
    (("csamep outp inp 10f", "csamen outn inn 10f"), -10.0),
])
def test_capacitance_beside_the_path(tmp_path, lines, femtofarad):
    figures = passed(sim(tmp_path, servo(*steering(100e-12), *lines)))
    assert figures["cross_ff"] == pytest.approx(femtofarad, rel=0.02)
    assert figures["g_dc_ps"] == pytest.approx(100, rel=1e-4)
    assert figures["g_2k_ns"] == pytest.approx(0.1, rel=1e-4)
    assert figures["g_20k_ns"] == pytest.approx(0.1, rel=1e-4)


def test_capacitance_alone_has_no_conductance(tmp_path):
    result = sim(tmp_path, servo("csame outp inp 10f"))
    assert_failed(result, "dm_path: the path does not steer the inputs apart")


# broken cells

def test_missing_cell(tmp_path, monkeypatch, capsys):
    path = tmp_path / "in_servo.spice"
    path.write_text(servo(*steering(100e-12)).replace("in_servo", "nocell"))
    monkeypatch.chdir(ROOT)
    code = cli.main(["sim", str(BENCH), "--netlist", str(path), "--limits", str(LIMITS), "--out",
                     str(tmp_path / "sim"), "--jobs", "1", "--spice", str(tmp_path / "spice")])
    assert code == 2
    assert "names cell in_servo, and there is no netlist" in capsys.readouterr().err


def test_missing_cell_in_the_deck(tmp_path):
    path = tmp_path / "cells" / "in_servo.spice"
    path.parent.mkdir()
    path.write_text(servo(*steering(100e-12)).replace("in_servo", "nocell"))
    outcome = assembled(tmp_path, BENCH, path, deck.read_bench(BENCH).expected)
    assert not outcome.passed
    assert not outcome.figures
    assert "unknown subckt" in (tmp_path / "run" / "run.log").read_text()


def test_garbled_cell_line(tmp_path):
    cell = servo("gsteerp vss inp outn outp 50p", "gsteern vss inn outp outn")
    assert_failed(sim(tmp_path, cell), "not enough parameters in line")


# a second source on inp at 0.5 V against the bench's 0.6 V leaves no operating point
def test_no_operating_point(tmp_path):
    result = sim(tmp_path, servo(*steering(100e-12), "vclamp inp vss 0.5"))
    assert_failed(result, "dm_path: no ac solution")
    assert "The operating point could not be simulated" in result.reason


def test_missing_pair_device(tmp_path):
    result = sim(tmp_path, servo(*steering(100e-12), pair=()))
    assert_failed(result, "no such device or model name n.xservo.xmdiffp.nsg13_lv_pmos")


# built cell

@pytest.fixture(scope="module")
def built_servo(tmp_path_factory):
    return bench_run.built_netlist(tmp_path_factory, "in_servo")


def hand_conductance_ps(pair_pa, celsius=27.0):
    """Transconductance of the pair in weak inversion, I / (n VT), with I the current of one device."""
    thermal = BOLTZMANN * (celsius + KELVIN) / CHARGE
    return pair_pa / (SLOPE * thermal)


def agrees_with_hand(conductance_ps, pair_pa):
    return abs(conductance_ps / hand_conductance_ps(pair_pa) - 1) <= 0.3


def test_built_cell_against_hand_calculation(tmp_path, built_servo):
    figures = passed(sim(tmp_path, built_servo))
    assert figures["pair_pa"] > 0
    assert agrees_with_hand(figures["g_dc_ps"], figures["pair_pa"])
    assert not agrees_with_hand(2 * figures["g_dc_ps"], figures["pair_pa"])
    assert not agrees_with_hand(figures["g_dc_ps"] / 2, figures["pair_pa"])


# The default abstol of 1 pA is as large as the pair current, so the reference runs
# its two operating points at 0.1 fA and a reltol of 1e-6 to resolve 100 fA steps.
def small_signal_bench(folder):
    """The bench's circuit with a control block of its own: d(i(inn) - i(inp)) / d(outp - outn) at 0 V from
    two operating points at plus and minus 1 mV of difference."""
    lines = BENCH.read_text().splitlines()
    circuit = lines[2:lines.index(".control")]
    control = [".options abstol=1e-16 reltol=1e-6", ".control", "set num_threads=1",
               "let plus = 0", "let minus = 0", "let g_small_ps = 0",
               "alter vhalf dc = 0.5m", "op", "let plus = i(vinn) - i(vinp)",
               "alter vhalf dc = -0.5m", "op", "let minus = i(vinn) - i(vinp)",
               "let g_small_ps = 1e12 * (plus - minus) / 2e-3", "echo g_small_ps = $&g_small_ps", "quit 0",
               ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dm_path_small.sp"
    path.write_text("\n".join([lines[0], "* figures: g_small_ps", *circuit, *control, ""]))
    return path


def small_signal_ps(folder, netlist):
    outcome = assembled(folder, small_signal_bench(folder), netlist, ("g_small_ps",))
    assert outcome.passed, outcome.failures
    return outcome.figures["g_small_ps"]


def test_small_signal_deck_on_a_known_path(tmp_path):
    assert small_signal_ps(tmp_path, CASES / "dm_path_linear.spice") == pytest.approx(100, rel=1e-4)


def test_built_cell_against_small_signal_definition(tmp_path, built_servo):
    figures = passed(sim(tmp_path / "bench", built_servo))
    assert figures["g_dc_ps"] == pytest.approx(small_signal_ps(tmp_path / "small", built_servo), rel=0.01)
