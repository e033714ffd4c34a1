import math
import re

import pytest
from conftest import ROOT
from ngspice_run import SimulationError, figure, run

from sugrid import sizing

BENCHES = ROOT / "benches"
TYPICAL = "".join(f".lib {library} {section}\n" for library, section in [
    ("cornerMOSlv.lib", "mos_tt"), ("cornerHBT.lib", "hbt_typ"), ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ")])
START_FIGURES = ("started", "held", "t_start_us", "hold_error_pct")


def stand_in(*lines):
    return "\n".join([f".subckt bias_gen {' '.join(sizing.BIAS_PORTS)}", *lines, ".ends bias_gen", ""])


def bench_deck(bench, cell, header=""):
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    return f"{title}\n{header}.temp 27\n{cell}\n{body.replace('{vdd}', '1.2')}"


def measure(folder, bench, cell, *names, header=""):
    output = run(folder, bench_deck(bench, cell, header))
    return [figure(output, name) for name in names]


# ref_start

# The ramps end at 11 us and 1001 us, their start windows at 211 us and 1201 us, and the runs at
# 1311 us and 2301 us. The settling run that gives the operating point is 5 ms long, and the
# profile returns to its value at 0 s from 2.4 ms on, so that the operating point is that value.
def supply_following(*points):
    """itest from vdd in proportion to the supply, scaled by a profile of (us, uA) points."""
    points = [*points, (2399, points[-1][1]), (2400, points[0][1])]
    profile = " ".join(f"{time}u {current}" for time, current in points)
    # an independent source holds the profile and the B-source scales it by the supply; the
    # profile in volts is the current in uA
    return stand_in(f"iprofile 0 profile pwl({profile})", "rprofile profile 0 1",
                    "bitest vdd itest i = v(vdd) / 1.2 * v(profile) * 1e-6")


def start_figures(folder, *points):
    return dict(zip(START_FIGURES, measure(folder, "ref_start.sp", supply_following(*points), *START_FIGURES)))


@pytest.mark.parametrize("level, started", [(0.99, 0), (1.01, 1)])
def test_started_just_past_one_microampere(tmp_path, level, started):
    figures = start_figures(tmp_path, (0, level), (1210, level), (1220, 2.5))
    assert figures["started"] == started


SLOW_STARTS = {
    "10 us ramp": [(0, 0.5), (215, 0.5), (225, 2.5)],
    "1 ms ramp": [(0, 2.5), (215, 2.5), (225, 0.5), (1250, 0.5), (1260, 2.5)],
}


@pytest.mark.parametrize("points", SLOW_STARTS.values(), ids=SLOW_STARTS.keys())
def test_started_fails_on_either_ramp_alone(tmp_path, points):
    assert start_figures(tmp_path, *points)["started"] == 0


LATE_STARTS = {
    "10 us ramp": [(0, 0.5), (60, 0.5), (61, 2.5)],
    "1 ms ramp": [(0, 2.5), (215, 2.5), (225, 0.5), (1050, 0.5), (1051, 2.5)],
}


@pytest.mark.parametrize("points", LATE_STARTS.values(), ids=LATE_STARTS.keys())
def test_start_time_is_the_later_ramp(tmp_path, points):
    figures = start_figures(tmp_path, *points)
    assert figures["started"] == 1
    assert figures["t_start_us"] == pytest.approx(50, abs=1)


@pytest.mark.parametrize("factor, held", [(1.099, 1), (1.101, 0), (0.901, 1), (0.899, 0)])
def test_held_either_side_of_ten_percent(tmp_path, factor, held):
    figures = start_figures(tmp_path, (0, 2.5), (100, 2.5), (110, 2.5 * factor))
    assert figures["held"] == held
    assert figures["hold_error_pct"] == pytest.approx(100 * abs(factor - 1), rel=1e-3)


# Each step of 20 % lies after the window of one ramp only. The first run ends at 1311 us, before
# the step of the second case.
HOLD_STEPS = {
    "10 us ramp": [(0, 2.5), (300, 2.5), (301, 3.0), (400, 3.0), (401, 2.5)],
    "1 ms ramp": [(0, 2.5), (1400, 2.5), (1401, 3.0), (1500, 3.0), (1501, 2.5)],
}


@pytest.mark.parametrize("points", HOLD_STEPS.values(), ids=HOLD_STEPS.keys())
def test_held_fails_on_either_ramp_alone(tmp_path, points):
    figures = start_figures(tmp_path, *points)
    assert figures["held"] == 0
    assert figures["hold_error_pct"] == pytest.approx(20, rel=1e-3)


# ref_temp

def temperature_profile(points):
    """itest of 2.5 uA times one plus a profile of (C, fraction) points, zero at 27 C."""
    profile = ", ".join(f"{temperature}, {fraction}" for temperature, fraction in points)
    return stand_in(f"bitest vdd itest i = 2.5u * (1 + pwl(temper, {profile}))")


EXCURSIONS = {
    "hot high, cold low and larger": [(-40, -0.07), (27, 0), (125, 0.05)],
    "hot low, cold high and larger": [(-40, 0.07), (27, 0), (125, -0.05)],
    "hot high and larger, cold low": [(-40, -0.05), (27, 0), (125, 0.07)],
    "hot low and larger, cold high": [(-40, 0.05), (27, 0), (125, -0.07)],
    "peak inside the range": [(-40, 0), (27, 0), (80, 0.07), (125, 0)],
}


@pytest.mark.parametrize("points", EXCURSIONS.values(), ids=EXCURSIONS.keys())
def test_drift_is_the_larger_excursion(tmp_path, points):
    drift, = measure(tmp_path, "ref_temp.sp", temperature_profile(points), "drift_pct")
    assert drift == pytest.approx(7.0, rel=1e-3)


@pytest.mark.parametrize("percent", [7.99, 8.01])
def test_drift_either_side_of_eight_percent(tmp_path, percent):
    points = [(-40, 0), (27, 0), (125, percent / 100)]
    drift, = measure(tmp_path, "ref_temp.sp", temperature_profile(points), "drift_pct")
    assert drift == pytest.approx(percent, rel=1e-4)
    assert (drift > 8) == (percent > 8)


# ref_line

@pytest.mark.parametrize("sign", [1, -1])
def test_line_figures_against_hand_calculation(tmp_path, sign):
    current_slope = sign * 0.05
    vcm_slope = sign * 0.02
    cell = stand_in(f"bitest vdd itest i = 2.5u * (1 + {current_slope} * (v(vdd) - 1.2))",
                    f"bvcm vcm vss v = 0.6 + {vcm_slope} * (v(vdd) - 1.2)")

    def current(supply):
        return 2.5e-6 * (1 + current_slope * (supply - 1.2))

    itest_line, vcm_line = measure(tmp_path, "ref_line.sp", cell, "itest_line_pct_per_v", "vcm_line_mv_per_v")
    assert itest_line == pytest.approx(100 * abs(current(1.4) - current(1.1)) / current(1.1) / 0.3, rel=0.01)
    assert vcm_line == pytest.approx(1000 * abs(vcm_slope), rel=0.01)


# Each output takes a current of its own, sourced or sunk as the cell does, so a swapped sign or
# figure shows.
def test_operating_point_outputs_and_their_signs(tmp_path):
    cell = stand_in("iitest vdd itest 2.5u", "ivcm vdd vcm 2.5u", "rvcm vcm vss 240k",
                    "iota_tail vdd ota_tail 1.3u", "icmfb_tail vdd cmfb_tail 1.2u", "iota_start ota_start vss 1.1u",
                    "iservo_nbias vdd servo_nbias 20n", "iservo_pbias servo_pbias vss 1n", "vva va vss 0.7",
                    "vvb vb vss 0.6985")
    expected = {"itest_ua": 2.5, "vcm_v": 0.6, "ota_tail_ua": 1.3, "cmfb_tail_ua": 1.2, "ota_start_ua": 1.1,
                "servo_nbias_na": 20, "servo_pbias_na": 1, "idd_ua": 2.5 + 2.5 + 1.3 + 1.2 + 0.02, "offset_mv": 1.5}
    found = measure(tmp_path, "ref_line.sp", cell, *expected)
    assert found == pytest.approx(list(expected.values()), rel=1e-4)


# a missing itest

@pytest.mark.parametrize("bench", ["ref_start.sp", "ref_temp.sp", "ref_line.sp"])
def test_unconnected_itest_fails(tmp_path, bench):
    with pytest.raises(SimulationError):
        run(tmp_path, bench_deck(bench, stand_in("rsupply vdd vss 1meg")))


# The resistor keeps a path from itest to vss once vitest is gone, so the circuit still solves and
# only the trace is missing.
@pytest.mark.parametrize("bench, name", [
    ("ref_start.sp", "started"),
    ("ref_start.sp", "held"),
    ("ref_start.sp", "t_start_us"),
    ("ref_start.sp", "hold_error_pct"),
    ("ref_temp.sp", "drift_pct"),
    ("ref_line.sp", "itest_ua"),
    ("ref_line.sp", "itest_line_pct_per_v"),
])
def test_missing_itest_trace_fails(tmp_path, bench, name):
    cell = stand_in("bitest vdd itest i = v(vdd) / 1.2 * 2.5u", "ritest itest vss 240k")
    deck, removed = re.subn(r"^vitest .*\n", "", bench_deck(bench, cell), flags=re.MULTILINE)
    assert removed == 1

    with pytest.raises(SimulationError):
        figure(run(tmp_path, deck), name)


# reading the printed figures

@pytest.mark.parametrize("text", [
    "",
    "started = 1x\n",
    "started =\n",
    "started = one\n",
    "started = nan\n",
    "started = 1\nstarted = 1\n",
    "started = 1 0\n",
])
def test_garbled_figure_is_refused(text):
    with pytest.raises(SimulationError):
        figure(text, "started")


def test_figure_is_read():
    assert figure("No. of Data Rows : 2315\nstarted = 1\nheld = 1\nngspice-45 done\n", "held") == 1


# the schematic at tt against the design values

def test_schematic_at_tt_against_design(tmp_path, built):
    cell = f".include {(built / 'spice' / 'bias_gen.spice').resolve()}"
    itest_ua, vcm_v = measure(tmp_path, "ref_line.sp", cell, "itest_ua", "vcm_v", header=TYPICAL)
    assert itest_ua == pytest.approx(1e6 * sizing.ptat_current(), rel=0.05)
    assert vcm_v == pytest.approx(sizing.ptat_current() * sizing.vcm_resistance(), rel=0.05)


# ref_loop on a stand-in of the instances whose loop is two poles

def two_pole_loop(gain, first_hz, second_hz):
    """Stand-ins of the six instances of bias_gen: the pair drives pgate with the first pole, and the
    core answers on vb with the second, so the loop gain is gain over two poles."""
    first_ohm, second_ohm = 1e6, 1e4
    amplifier = gain / 100 / first_ohm
    return "\n".join([
        ".subckt bias_gen_core vdd vss va vb amirror pgate atail nref vcm itest ota_tail ota_start cmfb_tail",
        "iitest vdd itest 2.5u",
        f"gcore vb 0 pgate 0 {100 / second_ohm}",
        f"rcore vb 0 {second_ohm}",
        f"ccore vb 0 {1 / (2 * 3.141592653589793 * second_hz * second_ohm)}",
        "rva va 0 1k",
        "xmsu4 vss vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1",
        ".ends bias_gen_core",
        ".subckt bias_gen_pair amirror pgate va vb atail vss",
        f"gpair 0 pgate vb va {amplifier}",
        f"rpair pgate 0 {first_ohm}",
        f"cpair pgate 0 {1 / (2 * 3.141592653589793 * first_hz * first_ohm)}",
        "ramirror amirror 0 1meg",
        "ratail atail 0 1meg",
        ".ends bias_gen_pair",
        ".subckt bias_gen_divider vdd vss nref servo_nbias servo_pbias",
        "rnref nref vss 1meg",
        ".ends bias_gen_divider",
        ".subckt bias_gen_hbt va vr vss",
        "rvr vr vss 1meg",
        ".ends bias_gen_hbt",
        ".subckt bias_gen_res vb vr vss",
        "rvr vr vss 1meg",
        ".ends bias_gen_res",
        ".subckt bias_gen_vcm vcm vss",
        "rvcm vcm vss 1meg",
        ".ends bias_gen_vcm",
        "",
    ])


def two_pole_margin(gain, first_hz, second_hz):
    """Crossover in Hz and phase margin in degrees of gain / ((1 + s / p1)(1 + s / p2)), by bisection."""
    def magnitude(frequency):
        return gain / math.hypot(1, frequency / first_hz) / math.hypot(1, frequency / second_hz)

    low, high = first_hz, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    phase = math.degrees(math.atan(crossover / first_hz) + math.atan(crossover / second_hz))
    return crossover, 180 - phase


@pytest.mark.parametrize("gain, first_hz, second_hz", [(1000, 1e3, 1e6), (1000, 1e3, 3e5), (300, 100, 2e5)])
def test_loop_margin_against_two_poles(tmp_path, gain, first_hz, second_hz):
    crossover, margin = two_pole_margin(gain, first_hz, second_hz)
    dc_gain_db, crossover_khz, pm_deg = measure(tmp_path, "ref_loop.sp", two_pole_loop(gain, first_hz, second_hz),
                                                "dc_gain_db", "crossover_khz", "pm_deg", header=TYPICAL)
    assert dc_gain_db == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert crossover_khz == pytest.approx(crossover / 1e3, rel=0.01)
    assert pm_deg == pytest.approx(margin, abs=1)


@pytest.mark.parametrize("gain, first_hz, second_hz", [(0.5, 1e3, 1e6), (1e6, 1e5, 1e8)])
def test_loop_without_crossover_in_the_sweep_fails(tmp_path, gain, first_hz, second_hz):
    with pytest.raises(SimulationError):
        measure(tmp_path, "ref_loop.sp", two_pole_loop(gain, first_hz, second_hz), "pm_deg", header=TYPICAL)
