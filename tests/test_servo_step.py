import math

import bench_run
import numpy
import pytest
from bench_run import assert_failed, passed
from conftest import ROOT

from sugrid import cli

BENCH = ROOT / "benches" / "cvc_servo.sp"
LIMITS = ROOT / "signoff" / "cvc.toml"
PORTS = "vdd vss inp inn outp outn"
VCM = 0.6

# testbench values: the step, the capacitance that the sensor model puts on each input, the times of the run
STEP = 10e-12
INPUT_CAPACITANCE = 4.5e-12
WINDOW = 0.3
LATE = 0.9 * WINDOW


def sim(folder, cell):
    return bench_run.run(folder, BENCH, cell, "cvc", LIMITS, "--seed", "1")


def standin(*lines, pbias=0.9):
    """A cvc of ideal elements with the nets that the bench probes, vcm and pbias."""
    return "\n".join([f".subckt cvc {PORTS}", f"vvcm vcm vss {VCM}", f"vpbias pbias vss {pbias}", *lines,
                      ".ends cvc", ""])


# input networks, the same on inp and inn, each to the node rest beside the sensor model's 4.5 pF

def ringing(move, damping, extra=0.0):
    """R in series with L, so that the step settles on move with the given damping and a zero at twice the
    damping times the natural frequency; extra capacitance on each input slows it down."""
    capacitance = INPUT_CAPACITANCE + extra
    resistance = move / STEP
    natural = 2 * damping / (resistance * capacitance)
    inductance = 1 / (natural ** 2 * capacitance)
    lines = [f"rp inp middlep {resistance:.9e}", f"lp middlep rest {inductance:.9e}",
             f"rn inn middlen {resistance:.9e}", f"ln middlen rest {inductance:.9e}"]
    return lines + ([f"cxp inp vss {extra:.6e}", f"cxn inn vss {extra:.6e}"] if extra else [])


def resistive(resistance):
    return [f"rp inp rest {resistance:.9e}", f"rn inn rest {resistance:.9e}"]


def inputs(network, shift=0.0):
    return [f"vrest rest vcm {shift}", *network]


def direct_outputs(gain, shift=0.0):
    """outp - outn = gain (inp - inn) around vcm + shift."""
    return [f"vout outref vcm {shift}", f"eoutp outp outref inp inn {gain / 2}",
            f"eoutn outn outref inp inn {-gain / 2}"]


def filtered_outputs(gain, *network):
    """outp - outn = v(difference), the node that network drives from gain (inp - inn)."""
    return ["vout outref vcm 0", f"edrive drive vss inp inn {gain}", *network,
            "eoutp outp outref difference vss 0.5", "eoutn outn outref difference vss -0.5"]


# hand calculations

def ringing_overshoot(damping):
    """Overshoot of the step response of ringing(), in % of its move, from the closed form in units of the
    natural period: 1 - exp(-z x) (cos(w x) - (1 / (2 z) - z) / w sin(w x)), w = sqrt(1 - z^2)."""
    x = numpy.linspace(0, 60 / damping, 600001)
    damped = math.sqrt(1 - damping ** 2)
    response = 1 - numpy.exp(-damping * x) * (numpy.cos(damped * x) - (1 / (2 * damping) - damping) / damped
                                              * numpy.sin(damped * x))
    return 100 * (response.max() - 1)


def damping_for(overshoot):
    low, high = 0.3, 0.95
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ringing_overshoot(middle) > overshoot else (low, middle)
    return (low + high) / 2


def second_order_overshoot(damping):
    """Overshoot of R, L and C in series driven by a step, taken across C, in %."""
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def tail_fraction(response):
    """What a response moves over the last tenth of the window, in parts of what it moved over the window."""
    return (response(WINDOW) - response(LATE)) / response(WINDOW)


def single_pole(tau):
    return lambda time: 1 - math.exp(-time / tau)


def two_poles(slow, fast):
    return lambda time: 1 - (slow * math.exp(-time / slow) - fast * math.exp(-time / fast)) / (slow - fast)


def tau_for(fraction, response_of):
    """The time constant at which response_of(tau) moves by fraction over the last tenth."""
    low, high = 1e-3, 1.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if tail_fraction(response_of(middle)) < fraction else (low, middle)
    return math.sqrt(low * high)


