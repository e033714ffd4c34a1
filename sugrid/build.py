"""Sizes, netlist and layout of one cell, from its sizes description."""

import json
import os
import pathlib
import shutil
import subprocess
import tempfile

from . import netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUT_SCRIPT = ROOT / "sugrid" / "layout" / "build.py"


class BuildError(RuntimeError):
    pass


def klayout_env():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BuildError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    tech = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not tech.is_dir():
        raise BuildError(f"no ihp-sg13g2 KLayout technology under {tech}")
    env = dict(os.environ, KLAYOUT_PATH=str(tech))
    return env


def layout(sizes_path, gds_path):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise BuildError("klayout is not on PATH")
    command = [
        klayout, "-zz", "-r", str(LAYOUT_SCRIPT),
        "-rd", f"root={ROOT}", "-rd", f"sizes={sizes_path}", "-rd", f"gds={gds_path}",
    ]
    # the kit's PCell library writes and removes a file of a fixed name in the temporary folder
    # as it loads, so klayout runs at the same time must each have a folder of their own
    with tempfile.TemporaryDirectory(prefix="sugrid-klayout-") as private:
        env = dict(klayout_env(), TMPDIR=private)
        result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not pathlib.Path(gds_path).is_file():
        raise BuildError(f"layout of {sizes_path} failed:\n{result.stdout}{result.stderr}")


def cells(plans):
    """Writes the views of every (sizes, sizes path, spice path, gds path) plan through a scratch
    folder, so a failure in any cell leaves none of them."""
    written = []
    with tempfile.TemporaryDirectory(prefix="sugrid-") as scratch:
        scratch = pathlib.Path(scratch)
        moves = []
        for number, (sizes, *paths) in enumerate(plans):
            targets = [pathlib.Path(path) for path in paths]
            staged = [scratch / f"{number}-{index}{target.suffix}" for index, target in enumerate(targets)]
            staged[0].write_text(json.dumps(sizes, indent=1) + "\n")
            netlist.write(staged[0], staged[1])
            layout(staged[0], staged[2])
            moves += zip(staged, targets)
        for source, target in moves:
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, target)
            written.append(target)
    return written


def cell(sizes, sizes_path, spice_path, gds_path):
    return cells([(sizes, sizes_path, spice_path, gds_path)])
