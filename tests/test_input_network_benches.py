import math
import pathlib

import pytest
from conftest import ROOT
from ngspice_run import assert_failed, passed

from sugrid.sim import corners, deck, ngspice, results

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "input_network"
LIMITS = BENCHES / "input_network.toml"
TT = corners.Corner("tt", "tt", 1.2, 27)
PORTS = {
    "rfc_quad": "inp inn a b mirror3 mirror4 tail vss",
    "cvc_rb": "inp outn inn outp vcm vss",
    "in_servo": "inp inn outn outp vcm nbias pbias vdd vss",
}

# testbench values at tt
VCM = 0.6
ROOM = 1.2 - 0.05 - VCM
GAIN = 1e4
EXTRA = 0.1e-12
CFB = 50e-15
CT = 2.5e-12 + 2e-12 + CFB
RAMP = 10e-6


def cell(name, *lines):
    return "\n".join([f".subckt {name} {PORTS[name]}", *lines, f".ends {name}", ""])


def quad(*lines):
    return cell("rfc_quad", "rtail tail vss 10k", *lines)


def pseudores(first="1t", second=None):
    return cell("cvc_rb", f"rfirst inp outn {first}", f"rsecond inn outp {second or first}")


def servo(*lines):
    return cell("in_servo", "rnbias nbias vss 1meg", "rpbias pbias vss 1meg", *lines)


def simulate(folder, bench_path, cells):
    """Runs a bench through the sugrid sim deck assembly and reader at tt on the given stand-ins."""
    netlists = []
    for name, text in cells.items():
        if isinstance(text, pathlib.Path):
            netlists.append(text)
            continue
        path = folder / "cells" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        netlists.append(path)
    bench = deck.read_bench(bench_path)
    text = deck.assemble(bench, TT, netlists=netlists).text
    return ngspice.run(folder / "run", text, bench.expected, time_out=900)


def limit(bench, figure, monkeypatch):
    # the table includes signoff/cvc.limits.toml by a path from the project root
    monkeypatch.chdir(ROOT)
    return corners.read_limits(bench, LIMITS)[figure]


def garbled(folder, bench, figure):
    """A copy of the bench that prints figure with a word in place of its number."""
    text = (BENCHES / f"{bench}.sp").read_text()
    line = f"echo {figure} = $&{figure}"
    assert line in text
    path = folder / f"{bench}.sp"
    path.write_text(text.replace(line, f"echo {figure} = none"))
    return path


def bend(u):
    return ROOM * math.tanh(u / ROOM)


def output_shift(product):
    """Output shift from VCM when half the input difference plus the shift equals product (R I / 2)."""
    low, high = -ROOM, ROOM
    for _ in range(200):
        middle = (low + high) / 2
        half = ROOM * math.atanh(middle / ROOM) / GAIN
        low, high = (middle, high) if middle + half < product else (low, middle)
    return (low + high) / 2


def resistance_for_shift(shift, current=EXTRA):
    """Rb of each chain that puts the outputs shift from VCM when current enters inp with the common mode held."""
    half = ROOM * math.atanh(shift / ROOM) / GAIN
    return 2 * (shift + half) / current


# in_dm_cold

DM_BENCH = BENCHES / "in_dm_cold.sp"


def dm_run(folder, rb_text, quad_text=None, servo_text=None):
    cells = {"rfc_quad": quad_text or CASES / "rfc_quad_ideal.spice", "cvc_rb": rb_text,
             "in_servo": servo_text or CASES / "in_servo_hold.spice"}
    return simulate(folder, DM_BENCH, cells)


# With the common mode held, 0.1 pA into inp leaves through the two chains as
# 0.05 pA each, and R I / 2 = 0.1 V on 2 TOhm is the output shift plus half
# the input difference (10 uV), so each output moves by 0.1 V less 10 uV.
def test_dm_hand_calculation(tmp_path):
    figures = passed(dm_run(tmp_path, pseudores("2t")))
    shift = output_shift(2e12 * EXTRA / 2)
    assert shift == pytest.approx(0.1 - 1e-5, abs=5e-7)
    assert figures["outp_pos_v"] == pytest.approx(VCM + shift, abs=1e-5)
    assert figures["outn_pos_v"] == pytest.approx(VCM - shift, abs=1e-5)
    assert figures["outp_neg_v"] == pytest.approx(VCM - shift, abs=1e-5)
    assert figures["outn_neg_v"] == pytest.approx(VCM + shift, abs=1e-5)
    assert figures["out_dm_mv"] == pytest.approx(2000 * shift, abs=0.02)
    assert figures["out_floor_v"] == pytest.approx(VCM - shift, abs=1e-5)
    assert figures["out_room_v"] == pytest.approx(1.2 - VCM - shift, abs=1e-5)
    assert figures["imbalance_fa"] < 10