def rc_lowpass(tau, capacitance=1e-9):
    return [f"rfilter drive difference {tau / capacitance:.9e}", f"cfilter difference vss {capacitance:.1e}"]


def rlc_lowpass(damping, natural=2 * math.pi * 100, capacitance=1e-9):
    inductance = 1 / (natural ** 2 * capacitance)
    resistance = 2 * damping * natural * inductance
    return [f"rfilter drive middle {resistance:.9e}", f"lfilter middle difference {inductance:.9e}",
            f"cfilter difference vss {capacitance:.1e}"]


# common mode

def ringing_cell(move, damping, extra=0.0):
    return standin(*inputs(ringing(move, damping, extra)), *direct_outputs(10.0))


def test_hand_overshoot(tmp_path):
    """Inputs 20 mV below vcm and outputs 30 mV above it, so that a swapped sign or reference shows."""
    damping = 0.5
    cell = standin(*inputs(ringing(3.5e-3, damping), shift=-0.02), *direct_outputs(10.0, shift=0.03))
    figures = passed(sim(tmp_path, cell))
    assert figures["overshoot_pct"] == pytest.approx(ringing_overshoot(damping), abs=0.3)
    assert figures["move_mv"] == pytest.approx(3.5, rel=1e-3)
    assert figures["in_cm_mv"] == pytest.approx(-20, abs=1e-3)
    assert figures["out_cm_mv"] == pytest.approx(30, abs=1e-3)
    assert figures["settled"] == 0

    # inn's release steps inp - inn by the same response, so the output difference shows it times the gain
    assert figures["dm_overshoot_pct"] == pytest.approx(ringing_overshoot(damping), abs=0.3)
    assert figures["dm_move_mv"] == pytest.approx(35, rel=1e-3)
    assert figures["dm_settled"] == 1


@pytest.mark.parametrize("overshoot, settled, meets", [(10.5, 0, "no"), (9.5, 1, "yes")])
def test_overshoot_either_side_of_the_limit(tmp_path, overshoot, settled, meets):
    damping = damping_for(overshoot)
    assert ringing_overshoot(damping) == pytest.approx(overshoot, abs=1e-3)
    result = sim(tmp_path, ringing_cell(3.5e-3, damping))
    figures = passed(result)
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.2)
    assert figures["settled"] == settled
    assert result.meets["settled"] == meets


# 30 uV of move, where 10 % is 3 uV and the floor of 5 uV is the limit; 445.5 pF more on each input keeps
# the ringing near 100 Hz, where the run resolves it as in the cases above
@pytest.mark.parametrize("excess, settled", [(5.5e-6, 0), (4.5e-6, 1)])
def test_overshoot_of_a_small_move_against_the_floor(tmp_path, excess, settled):
    move = 30e-6
    damping = damping_for(100 * excess / move)
    figures = passed(sim(tmp_path, ringing_cell(move, damping, extra=445.5e-12)))
    assert figures["overshoot_pct"] == pytest.approx(100 * excess / move, abs=0.7)
    assert figures["move_mv"] == pytest.approx(0.03, rel=1e-3)
    assert figures["settled"] == settled


@pytest.mark.parametrize("fraction, settled", [(0.0105, 0), (0.0095, 1)])
def test_common_mode_still_moving(tmp_path, fraction, settled):
    tau = tau_for(fraction, single_pole)
    response = single_pole(tau)
    resistance = tau / INPUT_CAPACITANCE
    result = sim(tmp_path, standin(*inputs(resistive(resistance)), *direct_outputs(1.0)))
    figures = passed(result)
    assert figures["move_mv"] == pytest.approx(1e3 * STEP * resistance * response(WINDOW), rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)
    assert figures["settled"] == settled
    assert result.meets["settled"] == ("yes" if settled else "no")


def test_no_move(tmp_path):
    cell = standin("vholdp inp vcm 0", "vholdn inn vcm 0", *direct_outputs(10.0))
    assert_failed(sim(tmp_path, cell), "the input common mode does not move with the step")


# Each input is held at vcm less the rise of a hidden node, into which the current through the holding
# source flows. The sensor capacitors feed the hidden node back, so it carries 100 pF to stay stable.
def test_common_mode_of_wrong_sense(tmp_path):
    held = []
    for side in ("p", "n"):
        held += [f"vsense{side} in{side} held{side} 0", f"ehold{side} held{side} vcm hidden{side} vcm -1",
                 f"fhidden{side} vcm hidden{side} vsense{side} 1", f"rhidden{side} hidden{side} vcm 1e9",
                 f"chidden{side} hidden{side} vcm 100p"]
    assert_failed(sim(tmp_path, standin(*held, *direct_outputs(10.0))),
                  "the input common mode falls with current into the inputs")


