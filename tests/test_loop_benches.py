import cmath
import dataclasses
import math
import re

import bench_run
import pytest
from bench_run import assert_failed, passed
from conftest import ROOT

from sugrid import cli, sizing

LOOP_BENCH = ROOT / "benches" / "cvc_loop.sp"
CM_BENCH = ROOT / "benches" / "cm_loop.sp"
# the sign-off configuration, whose include holds the rows loop_pm, loop_match, cm_loop_pm and cm_match
LIMITS = ROOT / "signoff" / "cvc.toml"
VCM = 0.6

# sensor model and loads of both testbenches
C0 = 2.5e-12
CPAR = 2e-12
LOAD = 2e-12

# the sweep of both testbenches, ac dec 100 1k 1g
SWEEP = [1e3 * 10 ** (step / 100) for step in range(601)]


@dataclasses.dataclass
class Loop:
    """Stand-ins of ideal elements for cvc_amp, cvc_cfb, cvc_rb and in_servo, and their loop gains by hand.

    The amplifier is a transconductance on inp - inn behind a pole (pole_hz), into ro on each output. Its
    common mode is held by sinks of gs on cmfb_in and a sense stage of gain gain_dda on the sum of the outputs
    against VCM, behind a pole (dda_hz), which drives cmfb_out through rout; cmfb_in carries cg. The servo
    stand-in ties each input to VCM through rs, so that the inputs settle within the transient operating
    point of the testbenches. A cvc stand-in may carry a series trap (ohm, henry, farad) from each output to
    vss. Where saturation is given, each output current saturates at that many amperes.
    """

    gm: float = 176e-6
    pole_hz: float = 333e3
    ro: float = 10e6
    cf: float = 50e-15
    rb: float = 1e12
    rs: float = 10e6
    extra_load: float = 0.0
    gs: float = 19e-6
    gain_dda: float = 1.0
    rd: float = 1e3
    dda_hz: float = 30e6
    rout: float = 50e3
    cg: float = 1e-12
    trap: tuple = ()
    saturation: float = 0.0

    def load(self, frequency):
        """Admittance from each output to ground, the feedback network apart."""
        s = 2j * math.pi * frequency
        load = 1 / self.ro + s * (LOAD + self.extra_load)
        if self.trap:
            resistance, inductance, capacitance = self.trap
            load += 1 / (resistance + s * inductance + 1 / (s * capacitance))
        return load

    def admittances(self, frequency):
        s = 2j * math.pi * frequency
        feedback = s * self.cf + 1 / self.rb
        node = s * (C0 + CPAR) + 1 / self.rs
        output = self.load(frequency) + feedback * node / (node + feedback)
        return s, feedback, node, output

    def differential(self, frequency):
        """Return ratio of the output transconductance, for a test current into outp and out of outn."""
        _, feedback, node, output = self.admittances(frequency)
        return 2 * self.gm / (1 + 1j * frequency / self.pole_hz) * feedback / (node + feedback) / output

    def common(self, frequency):
        """Return ratio of the sense stage, through rout and cg, the sinks and both outputs."""
        s, _, _, output = self.admittances(frequency)
        dda = 1 + 1j * frequency / self.dda_hz
        return 2 * self.gain_dda * self.gs / (dda * output * (1 + s * self.rout * self.cg))

    def gain(self, frequency):
        """(outp - outn) / vs with the sensor model."""
        s, feedback, node, _ = self.admittances(frequency)
        transconductance = self.gm / (1 + 1j * frequency / self.pole_hz)
        load = self.load(frequency) + feedback
        return s * C0 / (load * (node + feedback) / (2 * transconductance - feedback) + feedback)

    def response(self, frequency):
        """Output common mode for the current into each output."""
        _, _, _, output = self.admittances(frequency)
        return 1 / (output * (1 + self.common(frequency)))

    def amplifier(self, name="cvc_amp", sense=1, reference=0.0, pbias=None):
        bias = f"vpbias pbias vdd {pbias}" if pbias is not None else "rpbias pbias vss 1meg"
        plus, minus = ("inp", "inn") if sense > 0 else ("inn", "inp")
        return "\n".join([
            f".subckt {name} {' '.join(sizing.AMPLIFIER_PORTS)}",
            f"vcm vcm vss {VCM}", "rnbias nbias vss 1meg", bias, "ritest itest vss 1meg",
            f"gfirst vss first {plus} {minus} 1m", "rfirst first vss 1k",
            f"cfirst first vss {1 / (2 * math.pi * 1e3 * self.pole_hz):.6e}",
            *self.outputs(),
            f"rp outp vcm {self.ro:.6e}", f"rn outn vcm {self.ro:.6e}",
            f"gsinkp outp vss cmfb_in vss {self.gs:.6e}", f"gsinkn outn vss cmfb_in vss {self.gs:.6e}",
            f"vreference reference vcm {reference}",
            f"gsensep vss dda outp reference {self.gain_dda / self.rd:.6e}",
            f"gsensen vss dda outn reference {self.gain_dda / self.rd:.6e}",
            f"rdda dda vss {self.rd:.6e}", f"cdda dda vss {1 / (2 * math.pi * self.rd * self.dda_hz):.6e}",
            "edda drive vss dda vss 1", f"rdrive drive cmfb_out {self.rout:.6e}",
            f"cgate cmfb_in vss {self.cg:.6e}", f".ends {name}", ""])

    def outputs(self):
        if not self.saturation:
            return [f"gp vcm outp first vss {self.gm:.6e}", f"gn vcm outn vss first {self.gm:.6e}"]
        ratio = f"{self.gm:.6e} * v(first) / {self.saturation:.6e}"
        return [f"bp vcm outp i = {self.saturation:.6e} * tanh({ratio})",
                f"bn vcm outn i = -{self.saturation:.6e} * tanh({ratio})"]

    def feedback(self):
        return "\n".join([".subckt cvc_cfb inp outn inn outp vss", f"cfbp inp outn {self.cf:.6e}",
                          f"cfbn inn outp {self.cf:.6e}", ".ends cvc_cfb", ""])

    def resistors(self):
        return "\n".join([".subckt cvc_rb inp outn inn outp vcm vss", f"rbp inp outn {self.rb:.6e}",
                          f"rbn inn outp {self.rb:.6e}", ".ends cvc_rb", ""])

    def inputs(self, shifts):
        """Each input on rs to VCM plus its shift in volts."""
        plus, minus = shifts
        return [f"vshiftp restp vcm {plus}", f"vshiftn restn vcm {minus}", f"rsp inp restp {self.rs:.6e}",
                f"rsn inn restn {self.rs:.6e}"]

    def servo(self, shifts=(0, 0)):
        return "\n".join([f".subckt in_servo {' '.join(sizing.SERVO_PORTS)}", *self.inputs(shifts), ".ends in_servo",
                          ""])

    def top(self, amplifier="cvc_amp", shifts=(0, 0)):
        """The cvc stand-in, its own copy of the loop on the amplifier named."""
        lines = [f".subckt cvc {' '.join(sizing.CVC_PORTS)}",
                 f"xamp vdd vss inp inn outp outn cmfb cmfb nbias pbias vcm itest {amplifier}",
                 f"cfbp inp outn {self.cf:.6e}", f"cfbn inn outp {self.cf:.6e}",
                 f"rbp inp outn {self.rb:.6e}", f"rbn inn outp {self.rb:.6e}", *self.inputs(shifts)]
        if self.extra_load:
            lines += [f"cextrap outp vss {self.extra_load:.6e}", f"cextran outn vss {self.extra_load:.6e}"]
        if self.trap:
            resistance, inductance, capacitance = self.trap
            for side in ("p", "n"):
                lines += [f"rtrap{side} out{side} trap{side}r {resistance:.6e}",
                          f"ltrap{side} trap{side}r trap{side}c {inductance:.6e}",
                          f"ctrap{side} trap{side}c vss {capacitance:.6e}"]
        return "\n".join([*lines, ".ends cvc", ""])


