import contextlib
import dataclasses
import io
import math
import os
import re

import pytest
from conftest import ROOT

from sugrid import cli, size_report, sizing
from sugrid.sim import ngspice, pick, read_corners, sweep

LOCKED = ROOT / "signoff" / "cvc.limits.toml"
AMPLIFIER = ROOT / "build" / "spice" / "cvc_amp.spice"
LIMIT = 25e-9
RUN_ROW = re.compile(r"^(\w+)\s+(\w+)" + r"\s+(-?\d+\.\d+)" * 6 + r"$")
BUDGET_ROW = re.compile(r"^(\w+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(over|within)$")
SOURCES = ["quad", "mirrors", "controlled_sinks", "fixed_sinks", "start_currents", "output_cascodes", "rest", "total"]
ALLOWED = {"quad": 45.0, "mirrors": 40.0, "rest": 15.0, "total": 100.0}
RUN_NAMES = [run.name for run in size_report.device_runs()]


def size(capsys, folder, *options):
    code = cli.main(["size", "--out", str(folder), "--limits", str(LOCKED), *options])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parsed(out):
    runs = {match.group(1): match.groups()[1:] for match in map(RUN_ROW.match, out.splitlines()) if match}
    budget = {}
    for match in map(BUDGET_ROW.match, out.splitlines()):
        if match:
            name, density, share, allowed, verdict = match.groups()
            budget[name] = (float(density), float(share), float(allowed), verdict)
    return runs, budget


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    """(status, output, errors) of sugrid size on the sizes of the tree."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = cli.main(["size", "--out", str(tmp_path_factory.mktemp("size")), "--limits", str(LOCKED)])
    return code, out.getvalue(), err.getvalue()


# the report of the sizes of the tree, one row for every run and every source

def test_every_row_is_parsed(report):
    code, out, err = report
    runs, budget = parsed(out)
    assert list(runs) == RUN_NAMES
    assert list(budget) == SOURCES
    total = budget["total"][0]
    assert code == (1 if total > 25 else 0), err
    for name, (density, share, allowed, verdict) in budget.items():
        assert share == pytest.approx(100 * (density / 25) ** 2, abs=0.1)
        assert allowed == ALLOWED.get(name, 15.0)
        assert verdict == ("over" if share > allowed else "within")
    rest = math.sqrt(sum(budget[name][0] ** 2 for name in SOURCES[2:6]))
    assert budget["rest"][0] == pytest.approx(rest, abs=0.02)
    assert total == pytest.approx(math.sqrt(sum(budget[name][0] ** 2 for name in ("quad", "mirrors", "rest"))),
                                  abs=0.02)


def test_runs_carry_their_design_currents(report):
    runs, _ = parsed(report[1])
    for run in size_report.device_runs():
        assert float(runs[run.name][1]) == pytest.approx(run.current * 1e6, rel=0.01)


# the quad row is sqrt(2 (1 + 9) / 16) = 1.118 times the half device's input noise
def test_quad_row_from_the_half_device(report):
    runs, budget = parsed(report[1])
    assert budget["quad"][0] == pytest.approx(1.25 ** 0.5 * float(runs["half_input"][6]), abs=0.01)


# reference to the input against hand: gm_h = 100 uS gives Gm = 400 uS; the half device's 10 nV gives
# the quad sqrt(1.25) 10 = 11.1803 nV; mirrors of 1 pA and 2 pA give sqrt(2 (9 + 4)) pA / 400 uS
# = 12.7475 nV; a sink of 2 pA gives sqrt(2) 2 pA / 400 uS = 7.0711 nV, one of 0.5 pA 1.7678 nV and a
# start current of 1 pA 3.5355 nV; the cascode's 10 pA is divided by 1 + 108 / (10 + 2) = 10 to 3.5355 nV
HAND = {
    "half_input": {"gm_us": 100.0, "input_nv": 10.0, "drain_pa": 1.0, "gds_us": 1.0},
    "mirror_reference": {"gm_us": 30.0, "input_nv": 33.3, "drain_pa": 1.0, "gds_us": 1.0},
    "mirror_output": {"gm_us": 90.0, "input_nv": 22.2, "drain_pa": 2.0, "gds_us": 10.0},
    "controlled_sink": {"gm_us": 80.0, "input_nv": 25.0, "drain_pa": 2.0, "gds_us": 1.0},
    "fixed_sink": {"gm_us": 8.0, "input_nv": 62.5, "drain_pa": 0.5, "gds_us": 0.1},
    "start_current": {"gm_us": 12.0, "input_nv": 83.3, "drain_pa": 1.0, "gds_us": 2.0},
    "output_cascode": {"gm_us": 108.0, "input_nv": 92.6, "drain_pa": 10.0, "gds_us": 2.0},
}


def test_reference_to_the_input_against_hand():
    found = {name: density * 1e9 for name, _, density in size_report.refer(HAND, 3)}
    assert found == pytest.approx({"quad": 11.1803, "mirrors": 12.7475, "controlled_sinks": 7.0711,
                                   "fixed_sinks": 1.7678, "start_currents": 3.5355, "output_cascodes": 3.5355},
                                  abs=1e-4)


def test_groups_of_the_sources():
    groups = {name: group for name, group, _ in size_report.refer(HAND, 3)}
    assert groups == {"quad": "quad", "mirrors": "mirrors", "controlled_sinks": "rest", "fixed_sinks": "rest",
                      "start_currents": "rest", "output_cascodes": "rest"}


# shares just past and just inside each limit

def sources(quad, mirrors, *rest):
    rows = [("quad", "quad", math.sqrt(quad) * LIMIT), ("mirrors", "mirrors", math.sqrt(mirrors) * LIMIT)]
    return rows + [(f"rest_{index}", "rest", math.sqrt(share) * LIMIT) for index, share in enumerate(rest)]


def verdicts(rows):
    return {name: over for name, _, _, _, over in rows}


@pytest.mark.parametrize("name, shares", [("quad", (0.45, 0.3, 0.1)), ("mirrors", (0.3, 0.40, 0.1)),
                                          ("rest", (0.3, 0.3, 0.15))])
def test_share_just_past_its_limit(name, shares):
    for scale, over in ((1.0001, True), (0.9999, False)):
        scaled = [share * scale if group == name else share
                  for group, share in zip(("quad", "mirrors", "rest"), shares)]
        assert verdicts(size_report.budget(sources(*scaled), LIMIT))[name] is over


def test_rest_is_judged_on_its_sum():
    found = verdicts(size_report.budget(sources(0.3, 0.3, 0.08, 0.08), LIMIT))
    assert found["rest_0"] is False and found["rest_1"] is False
    assert found["rest"] is True


def test_total_just_past_the_limit():
    over = size_report.budget(sources(0.45, 0.40, 0.15 * 1.0001), LIMIT)
    assert over[-1][0] == "total" and over[-1][4] is True
    assert over[-1][1] == pytest.approx(LIMIT * math.sqrt(1 + 0.15e-4))
    inside = size_report.budget(sources(0.45, 0.40, 0.15 * 0.9999), LIMIT)
    assert inside[-1][4] is False


def test_shares_in_both_orders():
    forward = size_report.budget(sources(0.5, 0.1, 0.02), LIMIT)
    backward = size_report.budget(sources(0.1, 0.5, 0.02), LIMIT)
    assert verdicts(forward)["quad"] is True and verdicts(forward)["mirrors"] is False
    assert verdicts(backward)["quad"] is False and verdicts(backward)["mirrors"] is True


# the command against a runner that prints what the test gives

def figures_of(scale=1.0):
    """Plausible figures of every run at its design current, the half device's input noise times scale."""
    found = {}
    for run in size_report.device_runs():
        found[run.name] = dict(HAND[run.name], gate_v=0.5, current_ua=run.current * 1e6, frequency_hz=20e3)
    found["half_input"]["input_nv"] *= scale
    return found