# a leak that ramps by 100 pA/s moves the inputs by 3 mV over the 30 ms before the step, against 10 mV of move
def test_inputs_moving_before_the_step(tmp_path):
    cell = standin(*inputs(resistive(1e9)), "ileakp vss inp pwl(0 0 1 100p)", "ileakn vss inn pwl(0 0 1 100p)",
                   *direct_outputs(10.0))
    assert_failed(sim(tmp_path, cell), "the input common mode still moves by")


def test_false_operating_point(tmp_path):
    cell = standin(*inputs(resistive(1e9)), *direct_outputs(10.0), pbias=1.3)
    assert_failed(sim(tmp_path, cell), "pbias sits above vdd so the operating point is false")


# output difference: inputs on 10 MOhm (45 us, 0.1 mV of move), and a gain of 2000 into a filter

FAST = 10e6 * INPUT_CAPACITANCE


def filtered_cell(*network, gain=2000.0):
    return standin(*inputs(resistive(10e6)), *filtered_outputs(gain, *network))


def test_hand_overshoot_of_the_difference(tmp_path):
    damping = 0.5
    figures = passed(sim(tmp_path, filtered_cell(*rlc_lowpass(damping))))
    # the 45 us of the inputs against the 10 ms period of the filter move the overshoot by far less than this
    assert figures["dm_overshoot_pct"] == pytest.approx(second_order_overshoot(damping), abs=0.3)
    assert figures["dm_move_mv"] == pytest.approx(200, rel=1e-3)
    assert figures["dm_settled"] == 1
    assert figures["settled"] == 1
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("fraction, dm_settled", [(0.0105, 0), (0.0095, 1)])
def test_difference_still_moving(tmp_path, fraction, dm_settled):
    tau = tau_for(fraction, lambda slow: two_poles(slow, FAST))
    response = two_poles(tau, FAST)
    figures = passed(sim(tmp_path, filtered_cell(*rc_lowpass(tau))))
    assert figures["dm_move_mv"] == pytest.approx(200 * response(WINDOW), rel=2e-3)
    assert figures["dm_settled"] == dm_settled
    assert figures["settled"] == 1


def test_difference_does_not_move(tmp_path):
    assert_failed(sim(tmp_path, filtered_cell(*rc_lowpass(1e-3), gain=0.0)),
                  "the output difference does not move with the step into inp")


def test_difference_of_wrong_sense(tmp_path):
    assert_failed(sim(tmp_path, filtered_cell(*rc_lowpass(1e-3), gain=-2000.0)),
                  "the output difference falls with current into inp")


# broken cells

def test_missing_netlist_file(tmp_path, capsys):
    code = cli.main(["sim", str(BENCH), "--netlist", str(tmp_path / "cvc.spice"), "--limits", str(LIMITS),
                     "--out", str(tmp_path / "sim"), "--jobs", "1", "--spice", str(tmp_path / "spice")])
    assert code == 2
    assert "no netlist at" in capsys.readouterr().err


def test_missing_cell(tmp_path, capsys):
    path = tmp_path / "cvc.spice"
    path.write_text(standin(*inputs(resistive(1e9)), *direct_outputs(10.0)).replace("cvc", "nocell"))
    code = cli.main(["sim", str(BENCH), "--netlist", str(path), "--limits", str(LIMITS), "--out",
                     str(tmp_path / "sim"), "--jobs", "1", "--spice", str(tmp_path / "spice")])
    assert code == 2
    assert "names cell cvc, and there is no netlist" in capsys.readouterr().err


def test_garbled_cell_line(tmp_path):
    cell = standin(*inputs(resistive(1e9)), "vout outref vcm 0", "eoutp outp outref inp inn",
                   "eoutn outn outref inp inn -5")
    assert_failed(sim(tmp_path, cell), "not enough parameters")


def test_cell_without_pbias(tmp_path):
    cell = standin(*inputs(resistive(1e9)), *direct_outputs(10.0)).replace("vpbias pbias vss 0.9\n", "")
    result = sim(tmp_path, cell)
    assert result.code == 1
    assert not result.figures