def cells(loop, cell=None, amplifier=None, servo=None):
    """All five stand-ins in one netlist: the loop's cells and a cvc of the same loop, or the cvc given."""
    own = amplifier or loop.amplifier()
    return "\n".join([own, loop.feedback(), loop.resistors(), servo or loop.servo(), cell or loop.top()])


def differing(loop, other):
    """The cells of loop beside a cvc of the loop other, on an amplifier of its own."""
    return cells(loop, other.amplifier("cvc_amp_copy") + other.top("cvc_amp_copy"))


def sim(folder, bench, netlist):
    return bench_run.run(folder, bench, netlist, "cvc", LIMITS)


def refused(folder, bench, netlist, capsys):
    """sugrid sim of a bench that cannot start: its exit status and what it printed on stderr."""
    path = folder / "cvc.spice"
    path.write_text(netlist)
    code = cli.main(["sim", str(bench), "--netlist", str(path), "--limits", str(LIMITS), "--out",
                     str(folder / "sim"), "--jobs", "1", "--spice", str(folder / "spice")])
    return code, capsys.readouterr().err


# hand values

def crossing(loop_gain, low=20e3, high=1e9):
    assert abs(loop_gain(low)) > 1 > abs(loop_gain(high))
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle)) > 1 else (low, middle)
    return low


