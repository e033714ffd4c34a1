import math

import pytest

from sugrid import prims, sizing

CIN = 1.0e-12
CRB = 0.05e-12


# eq. (8) at |A| = 300, -60 degrees, with Cin = 1 pF and Crb = 50 fF:
# CT = 2.5 + 2 + 0.05 + 1 + 0.05 = 5.6 pF and CT / (|A| CFB) = 5.6 / 15 = 0.373333, so
# 1 + CT / (A CFB) = 1 + 0.373333 (cos 60 + j sin 60) = 1.186667 + 0.323316 j, of magnitude 1.229924,
# and G = 50 / (1.186667 + 0.323316 j) = 39.2232 - 10.6866 j, |G| = 40.6529, 18.69 % low.
# The magnitude form is 50 (1 - 0.373333) = 31.3333, 37.33 % low.
def test_total_capacitance_against_hand():
    assert sizing.total_capacitance(CIN, CRB) == pytest.approx(5.6e-12)


def test_open_loop_gain_from_magnitude_and_phase():
    gain = sizing.open_loop_gain(300, -60)
    assert gain.real == pytest.approx(150.0)
    assert gain.imag == pytest.approx(-259.8076)


def test_exact_gain_against_hand():
    closed = sizing.closed_loop_gain(sizing.open_loop_gain(300, -60), CIN, CRB)
    assert closed.real == pytest.approx(39.2232, abs=1e-4)
    assert closed.imag == pytest.approx(-10.6866, abs=1e-4)
    assert abs(closed) == pytest.approx(40.6529, abs=1e-4)
    assert sizing.gain_error(closed) == pytest.approx(0.186942, abs=1e-6)


def test_exact_gain_takes_a_complex_number():
    gain = complex(150.0, -259.8076211353316)
    assert sizing.closed_loop_gain(gain, CIN, CRB) == pytest.approx(
        sizing.closed_loop_gain(sizing.open_loop_gain(300, -60), CIN, CRB))


def test_magnitude_form_against_hand():
    paper = sizing.paper_gain(sizing.open_loop_gain(300, -60), CIN, CRB)
    assert paper == pytest.approx(31.3333, abs=1e-4)
    assert sizing.gain_error(paper) == pytest.approx(0.373333, abs=1e-6)


# At -90 degrees 1 + CT / (A CFB) = 1 + 0.373333 j, so |G| = 50 / 1.067416 = 46.8421, 6.32 % low, while
# the magnitude form still gives 37.33 % low.
def test_magnitude_form_overstates_the_loss_near_minus_90_degrees():
    gain = sizing.open_loop_gain(300, -90)
    assert sizing.gain_error(sizing.closed_loop_gain(gain, CIN, CRB)) == pytest.approx(0.063158, abs=1e-6)
    assert sizing.gain_error(sizing.paper_gain(gain, CIN, CRB)) == pytest.approx(0.373333, abs=1e-6)


# a real A of 300 reduces eq. (8) to 50 / 1.373333 = 36.4078
def test_exact_gain_of_a_real_open_loop_gain():
    assert sizing.closed_loop_gain(300, CIN, CRB) == pytest.approx(36.4078, abs=1e-4)


def test_zero_parasitics_give_the_paper_total():
    assert sizing.total_capacitance(0, 0) == pytest.approx(4.55e-12)
    assert sizing.total_capacitance(0, 0, parasitic=0) == pytest.approx(2.55e-12)


# 10 / (2 pi 20e3 50e-15) = 1.591549e9
def test_least_rb_against_hand():
    assert sizing.least_rb() == pytest.approx(1.591549e9, rel=1e-6)
    assert sizing.least_rb(10e3, 100e-15) == pytest.approx(1.591549e9, rel=1e-6)


def test_recycling_gain_against_hand():
    assert sizing.recycling_gain() == 2.0
    assert sizing.recycling_gain(5) == 3.0


# gm_ref = 30 uS, c_ref = 0.4 pF, K = 3: 30e-6 / (2 pi 4 0.4e-12) = 2.984155 MHz
GM_REF = 30e-6
C_REF = 0.4e-12


