"""First sizes of the CVC amplifier, written to build/sizes/CELL.json for the netlist and layout generators."""

import argparse
import json
import math
import pathlib

from . import blocks, passives, prims, servo

TAIL_CURRENT = 20e-6
MIRROR_RATIO = 3
VCM = 0.6

HALF_INPUT_W = 128.0
HALF_INPUT_L = 1.0
HALF_INPUT_FINGERS = 16
QUAD_PATTERN = "ABCDDCBA"

# MX and MY run near the current density of M5 and M6, so that M3b and M3a see one drain voltage and
# the ratio stays K. Units and cascodes are drawn in four fingers, so that the row is no taller than
# the quad beside it.
MIRROR_UNIT_W = 20.0
MIRROR_L = 5.0
MIRROR_FINGERS = 4
CASCODE_W = 20.0
CASCODE_L = 1.0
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
        fingers=MIRROR_FINGERS,
        cascode_fingers=MIRROR_FINGERS,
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


# rfc_ota: (name, type, w, l, fingers, drain, gate, source, bulk) in three rows; the NMOS unit is
# 2 um / 4 um at ota_tail / 2 and the PMOS unit 2 um / 4 um at ota_start / 5. M0 and its reference
# MTAILREF share a finger of 4 um, because the narrow-width shift of a 2 um finger put M0 24 %
# over its ratio at ff, -40 C. MCAS3 and MCAS4 put M2b and M1b on vcasin like M1a and M2a, so that all
# four halves share one drain voltage wherever the supply leaves room and the mirrors copy no more
# than their share of the tail; at 1.1 V and 125 C they drop into triode and leave M1b and M2b the
# room between the diodes and the tail. M5 and M6 have no well tap of their own, so each sits
# between tapped devices rather than beside the other, within the latch-up reach of a tap.
OTA_TOP = [
    ("MSTARTREF", "pmos", 10.0, 4.0, 5, "ota_start", "ota_start", "vdd", "vdd"),
    ("MNCASFEED", "pmos", 4.0, 4.0, 2, "ncascode", "ota_start", "vdd", "vdd"),
    ("M5", "pmos", 48.0, 1.0, 16, "outn", "pcascode", "a", "vdd"),
    ("MSTARTA", "pmos", 5.6, 4.0, 4, "a", "ota_start", "vdd", "vdd"),
    ("MSTARTB", "pmos", 5.6, 4.0, 4, "b", "ota_start", "vdd", "vdd"),
    ("M6", "pmos", 48.0, 1.0, 16, "outp", "pcascode", "b", "vdd"),
    ("MPCAS", "pmos", 1.0, 6.0, 1, "pcascode", "pcascode", "vdd", "vdd"),
    ("MSHIFTFEED", "pmos", 4.0, 4.0, 2, "vcasin", "ota_start", "vdd", "vdd"),
    ("MCASA", "nmos", 32.0, 0.5, 10, "a", "vcasin", "drain1a", "vss"),
    ("MCASB", "nmos", 32.0, 0.5, 10, "b", "vcasin", "drain2a", "vss"),
    ("MCAS3", "nmos", 32.0, 0.5, 10, "mirror3", "vcasin", "drain2b", "vss"),
    ("MCAS4", "nmos", 32.0, 0.5, 10, "mirror4", "vcasin", "drain1b", "vss"),
]
OTA_TOP_PAIRS = [("MSTARTA", "MSTARTB"), ("MCASA", "MCASB"), ("MCAS3", "MCAS4")]
OTA_TOP_PORTS = ["vdd", "vss", "a", "b", "outn", "outp", "ota_start", "pcascode", "ncascode", "vcasin", "drain1a", "drain2a",
                 "mirror3", "mirror4", "drain1b", "drain2b"]