def margin(loop_gain):
    """Crossover in kHz and phase margin in degrees."""
    crossover = crossing(loop_gain)
    return crossover / 1e3, 180 + math.degrees(cmath.phase(loop_gain(crossover)))


def hand_match(first, second, low, high):
    """Largest |difference in dB| of two responses over the sweep points from low to high."""
    return max(abs(20 * math.log10(abs(first(frequency)) / abs(second(frequency))))
               for frequency in SWEEP if low <= frequency <= high)


def tuned(make, target, low, high, measure):
    """The parameter between low and high at which measure(make(parameter)) equals target, by bisection."""
    rising = measure(make(high)) > measure(make(low))
    for _ in range(100):
        middle = math.sqrt(low * high)
        if (measure(make(middle)) > target) is rising:
            high = middle
        else:
            low = middle
    return make(math.sqrt(low * high))


def differential_margin(loop):
    return margin(loop.differential)[1]


def common_margin(loop):
    return margin(loop.common)[1]


def assert_loop(figures, loop_gain):
    kilohertz, degrees = margin(loop_gain)
    assert figures["pm_deg"] == pytest.approx(degrees, abs=1)
    assert figures["fc_khz"] == pytest.approx(kilohertz, rel=0.01)


# stand-in loops

# At 200 kOhm the output conductance of the amplifier is comparable to its load at the crossover,
# so neither injection alone reads the loop gain: the current injection alone crosses at 1.31 MHz
# with 51.1 deg, and the voltage injection alone does not cross unity in the sweep.
LOW_RO = Loop(gm=1e-3, ro=200e3, pole_hz=1e6)


def test_differential_margin_against_hand(tmp_path):
    figures = passed(sim(tmp_path, LOOP_BENCH, cells(LOW_RO)))
    assert_loop(figures, LOW_RO.differential)
    assert figures["match_db"] == pytest.approx(0, abs=1e-4)
    for name in ("in_cm_shift_mv", "out_cm_shift_mv", "cvc_in_cm_shift_mv", "cvc_out_cm_shift_mv"):
        assert figures[name] == pytest.approx(0, abs=0.05)