@pytest.mark.parametrize("shift, figure, meets", [
    (0.349, "out_floor_v", True), (0.351, "out_floor_v", False),
    (0.299, "out_room_v", True), (0.301, "out_room_v", False),
])
def test_dm_either_side_of_the_limits(tmp_path, monkeypatch, shift, figure, meets):
    figures = passed(dm_run(tmp_path, pseudores(f"{resistance_for_shift(shift):.6e}")))
    assert figures[figure] == pytest.approx(VCM - shift, abs=1e-4)
    assert results.meets(figures[figure], limit("in_dm_cold", figure, monkeypatch)) is meets


# 50 fA more into or out of inp makes one run's difference 0.15 pA and the
# other's 0.05 pA, so the larger swing, the floor and the room come from the
# run with the injection into inp in one order and out of it in the other.
@pytest.mark.parametrize("offset, larger", [("ioffset 0 inp 50f", "pos"), ("ioffset inp 0 50f", "neg")])
def test_dm_larger_run_wins_in_either_order(tmp_path, offset, larger):
    figures = passed(dm_run(tmp_path, pseudores(), quad(offset)))
    large = output_shift(1e12 * 0.15e-12 / 2)
    small = output_shift(1e12 * 0.05e-12 / 2)
    smaller = "neg" if larger == "pos" else "pos"
    swing = {run: abs(figures[f"outp_{run}_v"] - figures[f"outn_{run}_v"]) for run in ("pos", "neg")}
    assert swing[larger] == pytest.approx(2 * large, abs=2e-5)
    assert swing[smaller] == pytest.approx(2 * small, abs=2e-5)
    assert figures["out_dm_mv"] == pytest.approx(2000 * large, abs=0.02)
    assert figures["out_floor_v"] == pytest.approx(VCM - large, abs=1e-5)
    assert figures["out_room_v"] == pytest.approx(1.2 - VCM - large, abs=1e-5)


def test_dm_both_signs(tmp_path):
    figures = passed(dm_run(tmp_path, pseudores()))
    assert figures["outp_pos_v"] > VCM > figures["outn_pos_v"]
    assert figures["outn_neg_v"] > VCM > figures["outp_neg_v"]


def test_dm_missing_cell(tmp_path):
    assert_failed(tmp_path, dm_run(tmp_path, pseudores().replace("cvc_rb", "nocell")), "unknown subckt")


def test_dm_garbled_figure(tmp_path):
    cells = {"rfc_quad": CASES / "rfc_quad_ideal.spice", "cvc_rb": pseudores(), "in_servo": CASES / "in_servo_hold.spice"}
    outcome = simulate(tmp_path, garbled(tmp_path, "in_dm_cold", "out_floor_v"), cells)
    assert not outcome.passed
    assert "figure out_floor_v has no number: 'out_floor_v = none'" in outcome.failures


# a node of the servo stand-in with capacitors only has no DC solution
def test_dm_no_operating_point(tmp_path):
    floating = servo("cfirst inp island 1p", "csecond island vss 1p", "gisland inp vss island vss 1n")
    assert_failed(tmp_path, dm_run(tmp_path, pseudores(), servo_text=floating), "no dc sweep")


# capacitors in place of the chains leave the difference no DC path
def test_dm_no_dc_path(tmp_path):
    rb = cell("cvc_rb", "cfirst inp outn 1p", "csecond inn outp 1p")
    assert_failed(tmp_path, dm_run(tmp_path, rb), "0 stable crossings")


# a current that swings by 2 pA with every 20 mV of the input difference
# crosses zero several times in the coarse sweep
def test_dm_several_roots(tmp_path):
    wave = servo("bsinkp inp vss i = 9n * ((v(inp) + v(inn)) / 2 - v(vcm))",
                 "bsinkn inn vss i = 9n * ((v(inp) + v(inn)) / 2 - v(vcm))",
                 "bwave inp vss i = 2p * sin(314.159 * (v(inp) - v(inn)))")
    outcome = dm_run(tmp_path, pseudores("1e16"), servo_text=wave)
    assert_failed(tmp_path, outcome, "stable crossings in pass 1 stage 0")


# A current that steps by 2 pA within 1 pV of the input difference has no
# root, and the interpolated one must not pass the balance of currents.
def test_dm_unbalanced_inputs(tmp_path):
    step = servo("bsinkp inp vss i = 9n * ((v(inp) + v(inn)) / 2 - v(vcm))",
                 "bsinkn inn vss i = 9n * ((v(inp) + v(inn)) / 2 - v(vcm))",
                 "bstep inp vss i = 1p * tanh((v(inp) - v(inn) - 6.6u) / 1e-12)")
    assert_failed(tmp_path, dm_run(tmp_path, pseudores(), servo_text=step), "do not balance")