# the controlled sinks M9 and M10 are long for their flicker noise; the feedforward capacitors
# of dda_cmfb carry the common-mode loop past the slow pole at their gates
OTA_SINKS = [
    ("MTAILREF", "nmos", 4.0, 4.0, 1, "ota_tail", "ota_tail", "vss", "vss"),
    ("MPCASFEED", "nmos", 2.0, 4.0, 1, "pcascode", "ota_tail", "vss", "vss"),
    ("MFIXEDN", "nmos", 1.6, 4.0, 1, "sinkn", "ota_tail", "vss", "vss"),
    ("MFIXEDP", "nmos", 1.6, 4.0, 1, "sinkp", "ota_tail", "vss", "vss"),
    ("M9", "nmos", 16.0, 6.0, 8, "sinkn", "cmfb_in", "vss", "vss"),
    ("M10", "nmos", 16.0, 6.0, 8, "sinkp", "cmfb_in", "vss", "vss"),
    ("MCMFB", "nmos", 2.0, 6.0, 1, "cmfb_in", "cmfb_in", "vss", "vss"),
    ("M7", "nmos", 8.0, 1.0, 2, "outn", "ncascode", "sinkn", "vss"),
    ("M8", "nmos", 8.0, 1.0, 2, "outp", "ncascode", "sinkp", "vss"),
    ("MNCAS", "nmos", 0.2, 10.0, 1, "ncascode", "ncascode", "vss", "vss"),
]
OTA_SINKS_PAIRS = [("MFIXEDN", "MFIXEDP"), ("M9", "M10"), ("M7", "M8")]
OTA_SINKS_PORTS = ["vss", "outn", "outp", "cmfb_in", "ota_tail", "ncascode", "pcascode"]
# MSHIFT holds the gates of the input cascodes a fixed overdrive above the tail, so that the
# halves keep their drain voltage as the input common mode and the temperature move
OTA_TAIL = [
    ("MSHIFT", "nmos", 0.5, 6.0, 1, "vcasin", "vcasin", "tail", "vss"),
    ("M0", "nmos", 64.0, 4.0, 16, "tail", "ota_tail", "vss", "vss"),
]
OTA_TAIL_PORTS = ["vss", "tail", "ota_tail", "vcasin"]
OTA_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "cmfb_in", "ota_tail", "ota_start"]

# dda_cmfb: outp and outn against vcm on two NMOS pairs into one PMOS load, whose copy of the
# outputs' side is cmfb_out
DDA_DEVICES = [
    ("MDDAREF", "nmos", 4.0, 2.0, 2, "cmfb_tail", "cmfb_tail", "vss", "vss"),
    ("MTAILP", "nmos", 4.0, 2.0, 2, "tailp", "cmfb_tail", "vss", "vss"),
    ("MTAILN", "nmos", 4.0, 2.0, 2, "tailn", "cmfb_tail", "vss", "vss"),
    ("MSENSEP", "nmos", 4.0, 2.0, 1, "sense", "outp", "tailp", "vss"),
    ("MREFP", "nmos", 4.0, 2.0, 1, "reference", "vcm", "tailp", "vss"),
    ("MREFN", "nmos", 4.0, 2.0, 1, "reference", "vcm", "tailn", "vss"),
    ("MSENSEN", "nmos", 4.0, 2.0, 1, "sense", "outn", "tailn", "vss"),
    ("MLOADSENSE", "pmos", 10.0, 4.0, 5, "sense", "sense", "vdd", "vdd"),
    ("MLOADREF", "pmos", 10.0, 4.0, 5, "reference", "reference", "vdd", "vdd"),
    ("MOUT", "pmos", 10.0, 4.0, 5, "cmfb_out", "sense", "vdd", "vdd"),
]
DDA_PAIRS = [("MSENSEP", "MREFP"), ("MREFN", "MSENSEN"), ("MLOADSENSE", "MLOADREF")]
DDA_PORTS = ["vdd", "vss", "outp", "outn", "vcm", "cmfb_tail", "cmfb_out"]
# each output couples to cmfb_out through a cmim, which carries the common-mode loop past the
# slow pole at the gates of the controlled sinks; the bottom plates face the outputs, and each
# capacitor is drawn in two units to keep its row low
FEEDFORWARD_CAPACITANCE = 750.0
FEEDFORWARD_UNITS = 2


def rfc_ota():
    """The recycling folded cascode: the quad, the recycling mirrors, and rows of cascodes, sinks,
    start currents, the tail and their bias."""
    cell = "rfc_ota"
    quad = blocks.rename(rfc_quad(), f"{cell}_quad", {"a": "drain1a", "b": "drain2a", "mirror3": "drain2b",
                                                      "mirror4": "drain1b"})
    mirror = blocks.rename(rfc_mirror(), f"{cell}_mirror", {"vcas": "pcascode"})
    top = servo.cell(f"{cell}_top", OTA_TOP, [row[0] for row in OTA_TOP], OTA_TOP_PORTS, pairs=OTA_TOP_PAIRS)
    sinks = servo.cell(f"{cell}_sinks", OTA_SINKS, [row[0] for row in OTA_SINKS], OTA_SINKS_PORTS,
                       pairs=OTA_SINKS_PAIRS)
    tail = servo.cell(f"{cell}_tail", OTA_TAIL, [row[0] for row in OTA_TAIL], OTA_TAIL_PORTS)
    design = {name + "_a": value for name, value in currents().items()}
    return blocks.block(cell, OTA_PORTS, [("top", top), ("mirror", mirror), ("quad", quad), ("sinks", sinks),
                                          ("tail", tail)],
                        [["top"], ["mirror", "quad"], ["sinks", "tail"]], design=design)