# At 50 kOhm into 1 pF the strap is loaded as much as it is driven near the crossover: the current
# injection alone crosses at 3.78 MHz, and the voltage injection alone does not cross unity.
def test_common_margin_against_hand(tmp_path):
    loop = Loop()
    figures = passed(sim(tmp_path, CM_BENCH, cells(loop)))
    assert_loop(figures, loop.common)
    assert figures["match_db"] == pytest.approx(0, abs=1e-4)
    for name in ("in_cm_shift_mv", "out_cm_shift_mv", "cvc_in_cm_shift_mv", "cvc_out_cm_shift_mv"):
        assert figures[name] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("bench, knob, low, high, margin, degrees, meets", [
    (LOOP_BENCH, "pole_hz", 100e3, 10e6, differential_margin, 49.5, "no"),
    (LOOP_BENCH, "pole_hz", 100e3, 10e6, differential_margin, 50.5, "yes"),
    (CM_BENCH, "dda_hz", 3e6, 300e6, common_margin, 44.5, "no"),
    (CM_BENCH, "dda_hz", 3e6, 300e6, common_margin, 45.5, "yes"),
])
def test_margin_either_side_of_the_limit(tmp_path, bench, knob, low, high, margin, degrees, meets):
    loop = tuned(lambda hertz: Loop(**{knob: hertz}), degrees, low, high, margin)
    assert margin(loop) == pytest.approx(degrees, abs=1e-3)

    result = sim(tmp_path, bench, cells(loop))
    figures = passed(result)
    assert figures["pm_deg"] == pytest.approx(degrees, abs=0.1)
    assert result.meets["pm_deg"] == meets


# no crossover

# 2 uS leaves the differential loop gain near 0.16 at 20 kHz, and 2 S behind a pole at 1 THz
# crosses unity near 3.5 GHz
@pytest.mark.parametrize("loop, reason", [
    (Loop(gm=2e-6), "the loop gain is below 1 at 20 kHz so there is no crossover above it"),
    (Loop(gm=2, pole_hz=1e12), "no crossover between 20 kHz and 1 GHz"),
])
def test_no_differential_crossover(tmp_path, loop, reason):
    assert_failed(sim(tmp_path, LOOP_BENCH, cells(loop)), f"cvc_loop: {reason}")


# 0.1 uS of sinks leaves the common-mode loop gain near 0.7 at 20 kHz, and 1 S with the sense
# stage and the strap at 1 THz crosses unity near 80 GHz
@pytest.mark.parametrize("loop, reason", [
    (Loop(gs=0.1e-6), "the loop gain is below 1 at 20 kHz so there is no crossover above it"),
    (Loop(gs=1, dda_hz=1e12, rout=1, cg=0.16e-12), "no crossover between 20 kHz and 1 GHz"),
])
def test_no_common_crossover(tmp_path, loop, reason):
    assert_failed(sim(tmp_path, CM_BENCH, cells(loop)), f"cm_loop: {reason}")


# |T| of 0.98 and 1.02 at 20 kHz, and crossovers at 0.98 GHz and 1.02 GHz behind poles at 1 THz
def scaled(loop, gain, value, frequency):
    """The loop with its loop gain scaled to the magnitude value at frequency."""
    return tuned(lambda factor: dataclasses.replace(loop, **{gain: getattr(loop, gain) * factor}), value, 1e-6, 1e6,
                 lambda cell: abs(getattr(cell, "differential" if gain == "gm" else "common")(frequency)))


@pytest.mark.parametrize("bench, loop, gain", [
    (LOOP_BENCH, Loop(), "gm"),
    (CM_BENCH, Loop(), "gs"),
    (LOOP_BENCH, Loop(pole_hz=1e12), "gm"),
    (CM_BENCH, Loop(dda_hz=1e12, rout=1, cg=0.16e-12), "gs"),
])
@pytest.mark.parametrize("inside", [True, False])
def test_crossover_at_the_ends_of_the_range(tmp_path, bench, loop, gain, inside):
    low_end = loop.pole_hz < 1e12 and loop.dda_hz < 1e12
    if low_end:
        cell = scaled(loop, gain, 1.02 if inside else 0.98, 20e3)
        reason = "the loop gain is below 1 at 20 kHz so there is no crossover above it"
    else:
        cell = scaled(loop, gain, 1, 0.98e9 if inside else 1.02e9)
        reason = "no crossover between 20 kHz and 1 GHz"
    result = sim(tmp_path, bench, cells(cell))
    if not inside:
        assert_failed(result, f"{bench.stem}: {reason}")
        return
    loop_gain = cell.differential if gain == "gm" else cell.common
    crossover = crossing(loop_gain, 20e3, 1e9)
    assert passed(result)["fc_khz"] == pytest.approx(crossover / 1e3, rel=0.01)
    assert 0.97 < crossover / (20e3 if low_end else 0.98e9) < 1.03


