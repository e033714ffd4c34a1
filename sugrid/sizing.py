"""First sizes of the CVC amplifier, written to build/sizes/CELL.json for the netlist and layout generators."""

import argparse
import json
import math
import pathlib

from . import blocks, passives, prims, servo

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
RB_END = (0.15, 0.5)
RB_STAGES = 8

FEEDBACK_CAPACITANCE = 50.0
FEEDBACK_UNITS = 2
FEEDBACK_DUMMIES = 1

PTAT_RESISTANCE = 21.5e3
PTAT_WIDTH = 1.0

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ROOM = 300.15
PTAT_AREA_RATIO = 8
VCM_WIDTH = 0.5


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
    """Rb across each feedback capacitor, from inp to outn and from inn to outp, every chain in an NWell on vcm.

    A well on an output would put the junctions of the input diffusions straight across Rb (0.35 GOhm
    at ff, 125 C), and a well on vdd would leak about 0.37 nA into each input there.
    """
    return prims.pseudores(
        "cvc_rb",
        RB_BIG,
        RB_END,
        RB_STAGES,
        resistors=[("P", "inp", "outn"), ("N", "inn", "outp")],
        ports=["inp", "outn", "inn", "outp", "vcm", "vss"],
        well="vcm",
    )


def cvc_cfb():
    """CFB of inp from inp to outn and CFB of inn from inn to outp, 50 fF each, bottom plates on the outputs."""
    nets = [("CFBp", "inp", "outn"), ("CFBn", "inn", "outp")]
    return passives.mim_row("cvc_cfb", FEEDBACK_CAPACITANCE, FEEDBACK_UNITS, FEEDBACK_DUMMIES, nets,
                            ["inp", "outn", "inn", "outp", "vss"])


def ptat_res():
    """R of the PTAT core, VT ln 8 / 2.5 uA, in rsil."""
    return passives.serpentine("ptat_res", "rsil", PTAT_RESISTANCE, PTAT_WIDTH)