def dda_cmfb():
    """The common-mode feedback amplifier and its feedforward capacitors."""
    cell = "dda_cmfb"
    pairs = servo.cell(f"{cell}_pairs", DDA_DEVICES, [row[0] for row in DDA_DEVICES], DDA_PORTS, pairs=DDA_PAIRS)
    capacitors = [(f"feedforward_{side}", passives.mim_row(f"{cell}_feedforward_{side}", FEEDFORWARD_CAPACITANCE, FEEDFORWARD_UNITS,
                                                           FEEDBACK_DUMMIES, [(f"CFF{side.upper()}", "cmfb_out", f"out{side}")],
                                                           ["cmfb_out", f"out{side}", "vss"]))
                  for side in ("p", "n")]
    return blocks.block(cell, DDA_PORTS, [("pairs", pairs), *capacitors],
                        [["pairs"], [name for name, _ in capacitors]])


AMPLIFIER_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "cmfb_out", "cmfb_in", "nbias", "pbias", "vcm",
                   "itest"]


def cvc_amp():
    """bias_gen, rfc_ota and dda_cmfb; vcm is a port for the pseudo-resistor wells and the servo,
    and itest is the reference's spare output."""
    bias = blocks.rename(bias_gen(), "cvc_amp_bias", {"servo_nbias": "nbias", "servo_pbias": "pbias"})
    return blocks.block("cvc_amp", AMPLIFIER_PORTS, [("bias", bias), ("ota", rfc_ota()), ("dda", dda_cmfb())],
                        [["bias"], ["ota"], ["dda"]])


CVC_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn"]
# the input trunks lie next to the first row, apart from each other and from the outputs and
# vdd, with vcm and vss between them
CVC_TRUNKS = ["inp", "vcm", "inn", "vss", "nbias", "pbias", "cmfb", "outn", "vdd", "outp"]
CVC_TRUNK_PITCH = 2000


def cvc():
    """The CVC: the amplifier with its common-mode loop strapped, the feedback capacitors, the
    pseudo-resistors and the input servo; the reference's spare output stays open."""
    amplifier = {"nets": {"cmfb_out": "cmfb", "cmfb_in": "cmfb"}, "open": ["itest"]}
    return blocks.block("cvc", CVC_PORTS, [("rb", cvc_rb()), ("cfb", cvc_cfb()), ("servo", in_servo()),
                                           ("amp", cvc_amp(), amplifier)],
                        [["rb", "cfb", "servo"], ["amp"]], trunks=CVC_TRUNKS, quiet=["inp", "inn", "outp", "outn"],
                        pitch=CVC_TRUNK_PITCH, compact=True)


SENSOR_CAPACITANCE = 2.5e-12
PARASITIC_CAPACITANCE = 2e-12
SIGNAL_FREQUENCY = 20e3
# a mirror pole ten times above the loop crossover costs the loop under 6 degrees of phase there
CROSSOVER_MULTIPLE = 10