# sense

# A reversed loop with a gain below 1 everywhere is stable, so its operating point is found and
# the sense is read at 1 kHz.
def test_differential_sense_reversed(tmp_path):
    loop = Loop(gm=5e-6)
    assert loop.differential(1e3).real > 0
    assert max(abs(loop.differential(frequency)) for frequency in SWEEP) < 1
    result = sim(tmp_path, LOOP_BENCH, cells(loop, amplifier=loop.amplifier(sense=-1)))
    assert_failed(result, "cvc_loop: the loop gain is not positive at 1 kHz so the feedback is positive")


def test_common_sense_reversed(tmp_path):
    loop = Loop(gs=-20e-9)
    assert loop.common(1e3).real < 0
    assert max(abs(loop.common(frequency)) for frequency in SWEEP) < 1
    assert_failed(sim(tmp_path, CM_BENCH, cells(loop)),
                  "cm_loop: the loop gain is not positive at 1 kHz so the feedback is positive")


# At full gain a reversed loop is unstable in the transient of the operating point. Its output
# currents are limited to 20 nA, so that a runaway stops at the limit; on ideal transconductances
# the run took over 20 minutes to fail.
@pytest.mark.parametrize("bench, cell", [
    (LOOP_BENCH, cells(Loop(saturation=20e-9), amplifier=Loop(saturation=20e-9).amplifier(sense=-1))),
    (CM_BENCH, cells(Loop(gs=-19e-6))),
])
def test_reversed_at_full_gain(tmp_path, bench, cell):
    result = sim(tmp_path, bench, cell)
    assert result.code == 1
    assert not result.figures


# missing or garbled cells

@pytest.mark.parametrize("bench", [LOOP_BENCH, CM_BENCH])
def test_missing_cell(tmp_path, capsys, bench):
    loop = Loop()
    code, error = refused(tmp_path, bench, cells(loop).replace(loop.top(), ""), capsys)
    assert code == 2
    assert "names cell cvc, and there is no netlist" in error


@pytest.mark.parametrize("bench", [LOOP_BENCH, CM_BENCH])
def test_garbled_cell_line(tmp_path, bench):
    loop = Loop()
    netlist = cells(loop).replace(f"gn vcm outn vss first {loop.gm:.6e}", "gn vcm outn vss first")
    assert_failed(sim(tmp_path, bench, netlist), "not enough parameters in line")


@pytest.mark.parametrize("bench", [LOOP_BENCH, CM_BENCH])
def test_amplifier_short_of_a_port(tmp_path, bench):
    loop = Loop()
    netlist = cells(loop).replace(f".subckt cvc_amp {' '.join(sizing.AMPLIFIER_PORTS)}",
                                  f".subckt cvc_amp {' '.join(sizing.AMPLIFIER_PORTS[:-1])}")
    result = sim(tmp_path, bench, netlist)
    assert result.code == 1
    assert not result.figures


def opened(amplifier, node):
    """The amplifier with its port node left unconnected inside, its elements on a node of their own."""
    header, body = amplifier.split("\n", 1)
    return header + "\n" + re.sub(rf"\b{node}\b", f"inside_{node}", body)


# the probe's node on the amplifier side carries nothing but the probe
@pytest.mark.parametrize("bench, nodes", [(LOOP_BENCH, ("outp", "outn")), (CM_BENCH, ("cmfb_out",))])
def test_probe_node_left_open(tmp_path, bench, nodes):
    loop = Loop()
    amplifier = loop.amplifier()
    for node in nodes:
        amplifier = opened(amplifier, node)
    result = sim(tmp_path, bench, cells(loop, amplifier=amplifier))
    assert result.code == 1
    assert not result.figures


# match of the closed-loop responses

