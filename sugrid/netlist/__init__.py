"""Hdl21 netlist generators; each reads a sizes file and writes build/spice/CELL.spice."""

import io
import json
import pathlib

import hdl21 as h

from . import array, block, hbt, passives, pseudores, servo

GENERATORS = {
    "mos_row": array.array,
    "hbt_array": hbt.hbt_array,
    "pseudores": pseudores.pseudores,
    "mim_row": passives.mim_row,
    "res_serpentine": passives.res_serpentine,
    "servo": servo.servo,
}
GENERATORS["block"] = lambda sizes: block.block(sizes, GENERATORS)


class NetlistError(ValueError):
    pass


def spice(module):
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    return text.getvalue()


def write(sizes_path, path):
    sizes = json.loads(pathlib.Path(sizes_path).read_text())
    kind = sizes.get("kind")
    if kind not in GENERATORS:
        raise NetlistError(f"{sizes_path}: unknown cell kind {kind!r}; kinds: {', '.join(GENERATORS)}")
    module = GENERATORS[kind](sizes)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice(module))
    return path