def _real(name, value, minimum=None, floor=None):
    """value as a float, which must be finite, at least minimum and greater than floor."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise prims.SizeError(f"{name} must be a finite number, got {value!r}")
    if minimum is not None and value < minimum:
        raise prims.SizeError(f"{name} must not be below {minimum:g}, got {value!r}")
    if floor is not None and value <= floor:
        raise prims.SizeError(f"{name} must exceed {floor:g}, got {value!r}")
    return float(value)


def _complex(name, value):
    """value as a complex number, which must be finite and non-zero."""
    if isinstance(value, bool) or not isinstance(value, (int, float, complex)):
        raise prims.SizeError(f"{name} must be a number, got {value!r}")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
        raise prims.SizeError(f"{name} must be finite and non-zero, got {value!r}")
    return value


def open_loop_gain(magnitude, phase):
    """The complex open-loop gain A from its magnitude and its phase in degrees."""
    magnitude = _real("the magnitude of A", magnitude, floor=0)
    angle = math.radians(_real("the phase of A", phase))
    return complex(magnitude * math.cos(angle), magnitude * math.sin(angle))


def total_capacitance(input_capacitance, rb_capacitance, sensor=SENSOR_CAPACITANCE, parasitic=PARASITIC_CAPACITANCE,
                      feedback=FEEDBACK_CAPACITANCE * 1e-15):
    """CT = C0 + Cpar + CFB + Cin + Crb of eq. (8), in F; Cpar, Cin and Crb may be zero."""
    return (_real("C0", sensor, floor=0) + _real("Cpar", parasitic, minimum=0) + _real("CFB", feedback, floor=0)
            + _real("Cin", input_capacitance, minimum=0) + _real("Crb", rb_capacitance, minimum=0))


def closed_loop_gain(gain, input_capacitance, rb_capacitance, sensor=SENSOR_CAPACITANCE,
                     parasitic=PARASITIC_CAPACITANCE, feedback=FEEDBACK_CAPACITANCE * 1e-15):
    """Eq. (8) written exactly, G = (C0 / CFB) / (1 + CT / (A CFB)), complex, for the complex open-loop gain A."""
    total = total_capacitance(input_capacitance, rb_capacitance, sensor, parasitic, feedback)
    return (sensor / feedback) / (1 + total / (_complex("the open-loop gain A", gain) * feedback))


def paper_gain(gain, input_capacitance, rb_capacitance, sensor=SENSOR_CAPACITANCE,
               parasitic=PARASITIC_CAPACITANCE, feedback=FEEDBACK_CAPACITANCE * 1e-15):
    """Eq. (8) as the reference paper writes it, (C0 / CFB) (1 - CT / (|A| CFB)), blind to the phase of A."""
    total = total_capacitance(input_capacitance, rb_capacitance, sensor, parasitic, feedback)
    return (sensor / feedback) * (1 - total / (abs(_complex("the open-loop gain A", gain)) * feedback))


def gain_error(closed, sensor=SENSOR_CAPACITANCE, feedback=FEEDBACK_CAPACITANCE * 1e-15):
    """Loss of a closed-loop gain against the ideal C0 / CFB, as a fraction (0.1 for 10 % low)."""
    ideal = _real("C0", sensor, floor=0) / _real("CFB", feedback, floor=0)
    return 1 - abs(_complex("the closed-loop gain", closed)) / ideal


def least_rb(frequency=SIGNAL_FREQUENCY, feedback=FEEDBACK_CAPACITANCE * 1e-15):
    """Least Rb of eq. (10), 10 / (2 pi f0 CFB), in Ohm."""
    return 10 / (2 * math.pi * _real("f0", frequency, floor=0) * _real("CFB", feedback, floor=0))


def recycling_gain(ratio=MIRROR_RATIO):
    """Gm of the recycling folded cascode over that of a folded cascode of equal current, (1 + K) / 2."""
    return (1 + _real("the mirror ratio K", ratio, floor=1)) / 2


def mirror_pole(gm_ref, c_ref, ratio=MIRROR_RATIO):
    """Recycling mirror pole in Hz, gm_ref / (2 pi (1 + K) c_ref), for a reference device of gm_ref and gate
    capacitance c_ref mirrored K times."""
    gm_ref = _real("gm_ref", gm_ref, floor=0)
    c_ref = _real("c_ref", c_ref, floor=0)
    return gm_ref / (2 * math.pi * (1 + _real("the mirror ratio K", ratio, floor=1)) * c_ref)


def _largest_ratio(gm_ref, c_ref, pole):
    return _real("gm_ref", gm_ref, floor=0) / (2 * math.pi * _real("c_ref", c_ref, floor=0) * pole) - 1


def largest_ratio_paper(gm_ref, c_ref, gbw):
    """Largest K that keeps the mirror pole above 3 GBW (GBW in Hz), the bound of the reference paper.

    A result of 1 or less means that no recycling mirror meets the bound.
    """
    return _largest_ratio(gm_ref, c_ref, 3 * _real("GBW", gbw, floor=0))


def loop_crossover(gbw, total, feedback=FEEDBACK_CAPACITANCE * 1e-15):
    """Crossover of the differential loop in Hz, (CFB / CT) GBW."""
    feedback = _real("CFB", feedback, floor=0)
    return feedback / _real("CT", total, floor=feedback) * _real("GBW", gbw, floor=0)


def largest_ratio_crossover(gm_ref, c_ref, gbw, total, feedback=FEEDBACK_CAPACITANCE * 1e-15,
                            multiple=CROSSOVER_MULTIPLE):
    """Largest K that keeps the mirror pole above multiple times the loop crossover (CFB / CT) GBW.

    A result of 1 or less means that no recycling mirror meets the bound.
    """
    crossover = loop_crossover(gbw, total, feedback)
    return _largest_ratio(gm_ref, c_ref, _real("the multiple of the crossover", multiple, floor=0) * crossover)


CELLS = {
    "rfc_quad": rfc_quad,
    "rfc_mirror": rfc_mirror,
    "ptat_hbt": ptat_hbt,
    "cvc_rb": cvc_rb,
    "cvc_cfb": cvc_cfb,
    "ptat_res": ptat_res,
    "in_servo": in_servo,
    "bias_gen": bias_gen,
    "rfc_ota": rfc_ota,
    "dda_cmfb": dda_cmfb,
    "cvc_amp": cvc_amp,
    "cvc": cvc,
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
