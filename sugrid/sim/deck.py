import dataclasses
import functools
import hashlib
import pathlib
import re

from .. import prims
from .corners import LIBRARIES, SimError, models, sections

SPICE = pathlib.Path("build/spice")
DECLARATION = re.compile(r"^\*\s*figures\s*:(.*)$", re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    path: pathlib.Path
    title: str
    body: list
    expected: tuple


@dataclasses.dataclass(frozen=True)
class Deck:
    text: str
    netlists: tuple
    seed: int


def read_bench(path):
    """A bench deck: its title line, its body and the figures it declares with '* figures: a b'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimError(f"no bench deck at {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SimError(f"{path}: the first line must be the title of the deck")
    expected = []
    for line in lines[1:]:
        match = DECLARATION.match(line.strip())
        if match:
            expected += [name for name in re.split(r"[\s,]+", match.group(1)) if name]
    return Bench(path.stem, path, lines[0], lines[1:], tuple(dict.fromkeys(expected)))


def logical_lines(lines):
    """Lines with '+' continuations joined and comments dropped, outside .control blocks."""
    joined = []
    control = False
    for raw in lines:
        line = raw.strip()
        keyword = line.split()[0].lower() if line else ""
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def definitions(lines):
    return {line.split()[1].lower() for line in logical_lines(lines) if line.lower().startswith(".subckt ")}


def instances(lines):
    """Names of the subcircuits that the x lines instantiate."""
    names = set()
    for line in logical_lines(lines):
        if not line[0] in "xX":
            continue
        words = re.sub(r"\s*=\s*", "=", line.split(";")[0]).split()
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise SimError(f"instance line names no subcircuit: {line!r}")
        names.add(positional[-1].lower())
    return names


@functools.cache
def kit_subcircuits(kit=prims.KIT):
    names = set()
    for path in models(kit).glob("*.lib"):
        names |= {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"),
                                                      re.MULTILINE | re.IGNORECASE)}
    return frozenset(names)


def find_netlists(bench, given=(), spice=SPICE, kit=prims.KIT):
    """Netlist files for every cell the bench names: the given files first, then spice/CELL.spice."""
    files = []
    defined = definitions(bench.body)
    for path in map(pathlib.Path, given):
        if not path.is_file():
            raise SimError(f"no netlist at {path}")
        files.append(path)
        defined |= definitions(path.read_text().splitlines())

    wanted = sorted(instances(bench.body))
    while wanted:
        name = wanted.pop(0)
        if name in defined or name in kit_subcircuits(kit):
            continue
        path = pathlib.Path(spice) / f"{name}.spice"
        if not path.is_file():
            raise SimError(f"bench {bench.name} names cell {name}, and there is no netlist at {path}")
        lines = path.read_text().splitlines()
        if name not in definitions(lines):
            raise SimError(f"{path} does not define subcircuit {name}")
        files.append(path)
        defined |= definitions(lines)
        wanted += sorted(instances(lines) - defined)
    return files


def run_seed(seed, sample):
    """ngspice's seed for one sample: a fixed function of the sweep seed and the sample number."""
    digest = hashlib.sha256(f"sugrid {seed} {sample}".encode()).digest()
    return int.from_bytes(digest[:4], "big") % 2_000_000_000 + 1


def kept(line, cells):
    """False for the deck's own copies of what the runner supplies: kit corners, .temp, cell netlists."""
    words = line.split()
    if not words:
        return True
    keyword = words[0].lower()
    if keyword == ".lib" and len(words) >= 2 and pathlib.Path(words[1].strip("'\"")).name in LIBRARIES.values():
        return False
    if keyword == ".temp":
        return False
    if keyword == ".include" and len(words) >= 2 and pathlib.Path(words[1].strip("'\"")).stem.lower() in cells:
        return False
    return True


def check_body(bench):
    for line in bench.body:
        words = line.strip().lower().split()
        if words[:1] == [".param"] and re.match(r"\.param\s+vdd\s*=", line.strip(), re.IGNORECASE):
            raise SimError(f"bench {bench.name} sets vdd itself ({line.strip()!r}); the corner sets it")
        if re.match(r"^\s*set\s+num_threads\s*=\s*(\d+)", line) and not re.match(r"^\s*set\s+num_threads\s*=\s*1\s*$", line):
            raise SimError(f"bench {bench.name} asks for more than one thread ({line.strip()!r})")
        if re.match(r"^\s*\.options?\b.*\bseed\s*=", line, re.IGNORECASE):
            raise SimError(f"bench {bench.name} sets the random seed itself ({line.strip()!r})")


def assemble(bench, corner, sample=0, seed=1, netlists=(), kit=prims.KIT):
    """The deck of one run: the bench with the corner's kit sections, temperature, supply, seed and cells.

    Sample 0 is the nominal run. Samples from 1 on take the kit's mismatch sections, and each sample has
    its own ngspice seed, so a sample is repeated exactly by its number and the sweep seed.
    """
    check_body(bench)
    ngspice_seed = run_seed(seed, sample)
    cells = {pathlib.Path(path).stem.lower() for path in netlists}
    header = [f".option seed={ngspice_seed}"]
    header += [f".lib {path} {section}" for path, section in sections(corner, mismatch=sample > 0, kit=kit)]
    header += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    header += [f".include {pathlib.Path(path).name}" for path in netlists]

    body = [line.replace("{vdd}", f"{corner.vdd:g}") for line in bench.body if kept(line, cells)]
    label = f"* {bench.name} at {corner.name}, sample {sample}, seed {seed}"
    text = "\n".join([bench.title, label, *header, "", *body]) + "\n"
    return Deck(text, tuple(pathlib.Path(path) for path in netlists), ngspice_seed)
