import json

import ngspice_run
import pytest

from sugrid import netlist, passives

TOLERANCE = 0.02


def write_netlist(sizes, folder):
    path = folder / f"{sizes['cell']}.json"
    path.write_text(json.dumps(sizes))
    return netlist.write(path, folder / f"{sizes['cell']}.spice")


@pytest.mark.parametrize("name", ["prim/res", "sizes/ptat_res"])
def test_built_resistor_value(name, built, tmp_path):
    sizes = json.loads((built / f"{name}.json").read_text())
    spice = built / f"{name}.spice".replace("sizes/", "spice/")
    measured = ngspice_run.resistance(tmp_path / "run", sizes, spice)

    assert measured == pytest.approx(sizes["resistance_ohm"], rel=TOLERANCE)


@pytest.mark.parametrize("kind, value, width", [("rsil", 21.5e3, 1.0), ("rsil", 500.0, 0.5), ("rppd", 120e3, 0.5)])
def test_fresh_resistor_value(kind, value, width, tmp_path):
    sizes = passives.serpentine("probe", kind, value, width)
    spice = write_netlist(sizes, tmp_path)
    measured = ngspice_run.resistance(tmp_path / "run", sizes, spice)

    assert measured == pytest.approx(value, rel=TOLERANCE)


def test_doubled_segments_are_caught(tmp_path):
    sizes = passives.serpentine("probe", "rsil", 21.5e3, 1.0)
    for entry in sizes["devices"]:
        entry["l"] = round(2 * entry["l"], 3)
    spice = write_netlist(sizes, tmp_path)
    measured = ngspice_run.resistance(tmp_path / "run", sizes, spice)

    assert measured != pytest.approx(sizes["resistance_ohm"], rel=TOLERANCE)
    assert measured / sizes["resistance_ohm"] == pytest.approx(2, rel=0.05)


@pytest.mark.parametrize("top, bottom", [("inp", "outn"), ("inn", "outp")])
def test_feedback_capacitor_value(top, bottom, built, tmp_path):
    sizes = json.loads((built / "sizes/cvc_cfb.json").read_text())
    measured = ngspice_run.capacitance(tmp_path / "run", sizes, built / "spice/cvc_cfb.spice", top, bottom)

    assert measured == pytest.approx(50.0, rel=TOLERANCE)


@pytest.mark.parametrize("output", [
    "",
    "resistance = \n",
    "resistance = abc\n",
    "resistance = nan\n",
    "resistance = 1\nresistance = 2\n",
    "resist = 1\n",
])
def test_figure_refuses_bad_output(output):
    with pytest.raises(ngspice_run.SimulationError):
        ngspice_run.figure(output, "resistance")


def test_figure_reads_one_value():
    assert ngspice_run.figure("Note: x\nresistance = 2.150e+04\n", "resistance") == pytest.approx(21500)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice_run.SimulationError, match="ngspice is not on PATH"):
        ngspice_run.run(tmp_path / "run", "* empty\n.end\n")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice_run.SimulationError, match="PDK_ROOT"):
        ngspice_run.run(tmp_path / "run", "* empty\n.end\n")


def test_failed_simulation_fails(tmp_path):
    sizes = passives.serpentine("probe", "rsil", 21.5e3, 1.0)
    spice = write_netlist(sizes, tmp_path)
    spice.write_text(spice.read_text().replace("rsil", "nokit_resistor"))
    with pytest.raises(ngspice_run.SimulationError):
        ngspice_run.resistance(tmp_path / "run", sizes, spice)