def test_mirror_pole_against_hand():
    assert sizing.mirror_pole(GM_REF, C_REF, 3) == pytest.approx(2.984155e6, rel=1e-6)


# paper bound at GBW = 1 MHz: 30e-6 / (2 pi 0.4e-12 3e6) - 1 = 3.978874 - 1 = 2.978874
def test_paper_bound_against_hand():
    assert sizing.largest_ratio_paper(GM_REF, C_REF, 1e6) == pytest.approx(2.978874, rel=1e-6)


def test_paper_bound_just_past_k_3():
    assert sizing.largest_ratio_paper(GM_REF, C_REF, 1.0e6) < 3
    assert sizing.largest_ratio_paper(GM_REF, C_REF, 0.99e6) > 3


def test_paper_bound_puts_the_pole_at_3_gbw():
    largest = sizing.largest_ratio_paper(GM_REF, C_REF, 1e6)
    assert sizing.mirror_pole(GM_REF, C_REF, largest) == pytest.approx(3e6)
    assert sizing.mirror_pole(GM_REF, C_REF, largest * 1.001) < 3e6
    assert sizing.mirror_pole(GM_REF, C_REF, largest * 0.999) > 3e6


# at GBW = 8 MHz no K above 1 meets the paper's bound: 30e-6 / (2 pi 0.4e-12 24e6) - 1 = -0.502641
def test_paper_bound_below_one():
    assert sizing.largest_ratio_paper(GM_REF, C_REF, 8e6) == pytest.approx(-0.502641, rel=1e-5)


# crossover at GBW = 8 MHz and CT = 5.6 pF: 50 / 5600 8e6 = 71.4286 kHz; ten times that gives
# 30e-6 / (2 pi 0.4e-12 714.286e3) - 1 = 16.711269 - 1 = 15.711269
def test_crossover_bound_against_hand():
    assert sizing.loop_crossover(8e6, 5.6e-12) == pytest.approx(71428.57, rel=1e-6)
    assert sizing.largest_ratio_crossover(GM_REF, C_REF, 8e6, 5.6e-12) == pytest.approx(15.711269, rel=1e-6)
    assert sizing.largest_ratio_crossover(GM_REF, C_REF, 8e6, 5.6e-12, multiple=1) == pytest.approx(
        166.11269, rel=1e-6)


def test_crossover_bound_puts_the_pole_at_its_multiple():
    largest = sizing.largest_ratio_crossover(GM_REF, C_REF, 8e6, 5.6e-12)
    crossover = sizing.loop_crossover(8e6, 5.6e-12)
    assert sizing.mirror_pole(GM_REF, C_REF, largest) == pytest.approx(sizing.CROSSOVER_MULTIPLE * crossover)
    assert sizing.mirror_pole(GM_REF, C_REF, largest * 1.001) < sizing.CROSSOVER_MULTIPLE * crossover
    assert sizing.mirror_pole(GM_REF, C_REF, largest * 0.999) > sizing.CROSSOVER_MULTIPLE * crossover


# bad inputs

@pytest.mark.parametrize("options, name", [
    ({"sensor": 0}, "C0"),
    ({"sensor": -2.5e-12}, "C0"),
    ({"feedback": 0}, "CFB"),
    ({"feedback": float("nan")}, "CFB"),
    ({"parasitic": -1e-15}, "Cpar"),
    ({"parasitic": float("inf")}, "Cpar"),
    ({"input_capacitance": -1e-15}, "Cin"),
    ({"rb_capacitance": -1e-15}, "Crb"),
    ({"rb_capacitance": "50f"}, "Crb"),
    ({"input_capacitance": True}, "Cin"),
])
def test_bad_capacitance_fails(options, name):
    arguments = {"input_capacitance": CIN, "rb_capacitance": CRB} | options
    for function in (sizing.total_capacitance, lambda **given: sizing.closed_loop_gain(300, **given),
                     lambda **given: sizing.paper_gain(300, **given)):
        with pytest.raises(prims.SizeError, match=name):
            function(**arguments)


@pytest.mark.parametrize("gain", [float("nan"), float("inf"), complex(float("nan"), 0), complex(0, float("inf")),
                                  0, 0j, "300", None, True])
