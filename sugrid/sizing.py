"""First sizes of the CVC amplifier, written to build/sizes/CELL.json for the netlist and layout generators."""

import argparse
import json
import pathlib

from . import passives, prims, servo

TAIL_CURRENT = 20e-6
MIRROR_RATIO = 3
VCM = 0.6

HALF_INPUT_W = 96.0
HALF_INPUT_L = 1.0
HALF_INPUT_FINGERS = 16
QUAD_PATTERN = "ABCDDCBA"

MIRROR_UNIT_W = 16.0
MIRROR_L = 5.0
CASCODE_W = 8.0
CASCODE_L = 0.5
DUMMIES = 2

PTAT_RATIO = "1:8"
RB_BIG = (0.5, 10.0)
RB_END = (0.25, 0.5)
RB_STAGES = 8

FEEDBACK_CAPACITANCE = 50.0
FEEDBACK_UNITS = 2
FEEDBACK_DUMMIES = 1

PTAT_RESISTANCE = 21.5e3
PTAT_WIDTH = 1.0


def currents():
    """Branch currents of the recycling folded cascode, in A."""
    half = TAIL_CURRENT / 4
    return {
        "tail": TAIL_CURRENT,
        "half_input": half,
        "mirror_reference": half,
        "mirror_output": MIRROR_RATIO * half,
        "output_branch": (MIRROR_RATIO - 1) * half,
        "core_supply": 2 * TAIL_CURRENT,
    }


def rfc_quad():
    """M1a, M1b on inp and M2a, M2b on inn; each pair of halves and each side share the centre."""
    nets = [
        ("M1a", "a", "inp", "tail"),
        ("M2a", "b", "inn", "tail"),
        ("M1b", "mirror4", "inp", "tail"),
        ("M2b", "mirror3", "inn", "tail"),
    ]
    return prims.pair(
        "rfc_quad",
        "nmos",
        HALF_INPUT_W,
        HALF_INPUT_L,
        HALF_INPUT_FINGERS,
        QUAD_PATTERN,
        DUMMIES,
        count=4,
        nets=nets,
        ports=["inp", "inn", "a", "b", "mirror3", "mirror4", "tail", "vss"],
    )


def rfc_mirror():
    """M3a : M3b and M4a : M4b at K : 1, each diode closed through its cascode MX or MY."""
    groups = [
        ({"output": "M3a", "reference": "M3b", "reference_cascode": "MX", "in": "mirror3", "out": "a",
          "reference_inner": "cascode3"}, MIRROR_RATIO, 1),
        ({"output": "M4a", "reference": "M4b", "reference_cascode": "MY", "in": "mirror4", "out": "b",
          "reference_inner": "cascode4"}, MIRROR_RATIO, 1),
    ]
    return prims.mirror_array(
        "rfc_mirror",
        "pmos",
        MIRROR_UNIT_W,
        MIRROR_L,
        groups,
        True,
        DUMMIES,
        CASCODE_W,
        CASCODE_L,
        ports=["a", "b", "mirror3", "mirror4", "vcas", "vdd"],
    )


def ptat_hbt():
    """The npn13G2 diodes of the PTAT core, 3 x 3 with the single unit in the centre."""
    return prims.hbt_array("ptat_hbt", PTAT_RATIO, True)


def cvc_rb():
    """Rb across each feedback capacitor, from inp to outn and from inn to outp."""
    return prims.pseudores(
        "cvc_rb",
        RB_BIG,
        RB_END,
        RB_STAGES,
        resistors=[("P", "inp", "outn"), ("N", "inn", "outp")],
        ports=["inp", "outn", "inn", "outp", "vss"],
    )


def cvc_cfb():
    """CFB of inp from inp to outn and CFB of inn from inn to outp, 50 fF each, bottom plates on the outputs."""
    nets = [("CFBp", "inp", "outn"), ("CFBn", "inn", "outp")]
    return passives.mim_row("cvc_cfb", FEEDBACK_CAPACITANCE, FEEDBACK_UNITS, FEEDBACK_DUMMIES, nets,
                            ["inp", "outn", "inn", "outp", "vss"])


