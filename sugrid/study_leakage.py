"""Candidate cells of the input leakage study, written beside the built cells and never into them."""

import argparse
import json
import pathlib

from . import blocks, netlist, prims, servo, sizing

CASCODED_HALF_W = 100.8
CASCODED_HALF_L = 1.05


def cascoded_quad():
    """The input quad of the cascoded attempt: each half at the least area that the noise share of the quad allows."""
    built = sizing.rfc_quad()
    nets = [(entry["name"], entry["d"], entry["g"], entry["s"]) for entry in built["devices"]]
    return prims.pair("rfc_quad", "nmos", CASCODED_HALF_W, CASCODED_HALF_L, sizing.HALF_INPUT_FINGERS,
                      sizing.QUAD_PATTERN, sizing.DUMMIES, count=4, nets=nets, ports=built["ports"])


def uncascoded_amplifier():
    """cvc_amp without the NMOS cascodes on the input halves: M1a and M2a drain into the folding nodes, and M1b
    and M2b into the diodes."""
    cascodes = ("MCASA", "MCASB", "MCAS3", "MCAS4")
    top_devices = [row for row in sizing.OTA_TOP if row[0] not in cascodes + ("MSHIFTFEED",)]
    top_ports = [net for net in sizing.OTA_TOP_PORTS
                 if net not in ("vss", "vcasin", "drain1a", "drain2a", "drain1b", "drain2b", "mirror3", "mirror4")]
    # the candidate is a netlist only; its top row keeps no NMOS, so its ring net is vdd
    top = servo.cell("rfc_ota_top", top_devices, [row[0] for row in top_devices], top_ports, ring="vdd",
                     pairs=[pair for pair in sizing.OTA_TOP_PAIRS if pair[0] not in cascodes])
    tail_devices = [row for row in sizing.OTA_TAIL if row[0] != "MSHIFT"]
    tail = servo.cell("rfc_ota_tail", tail_devices, [row[0] for row in tail_devices], ["vss", "tail", "ota_tail"])
    ota = sizing.rfc_ota()
    parts = {entry["name"]: entry["sizes"] for entry in ota["instances"]}
    quad = blocks.rename(sizing.rfc_quad(), "rfc_ota_quad", {})
    ota = blocks.block("rfc_ota", sizing.OTA_PORTS, [("top", top), ("mirror", parts["mirror"]), ("quad", quad),
                                                     ("sinks", parts["sinks"]), ("tail", tail)], ota["rows"])
    built = sizing.cvc_amp()
    parts = {entry["name"]: entry["sizes"] for entry in built["instances"]}
    return blocks.block("cvc_amp", sizing.AMPLIFIER_PORTS, [("bias", parts["bias"]), ("ota", ota),
                                                             ("dda", parts["dda"])], built["rows"])


CANDIDATES = {"cascoded": cascoded_quad, "uncascoded": uncascoded_amplifier}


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