def test_bad_open_loop_gain_fails(gain):
    with pytest.raises(prims.SizeError, match="open-loop gain A"):
        sizing.closed_loop_gain(gain, CIN, CRB)
    with pytest.raises(prims.SizeError, match="open-loop gain A"):
        sizing.paper_gain(gain, CIN, CRB)


@pytest.mark.parametrize("magnitude, phase, name", [
    (0, -60, "magnitude"), (-300, -60, "magnitude"), (float("inf"), -60, "magnitude"),
    (300, float("nan"), "phase"), (300, "-60", "phase"),
])
def test_bad_magnitude_or_phase_fails(magnitude, phase, name):
    with pytest.raises(prims.SizeError, match=name):
        sizing.open_loop_gain(magnitude, phase)


@pytest.mark.parametrize("closed", [float("nan"), 0, "40"])
def test_bad_closed_loop_gain_fails(closed):
    with pytest.raises(prims.SizeError, match="closed-loop gain"):
        sizing.gain_error(closed)


@pytest.mark.parametrize("frequency, feedback, name", [(0, 50e-15, "f0"), (-20e3, 50e-15, "f0"),
                                                       (float("inf"), 50e-15, "f0"), (20e3, 0, "CFB"),
                                                       (20e3, -50e-15, "CFB")])
def test_bad_rb_input_fails(frequency, feedback, name):
    with pytest.raises(prims.SizeError, match=name):
        sizing.least_rb(frequency, feedback)


@pytest.mark.parametrize("ratio", [1, 1.0, 0.5, 0, -3, float("nan"), float("inf"), "3"])
def test_mirror_ratio_must_exceed_one(ratio):
    with pytest.raises(prims.SizeError, match="mirror ratio K"):
        sizing.recycling_gain(ratio)
    with pytest.raises(prims.SizeError, match="mirror ratio K"):
        sizing.mirror_pole(GM_REF, C_REF, ratio)


def test_mirror_ratio_just_above_one_is_taken():
    assert sizing.recycling_gain(1.000001) == pytest.approx(1.0000005)


@pytest.mark.parametrize("gm_ref, c_ref, name", [(0, C_REF, "gm_ref"), (-GM_REF, C_REF, "gm_ref"),
                                                 (float("nan"), C_REF, "gm_ref"), (GM_REF, 0, "c_ref"),
                                                 (GM_REF, -C_REF, "c_ref")])
def test_bad_mirror_device_fails(gm_ref, c_ref, name):
    with pytest.raises(prims.SizeError, match=name):
        sizing.mirror_pole(gm_ref, c_ref, 3)
    with pytest.raises(prims.SizeError, match=name):
        sizing.largest_ratio_paper(gm_ref, c_ref, 8e6)
    with pytest.raises(prims.SizeError, match=name):
        sizing.largest_ratio_crossover(gm_ref, c_ref, 8e6, 5.6e-12)


@pytest.mark.parametrize("gbw", [0, -8e6, float("inf")])
def test_bad_gbw_fails(gbw):
    with pytest.raises(prims.SizeError, match="GBW"):
        sizing.largest_ratio_paper(GM_REF, C_REF, gbw)
    with pytest.raises(prims.SizeError, match="GBW"):
        sizing.largest_ratio_crossover(GM_REF, C_REF, gbw, 5.6e-12)


# CT contains CFB, so a CT of CFB or less is an error
@pytest.mark.parametrize("total", [50e-15, 10e-15, 0, float("nan")])
def test_total_capacitance_must_exceed_cfb(total):
    with pytest.raises(prims.SizeError, match="CT"):
        sizing.loop_crossover(8e6, total)


@pytest.mark.parametrize("multiple", [0, -10, float("nan")])
def test_bad_crossover_multiple_fails(multiple):
    with pytest.raises(prims.SizeError, match="multiple"):
        sizing.largest_ratio_crossover(GM_REF, C_REF, 8e6, 5.6e-12, multiple=multiple)


def test_crossover_just_above_cfb_is_taken():
    assert math.isfinite(sizing.loop_crossover(8e6, 50.001e-15))
