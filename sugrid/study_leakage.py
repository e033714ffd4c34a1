"""Candidate cells of the input leakage study, written beside the built cells and never into them."""

import argparse
import json
import pathlib

from . import netlist, prims, sizing

CASCODED_HALF_W = 100.8
CASCODED_HALF_L = 1.05


def cascoded_quad():
    """The input quad of the cascoded attempt: each half at the least area that the noise share of the quad allows."""
    built = sizing.rfc_quad()
    nets = [(entry["name"], entry["d"], entry["g"], entry["s"]) for entry in built["devices"]]
    return prims.pair("rfc_quad", "nmos", CASCODED_HALF_W, CASCODED_HALF_L, sizing.HALF_INPUT_FINGERS,
                      sizing.QUAD_PATTERN, sizing.DUMMIES, count=4, nets=nets, ports=built["ports"])


CANDIDATES = {"cascoded": cascoded_quad}


def write(candidate, folder):
    sizes = CANDIDATES[candidate]()
    folder = pathlib.Path(folder)
    sizes_path = folder / "sizes" / f"{sizes['cell']}.json"
    sizes_path.parent.mkdir(parents=True, exist_ok=True)
    sizes_path.write_text(json.dumps(sizes, indent=1) + "\n")
    return netlist.write(sizes_path, folder / "spice" / f"{sizes['cell']}.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sugrid.study_leakage",
                                     description="write the netlist of a candidate cell of the input leakage study")
    parser.add_argument("candidate", choices=sorted(CANDIDATES))
    parser.add_argument("--out", default="build/candidates")
    args = parser.parse_args(argv)
    print(write(args.candidate, pathlib.Path(args.out) / args.candidate))


if __name__ == "__main__":
    main()