# in_start

START_BENCH = BENCHES / "in_start.sp"


def start_run(folder, servo_text, rb_text=None):
    cells = {"rfc_quad": CASES / "rfc_quad_ideal.spice", "cvc_rb": rb_text or pseudores("1e16"), "in_servo": servo_text}
    return simulate(folder, START_BENCH, cells)


def pull(target_p, target_n=None):
    """Servo stand-in that pulls each input to a fixed target through 1 MOhm."""
    return servo(f"vtargetp targetp vss {target_p}", f"vtargetn targetn vss {target_n or target_p}",
                 "rpullp inp targetp 1meg", "rpulln inn targetn 1meg")


# 20 pA into each input, clamped at VCM, charges C0 + Cpar + CFB = 4.55 pF
# from the 6.59 mV that CFB couples in while the outputs ramp to VCM.
def test_start_hand_calculation(tmp_path):
    current = 20e-12
    push = servo("bpushp vss inp i = 20p * tanh((v(vcm) - v(inp)) / 10m)",
                 "bpushn vss inn i = 20p * tanh((v(vcm) - v(inn)) / 10m)")
    figures = passed(start_run(tmp_path, push))
    start = VCM * CFB / CT + current * RAMP / CT
    assert 1000 * (VCM - start - current * 200e-6 / CT) == pytest.approx(figures["in_cm_200us_mv"], abs=0.01)
    assert figures["t_settle_ms"] == pytest.approx(1000 * (VCM - 0.1 - start) * CT / current, abs=0.02)
    assert figures["settled"] == 1
    assert figures["inp_end_v"] == pytest.approx(VCM, abs=1e-4)
    assert figures["inn_end_v"] == pytest.approx(VCM, abs=1e-4)


@pytest.mark.parametrize("target, distance, meets", [(0.501, 99.0, True), (0.499, 101.0, False)])
def test_start_either_side_of_the_limit(tmp_path, monkeypatch, target, distance, meets):
    figures = passed(start_run(tmp_path, pull(target)))
    assert figures["in_cm_200us_mv"] == pytest.approx(distance, abs=0.01)
    assert results.meets(figures["in_cm_200us_mv"], limit("in_start", "in_cm_200us_mv", monkeypatch)) is meets
    assert figures["settled"] == int(meets)


@pytest.mark.parametrize("target_p, target_n", [(0.45, 0.53), (0.53, 0.45)])
def test_start_farther_input_wins_in_either_order(tmp_path, target_p, target_n):
    figures = passed(start_run(tmp_path, pull(target_p, target_n)))
    assert figures["in_cm_200us_mv"] == pytest.approx(150.0, abs=0.01)
    assert figures["inp_end_v"] == pytest.approx(target_p, abs=1e-5)
    assert figures["inn_end_v"] == pytest.approx(target_n, abs=1e-5)
    assert figures["settled"] == 0


# without a servo the inputs keep the 6.59 mV of the ramp to the end
def test_start_never_settles(tmp_path):
    figures = passed(start_run(tmp_path, CASES / "in_servo_idle.spice"))
    assert figures["settled"] == 0
    assert figures["t_settle_ms"] == pytest.approx(2000 - 1000 * RAMP, abs=1e-6)
    assert figures["in_cm_200us_mv"] == pytest.approx(1000 * (VCM - VCM * CFB / CT), abs=0.01)


# 5 pA without a clamp carries the inputs through the band and out of it again
def test_start_passes_through(tmp_path):
    figures = passed(start_run(tmp_path, servo("ipushp vss inp 5p", "ipushn vss inn 5p")))
    assert figures["settled"] == 0
    assert figures["inp_end_v"] > VCM + 0.1


def test_start_missing_cell(tmp_path):
    assert_failed(tmp_path, start_run(tmp_path, pull(0.6).replace("in_servo", "nocell")), "unknown subckt")


def test_start_garbled_figure(tmp_path):
    cells = {"rfc_quad": CASES / "rfc_quad_ideal.spice", "cvc_rb": pseudores("1e16"), "in_servo": pull(0.6)}
    outcome = simulate(tmp_path, garbled(tmp_path, "in_start", "in_cm_200us_mv"), cells)
    assert not outcome.passed
    assert "figure in_cm_200us_mv has no number: 'in_cm_200us_mv = none'" in outcome.failures


# a source of the stand-in across the supply leaves no transient
def test_start_no_transient(tmp_path):
    assert_failed(tmp_path, start_run(tmp_path, servo("vshort vdd vss 0.5")), "no transient")
