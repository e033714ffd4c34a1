import os
import pathlib
import re

import pytest
from conftest import ROOT

from sugrid import cli
from sugrid.sim import Limit, Run, SimError, read_corners, read_figures, sections, sweep, worst
from sugrid.sim import deck as deck_module
from sugrid.sim import results

LOCKED = ROOT / "signoff" / "cvc.limits.toml"

TT_ONLY = """kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.1
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""


def bench(folder, name, body):
    path = pathlib.Path(folder) / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"{name}: a test bench of the runner\n{body}\n.end\n")
    return path


def run_bench(folder, name, body, corners="tt", limits=LOCKED, **options):
    path = bench(folder, name, body)
    runs, found = sweep(path, corners, out=folder / "runs", limits_path=limits, jobs=options.pop("jobs", 1),
                        **options)
    return runs, found


def only(runs):
    assert len(runs) == 1
    return runs[0]


RB_DC = ROOT / "benches" / "rb_dc.sp"


# corners and kit

def test_unknown_corner_fails():
    with pytest.raises(SimError, match=r"unknown corner 'tt_warm'.*corners: tt, ss_cold_low"):
        sweep(ROOT / "benches" / "rb_dc.sp", "tt,tt_warm", limits_path=LOCKED)


def test_unknown_corner_fails_on_the_command_line(tmp_path, capsys):
    code = cli.main(["sim", str(ROOT / "benches" / "rb_dc.sp"), "--corners", "tt_warm", "--limits", str(LOCKED),
                     "--out", str(tmp_path)])
    assert code == 2
    assert "unknown corner 'tt_warm'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_wrong_kit_fails(capsys, tmp_path):
    corner = read_corners(LOCKED)["tt"]
    with pytest.raises(SimError, match=r"unknown kit 'nokit'"):
        sections(corner, kit="nokit")
    code = cli.main(["sim", str(ROOT / "benches" / "rb_dc.sp"), "--kit", "nokit", "--limits", str(LOCKED),
                     "--out", str(tmp_path)])
    assert code == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_all_corners_in_the_order_of_the_table():
    from sugrid.sim import pick
    corners = read_corners(LOCKED)
    assert [corner.name for corner in pick(corners, "all")][:3] == ["tt", "ss_cold_low", "ss_hot_low"]
    assert len(pick(corners, "all")) == 10
    assert [corner.name for corner in pick(corners, "ss_cold_low,tt,ss_cold_low")] == ["ss_cold_low", "tt"]
    with pytest.raises(SimError, match=r"no corner named"):
        pick(corners, ",")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match=r"ngspice is not on PATH"):
        sweep(RB_DC, "tt", limits_path=LOCKED, out=tmp_path / "runs")


def test_missing_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimError, match=r"PDK_ROOT is not set"):
        sweep(RB_DC, "tt", limits_path=LOCKED, out=tmp_path / "runs")


def chosen(name, mismatch=False):
    corner = read_corners(LOCKED)[name]
    return {path.name: section for path, section in sections(corner, mismatch)}


def test_sections_of_a_best_case_corner():
    assert chosen("ff_hot_high") == {"cornerMOSlv.lib": "mos_ff", "cornerMOShv.lib": "mos_ff", "cornerHBT.lib": "hbt_bcs",
                                     "cornerRES.lib": "res_bcs", "cornerCAP.lib": "cap_bcs",
                                     "cornerDIO.lib": "dio_ff"}


def test_sections_of_a_worst_case_corner():
    assert chosen("ss_cold_low") == {"cornerMOSlv.lib": "mos_ss", "cornerMOShv.lib": "mos_ss", "cornerHBT.lib": "hbt_wcs",
                                     "cornerRES.lib": "res_wcs", "cornerCAP.lib": "cap_wcs",
                                     "cornerDIO.lib": "dio_ss"}


def test_sections_of_the_passives_against_the_transistors():
    assert chosen("ff_hot_high_wcs")["cornerRES.lib"] == "res_wcs"
    assert chosen("ss_cold_low_bcs")["cornerRES.lib"] == "res_bcs"
    assert chosen("ss_cold_low_bcs")["cornerMOSlv.lib"] == "mos_ss"


def test_typical_corner_and_mismatch_sections():
    assert chosen("tt") == {"cornerMOSlv.lib": "mos_tt", "cornerMOShv.lib": "mos_tt", "cornerHBT.lib": "hbt_typ",
                            "cornerRES.lib": "res_typ", "cornerCAP.lib": "cap_typ",
                            "cornerDIO.lib": "dio_tt"}
    assert chosen("ss_cold_low", mismatch=True) == {"cornerMOSlv.lib": "mos_ss_mismatch",
                                                    "cornerMOShv.lib": "mos_ss_mismatch",
                                                    "cornerHBT.lib": "hbt_wcs_mismatch",
                                                    "cornerRES.lib": "res_wcs_mismatch",
                                                    "cornerCAP.lib": "cap_wcs_mismatch",
                                                    "cornerDIO.lib": "dio_ss"}


def test_thick_oxide_device_runs(tmp_path):
    body = ("vd d 0 1.2\nvg g 0 1.2\nxhv d g 0 0 sg13_hv_nmos w=1u l=0.45u ng=1\n"
            ".control\nop\nlet id = -i(vd) * 1e6\necho id_ua = $&id\n.endc")
    run = only(run_bench(tmp_path, "thick", body)[0])
    assert run.passed, run.failures
    assert run.figures["id_ua"] > 1


def sheet_of_rsil(section):
    from sugrid.sim.corners import models
    text = (models() / "cornerRES.lib").read_text()
    block = re.search(rf"^\.LIB {section}$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL | re.IGNORECASE).group(1)
    return float(re.search(r"rsh_rsil\s*=\s*(\S+)", block).group(1))


def test_resistor_corner_in_simulation(tmp_path):
    body = ("i1 0 a 10u\nxr a 0 0 rsil w=1u l=100u\n"
            ".control\nop\nlet r_kohm = v(a) / 10u / 1e3\necho r_kohm = $&r_kohm\n.endc")
    runs, _ = run_bench(tmp_path, "rsil", body, corners="ff_hot_high,ff_hot_high_wcs,ss_cold_low,ss_cold_low_bcs",
                        jobs=2)
    resistance = {run.corner: run.figures["r_kohm"] for run in runs}
    ratio = sheet_of_rsil("res_bcs") / sheet_of_rsil("res_wcs")
    assert ratio < 0.9
    assert resistance["ff_hot_high"] / resistance["ff_hot_high_wcs"] == pytest.approx(ratio, rel=0.01)
    assert resistance["ss_cold_low_bcs"] / resistance["ss_cold_low"] == pytest.approx(ratio, rel=0.01)


def test_deck_takes_the_corner(tmp_path):
    body = ".include stand_in.spice\n.lib cornerMOSlv.lib mos_ff\n.temp 125\nvs s 0 {vdd}\n"
    path = bench(tmp_path, "corner_deck", body)
    corner = read_corners(LOCKED)["ss_cold_low"]
    text = deck_module.assemble(deck_module.read_bench(path), corner).text
    lines = text.splitlines()
    assert lines[0] == "corner_deck: a test bench of the runner"
    assert ".temp -40" in lines and ".param vdd=1.1" in lines and "vs s 0 1.1" in lines
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)
    assert ".lib cornerMOSlv.lib mos_ff" not in lines and ".temp 125" not in lines


def test_cell_included_by_the_bench_is_left_to_it(tmp_path):
    (tmp_path / "stand_in.spice").write_text(".subckt cvc_rb inp outn inn outp vcm vss\n"
                                             "rfirst inp outn 2g\nrsecond inn outp 2g\n.ends cvc_rb\n")
    body = RB_DC.read_text().split("\n", 1)[1].replace("xdut", ".include stand_in.spice\nxdut", 1)
    path = bench(tmp_path, "rb_stand_in", body)
    runs, _ = sweep(path, "tt", spice=tmp_path / "none", limits_path=LOCKED, out=tmp_path / "runs", jobs=1)
    run = only(runs)
    assert run.passed, run.failures
    assert run.figures["rb_gohm"] == pytest.approx(2.0, rel=0.02)
    assert f".include {(tmp_path / 'stand_in.spice').resolve()}" in (tmp_path / "runs/rb_stand_in/tt/s000/deck.sp").read_text()


# figures read from the output

def test_figures_are_read():
    figures, failures = read_figures("gain_db = 3.5e+01\nNote: nothing\nugf_mhz = 6.1 at= 6.1e6\n", ["gain_db"])
    assert figures == {"gain_db": 35.0, "ugf_mhz": 6.1}
    assert failures == []


@pytest.mark.parametrize("line", ["gain_db = abc", "gain_db = nan", "gain_db =", "gain_db = 3.5 dB",
                                  "gain_db = inf", "gain_db = 1.0e+00,2.0e+00"])
def test_garbled_value_fails(line):
    figures, failures = read_figures(f"{line}\n", ["gain_db"])
    assert "gain_db" not in figures
    assert failures and "gain_db" in failures[0]


def test_memory_report_of_ngspice_is_no_figure():
    figures, failures = read_figures("gain_db = 35\nStack = 0 bytes.\nTotal elapsed time (seconds) = 0.191\n")
    assert figures == {"gain_db": 35.0} and failures == []


def test_run_without_figures_fails(tmp_path):
    run = only(run_bench(tmp_path, "silent", "r1 a 0 1k\n.control\nop\n.endc")[0])
    assert run.failures == ["the run printed no figure"]


def test_interrupted_simulation_fails(tmp_path):
    body = "xq a a 0 npn13G2\nr1 a 0 1k\n.control\nop\necho gain_db = 35\n.endc"
    run = only(run_bench(tmp_path, "interrupted", body)[0])
    assert run.figures == {}
    assert any("interrupted due to error" in reason for reason in run.failures)


def test_figure_repeated_with_another_value_fails():
    _, failures = read_figures("gain_db = 1\ngain_db = 2\n")
    assert failures == ["figure gain_db is printed twice with different values"]


def test_figure_of_a_measure_printed_again_is_read_once():
    figures, failures = read_figures("vmax                =  9.957487e-01 at=  7.003000e-06\nvmax = 9.957487e-01\n")
    assert figures == {"vmax": 0.9957487} and failures == []


def test_garbled_line_fails_a_run(tmp_path):
    body = "r1 a 0 1k\n.control\nop\necho gain_db = 35\necho offset_mv = nan\n.endc"
    run = only(run_bench(tmp_path, "garbled", body)[0])
    assert run.figures == {}
    assert run.failures == ["figure offset_mv has no number: 'offset_mv = nan'"]


def test_declared_figure_missing_fails(tmp_path):
    body = "* figures: gain_db offset_mv\nr1 a 0 1k\n.control\nop\necho gain_db = 35\n.endc"
    run = only(run_bench(tmp_path, "missing", body)[0])
    assert run.failures == ["figure offset_mv is missing"]
    assert run.figures == {}


def test_figure_of_a_spec_row_missing_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(TT_ONLY + '\n[[spec]]\nname = "gain"\nfigure = "specced.gain_db"\nmin = 30\n')
    body = "r1 a 0 1k\n.control\nop\necho phase_deg = -90\n.endc"
    run = only(run_bench(tmp_path, "specced", body, limits=limits)[0])
    assert run.failures == ["figure gain_db is missing"]


def test_ngspice_error_fails(tmp_path):
    body = "r1 a 0 1k\ni1 0 a 1m\n.control\nop\nlet x = v(nowhere)\necho gain_db = 35\n.endc"
    run = only(run_bench(tmp_path, "error", body)[0])
    assert not run.passed
    assert any(reason.startswith("ngspice error") for reason in run.failures)


def test_nonzero_exit_fails(tmp_path):
    body = "r1 a 0 1k\n.control\nop\necho gain_db = 35\nquit 3\n.endc"
    run = only(run_bench(tmp_path, "exit", body)[0])
    assert run.failures == ["ngspice exited with status 3"]


def test_reason_echoed_by_a_failed_bench_is_kept(tmp_path):
    body = "r1 a 0 1k\n.control\nop\necho message: no crossing in pass 2\nquit 1\n.endc"
    run = only(run_bench(tmp_path, "message", body)[0])
    assert run.failures == ["ngspice exited with status 1", "bench says: message: no crossing in pass 2"]


def test_reason_of_another_bench_is_not_taken(tmp_path):
    body = "r1 a 0 1k\n.control\nop\necho other: no crossing\nquit 1\n.endc"
    run = only(run_bench(tmp_path, "message", body)[0])
    assert run.failures == ["ngspice exited with status 1"]


def test_echo_of_a_passing_bench_is_no_failure(tmp_path):
    body = "r1 a 0 1k\n.control\nop\necho message: swept once\necho gain_db = 35\n.endc"
    run = only(run_bench(tmp_path, "message", body)[0])
    assert run.passed
    assert run.figures == {"gain_db": 35.0}


def test_time_out_fails(tmp_path):
    body = "r1 a 0 1k\n.control\nlet n = 0\ndowhile n >= 0\nlet n = n + 1\nend\necho gain_db = 35\n.endc"
    run = only(run_bench(tmp_path, "forever", body, time_out=2)[0])
    assert run.figures == {}
    assert run.failures and run.failures[0].startswith("time-out")


def test_missing_cell_netlist_fails(tmp_path):
    path = bench(tmp_path, "no_cell", "x1 a b cvc_nothing")
    with pytest.raises(SimError, match=r"cvc_nothing.*no netlist"):
        sweep(path, "tt", limits_path=LOCKED, spice=tmp_path, out=tmp_path / "runs")


def test_bench_setting_vdd_fails(tmp_path):
    path = bench(tmp_path, "own_vdd", ".param vdd=1.3")
    with pytest.raises(SimError, match=r"sets vdd itself"):
        sweep(path, "tt", limits_path=LOCKED, out=tmp_path / "runs")


# measurements with a known answer

def test_picoampere_into_a_gigaohm(tmp_path):
    body = "i1 0 n 1p\nr1 n 0 1g\n.control\nop\nlet v_mv = v(n) * 1e3\necho v_mv = $&v_mv\n.endc"
    run = only(run_bench(tmp_path, "one_mv", body)[0])
    assert run.passed, run.failures
    assert run.figures["v_mv"] == pytest.approx(1.0, rel=0.01)


def test_supply_and_temperature_of_two_corners(tmp_path):
    body = ("vs s 0 {vdd}\nrs s 0 1k\nbt t 0 v=temper\nrt t 0 1k\n"
            ".control\nop\nlet supply = v(s)\nlet kelvin = v(t)\necho supply = $&supply\necho celsius = $&kelvin\n.endc")
    runs, _ = run_bench(tmp_path, "supply", body, corners="tt,ff_hot_high,ss_cold_low", jobs=2)
    measured = {run.corner: run.figures for run in runs}
    assert measured["tt"] == pytest.approx({"supply": 1.2, "celsius": 27})
    assert measured["ff_hot_high"] == pytest.approx({"supply": 1.4, "celsius": 125})
    assert measured["ss_cold_low"] == pytest.approx({"supply": 1.1, "celsius": -40})


MISMATCH = ("vd d 0 0.6\nvg g 0 0.5\nxm d g 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            ".control\nop\nlet id_ua = -i(vd) * 1e6\necho id_ua = $&id_ua\n.endc")


def mismatch_currents(folder, seed):
    runs, _ = run_bench(folder, "mismatch", MISMATCH, samples=2, seed=seed, jobs=2)
    assert all(run.passed for run in runs), [run.failures for run in runs]
    return [run.figures["id_ua"] for run in runs]


def test_mismatch_is_repeated_by_its_seed(tmp_path):
    first = mismatch_currents(tmp_path / "first", 1)
    again = mismatch_currents(tmp_path / "again", 1)
    other = mismatch_currents(tmp_path / "other", 2)
    assert first == again
    assert first[0] == other[0]
    assert first[1] != other[1] and first[2] != other[2]
    assert len(set(first)) == 3


# worst value

def runs_of(values):
    return [Run("b", f"c{index}", 0, 1, "", {"x": value}, []) for index, value in enumerate(values)]


@pytest.mark.parametrize("values", [(31.0, 35.0), (35.0, 31.0)])
def test_worst_under_a_minimum_is_the_least(values):
    picked = worst(runs_of(values), "x", Limit(("r",), 30.0, None))
    assert picked.figures["x"] == 31.0


@pytest.mark.parametrize("values", [(60.0, 80.0), (80.0, 60.0)])
def test_worst_under_a_maximum_is_the_greatest(values):
    picked = worst(runs_of(values), "x", Limit(("r",), None, 90.0))
    assert picked.figures["x"] == 80.0


@pytest.mark.parametrize("values", [(0.2, 0.85), (0.85, 0.2)])
def test_worst_between_two_limits_is_the_nearest(values):
    picked = worst(runs_of(values), "x", Limit(("r",), 0.0, 1.0))
    assert picked.figures["x"] == 0.85


def test_failed_run_is_never_the_worst_nor_a_zero():
    runs = runs_of((31.0, 35.0)) + [Run("b", "bad", 0, 1, "", {}, ["figure x is missing"])]
    assert worst(runs, "x", Limit(("r",), 30.0, None)).corner == "c0"
    table = results.rows(runs, {"x": Limit(("r",), 30.0, None)})
    failed = [row for row in table if row["corner"] == "bad"]
    assert failed == [failed[0]] and failed[0]["value"] == "" and failed[0]["status"] == "failed"


@pytest.mark.parametrize("value, meets", [(29.999, "no"), (30.0, "yes"), (90.0, "yes"), (90.001, "no")])
def test_just_past_each_limit(value, meets):
    table = results.rows(runs_of((value,)), {"x": Limit(("r",), 30.0, 90.0)})
    assert table[0]["meets"] == meets


@pytest.mark.parametrize("values", [(-50.0, 80.0), (80.0, -50.0)])
def test_negative_value_under_a_lone_maximum_is_the_worst(values):
    limit = Limit(("r",), None, 90.0)
    assert worst(runs_of(values), "x", limit).figures["x"] == -50.0
    verdicts = {row["value"]: row["meets"] for row in results.rows(runs_of(values), {"x": limit})}
    assert verdicts == {"-50.0": "no", "80.0": "yes"}


def test_workers_are_bounded_by_the_cores():
    from sugrid.sim.sweep import workers
    assert workers(None) == os.cpu_count()
    assert workers(1) == 1
    assert workers(10 * os.cpu_count()) == os.cpu_count()
    with pytest.raises(SimError, match=r"--jobs must be at least 1"):
        workers(0)


def test_limits_and_corners_through_the_sign_off_configuration(monkeypatch):
    from sugrid.sim import read_limits
    monkeypatch.chdir(ROOT)
    configuration = ROOT / "signoff" / "cvc.toml"
    assert list(read_corners(configuration)) == list(read_corners(LOCKED))
    limits = read_limits("cvc_supply", configuration)
    assert limits["out_floor_v"].low == 0.25 and limits["out_room_v"].low == 0.3
    assert limits["idd_ua"].high == 90


def test_limits_read_from_the_locked_table():
    from sugrid.sim import read_limits
    limits = read_limits("cvc_supply", LOCKED)
    assert limits["idd_ua"].high == 90 and limits["idd_ua"].low is None
    assert limits["in_cm_shift_mv"].high == 100
    assert read_limits("rb_dc", LOCKED)["rb_gohm"].low == 1.59


def test_command_writes_the_table(tmp_path, capsys):
    path = bench(tmp_path, "one_mv", "i1 0 n 1p\nr1 n 0 1g\n.control\nop\nlet v_mv = v(n) * 1e3\n"
                                     "echo v_mv = $&v_mv\n.endc")
    code = cli.main(["sim", str(path), "--corners", "tt,ss_cold_low", "--jobs", "2", "--limits", str(LOCKED),
                     "--out", str(tmp_path / "runs")])
    printed = capsys.readouterr().out
    assert code == 0, printed
    assert "2 runs, 0 failed" in printed
    csv = (tmp_path / "runs" / "one_mv" / "results.csv").read_text().splitlines()
    assert csv[0].startswith("bench,corner,sample,ngspice_seed,figure,value")
    assert len(csv) == 3


def test_command_fails_when_a_run_fails(tmp_path, capsys):
    path = bench(tmp_path, "broken", "* figures: v_mv\nr1 a 0 1k\n.control\nop\necho nothing\n.endc")
    code = cli.main(["sim", str(path), "--limits", str(LOCKED), "--out", str(tmp_path / "runs"), "--jobs", "1"])
    printed = capsys.readouterr().out
    assert code == 1
    assert "FAILED broken tt sample 0" in printed and "figure v_mv is missing" in printed


# a bench of the project


def test_given_netlist_takes_the_place_of_the_cell(tmp_path):
    stand_in = tmp_path / "cvc_rb.spice"
    stand_in.write_text(".subckt cvc_rb inp outn inn outp vcm vss\nrfirst inp outn 2g\nrsecond inn outp 3g\n.ends cvc_rb\n")
    runs, limits = sweep(RB_DC, "ff_hot_high", netlists=[stand_in], spice=tmp_path / "none", limits_path=LOCKED,
                         out=tmp_path / "runs", jobs=1)
    run = only(runs)
    assert run.passed, run.failures
    assert run.figures["rb_gohm"] == pytest.approx(2.0, rel=0.02)
    assert limits["rb_gohm"].low == 1.59


def test_built_cell_agrees_with_a_deck_written_by_hand(tmp_path, built):
    from sugrid.sim import ngspice
    netlist = built / "spice" / "cvc_rb.spice"
    runs, _ = sweep(RB_DC, "tt", spice=built / "spice", limits_path=LOCKED, out=tmp_path / "runs", jobs=1)
    run = only(runs)
    assert run.passed, run.failures

    title, body = RB_DC.read_text().split("\n", 1)
    by_hand = f"{title}\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n.include {netlist.resolve()}\n{body}"
    outcome = ngspice.run(tmp_path / "by_hand", by_hand, ["rb_gohm"])
    assert outcome.passed, outcome.failures
    assert run.figures["rb_gohm"] == outcome.figures["rb_gohm"]
