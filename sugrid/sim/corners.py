import dataclasses
import functools
import os
import pathlib
import re
import tomllib

from .. import prims

LIMITS = pathlib.Path("signoff/cvc.limits.toml")
LIBRARIES = {
    "mos": "cornerMOSlv.lib",
    "mos_hv": "cornerMOShv.lib",
    "hbt": "cornerHBT.lib",
    "res": "cornerRES.lib",
    "cap": "cornerCAP.lib",
    "dio": "cornerDIO.lib",
}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# the diode file has tt, ss and ff only and no mismatch sections
DIODES = {"ss": "dio_ss", "ff": "dio_ff"}
SPREADS = ("typ", "bcs", "wcs")


class SimError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


@dataclasses.dataclass(frozen=True)
class Limit:
    rows: tuple
    low: float | None
    high: float | None


def ngspice_folder(kit=prims.KIT):
    """The kit's ngspice set-up folder; a kit other than the project's or a missing PDK_ROOT fails."""
    if kit != prims.KIT:
        raise SimError(f"unknown kit {kit!r}: sugrid simulates {prims.KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set")
    return pathlib.Path(root) / kit / "libs.tech" / "ngspice"


def models(kit=prims.KIT):
    folder = ngspice_folder(kit) / "models"
    if not folder.is_dir():
        raise SimError(f"no ngspice models of {kit} at {folder}")
    return folder


@functools.cache
def library_sections(path):
    """Names of the .LIB sections of one kit corner file, in lower case."""
    text = pathlib.Path(path).read_text(errors="replace")
    return frozenset(name.lower() for name in re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE))


def sections(corner, mismatch=False, kit=prims.KIT):
    """(library path, section) for each kit corner file; a section that the kit lacks fails."""
    folder = models(kit)
    suffix = "_mismatch" if mismatch else ""
    chosen = [
        ("mos", f"mos_{corner.process}{suffix}"),
        ("mos_hv", f"mos_{corner.process}{suffix}"),
        ("hbt", f"hbt_{corner.hbt}{suffix}"),
        ("res", f"res_{corner.res}{suffix}"),
        ("cap", f"cap_{corner.cap}{suffix}"),
        ("dio", DIODES.get(corner.process, "dio_tt")),
    ]
    found = []
    for group, section in chosen:
        path = folder / LIBRARIES[group]
        if not path.is_file():
            raise SimError(f"kit corner file {path} is missing")
        if section not in library_sections(path):
            raise SimError(f"corner {corner.name}: {path.name} has no section {section}")
        found.append((path, section))
    return found


def read_table(path=LIMITS, seen=()):
    """A limits table, or a sign-off configuration with the [[corner]] and [[spec]] rows of its include."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimError(f"no limits table at {path}")
    if path.resolve() in seen:
        raise SimError(f"{path} includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SimError(f"{path}: {error}") from None
    included = table.get("include")
    if included is None:
        return table

    # include paths are relative to the project root, as signoff reads them
    merged = dict(table)
    for name in [included] if isinstance(included, str) else included:
        inner = read_table(name, seen + (path.resolve(),))
        for key in ("kit", "kind"):
            merged.setdefault(key, inner.get(key))
        for key in ("corner", "spec"):
            merged[key] = inner.get(key, []) + merged.get(key, [])
    return merged


def corner_from_row(row):
    try:
        corner = Corner(
            name=str(row["name"]),
            process=str(row["process"]),
            vdd=float(row["vdd"]),
            temp=float(row["temp"]),
            res=str(row.get("res", "typ")),
            cap=str(row.get("cap", "typ")),
            hbt=str(row.get("hbt", "typ")),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise SimError(f"corner row {row!r} is incomplete or garbled: {error}") from None
    if corner.process not in PROCESSES:
        raise SimError(f"corner {corner.name}: process {corner.process!r} is not one of {', '.join(PROCESSES)}")
    for group in ("res", "cap", "hbt"):
        if getattr(corner, group) not in SPREADS:
            raise SimError(f"corner {corner.name}: {group} {getattr(corner, group)!r} is not one of {', '.join(SPREADS)}")
    return corner


def read_corners(path=LIMITS):
    """Every [[corner]] of the locked table, by name, in the order of the table."""
    table = read_table(path)
    kit = table.get("kit", prims.KIT)
    if kit != prims.KIT:
        raise SimError(f"{path} names kit {kit!r}; sugrid simulates {prims.KIT} only")
    corners = {}
    for row in table.get("corner", []):
        corner = corner_from_row(row)
        if corner.name in corners:
            raise SimError(f"{path}: corner {corner.name} appears twice")
        corners[corner.name] = corner
    if not corners:
        raise SimError(f"{path} holds no [[corner]] rows")
    return corners


def pick(corners, names):
    """The named corners, or all of them for 'all'; an unknown name fails."""
    if names in ("all", ["all"]):
        return list(corners.values())
    if isinstance(names, str):
        names = [name.strip() for name in names.split(",") if name.strip()]
    if not names:
        raise SimError("no corner named")
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise SimError(f"unknown corner {', '.join(map(repr, unknown))}; corners: {', '.join(corners)}")
    return [corners[name] for name in dict.fromkeys(names)]


def read_limits(bench, path=LIMITS):
    """Limits of the figures of one bench from the [[spec]] rows, tightest of each side."""
    limits = {}
    for row in read_table(path).get("spec", []):
        figure = str(row.get("figure", ""))
        prefix, _, name = figure.partition(".")
        if prefix != bench or not name:
            continue
        low, high = row.get("min"), row.get("max")
        known = limits.get(name, Limit((), None, None))
        limits[name] = Limit(
            rows=known.rows + (str(row.get("name", "")),),
            low=known.low if low is None else (float(low) if known.low is None else max(known.low, float(low))),
            high=known.high if high is None else (float(high) if known.high is None else min(known.high, float(high))),
        )
    return limits
