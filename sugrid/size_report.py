"""Input-referred noise of the amplifier at 20 kHz, predicted by hand from runs of single kit devices."""

import dataclasses
import math
import pathlib
import sys

from . import prims, sizing
from .sim import corners, deck, ngspice

CORNER = "ss_hot_low"
NOISE_FIGURE = ("ota_noise", "vn_20k_nv")
SHARES = {"quad": 0.45, "mirrors": 0.40, "rest": 0.15}
FIGURES = ("gate_v", "current_ua", "gm_us", "gds_us", "drain_pa", "input_nv", "frequency_hz")
CURRENT_TOLERANCE = 0.01


class ReportError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class DeviceRun:
    name: str
    device: str
    kind: str
    w: float
    l: float
    fingers: int
    current: float
    drain: float
    source: float


def table_device(table, name):
    row = next((row for row in table if row[0] == name), None)
    if row is None:
        raise ReportError(f"the sizing tables have no device {name}")
    return {"name": name, "kind": row[1], "w": row[2], "l": row[3], "fingers": row[4]}


def cell_device(sizes, name):
    entry = next((entry for entry in sizes["devices"] if entry["name"] == name), None)
    if entry is None:
        raise ReportError(f"{sizes['cell']} has no device {name}")
    return {"name": name, "kind": sizes["mos"], "w": entry["w"], "l": entry["l"], "fingers": entry["fingers"]}


def aspect(table, name):
    device = table_device(table, name)
    return device["w"] / device["l"]


def device_runs():
    """One run for each device that the budget refers to the input, at its design current.

    Drain and source are in V from the device's own rail, vss for NMOS and vdd for PMOS, near the operating
    point of the amplifier at ss, 1.1 V, 125 C: the tail at 0.43 V, A and B 0.22 V below vdd, the sinks'
    drains at 0.33 V and the outputs at 0.59 V.
    """
    flows = sizing.currents()
    start = (sizing.bias_currents()["ota_start"] * aspect(sizing.OTA_TOP, "MSTARTA")
             / aspect(sizing.OTA_TOP, "MSTARTREF"))
    fixed = sizing.TAIL_CURRENT * aspect(sizing.OTA_SINKS, "MFIXEDN") / aspect(sizing.OTA_TAIL, "M0")
    cascode = flows["output_branch"] + start
    quad = sizing.rfc_quad()
    mirror = sizing.rfc_mirror()
    plan = [
        ("half_input", cell_device(quad, "M1a"), flows["half_input"], 0.6, 0.4),
        ("mirror_reference", cell_device(mirror, "M3b"), flows["mirror_reference"], 0.22, 0.0),
        ("mirror_output", cell_device(mirror, "M3a"), flows["mirror_output"], 0.22, 0.0),
        ("controlled_sink", table_device(sizing.OTA_SINKS, "M9"), cascode - fixed, 0.33, 0.0),
        ("fixed_sink", table_device(sizing.OTA_SINKS, "MFIXEDN"), fixed, 0.33, 0.0),
        ("start_current", table_device(sizing.OTA_TOP, "MSTARTA"), start, 0.22, 0.0),
        ("output_cascode", table_device(sizing.OTA_TOP, "M5"), cascode, 0.51, 0.22),
    ]
    return [DeviceRun(name, device["name"], device["kind"], device["w"], device["l"], device["fingers"], current,
                      drain, source) for name, device, current, drain, source in plan]