def hand_gain_match(loop, other, kilohertz):
    return hand_match(loop.gain, other.gain, 20e3, 2e3 * kilohertz)


def hand_response_match(loop, other, kilohertz):
    return hand_match(loop.response, other.response, 0, 2e3 * kilohertz)


def gain_match(folder, other):
    loop = Loop()
    figures = passed(sim(folder, LOOP_BENCH, differing(loop, other)))
    assert_loop(figures, loop.differential)
    return figures["match_db"], hand_gain_match(loop, other, figures["fc_khz"])


def response_match(folder, other):
    loop = Loop()
    figures = passed(sim(folder, CM_BENCH, differing(loop, other)))
    assert_loop(figures, loop.common)
    return figures["match_db"], hand_response_match(loop, other, figures["fc_khz"])


# 45 fF puts the cvc 0.88 dB above the assembly at 20 kHz and 55 fF 0.80 dB below it, and the
# difference moves over the band as the loop gain falls
@pytest.mark.parametrize("farads, above", [(45e-15, True), (55e-15, False)])
def test_gain_match_in_both_orders(tmp_path, farads, above):
    loop, other = Loop(), Loop(cf=farads)
    assert (abs(other.gain(20e3)) > abs(loop.gain(20e3))) is above
    figure, hand = gain_match(tmp_path, other)
    assert figure == pytest.approx(hand, abs=1e-3)
    assert hand > 0.5


@pytest.mark.parametrize("decibels, meets", [(0.19, "yes"), (0.21, "no")])
@pytest.mark.parametrize("low, high", [(50.2e-15, 52e-15), (48e-15, 49.8e-15)])
def test_gain_match_either_side_of_the_limit(tmp_path, decibels, meets, low, high):
    loop = Loop()
    kilohertz = margin(loop.differential)[0]
    other = tuned(lambda farads: Loop(cf=farads), decibels, low, high,
                  lambda cell: hand_gain_match(loop, cell, kilohertz))
    result = sim(tmp_path, LOOP_BENCH, differing(loop, other))
    figures = passed(result)
    assert figures["match_db"] == pytest.approx(hand_gain_match(loop, other, figures["fc_khz"]), abs=1e-3)
    assert figures["match_db"] == pytest.approx(decibels, abs=2e-3)
    assert result.meets["match_db"] == meets


# Rb of 600 MOhm in the cvc takes its gain 14.4 dB down at 1 kHz and 0.15 dB at 20 kHz, and a
# trap at 50 MHz cuts its gain there and leaves the band below twice the crossover nearly alone.
@pytest.mark.parametrize("other", [Loop(rb=600e6), Loop(trap=(10, 1.0132e-3, 0.01e-12))])
def test_gain_match_inside_the_band(tmp_path, other):
    loop = Loop()
    figure, hand = gain_match(tmp_path, other)
    assert figure == pytest.approx(hand, abs=1e-3)
    assert hand_match(loop.gain, other.gain, 0, 2e9) > hand + 1


# 1.2 times the sinks of the assembly in the cvc takes its response 1.6 dB down at 1 kHz, and the
# reverse takes it as much up
@pytest.mark.parametrize("ratio, above", [(1.2, False), (1 / 1.2, True)])
def test_response_match_in_both_orders(tmp_path, ratio, above):
    loop, other = Loop(), Loop(gs=Loop().gs * ratio)
    assert (abs(other.response(1e3)) > abs(loop.response(1e3))) is above
    figure, hand = response_match(tmp_path, other)
    assert figure == pytest.approx(hand, abs=1e-3)
    assert hand > 1


@pytest.mark.parametrize("decibels, meets", [(0.19, "yes"), (0.21, "no")])
@pytest.mark.parametrize("low, high", [(1.0001, 1.1), (0.9, 0.9999)])
def test_response_match_either_side_of_the_limit(tmp_path, decibels, meets, low, high):
    loop = Loop()
    kilohertz = margin(loop.common)[0]
    other = tuned(lambda ratio: Loop(gs=loop.gs * ratio), decibels, low, high,
                  lambda cell: hand_response_match(loop, cell, kilohertz))
    result = sim(tmp_path, CM_BENCH, differing(loop, other))
    figures = passed(result)
    assert figures["match_db"] == pytest.approx(hand_response_match(loop, other, figures["fc_khz"]), abs=1e-3)
    assert figures["match_db"] == pytest.approx(decibels, abs=2e-3)
    assert result.meets["match_db"] == meets


