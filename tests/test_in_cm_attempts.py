import math

import pytest
from conftest import ROOT
from ngspice_run import assert_failed, passed
from test_in_cm_study import TT, pseudores, quad

from sugrid.sim import deck, ngspice

BENCHES = ROOT / "benches"
STUDY = BENCHES / "input_leakage"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def replica(first="1g", second="1g"):
    return "\n".join([".subckt cvc_rb_replica inp outn inn outp biasp biasn vss", f"rfirst inp outn {first}",
                      f"rsecond inn outp {second}", "rbiasp outn biasp 1meg", "rbiasn outp biasn 1meg",
                      ".ends cvc_rb_replica", ""])


def servo(*lines):
    return "\n".join([".subckt in_servo inp inn outn outp vcm nbias pbias vdd vss", "rnbias nbias vss 1meg",
                      "rpbias pbias vss 1meg", *lines, ".ends in_servo", ""])


# the servo sinks 9 nS times the input common mode less the output common mode from each input
TRANSCONDUCTANCE = ("bsinkp inp 0 i = 9n * ((v(inp) + v(inn)) / 2 - (v(outn) + v(outp)) / 2)",
                    "bsinkn inn 0 i = 9n * ((v(inp) + v(inn)) / 2 - (v(outn) + v(outp)) / 2)")


def simulate(folder, bench, cells, expected):
    netlists = []
    for name, text in cells.items():
        path = folder / "cells" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        netlists.append(path)
    text = deck.assemble(deck.read_bench(bench), TT, netlists=netlists).text
    return ngspice.run(folder / "run", text, expected, time_out=300)


REPLICA_FIGURES = ("in_cm_shift_mv", "in_dm_shift_mv", "rb_gohm", "gate_pa")
SERVO_FIGURES = REPLICA_FIGURES + ("servo_p_pa", "servo_n_pa", "servo_fa", "gate_fa", "chain_fa", "balance_pa",
                                   "servo_up_na", "servo_down_na")


def replica_run(folder, quad_text, rb_text=None):
    return simulate(folder, BENCHES / "in_cm_replica.sp", {"rfc_quad": quad_text, "cvc_rb_replica": rb_text or replica()},
                    REPLICA_FIGURES)


def servo_run(folder, quad_text, servo_text, rb_text=None):
    cells = {"rfc_quad": quad_text, "cvc_rb": rb_text or pseudores(), "in_servo": servo_text}
    return simulate(folder, BENCHES / "in_cm_servo.sp", cells, SERVO_FIGURES)


# in_cm_replica