# common-mode servo: two sense amplifiers on the input common mode against vcm, one trips
# nVT ln 2 above VCM and turns on the PMOS sinks, the other trips nVT ln 2 below and turns on
# the NMOS pull-ups, so that at balance only one side carries the input current; each drives
# its devices through an inverter, so that the gates reach the far rail and hold the idle side
# off, since the sense amplifiers' tails sit near VCM at ff, 125 C
SERVO_DEVICES = [
    ("MBIAS", "nmos", 1.0, 4.0, 1, "nbias", "nbias", "vss", "vss"),
    ("MTAILDOWN", "nmos", 1.0, 4.0, 1, "taildown", "nbias", "vss", "vss"),
    ("MSENSEDOWNP", "nmos", 1.0, 2.0, 1, "sensedown", "inp", "taildown", "vss"),
    ("MSENSEDOWNN", "nmos", 1.0, 2.0, 1, "sensedown", "inn", "taildown", "vss"),
    ("MREFDOWN", "nmos", 2.0, 2.0, 2, "ctlrise", "vcm", "taildown", "vss"),
    ("MLOADDOWN", "pmos", 2.0, 4.0, 2, "sensedown", "sensedown", "vdd", "vdd"),
    ("MCOPYDOWN", "pmos", 1.0, 4.0, 1, "ctlrise", "sensedown", "vdd", "vdd"),
    ("MINVERT", "pmos", 1.0, 4.0, 1, "ctldown", "ctlrise", "vdd", "vdd"),
    ("MINVLOAD", "nmos", 1.0, 4.0, 1, "ctldown", "nbias", "vss", "vss"),
    ("MTAILUP", "nmos", 1.0, 4.0, 1, "tailup", "nbias", "vss", "vss"),
    ("MSENSEUPP", "nmos", 1.0, 2.0, 1, "senseup", "inp", "tailup", "vss"),
    ("MSENSEUPN", "nmos", 1.0, 2.0, 1, "senseup", "inn", "tailup", "vss"),
    ("MREFUP", "nmos", 2.0, 2.0, 2, "ctlfall", "vcm", "tailup", "vss"),
    ("MLOADUP", "pmos", 1.0, 4.0, 1, "senseup", "senseup", "vdd", "vdd"),
    ("MCOPYUP", "pmos", 2.0, 4.0, 2, "ctlfall", "senseup", "vdd", "vdd"),
    ("MINVERTUP", "pmos", 1.0, 4.0, 1, "ctlup", "ctlfall", "vdd", "vdd"),
    ("MINVLOADUP", "nmos", 1.0, 4.0, 1, "ctlup", "nbias", "vss", "vss"),
    ("MSINKP", "pmos", 0.3, 10.0, 1, "sinkp", "ctldown", "inp", "vcm"),
    ("MSINKN", "pmos", 0.3, 10.0, 1, "sinkn", "ctldown", "inn", "vcm"),
    ("MTIEP", "pmos", 0.5, 0.5, 1, "vcm", "vcm", "vcm", "vcm"),
    ("MTIEN", "pmos", 0.6, 0.5, 1, "vcm", "vcm", "vcm", "vcm"),
    ("MLIMITP", "nmos", 1.0, 4.0, 1, "sinkp", "nbias", "vss", "vss"),
    ("MLIMITN", "nmos", 1.0, 4.0, 1, "sinkn", "nbias", "vss", "vss"),
    ("MUPREF", "nmos", 1.0, 4.0, 1, "upbias", "nbias", "vss", "vss"),
    ("MUPBIAS", "pmos", 1.0, 4.0, 1, "upbias", "upbias", "vdd", "vdd"),
    ("MUPLIMITP", "pmos", 1.0, 4.0, 1, "pullp", "upbias", "vdd", "vdd"),
    ("MUPLIMITN", "pmos", 1.0, 4.0, 1, "pulln", "upbias", "vdd", "vdd"),
    ("MPULLP", "nmos", 1.0, 1.0, 1, "pullp", "ctlup", "inp", "vss"),
    ("MPULLN", "nmos", 1.0, 1.0, 1, "pulln", "ctlup", "inn", "vss"),
    ("MREPLICA", "pmos", 10.0, 2.0, 1, "pbias", "pbias", "vdd", "vdd"),
    ("MDIFFTAIL", "pmos", 0.15, 10.0, 1, "difftail", "pbias", "vdd", "vdd"),
    ("MDIFFP", "pmos", 0.15, 8.0, 1, "inp", "outp", "difftail", "vdd"),
    ("MDIFFN", "pmos", 0.15, 8.0, 1, "inn", "outn", "difftail", "vdd"),
]
# the devices of each input sit together, so that the input tracks stay short, with the sense
# amplifiers between them; each PMOS well holds a device whose source is its bulk net, to carry
# its tap, and the sinks' wells on vcm get a tie device for that (the two ties differ in width,
# so that the layout check can tell them apart)
SERVO_ORDER = [
    "MLIMITP", "MPULLP", "MTIEP", "MSINKP", "MUPLIMITP", "MDIFFP",
    "MTAILDOWN", "MSENSEDOWNP", "MREFDOWN", "MSENSEDOWNN", "MBIAS", "MINVLOAD",
    "MTAILUP", "MSENSEUPP", "MREFUP", "MSENSEUPN", "MUPREF", "MINVLOADUP",
    "MDIFFN", "MUPLIMITN", "MSINKN", "MTIEN", "MPULLN", "MLIMITN",
    "MLOADDOWN", "MCOPYDOWN", "MINVERT", "MLOADUP", "MCOPYUP", "MINVERTUP", "MUPBIAS", "MREPLICA", "MDIFFTAIL",
]
SERVO_PORTS = ["inp", "inn", "outn", "outp", "vcm", "nbias", "pbias", "vdd", "vss"]


def in_servo():
    """Input servo: the common mode of inp and inn held at vcm by sinks and pull-ups, and a PMOS pair
    on outp and outn that steers its tail current, 3.3 pA at tt, between the inputs."""
    return servo.cell("in_servo", SERVO_DEVICES, SERVO_ORDER, SERVO_PORTS,
                      pairs=[("MSENSEDOWNP", "MREFDOWN"), ("MREFUP", "MSENSEUPN")], quiet=["inp", "inn"])


def ptat_current(resistance=PTAT_RESISTANCE, temperature=ROOM):
    """Core branch current I = VT ln 8 / R of the Delta-VBE reference, in A."""
    thermal = BOLTZMANN * temperature / CHARGE
    return thermal * math.log(PTAT_AREA_RATIO) / resistance


def vcm_resistance(vcm=VCM, current=None):
    """R_rppd that turns the core current into VCM = I R_rppd, in Ohm."""
    return vcm / (ptat_current() if current is None else current)