def fake_runner(monkeypatch, figures):
    def run(folder, text, expected=(), time_out=None, kit=None):
        return ngspice.Outcome(dict(figures[folder.name]), [])
    monkeypatch.setattr(ngspice, "run", run)


# 25.01 / sqrt(1.25) = 22.37 nV of the half device puts the quad alone past the total, 24.99 / sqrt(1.25)
# leaves the total inside with the quad over its share
def test_total_past_the_limit_fails_the_command(monkeypatch, capsys, tmp_path):
    others = size_report.budget(size_report.refer(figures_of()), LIMIT)
    rest = math.sqrt(sum(density**2 for name, density, *_ in others if name not in ("quad", "rest", "total")))
    for total, code in ((25.01, 1), (24.99, 0)):
        half = math.sqrt((total * 1e-9) ** 2 - rest**2) / 1.25 ** 0.5
        fake_runner(monkeypatch, figures_of(half / 10e-9))
        found, out, err = size(capsys, tmp_path / "size")
        _, budget = parsed(out)
        assert found == code, err
        assert budget["total"][0] == pytest.approx(total, abs=0.005)
        assert budget["quad"][3] == "over"
        assert budget["total"][3] == ("over" if code else "within")
        assert ("exceeds the limit of 25" in err) is bool(code)


