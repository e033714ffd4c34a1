import argparse
import re
import sys

from . import build, coupling, netlist, passives, prims, size_report, sizing, wells
from .check import cell as check_cell
from .check import command as check_command
from .sim import command as sim_command
from .sim.corners import LIMITS

UNITS = {"u": 1.0, "n": 1e-3, "m": 1e3}


class UsageError(ValueError):
    pass


def micron(text):
    """A length such as 24u, 500n or 0.5 (um)."""
    match = re.fullmatch(r"\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([unm]?)\s*", str(text))
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a length such as 24u or 500n")
    value = float(match.group(1)) * UNITS.get(match.group(2) or "u")
    if value <= 0:
        raise argparse.ArgumentTypeError(f"a size must be positive, got {text!r}")
    return value


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 0:
        raise argparse.ArgumentTypeError(f"a count must not be negative, got {text!r}")
    return value


def size_pair(text):
    try:
        return prims.parse_size(text)
    except prims.SizeError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def parser():
    top = argparse.ArgumentParser(prog="sugrid", description="layout primitives and blocks for IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)

    build_command = commands.add_parser("build", help="sizes, netlist and layout of every cell")
    build_command.add_argument("cells", nargs="*", default=list(sizing.CELLS))
    build_command.add_argument("--out", default="build")
    build_command.add_argument("--kit", default=prims.KIT)

    prim = commands.add_parser("prim", help="one primitive, GDS and SPICE").add_subparsers(dest="primitive", required=True)

    pair = prim.add_parser("pair", help="matched devices in a common-centroid order, with dummies and a guard ring")
    pair.add_argument("--w", type=micron, required=True, help="width of each device, such as 24u")
    pair.add_argument("--l", type=micron, required=True, help="length, such as 1u")
    pair.add_argument("--fingers", type=count, required=True, help="fingers of each device")
    pair.add_argument("--centroid", default="ABBA", help="finger pattern, such as ABBA or ABCDDCBA")
    pair.add_argument("--devices", type=count, default=None, help="number of devices (default: the letters of the pattern)")
    pair.add_argument("--dummies", type=count, default=2, help="dummy fingers at each end")
    pair.add_argument("--type", choices=sorted(prims.BULK), default="nmos")

    mirror = prim.add_parser("mirror", help="a current mirror, interdigitated, with dummies and a guard ring")
    mirror.add_argument("--ratio", required=True, help="OUTPUT:REFERENCE, such as 3:1")
    mirror.add_argument("--w", type=micron, default=4.0, help="width of one unit of the ratio (default 4u)")
    mirror.add_argument("--l", type=micron, default=1.0, help="length (default 1u)")
    mirror.add_argument("--cascode", action="store_true", help="cascode both sides, the reference inside its loop")
    mirror.add_argument("--cascode-w", type=micron, default=None, help="cascode width (default: --w)")
    mirror.add_argument("--cascode-l", type=micron, default=0.5, help="cascode length (default 0.5u)")
    mirror.add_argument("--interdigitate", action="store_true", help="mirrored, interdigitated finger order")
    mirror.add_argument("--dummies", type=count, default=2, help="dummy fingers at each end")
    mirror.add_argument("--type", choices=sorted(prims.BULK), default="nmos")

    hbt = prim.add_parser("hbt-array", help="diode-connected npn13G2 units in a ratio, with a guard ring")
    hbt.add_argument("--ratio", required=True, help="UNIT:ARRAY, such as 1:8")
    hbt.add_argument("--centroid", action="store_true", help="unit and array share one centroid")

    pseudores = prim.add_parser("pseudores", help="a pseudo-resistor, two anti-parallel diode-connected PMOS chains")
    pseudores.add_argument("--big", type=size_pair, required=True, help="W/L of each big device, such as 5u/20u")
    pseudores.add_argument("--end", type=size_pair, required=True, help="W/L of each end device, such as 0.25u/0.25u")
    pseudores.add_argument("--stages", type=count, required=True, help="big devices in each chain")

    mim = prim.add_parser("mim", help="cmim capacitors on one row, with dummies and a guard ring")
    mim.add_argument("--c", required=True, help="capacitance of each capacitor, such as 50f")
    mim.add_argument("--pair", action="store_true", help="two matched capacitors, units in ABBA order")
    mim.add_argument("--units", type=count, default=None, help="square units of each capacitor (default 2 with --pair, else 1)")
    mim.add_argument("--dummies", type=count, default=1, help="dummy units at each end")

    res = prim.add_parser("res", help="a resistor of straight segments in series, in a guard ring")
    res.add_argument("--type", default="rsil", help="rsil or rppd")
    res.add_argument("--value", required=True, help="resistance, such as 21.5k")
    res.add_argument("--w", type=micron, default=1.0, help="segment width (default 1u)")
    res.add_argument("--segments", type=count, default=None, help="segment count (default: about square)")

    check = commands.add_parser("check", help="guard ring closure and common-centroid order, read from the GDS")
    check.add_argument("gds", nargs="?", help="the cell's GDS, such as build/gds/rfc_quad.gds")
    check.add_argument("--sizes", help="its sizes file (default: CELL.json beside the GDS, or ../sizes/CELL.json)")
    check.add_argument("--all", nargs="?", const="build", default=None, metavar="FOLDER",
                       help="every built cell under FOLDER (default build): gds/ with sizes/, and prim/")

    sim_command.add_parser(commands)

    well = commands.add_parser("wells", help="the cell's netlist with its NWell junctions to the substrate, from its GDS")
    well.add_argument("cell", help="the cell, such as cvc_rb")
    well.add_argument("--gds", help="its GDS (default build/gds/CELL.gds)")
    well.add_argument("--sizes", help="its sizes file (default build/sizes/CELL.json)")
    well.add_argument("--netlist", help="its schematic netlist (default build/spice/CELL.spice)")
    well.add_argument("--out", help="the netlist written (default build/wells/CELL.spice)")

    size = commands.add_parser("size", help="the amplifier's input-referred noise at 20 kHz, by hand from "
                                            "one-device runs, against its budget")
    size.add_argument("--corner", default=size_report.CORNER, help="a corner of the locked table (default ss_hot_low)")
    size.add_argument("--limits", default=str(LIMITS), help="the locked table of corners and [[spec]] rows")
    size.add_argument("--out", default="build/size", help="run root, one folder for each device run")
    size.add_argument("--kit", default=prims.KIT)

    coupling_command = commands.add_parser("coupling", help="capacitance of nets to every other net, from an "
                                                            "extracted netlist")
    coupling_command.add_argument("netlist", help="an extracted netlist, such as build/extracted/cvc.spice")
    coupling_command.add_argument("--nets", required=True, help="comma-separated nets, such as inp,inn")
    coupling_command.add_argument("--to", help="comma-separated nets to list (default: every net)")

    for command in (pair, mirror, hbt, pseudores, mim, res):
        command.add_argument("--name", default=None, help="cell name (default: the primitive's)")
        command.add_argument("--out", default="build/prim")
        command.add_argument("--kit", default=prims.KIT)
    return top


def primitive_sizes(args):
    name = args.name or args.primitive.replace("-", "_")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise UsageError(f"cell name {name!r} must be a plain identifier")
    if args.primitive == "pseudores":
        return prims.pseudores(name, args.big, args.end, args.stages)
    if args.primitive == "mim":
        units = args.units if args.units is not None else (2 if args.pair else 1)
        capacitance = passives.parse_value(args.c, "--c") * 1e15
        return passives.mim(name, capacitance, args.pair, units, args.dummies)
    if args.primitive == "res":
        return passives.serpentine(name, args.type, passives.parse_value(args.value, "--value"), args.w, args.segments)
    if args.primitive == "pair":
        devices = args.devices if args.devices is not None else len(set(args.centroid))
        return prims.pair(name, args.type, args.w, args.l, args.fingers, args.centroid, args.dummies, count=devices)
    if args.primitive == "hbt-array":
        return prims.hbt_array(name, args.ratio, args.centroid)
    return prims.mirror(
        name, args.type, args.w, args.l, args.ratio, args.cascode, args.interdigitate, args.dummies,
        cascode_w=args.cascode_w, cascode_l=args.cascode_l,
    )


def run(args):
    prims.check_kit(args.kit)
    if args.command == "prim":
        sizes = primitive_sizes(args)
        folder = args.out
        written = build.cell(sizes, f"{folder}/{sizes['cell']}.json", f"{folder}/{sizes['cell']}.spice",
                             f"{folder}/{sizes['cell']}.gds")
        for path in written:
            print(f"wrote {path}")

        # the primitive's own guard ring and centroid check
        results = check_cell.check(f"{folder}/{sizes['cell']}.gds", f"{folder}/{sizes['cell']}.json")
        for result in results:
            print(result.line())
        return 1 if any(not result.passed for result in results) else 0
    else:
        unknown = [cell for cell in args.cells if cell not in sizing.CELLS]
        if unknown:
            raise UsageError(f"unknown cells {unknown}; cells: {', '.join(sizing.CELLS)}")
        plans = [
            (sizing.CELLS[cell](), f"{args.out}/sizes/{cell}.json", f"{args.out}/spice/{cell}.spice",
             f"{args.out}/gds/{cell}.gds")
            for cell in args.cells
        ]
        written = build.cells(plans)
    for path in written:
        print(f"wrote {path}")
    return 0


SIZE_OPTIONS = ("--w", "--l", "--cascode-w", "--cascode-l", "--ratio", "--big", "--end", "--c", "--value")


def join_values(argv):
    """Keeps a negative size such as --w -1u as a value, which argparse would take for an option."""
    joined = []
    index = 0
    while index < len(argv):
        token = argv[index]
        if token in SIZE_OPTIONS and index + 1 < len(argv) and argv[index + 1].startswith("-"):
            joined.append(f"{token}={argv[index + 1]}")
            index += 2
        else:
            joined.append(token)
            index += 1
    return joined


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser().parse_args(join_values(argv))
    if args.command == "check":
        return check_command.run(args)
    if args.command == "sim":
        return sim_command.run(args)
    if args.command == "wells":
        return wells.run(args)
    if args.command == "size":
        return size_report.run(args)
    if args.command == "coupling":
        return coupling.run(args)
    try:
        return run(args)
    except (prims.SizeError, UsageError, build.BuildError, netlist.NetlistError) as error:
        print(f"sugrid: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
