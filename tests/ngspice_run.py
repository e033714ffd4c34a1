import os
import pathlib
import re
import shutil
import subprocess

from sugrid.sim.ngspice import SimError, spiceinit


class SimulationError(RuntimeError):
    pass


def kit_spiceinit():
    try:
        return spiceinit()
    except SimError as error:
        raise SimulationError(str(error)) from None


def run(folder, deck):
    """Runs one ngspice deck in its own folder on one thread and returns its output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_spiceinit().read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}:\n{output[-2000:]}")
    return output


def figure(output, name):
    """The one value printed as 'name = number'; a missing, repeated or garbled figure fails."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError(f"expected one line '{name} = value', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"{name} = {found[0]!r} is not a number") from None
    if value != value:
        raise SimulationError(f"{name} is not a number")
    return value


def resistance(folder, sizes, spice_path):
    """Resistance in Ohm from plus to minus at tt, 27 C, from one operating point with 10 uA."""
    nets = {"plus": "plus", "minus": "0", sizes["ring"]: "0"}
    ports = " ".join(nets[port] for port in sizes["ports"])
    deck = f"""* resistance of {sizes['cell']} at tt, 27 C
.lib cornerRES.lib res_typ
.include {pathlib.Path(spice_path).resolve()}
.temp 27
X1 {ports} {sizes['cell']}
I1 0 plus 10u
.control
op
let ohm = v(plus) / 10u
echo "resistance = $&ohm"
.endc
.end
"""
    return figure(run(folder, deck), "resistance")


def capacitance(folder, sizes, spice_path, top, bottom):
    """Capacitance in fF from top to bottom at tt, 27 C, from the current at 1 MHz with every other port grounded."""
    nets = {port: "0" for port in sizes["ports"]}
    nets[top] = "top"
    ports = " ".join(nets[port] for port in sizes["ports"])
    deck = f"""* capacitance of {sizes['cell']} from {top} to {bottom} at tt, 27 C
.lib cornerCAP.lib cap_typ
.include {pathlib.Path(spice_path).resolve()}
.temp 27
X1 {ports} {sizes['cell']}
V1 top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let femto = mag(i(V1)) / (2 * pi * 1e6) * 1e15
echo "capacitance = $&femto"
.endc
.end
"""
    return figure(run(folder, deck), "capacitance")


def passed(outcome):
    """The figures of a run of sugrid's ngspice runner that must have passed."""
    assert outcome.passed, outcome.failures
    return outcome.figures


def assert_failed(folder, outcome, reason):
    """A run in folder/run that must have failed with no figure and reason in its log."""
    assert not outcome.passed
    assert not outcome.figures
    assert reason in (folder / "run" / "run.log").read_text()