@pytest.mark.parametrize("change, message", [
    (lambda figures: figures["mirror_output"].pop("drain_pa"), "mirror_output.*printed no drain_pa"),
    (lambda figures: figures["controlled_sink"].update(current_ua=10.0), "controlled_sink.*carries 10 uA"),
    (lambda figures: figures["fixed_sink"].update(frequency_hz=2e3), "fixed_sink.*at 2000 Hz"),
    (lambda figures: figures["start_current"].update(gm_us=0.0), "start_current.*gm_us = 0"),
    (lambda figures: figures["output_cascode"].update(gds_us=-1.0), "output_cascode.*gds_us = -1"),
])
def test_figure_missing_or_off_fails(monkeypatch, capsys, tmp_path, change, message):
    figures = figures_of()
    change(figures)
    fake_runner(monkeypatch, figures)
    code, out, err = size(capsys, tmp_path / "size")
    assert code == 2
    assert re.search(message, err), err
    assert "total" not in out


def fake_ngspice(monkeypatch, folder, script):
    program = folder / "bin" / "ngspice"
    program.parent.mkdir(parents=True)
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")


GOOD = "".join(f"echo '{name} = 1'\n" for name in size_report.FIGURES)


@pytest.mark.parametrize("script, message", [
    ("exit 0\n", "half_input.*figure gate_v is missing"),
    (GOOD.replace("echo 'gm_us = 1'", "echo 'gm_us = garbled'"), "gm_us has no number"),
    (GOOD.replace("echo 'input_nv = 1'\n", ""), "figure input_nv is missing"),
    (GOOD + "exit 1\n", "exited with status 1"),
    (GOOD + "echo 'Error: no such vector'\n", "ngspice error"),
])
def test_output_of_ngspice_missing_or_garbled_fails(monkeypatch, capsys, tmp_path, script, message):
    fake_ngspice(monkeypatch, tmp_path, script)
    code, out, err = size(capsys, tmp_path / "size")
    assert code == 2
    assert re.search(message, err), err
    assert "total" not in out


# 100 mA is beyond the half device anywhere on the gate sweep, so the bias cannot be found
def test_bias_out_of_reach_fails(tmp_path):
    corner = pick(read_corners(LOCKED), [size_report.CORNER])[0]
    entry = dataclasses.replace(size_report.device_runs()[0], current=0.1)
    with pytest.raises(size_report.ReportError, match="half_input.*gate_v is missing"):
        size_report.measure(entry, corner, tmp_path)


def test_device_missing_from_the_tables_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(sizing, "OTA_SINKS", [row for row in sizing.OTA_SINKS if row[0] != "M9"])
    code, _, err = size(capsys, tmp_path / "size")
    assert code == 2
    assert "no device M9" in err


def test_missing_ngspice_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, _, err = size(capsys, tmp_path / "size")
    assert code == 2
    assert "ngspice is not on PATH" in err


def test_limits_without_the_noise_row_fail(capsys, tmp_path):
    table = LOCKED.read_text()
    limits = tmp_path / "limits.toml"
    limits.write_text(table[:table.index("[[spec]]")])
    code, _, err = size(capsys, tmp_path / "size", "--limits", str(limits))
    assert code == 2
    assert "no maximum for ota_noise.vn_20k_nv" in err


def test_unknown_corner_fails(capsys, tmp_path):
    code, _, err = size(capsys, tmp_path / "size", "--corner", "ss_lukewarm")
    assert code == 2
    assert "unknown corner 'ss_lukewarm'" in err


# the predicted total against the whole amplifier in benches/ota_noise.sp at ss_hot_low, in power

def compare(netlist, folder):
    """(predicted, simulated) input-referred noise at 20 kHz at ss_hot_low, in nV/sqrt(Hz)."""
    assert netlist.is_file(), f"no amplifier netlist at {netlist}; make build writes it"
    runs, _ = sweep(ROOT / "benches" / "ota_noise.sp", size_report.CORNER, out=folder / "sim", netlists=[netlist],
                    spice=netlist.parent, limits_path=LOCKED, jobs=1)
    assert len(runs) == 1 and runs[0].passed, runs[0].failures
    corner = pick(read_corners(LOCKED), [size_report.CORNER])[0]
    measured = {run.name: size_report.measure(run, corner, folder / "size") for run in size_report.device_runs()}
    rows = size_report.budget(size_report.refer(measured), LIMIT)
    return rows[-1][1] * 1e9, runs[0].figures["vn_20k_nv"]


def test_predicted_total_against_the_whole_amplifier(tmp_path):
    predicted, simulated = compare(AMPLIFIER, tmp_path)
    assert (predicted / simulated) ** 2 == pytest.approx(1, abs=0.25)