def deck_text(entry):
    """The bench of one run: the gate swept to the design current, then .noise on the drain current."""
    model = f"sg13_lv_{entry.kind}"
    if entry.kind == "nmos":
        rails = [f"vsource source 0 dc {entry.source:g}", f"vdrain drain 0 dc {entry.drain:g}"]
        bulk = "0"
    else:
        rails = ["vdd vdd 0 dc {vdd}", f"vsource source vdd dc {-entry.source:g}",
                 f"vdrain drain vdd dc {-entry.drain:g}"]
        bulk = "vdd"
    frequency = f"{sizing.SIGNAL_FREQUENCY:g}"
    lines = [
        f"size_noise: drain-current noise of {entry.device} ({entry.name}) at {entry.current * 1e6:.4g} uA, drain "
        f"{entry.drain:g} V and source {entry.source:g} V from its rail",
        f"* figures: {' '.join(FIGURES)}",
        "",
        "* the drain is held by vdrain, whose current hsense reads as a voltage, 1 V for 1 A",
        "vgate gate 0 dc 0 ac 1",
        *rails,
        "hsense sense 0 vdrain 1",
        f"xdevice drain gate source {bulk} {model} w={entry.w:g}u l={entry.l:g}u ng={entry.fingers} m=1",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* results in the const plot, read from each analysis in turn",
        *[f"let {name} = 0" for name in FIGURES if name != "gate_v"],
        "dc vgate 0 {vdd} 1m",
        "let current = abs(i(vdrain))",
        f"meas dc gate_v when current={entry.current:.6g}",
        "alter vgate dc = $&gate_v",
        "op",
        "let current_ua = 1e6 * abs(i(vdrain))",
        f"let gm_us = 1e6 * @n.xdevice.n{model}[gm]",
        f"let gds_us = 1e6 * @n.xdevice.n{model}[gds]",
        f"noise v(sense) vgate lin 1 {frequency} {frequency}",
        "let drain_pa = 1e12 * onoise_spectrum",
        "let input_nv = 1e9 * inoise_spectrum",
        "let frequency_hz = real(frequency)",
        "echo current_ua = $&current_ua",
        "echo gm_us = $&gm_us",
        "echo gds_us = $&gds_us",
        "echo drain_pa = $&drain_pa",
        "echo input_nv = $&input_nv",
        "echo frequency_hz = $&frequency_hz",
        "quit 0",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(entry, corner, out, kit=prims.KIT):
    """The figures of one run; a failed run, a missing figure or a bias off its design fails."""
    out = pathlib.Path(out)
    path = out / f"{entry.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck_text(entry))
    bench = deck.read_bench(path)
    outcome = ngspice.run(out / entry.name, deck.assemble(bench, corner, kit=kit).text, bench.expected, kit=kit)
    if not outcome.passed:
        raise ReportError(f"the run of {entry.device} ({entry.name}) failed: {'; '.join(outcome.failures)}")
    figures = outcome.figures
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ReportError(f"the run of {entry.device} ({entry.name}) printed no {', '.join(missing)}")
    if abs(figures["frequency_hz"] / sizing.SIGNAL_FREQUENCY - 1) > 1e-6:
        raise ReportError(f"the run of {entry.device} ({entry.name}) read its noise at {figures['frequency_hz']:g} Hz")
    if abs(figures["current_ua"] / (entry.current * 1e6) - 1) > CURRENT_TOLERANCE:
        raise ReportError(f"the run of {entry.device} ({entry.name}) carries {figures['current_ua']:g} uA, "
                          f"not its design {entry.current * 1e6:.4g} uA")
    for name in ("gm_us", "gds_us", "drain_pa", "input_nv"):
        if figures[name] <= 0:
            raise ReportError(f"the run of {entry.device} ({entry.name}) printed {name} = {figures[name]:g}")
    return figures


def cascode_division(measured):
    """1 + gm(M5) / gA, by which the source node A or B divides the drain noise of M5 or M6 at the outputs.

    gA is the conductance of M3a and MSTARTA at A. The cascode of M1a adds little to it, so it is left out.
    """
    node = measured["mirror_output"]["gds_us"] + measured["start_current"]["gds_us"]
    return 1 + measured["output_cascode"]["gm_us"] / node


def refer(measured, ratio=sizing.MIRROR_RATIO):
    """Input-referred density in V/sqrt(Hz) of each source, with Gm = (1 + K) gm_h of the half input device."""
    ratio = float(ratio)
    transconductance = (1 + ratio) * measured["half_input"]["gm_us"] * 1e-6

    def current(name):
        return measured[name]["drain_pa"] * 1e-12

    half = measured["half_input"]["input_nv"] * 1e-9
    mirrors = 2 * (ratio**2 * current("mirror_reference")**2 + current("mirror_output")**2)
    cascodes = math.sqrt(2) * current("output_cascode") / (transconductance * cascode_division(measured))
    return [
        ("quad", "quad", math.sqrt(2 * (1 + ratio**2) / (1 + ratio)**2) * half),
        ("mirrors", "mirrors", math.sqrt(mirrors) / transconductance),
        ("controlled_sinks", "rest", math.sqrt(2) * current("controlled_sink") / transconductance),
        ("fixed_sinks", "rest", math.sqrt(2) * current("fixed_sink") / transconductance),
        ("start_currents", "rest", math.sqrt(2) * current("start_current") / transconductance),
        ("output_cascodes", "rest", cascodes),
    ]


def budget(sources, limit, shares=SHARES):
    """(name, density, share, allowed share, over) of each source, of the rest and of the total.

    Shares are fractions of the noise power limit**2. A source of the rest is held to the share of the rest,
    which the rest together must also meet. A share is over only when it exceeds its allowance.
    """
    power = limit**2
    rows = []
    for name, group, density in sources:
        rows.append((name, density, density**2 / power, shares[group], density**2 / power > shares[group]))
    rest = math.sqrt(sum(density**2 for _, group, density in sources if group == "rest"))
    rows.append(("rest", rest, rest**2 / power, shares["rest"], rest**2 / power > shares["rest"]))
    total = math.sqrt(sum(density**2 for _, _, density in sources))
    rows.append(("total", total, total**2 / power, 1.0, total > limit))
    return rows


def noise_limit(path):
    limits = corners.read_limits(NOISE_FIGURE[0], path)
    found = limits.get(NOISE_FIGURE[1])
    if found is None or found.high is None:
        raise ReportError(f"{path} has no maximum for {'.'.join(NOISE_FIGURE)}")
    return found


def text(plan, measured, rows, corner, limit):
    lines = [f"input-referred noise at {sizing.SIGNAL_FREQUENCY / 1e3:g} kHz at {corner.name} ({corner.process}, "
             f"{corner.vdd:g} V, {corner.temp:g} C, res {corner.res}, cap {corner.cap}, hbt {corner.hbt}), "
             f"by hand from one-device runs", ""]
    lines.append(f"{'run':18s} {'device':9s} {'current_ua':>10s} {'gate_v':>7s} {'gm_us':>7s} {'gds_us':>7s} "
                 f"{'drain_pa':>8s} {'input_nv':>8s}")
    for entry in plan:
        figures = measured[entry.name]
        lines.append(f"{entry.name:18s} {entry.device:9s} {figures['current_ua']:10.3f} {figures['gate_v']:7.3f} "
                     f"{figures['gm_us']:7.2f} {figures['gds_us']:7.3f} {figures['drain_pa']:8.3f} "
                     f"{figures['input_nv']:8.2f}")
    transconductance = (1 + sizing.MIRROR_RATIO) * measured["half_input"]["gm_us"]
    lines += ["", f"Gm = (1 + K) gm_h = {transconductance:.1f} uS with K = {sizing.MIRROR_RATIO}",
              f"output cascode noise divided by 1 + gm(M5) / gA = {cascode_division(measured):.2f}",
              f"limit {limit.high:g} nV/sqrt(Hz) of row {', '.join(limit.rows)}", ""]
    lines.append(f"{'source':18s} {'density_nv':>10s} {'share_pct':>9s} {'limit_pct':>9s} verdict")
    for name, density, share, allowed, over in rows:
        lines.append(f"{name:18s} {density * 1e9:10.2f} {share * 100:9.1f} {allowed * 100:9.1f} "
                     f"{'over' if over else 'within'}")
    return "\n".join(lines) + "\n"


def run(args):
    """Prints the runs and the budget; returns 1 when the total exceeds the limit and 2 when a run fails."""
    try:
        corner = corners.pick(corners.read_corners(args.limits), [args.corner])[0]
        limit = noise_limit(args.limits)
        plan = device_runs()
        measured = {entry.name: measure(entry, corner, args.out, args.kit) for entry in plan}
    except (corners.SimError, ReportError, prims.SizeError, OSError) as error:
        print(f"sugrid: error: {error}", file=sys.stderr)
        return 2
    rows = budget(refer(measured), limit.high * 1e-9)
    print(text(plan, measured, rows, corner, limit), end="")
    total = rows[-1][1] * 1e9
    if total > limit.high:
        print(f"sugrid: error: the predicted total of {total:.2f} nV/sqrt(Hz) exceeds the limit of {limit.high:g}",
              file=sys.stderr)
        return 1
    return 0