def ptat_res():
    """R of the PTAT core, VT ln 8 / 2.5 uA, in rsil."""
    return passives.serpentine("ptat_res", "rsil", PTAT_RESISTANCE, PTAT_WIDTH)


SERVO_DEVICES = [
    ("MBIAS", "nmos", 1.0, 4.0, 1, "nbias", "nbias", "vss", "vss"),
    ("MTAILA", "nmos", 1.0, 4.0, 1, "taila", "nbias", "vss", "vss"),
    ("MTAILB", "nmos", 1.0, 4.0, 1, "tailb", "nbias", "vss", "vss"),
    ("MSENSEP", "nmos", 2.0, 2.0, 1, "ctl", "inp", "taila", "vss"),
    ("MREFN", "nmos", 2.0, 2.0, 1, "mirror", "outn", "taila", "vss"),
    ("MSENSEN", "nmos", 2.0, 2.0, 1, "ctl", "inn", "tailb", "vss"),
    ("MREFP", "nmos", 2.0, 2.0, 1, "mirror", "outp", "tailb", "vss"),
    ("MLOADREF", "pmos", 1.0, 4.0, 1, "mirror", "mirror", "vdd", "vdd"),
    ("MLOADCTL", "pmos", 1.0, 4.0, 1, "ctl", "mirror", "vdd", "vdd"),
    ("MSINKP", "pmos", 0.15, 0.13, 1, "sinkp", "ctl", "inp", "inp"),
    ("MSINKN", "pmos", 0.15, 0.13, 1, "sinkn", "ctl", "inn", "inn"),
    ("MCASCODEP", "pmos", 1.0, 1.0, 1, "vss", "vss", "sinkp", "sinkp"),
    ("MCASCODEN", "pmos", 1.0, 1.0, 1, "vss", "vss", "sinkn", "sinkn"),
    ("MREPLICA", "pmos", 10.0, 2.0, 1, "pbias", "pbias", "vdd", "vdd"),
    ("MSOURCEP", "pmos", 0.15, 10.0, 1, "inp", "pbias", "vdd", "vdd"),
    ("MSOURCEN", "pmos", 0.15, 10.0, 1, "inn", "pbias", "vdd", "vdd"),
]
# the devices of each input sit together, so that the input tracks stay short, and the tails stand
# between the sense pairs and the wells, to keep the pairs clear of the well edges' implant scatter
SERVO_ORDER = [
    "MCASCODEP", "MSINKP", "MSOURCEP", "MTAILA", "MSENSEP", "MREFN", "MBIAS", "MREFP", "MSENSEN", "MTAILB",
    "MSOURCEN", "MSINKN", "MCASCODEN", "MLOADREF", "MREPLICA", "MLOADCTL",
]


def in_servo():
    """Input common-mode servo: sense pairs on inp, outn and inn, outp, PMOS sinks and sources on the inputs."""
    return servo.cell("in_servo", SERVO_DEVICES, SERVO_ORDER,
                      ["inp", "inn", "outn", "outp", "nbias", "pbias", "vdd", "vss"],
                      pairs=[("MSENSEP", "MREFN"), ("MREFP", "MSENSEN")], quiet=["inp", "inn"])


CELLS = {
    "rfc_quad": rfc_quad,
    "rfc_mirror": rfc_mirror,
    "ptat_hbt": ptat_hbt,
    "cvc_rb": cvc_rb,
    "cvc_cfb": cvc_cfb,
    "ptat_res": ptat_res,
    "in_servo": in_servo,
}


def write(cell, folder):
    sizes = CELLS[cell]()
    path = pathlib.Path(folder) / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizes, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sugrid-sizing", description="write the sizes file of each cell")
    parser.add_argument("--out", default="build/sizes")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    for cell in args.cells:
        if cell not in CELLS:
            parser.error(f"unknown cell {cell!r}; cells: {', '.join(CELLS)}")
        print(write(cell, args.out))


if __name__ == "__main__":
    main()