# bias_gen: (name, type, w, l, fingers, drain, gate, source, bulk); one unit is 8 um / 2 um at I / 2
BIAS_UNIT = (8.0, 2.0)
BIAS_CORE = [
    ("MAT", "nmos", 4.0, 4.0, 1, "atail", "nref", "vss", "vss"),
    ("MNR", "nmos", 4.0, 4.0, 1, "nref", "nref", "vss", "vss"),
    ("MS2", "nmos", 1.0, 1.0, 1, "start", "nref", "vss", "vss"),
    ("MS1", "nmos", 0.3, 4.0, 1, "pgate", "start", "vss", "vss"),
    ("MNB", "nmos", 0.5, 2.0, 1, "pcas", "nref", "vss", "vss"),
    ("MNCB", "nmos", 0.5, 10.0, 1, "ncas", "ncas", "vss", "vss"),
    ("MOS", "nmos", 4.0, 4.0, 1, "ota_start_source", "nref", "vss", "vss"),
    ("MOSC", "nmos", 2.0, 0.5, 1, "ota_start", "ncas", "ota_start_source", "vss"),
    # the start-up pull-up has its gates on vcm, which is at 0 V while the core is off, so that it
    # draws tens of nanoamperes rather than a tenth of a microampere once the core runs
    ("MSU1", "pmos", 0.15, 10.0, 1, "start_pull1", "vcm", "vdd", "vdd"),
    ("MSU2", "pmos", 0.15, 10.0, 1, "start_pull2", "vcm", "start_pull1", "vdd"),
    ("MAL1", "pmos", 20.0, 10.0, 2, "amirror", "amirror", "vdd", "vdd"),
    ("MAL2", "pmos", 20.0, 10.0, 2, "pgate", "amirror", "vdd", "vdd"),
    ("MSU3", "pmos", 0.15, 10.0, 1, "start_pull3", "vcm", "start_pull2", "vdd"),
    ("MC", "pmos", 80.0, 10.0, 8, "vdd", "pgate", "vdd", "vdd"),
    ("MSU4", "pmos", 0.15, 10.0, 1, "start", "vcm", "start_pull3", "vdd"),
    ("MP1", "pmos", 16.0, 2.0, 1, "va", "pgate", "vdd", "vdd"),
    ("MP2", "pmos", 16.0, 2.0, 1, "vb", "pgate", "vdd", "vdd"),
    ("MPN", "pmos", 8.0, 2.0, 1, "nref", "pgate", "vdd", "vdd"),
    ("MPB", "pmos", 0.5, 10.0, 1, "pcas", "pcas", "vdd", "vdd"),
    ("MPCB", "pmos", 2.0, 2.0, 1, "ncas", "pgate", "vdd", "vdd"),
    ("MO1", "pmos", 16.0, 2.0, 1, "itest_source", "pgate", "vdd", "vdd"),
    ("MO1C", "pmos", 4.0, 0.5, 1, "itest", "pcas", "itest_source", "vdd"),
    ("MV", "pmos", 16.0, 2.0, 1, "vcm_source", "pgate", "vdd", "vdd"),
    ("MVC", "pmos", 4.0, 0.5, 1, "vcm", "pcas", "vcm_source", "vdd"),
    ("MOT", "pmos", 8.0, 2.0, 1, "ota_tail_source", "pgate", "vdd", "vdd"),
    ("MOTC", "pmos", 2.0, 0.5, 1, "ota_tail", "pcas", "ota_tail_source", "vdd"),
    ("MCT", "pmos", 8.0, 2.0, 1, "cmfb_tail_source", "pgate", "vdd", "vdd"),
    ("MCTC", "pmos", 2.0, 0.5, 1, "cmfb_tail", "pcas", "cmfb_tail_source", "vdd"),
]
BIAS_CORE_PAIRS = [("MAL1", "MAL2"), ("MP1", "MP2")]
# divider mirrors: nref sets pdiv, a copy of one pdiv finger is servo_nbias and another sets ndiv,
# and two copies of one ndiv finger in series are servo_pbias. The row ends short of the ring,
# room for one more copy of each.
BIAS_DIVIDER = [
    ("MNDF", "nmos", 0.4, 6.6, 1, "pdiv", "nref", "vss", "vss"),
    ("MDN", "nmos", 1.5, 10.0, 10, "ndiv", "ndiv", "vss", "vss"),
    ("MSP1", "nmos", 0.15, 10.0, 1, "servo_pbias", "ndiv", "servo_pbias_series", "vss"),
    ("MSP2", "nmos", 0.15, 10.0, 1, "servo_pbias_series", "ndiv", "vss", "vss"),
    ("MPD", "pmos", 2.0, 10.0, 5, "pdiv", "pdiv", "vdd", "vdd"),
    ("MSN", "pmos", 0.4, 10.0, 1, "servo_nbias", "pdiv", "vdd", "vdd"),
    ("MDP", "pmos", 0.4, 10.0, 1, "ndiv", "pdiv", "vdd", "vdd"),
]
BIAS_AMPLIFIER = (80.0, 10.0, 4)
BIAS_PORTS = ["vdd", "vss", "vcm", "itest", "ota_tail", "ota_start", "cmfb_tail", "servo_nbias", "servo_pbias"]


