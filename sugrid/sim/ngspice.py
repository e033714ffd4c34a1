import dataclasses
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess

from .. import prims
from .corners import SimError, ngspice_folder

# ngspice bounds the Newton iterations of each operating point (itl1), sweep point (itl2) and time point
# (itl4), and fails the analysis past them. It has no bound on the total count of time points or on the
# loops of a control script (itl5 is accepted and ignored), so the whole run can only be bounded by the
# wall clock. A run past that bound is killed and fails.
TIME_OUT = 1800.0

FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_@][^\s=]*)\s*=(?P<value>.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*(?P<number>{NUMBER})(?:\s+(?:targ|trig|at|from|to)\s*=\s*{NUMBER})*\s*$", re.IGNORECASE)
ERROR = re.compile(r"Error|error[:!]|simulation\(s\) aborted")

# ngspice prints its memory use at the end of a batch run, and one line of it reads like a figure
USAGE = re.compile(r"^Stack = \d+ bytes\.$")


@dataclasses.dataclass
class Outcome:
    figures: dict
    failures: list

    @property
    def passed(self):
        return not self.failures


def spiceinit(kit=prims.KIT):
    path = ngspice_folder(kit) / ".spiceinit"
    if not path.is_file():
        raise SimError(f"no kit .spiceinit at {path}")
    return path


def read_figures(output, expected=()):
    """Every 'name = value' line as a figure, with the reasons the run fails (empty when it passes)."""
    figures = {}
    failures = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or USAGE.match(line.strip()):
            continue
        name, text = match.group("name"), match.group("value").strip()
        value = VALUE.match(text)
        if not value:
            failures.append(f"figure {name} has no number: {line.strip()!r}")
            continue
        number = float(value.group("number"))
        if not math.isfinite(number):
            failures.append(f"figure {name} is not finite: {line.strip()!r}")
        elif name in figures and figures[name] != number:
            failures.append(f"figure {name} is printed twice with different values")
        else:
            figures[name] = number
    for name in expected:
        if name not in figures and not any(reason.startswith(f"figure {name} ") for reason in failures):
            failures.append(f"figure {name} is missing")
    return figures, failures


def errors(output):
    return [line.strip() for line in output.splitlines() if ERROR.search(line)]


def messages(output, deck):
    """Lines that the bench echoes as 'BENCH: reason', BENCH being the word that opens its title line."""
    title = deck.splitlines()[0] if deck else ""
    name = title.split(":", 1)[0].strip()
    if ":" not in title or not re.fullmatch(r"\w+", name):
        return []
    return [line.strip() for line in output.splitlines() if line.startswith(f"{name}: ")]


def run(folder, deck, expected=(), time_out=TIME_OUT, kit=prims.KIT):
    """Runs one deck with ngspice in batch mode, on one thread, in its own emptied folder."""
    program = shutil.which("ngspice")
    if program is None:
        raise SimError("ngspice is not on PATH")
    init = spiceinit(kit).read_text()

    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)

    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    process = subprocess.Popen([program, "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        stdout, stderr = process.communicate(timeout=time_out)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        (folder / "run.log").write_text(stdout + stderr)
        return Outcome({}, [f"time-out: ngspice ran past {time_out:g} s and was stopped"])
    (folder / "run.log").write_text(stdout + stderr)

    figures, failures = read_figures(stdout, expected)
    failures += [f"ngspice error: {line}" for line in errors(stdout + stderr)]
    if process.returncode != 0:
        failures.append(f"ngspice exited with status {process.returncode}")
    if not figures and not failures:
        failures.append("the run printed no figure")
    if failures:
        return Outcome({}, failures + [f"bench says: {line}" for line in messages(stdout, deck)])
    return Outcome(figures, [])