@pytest.mark.parametrize("source, inp, gate", [("ileak 0 inp 1p", 0.601, 1.0), ("ileak inp 0 1p", 0.599, -1.0)])
def test_replica_one_picoampere(tmp_path, source, inp, gate):
    figures = passed(replica_run(tmp_path, quad(source)))
    assert figures["inp_v"] == pytest.approx(inp, abs=2e-5)
    assert figures["in_cm_shift_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["in_dm_shift_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["gate_pa"] == pytest.approx(gate, abs=1e-6)
    assert figures["rb_gohm"] == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("current, shift", [("99p", 99.0), ("101p", 101.0)])
def test_replica_either_side_of_the_row_limit(tmp_path, current, shift):
    figures = passed(replica_run(tmp_path, quad(f"ileak inp 0 {current}", f"iother inn 0 {current}")))
    assert figures["in_cm_shift_mv"] == pytest.approx(shift, abs=0.1)


@pytest.mark.parametrize("first, second", [("1g", "3g"), ("3g", "1g")])
def test_replica_smaller_resistor_wins(tmp_path, first, second):
    assert passed(replica_run(tmp_path, quad(), replica(first, second)))["rb_gohm"] == pytest.approx(1.0, rel=0.01)


def test_replica_no_dc_path(tmp_path):
    rb = replica().replace("rfirst inp outn 1g", "cfirst inp outn 1p").replace("rsecond inn outp 1g", "csecond inn outp 1p")
    assert_failed(tmp_path, replica_run(tmp_path, quad(), rb), "0 stable crossings")


def test_replica_missing_cell(tmp_path):
    assert_failed(tmp_path, replica_run(tmp_path, quad(), replica().replace("cvc_rb_replica", "nocell")),
                  "unknown subckt")


# in_cm_servo

# With 10 pA into inp alone, x and y the shifts of inp and inn and 1 GOhm on each:
# 10 pA = x / 1G + 9n (x + y) / 2 and 0 = y / 1G + 9n (x + y) / 2, so x + y = 1 mV
# and x - y = 10 mV: inp 5.5 mV above VCM, inn 4.5 mV below, 4.5 pA out of each.
def test_servo_known_answer(tmp_path):
    figures = passed(servo_run(tmp_path, quad("ileak 0 inp 10p"), servo(*TRANSCONDUCTANCE)))
    assert figures["inp_v"] == pytest.approx(0.6055, abs=2e-5)
    assert figures["inn_v"] == pytest.approx(0.5955, abs=2e-5)
    assert figures["in_cm_shift_mv"] == pytest.approx(5.5, abs=0.02)
    assert figures["in_dm_shift_mv"] == pytest.approx(10.0, abs=0.02)
    assert figures["servo_p_pa"] == pytest.approx(-4.5, abs=0.01)
    assert figures["servo_n_pa"] == pytest.approx(-4.5, abs=0.01)
    assert figures["gate_pa"] == pytest.approx(10.0, abs=1e-5)


@pytest.mark.parametrize("sources, servo_p, servo_n", [
    (("ifirst 0 inp 1p", "isecond 0 inn 2p"), 1.0, 2.0),
    (("ifirst 0 inp 2p", "isecond 0 inn 1p"), 2.0, 1.0),
])
def test_servo_currents_read_on_each_input(tmp_path, sources, servo_p, servo_n):
    figures = passed(servo_run(tmp_path, quad(), servo(*sources)))
    assert figures["servo_p_pa"] == pytest.approx(servo_p, abs=1e-4)
    assert figures["servo_n_pa"] == pytest.approx(servo_n, abs=1e-4)
    assert figures["in_cm_shift_mv"] == pytest.approx(2.0, abs=0.02)
    assert figures["in_dm_shift_mv"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("current, shift", [("99p", 99.0), ("101p", 101.0)])
def test_servo_either_side_of_the_row_limit(tmp_path, current, shift):
    figures = passed(servo_run(tmp_path, quad(f"ileak inp 0 {current}", f"iother inn 0 {current}"), servo()))
    assert figures["in_cm_shift_mv"] == pytest.approx(shift, abs=0.1)


# 1 GOhm chains at 27 C have 4 k T / 1 GOhm of current noise on each input, and
# the ideal servo and gate stand-ins have none.
def test_servo_noise_currents(tmp_path):
    figures = passed(servo_run(tmp_path, quad("ileak 0 inp 1p"), servo(*TRANSCONDUCTANCE)))
    chain = math.sqrt(2 * 4 * BOLTZMANN * (27 + KELVIN) / 1e9) * 1e15
    assert figures["chain_fa"] == pytest.approx(chain, rel=0.02)
    assert figures["servo_fa"] == pytest.approx(0.0, abs=1e-3)
    assert figures["gate_fa"] == pytest.approx(0.0, abs=1e-3)


def test_servo_noise_of_a_resistor(tmp_path):
    figures = passed(servo_run(tmp_path, quad(), servo("vmid mid 0 0.6", "rleakp inp mid 0.5g", "rleakn inn mid 0.5g")))
    resistor = math.sqrt(2 * 4 * BOLTZMANN * (27 + KELVIN) / 0.5e9) * 1e15
    assert figures["servo_fa"] == pytest.approx(resistor, rel=0.02)


# 100 pA into inp and out of inn through 1 GOhm would part the inputs by 0.2 V,
# beyond the 60 mV of the difference sweep.
def test_servo_root_outside_the_difference_sweep(tmp_path):
    outcome = servo_run(tmp_path, quad(), servo("ifirst 0 inp 100p", "isecond inn 0 100p"))
    assert_failed(tmp_path, outcome, "0 stable crossings")


def test_servo_missing_cell(tmp_path):
    outcome = servo_run(tmp_path, quad(), servo().replace("in_servo", "nocell"))
    assert_failed(tmp_path, outcome, "unknown subckt")


# With both inputs at c, the gates deliver gate + amplitude sin^2(pi (c - 0.05 V) / 1 uV)
# into each. The term is zero on every point of the coarse passes, which put the
# root at c, halfway between two whole microvolts. Chains that need 0.5 uV to
# carry the amplitude then see all of it on every point of the first 50 uV pass
# and of the first 1 uV pass, which move the root to c + 0.5 uV, and none of it
# on the pass after each, which brings the root back to c. Each settled input
# then carries the amplitude.
def balance_run(folder, gate, chain, amplitude, *extra_gates, servo_lines=()):
    term = f"{amplitude} * sin(3.141592653589793 * ((v(inp) + v(inn)) / 2 - 0.05) / 1u) ** 2"
    gates = (f"bgatep 0 inp i = {gate} + {term}", f"bgaten 0 inn i = {gate} + {term}", *extra_gates)
    return servo_run(folder, quad(*gates), servo(*servo_lines), pseudores(chain, chain))


def settled_case(shift, amplitude):
    """(gate current, chain resistance) that settle both inputs shift above VCM with the amplitude on 0.5 uV."""
    chain = 0.5e-6 / amplitude
    return shift / chain, chain


# 55.5 uV and 44.5 uV above VCM the amplitude is 0.89 % and 1.11 % of the gate current
@pytest.mark.parametrize("shift, passes", [(55.5e-6, True), (44.5e-6, False)])
def test_servo_balance_either_side_of_one_percent(tmp_path, shift, passes):
    amplitude = 0.3e-12
    gate, chain = settled_case(shift, amplitude)
    outcome = balance_run(tmp_path, gate, chain, amplitude)
    if not passes:
        assert_failed(tmp_path, outcome, "the currents do not balance")
        return
    figures = passed(outcome)
    assert figures["inp_v"] == pytest.approx(0.6 + shift, abs=1e-6)
    assert figures["in_cm_shift_mv"] == pytest.approx(shift * 1e3, abs=1e-5)
    assert figures["balance_pa"] == pytest.approx(0.3, rel=0.01)


# 9 fA and 11 fA on 20.5 uV, where 1 % of the gate current is below the 10 fA floor
@pytest.mark.parametrize("amplitude, passes", [(9e-15, True), (11e-15, False)])
def test_servo_balance_either_side_of_the_floor(tmp_path, amplitude, passes):
    gate, chain = settled_case(20.5e-6, amplitude)
    outcome = balance_run(tmp_path, gate, chain, amplitude)
    if not passes:
        assert_failed(tmp_path, outcome, "the currents do not balance")
        return
    figures = passed(outcome)
    assert figures["inp_v"] == pytest.approx(0.6000205, abs=1e-6)
    assert figures["in_cm_shift_mv"] == pytest.approx(0.0205, abs=1e-5)
    assert figures["balance_pa"] == pytest.approx(amplitude * 1e12, rel=0.01)


# 0.3 pA on each input, with 50 pA from the servo into an input and out of it
# through its gates, passes on an input that carries the 50 pA (0.5 pA allowed)
# and fails on one that carries only the 12.6 pA of its gates (0.126 pA allowed).
@pytest.mark.parametrize("carriers, passes", [(("inp",), False), (("inn",), False), (("inp", "inn"), True)])
def test_servo_balance_against_the_current_of_each_input(tmp_path, carriers, passes):
    amplitude = 0.3e-12
    gate, chain = settled_case(20.5e-6, amplitude)
    drains = [f"idrain{net} {net} 0 50p" for net in carriers]
    sources = [f"isource{net} 0 {net} 50p" for net in carriers]
    outcome = balance_run(tmp_path, gate, chain, amplitude, *drains, servo_lines=sources)
    if not passes:
        assert_failed(tmp_path, outcome, "the currents do not balance")
        return
    assert passed(outcome)["balance_pa"] == pytest.approx(0.3, rel=0.01)


# the servo's current into inp with both inputs 50 mV below and 50 mV above VCM
@pytest.mark.parametrize("gate, servo_lines, up, down", [
    (None, ("bservop 0 inp i = 100n * (v(vcm) - v(inp))", "bservon 0 inn i = 100n * (v(vcm) - v(inn))"), 5.0, -5.0),
    ("2n", ("bservop inp 0 i = 2n + 20n * (v(inp) - v(vcm))", "bservon inn 0 i = 2n + 20n * (v(inn) - v(vcm))"),
     -1.0, -3.0),
    ("-2n", ("bservop 0 inp i = 2n - 20n * (v(inp) - v(vcm))", "bservon 0 inn i = 2n - 20n * (v(inn) - v(vcm))"),
     3.0, 1.0),
])
def test_servo_pull_up_and_down(tmp_path, gate, servo_lines, up, down):
    gates = () if gate is None else (f"igatep 0 inp {gate}", f"igaten 0 inn {gate}")
    figures = passed(servo_run(tmp_path, quad(*gates), servo(*servo_lines)))
    assert figures["servo_up_na"] == pytest.approx(up, rel=1e-4)
    assert figures["servo_down_na"] == pytest.approx(down, rel=1e-4)
    assert figures["in_cm_shift_mv"] == pytest.approx(0.0, abs=0.01)


# a servo that reads its reference from vcm, which the bench holds at 0.6 V
def test_servo_reference_port(tmp_path):
    lines = ("bservop 0 inp i = 1n * (v(vcm) - 0.605)", "bservon 0 inn i = 1n * (v(vcm) - 0.605)")
    figures = passed(servo_run(tmp_path, quad(), servo(*lines)))
    assert figures["servo_p_pa"] == pytest.approx(-5.0, abs=1e-3)
    assert figures["inp_v"] == pytest.approx(0.595, abs=2e-5)


# rb_dc_replica

def rb_run(folder, rb_text):
    return simulate(folder, STUDY / "rb_dc_replica.sp", {"cvc_rb_replica": rb_text}, ("rb_gohm",))


@pytest.mark.parametrize("first, second", [("2g", "3g"), ("3g", "2g")])
def test_rb_smaller_resistor_wins(tmp_path, first, second):
    assert passed(rb_run(tmp_path, replica(first, second)))["rb_gohm"] == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("value", [1.58, 1.60])
def test_rb_either_side_of_the_row_limit(tmp_path, value):
    assert passed(rb_run(tmp_path, replica(f"{value}g", "5g")))["rb_gohm"] == pytest.approx(value, rel=0.002)


def test_rb_no_conductance(tmp_path):
    outcome = rb_run(tmp_path, replica().replace("rsecond inn outp 1g", "csecond inn outp 1p"))
    assert_failed(tmp_path, outcome, "no positive conductance")


# servo_noise

# Each input floats on C0, Cpar and CFB (4.55 pF) with 1 GOhm of chain and
# 1 GOhm of servo to AC ground, and the two inputs are independent.
def test_noise_at_the_inputs(tmp_path):
    cells = {"rfc_quad": quad(), "cvc_rb": pseudores(), "in_servo": servo("rleakp inp outn 1g", "rleakn inn outp 1g")}
    figures = passed(simulate(tmp_path, STUDY / "servo_noise.sp", cells, ("vn_in_nv",)))
    conductance = 2e-9
    current = math.sqrt(4 * BOLTZMANN * (27 + KELVIN) * conductance)
    impedance = 1 / abs(complex(conductance, 2 * math.pi * 20e3 * 4.55e-12))
    assert figures["vn_in_nv"] == pytest.approx(math.sqrt(2) * current * impedance * 1e9, rel=0.02)


def test_noise_without_operating_point(tmp_path):
    cells = {"rfc_quad": quad(), "cvc_rb": pseudores(), "in_servo": servo("vfirst inp 0 0.5", "vsecond inp 0 0.7")}
    outcome = simulate(tmp_path, STUDY / "servo_noise.sp", cells, ("vn_in_nv",))
    assert not outcome.passed
    assert not outcome.figures


# servo_step

def step_run(folder, rb_text, servo_lines):
    cells = {"rfc_quad": quad(), "cvc_rb": rb_text, "in_servo": servo(*servo_lines)}
    return simulate(folder, STUDY / "servo_step.sp", cells, ("step_mv", "overshoot_pct"))


# 10 pA into 1 GOhm of chain and 1 GOhm of servo on 4.55 pF rises as one time constant
# of 2.275 ms, 4.94 mV at 10 ms, without overshoot.
def test_step_of_a_resistor(tmp_path):
    figures = passed(step_run(tmp_path, pseudores(), ("rleakp inp outn 1g", "rleakn inn outp 1g")))
    time_constant = 0.5e9 * 4.55e-12
    assert figures["step_mv"] == pytest.approx(5.0 * (1 - math.exp(-(10e-3 - 1e-6) / time_constant)), rel=0.01)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.01)


# with 1e15 Ohm the 10 pA ramps the inputs at 2.2 V/s to the end of the run
def test_step_still_moving(tmp_path):
    outcome = step_run(tmp_path, pseudores("1e15", "1e15"), ("rleakp inp outn 1e15", "rleakn inn outp 1e15"))
    assert_failed(tmp_path, outcome, "not settled at 10 ms")


# a servo that answers the step by pulling the inputs down
def test_step_the_wrong_way(tmp_path):
    pull = ("bpullp inp 0 i = 40p * (time > 1u)", "bpulln inn 0 i = 40p * (time > 1u)")
    outcome = step_run(tmp_path, pseudores(), pull)
    assert_failed(tmp_path, outcome, "does not rise")


# Each input's current follows the other input: x = 20 mV + 0.9 y and y = -0.9 x,
# so inp settles 11.05 mV above VCM. Ten passes of each search with 5 mV counted
# as settled, and two fine passes, stop short of it. The last fine difference
# pass then moves the common-mode root by more than the 20 uV that the last
# common-mode sweeps span, so they find no crossing and fail the run.
@pytest.mark.xfail(strict=True, reason="sugrid:miss:in_cm_servo_settling in_cm_servo stops short of the solution "
                                       "when the inputs are coupled this strongly, and its last sweeps find no crossing")
def test_servo_coupled_inputs(tmp_path):
    coupled = quad("vref ref 0 0.6", "gfirst 0 inp inn ref 0.9n", "gsecond 0 inn inp ref -0.9n", "ifirst 0 inp 20p")
    figures = passed(servo_run(tmp_path, coupled, servo()))
    assert figures["in_cm_shift_mv"] == pytest.approx(20 / 1.81, abs=0.1)


def test_servo_unsettled_search(tmp_path):
    coupled = quad("vref ref 0 0.6", "gfirst 0 inp inn ref 0.98n", "gsecond 0 inn inp ref -0.98n", "ifirst 0 inp 20p")
    assert_failed(tmp_path, servo_run(tmp_path, coupled, servo()), "not settled")