# a trap at 200 MHz leaves the band up to twice the common-mode crossover nearly alone
def test_response_match_inside_the_band(tmp_path):
    loop, other = Loop(), Loop(trap=(10, 63.33e-6, 0.01e-12))
    figure, hand = response_match(tmp_path, other)
    assert figure == pytest.approx(hand, abs=1e-3)
    assert hand_match(loop.response, other.response, 0, 2e9) > hand + 1


# operating point

BENCHES = [LOOP_BENCH, CM_BENCH]


def guarded(bench, result, shift_mv):
    """The run meets the guard of 100 mV, or fails with its reason."""
    if shift_mv <= 100:
        passed(result)
    else:
        assert_failed(result, f"{bench.stem}: an input or the output common mode is more than 100 mV from VCM")


# The inputs rest on rs to VCM plus a shift of their own and on 1 TOhm to the outputs. The two
# shifts differ by 2 mV, in both orders. An amplifier of 1 mS on 100 kOhm holds the outputs 0.2 V
# apart for it and settles within the transient of the operating point; with 176 uS on 10 MOhm
# the difference settles through CFB with a time constant of rs CFB gm ro, near 0.9 ms.
@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("shifts_mv", [(99, 97), (97, 99), (101, 99), (99, 101)])
@pytest.mark.parametrize("copy", ["assembly", "cvc"])
def test_inputs_away_from_vcm(tmp_path, bench, shifts_mv, copy):
    loop = Loop(gm=1e-3, ro=100e3, pole_hz=1e6)
    volts = [shift / 1e3 * (loop.rb + loop.rs) / loop.rb for shift in shifts_mv]
    if copy == "assembly":
        netlist = cells(loop, servo=loop.servo(volts))
    else:
        netlist = cells(loop, cell=loop.top(shifts=volts))
    result = sim(tmp_path, bench, netlist)
    guarded(bench, result, max(shifts_mv))
    if max(shifts_mv) <= 100:
        name = "in_cm_shift_mv" if copy == "assembly" else "cvc_in_cm_shift_mv"
        assert result.figures[name] == pytest.approx(max(shifts_mv), abs=0.05)


# the sense stage of the common mode compares the outputs with VCM plus a shift, which the loop
# gain of 2 gs ro at DC passes to the outputs
@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("shift_mv", [99, 101])
@pytest.mark.parametrize("copy", ["assembly", "cvc"])
def test_outputs_away_from_vcm(tmp_path, bench, shift_mv, copy):
    loop = Loop()
    direct = 2 * loop.gain_dda * loop.gs * loop.ro
    volts = shift_mv / 1e3 * (1 + direct) / direct
    if copy == "assembly":
        netlist = cells(loop, amplifier=loop.amplifier(reference=volts))
    else:
        netlist = cells(loop, cell=loop.amplifier("cvc_amp_copy", reference=volts) + loop.top("cvc_amp_copy"))
    result = sim(tmp_path, bench, netlist)
    guarded(bench, result, shift_mv)
    if shift_mv <= 100:
        name = "out_cm_shift_mv" if copy == "assembly" else "cvc_out_cm_shift_mv"
        assert result.figures[name] == pytest.approx(shift_mv, abs=0.05)


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("room", [0.05, -0.05])
def test_pbias_against_vdd(tmp_path, bench, room):
    loop = Loop()
    result = sim(tmp_path, bench, cells(loop, amplifier=loop.amplifier(pbias=-room)))
    if room > 0:
        assert_loop(passed(result), loop.differential if bench == LOOP_BENCH else loop.common)
    else:
        assert_failed(result, f"{bench.stem}: pbias sits above vdd in the false state of the servo bias")