def _aspect(table, name):
    entry = next(row for row in table if row[0] == name)
    return entry[2] / entry[3]


def bias_currents(current=None):
    """Design value of each output of bias_gen and of its divider mirrors, in A, from the mirror ratios."""
    core = ptat_current() if current is None else current
    unit = core / 2
    unit_aspect = BIAS_UNIT[0] / BIAS_UNIT[1]

    def mirrored(name):
        return unit * _aspect(BIAS_CORE, name) / unit_aspect

    pdiv = mirrored("MPN") * _aspect(BIAS_DIVIDER, "MNDF") / _aspect(BIAS_CORE, "MNR")
    pdiv_fingers = next(row[4] for row in BIAS_DIVIDER if row[0] == "MPD")
    ndiv_fingers = next(row[4] for row in BIAS_DIVIDER if row[0] == "MDN")
    servo_nbias = pdiv / pdiv_fingers
    # two fingers in series conduct about half of one
    servo_pbias = servo_nbias / ndiv_fingers / 2
    return {
        "core": core,
        "itest": mirrored("MO1"),
        "vcm": mirrored("MV"),
        "ota_tail": mirrored("MOT"),
        "cmfb_tail": mirrored("MCT"),
        "ota_start": mirrored("MPN") * _aspect(BIAS_CORE, "MOS") / _aspect(BIAS_CORE, "MNR"),
        "amplifier_tail": mirrored("MPN") * _aspect(BIAS_CORE, "MAT") / _aspect(BIAS_CORE, "MNR"),
        "pdiv": pdiv,
        "servo_nbias": servo_nbias,
        "servo_pbias": servo_pbias,
    }


def bias_gen():
    """The PTAT reference with its amplifier, start-up, VCM and current distribution."""
    cell = "bias_gen"
    core_ports = ["vdd", "vss", "va", "vb", "amirror", "pgate", "atail", "nref", "vcm", "itest", "ota_tail",
                  "ota_start", "cmfb_tail"]
    core = servo.cell(f"{cell}_core", BIAS_CORE, [row[0] for row in BIAS_CORE], core_ports,
                      pairs=BIAS_CORE_PAIRS)
    divider = servo.cell(f"{cell}_divider", BIAS_DIVIDER, [row[0] for row in BIAS_DIVIDER],
                         ["vdd", "vss", "nref", "servo_nbias", "servo_pbias"])
    width, length, fingers = BIAS_AMPLIFIER
    pair = prims.pair(f"{cell}_pair", "nmos", width, length, fingers, "ABBA", 1,
                      nets=[("MA1", "amirror", "vb", "atail"), ("MA2", "pgate", "va", "atail")],
                      ports=["amirror", "pgate", "va", "vb", "atail", "vss"])
    hbt = blocks.rename(ptat_hbt(), f"{cell}_hbt", {"unit": "va", "array": "vr"})
    resistor = blocks.rename(ptat_res(), f"{cell}_res", {"plus": "vb", "minus": "vr"})
    vcm = blocks.rename(passives.serpentine(f"{cell}_vcm", "rppd", vcm_resistance(), VCM_WIDTH), f"{cell}_vcm",
                        {"plus": "vcm", "minus": "vss"})
    currents = bias_currents()
    design = {"ptat_resistance_ohm": PTAT_RESISTANCE, "vcm_resistance_ohm": vcm_resistance(), "vcm_v": VCM}
    design.update({f"{name}_a": value for name, value in currents.items()})
    return blocks.block(cell, BIAS_PORTS,
                        [("core", core), ("pair", pair), ("divider", divider), ("hbt", hbt), ("res", resistor),
                         ("vcm", vcm)],
                        [["core"], ["pair", "res", "hbt", "vcm"], ["divider"]], design=design)


CELLS = {
    "rfc_quad": rfc_quad,
    "rfc_mirror": rfc_mirror,
    "ptat_hbt": ptat_hbt,
    "cvc_rb": cvc_rb,
    "cvc_cfb": cvc_cfb,
    "ptat_res": ptat_res,
    "in_servo": in_servo,
    "bias_gen": bias_gen,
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
