import json
import os
import sys

import pya

sys.path.insert(0, root)  # noqa: F821  (given by klayout -rd)

from sugrid.layout import array, block, hbt, mim, pseudores, resistor, servo  # noqa: E402

GENERATORS = {
    "mos_row": array.build,
    "hbt_array": hbt.build,
    "pseudores": pseudores.build,
    "mim_row": mim.build,
    "res_serpentine": resistor.build,
    "servo": servo.build,
    "block": block.build,
}


def main(sizes_path, gds_path):
    with open(sizes_path) as handle:
        sizes = json.load(handle)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    kind = sizes.get("kind")
    if kind not in GENERATORS:
        raise SystemExit(f"{sizes_path}: unknown cell kind {kind!r}; kinds: {', '.join(GENERATORS)}")
    top = GENERATORS[kind](layout, sizes)
    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    top.write(gds_path)


main(sizes, gds)  # noqa: F821  (given by klayout -rd)
