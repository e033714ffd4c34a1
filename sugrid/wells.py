import pathlib
import re
import sys
from dataclasses import dataclass

import klayout.db as db

from .check import bulk, cell, extract

MODEL = "ddnwpsub"
PREFIX = "xnwell"


class WellError(ValueError):
    pass


@dataclass(frozen=True)
class Well:
    net: str
    area: float
    perimeter: float
    devices: tuple
    where: str

    def line(self, name, substrate, spelling):
        """The instance of the kit's well diode, area in m^2 and perimeter in m."""
        return (f"{name} {spelling.get(self.net.lower(), self.net)} {spelling.get(substrate.lower(), substrate)} "
                f"{MODEL} ab={self.area * 1e-12:.6g} pb={self.perimeter * 1e-6:.6g}")


def _tap_disagrees(net, asked, bindings):
    if net is None:
        return False
    if net.label is not None:
        return net.label != asked
    return bindings.get(net.key, asked) != asked


def find(gds_path, sizes_path, name=None):
    """(sizes, wells): every merged NWell of the cell with the bulk net that its PMOS devices ask."""
    try:
        sizes = cell.read_sizes(sizes_path)
        layout = extract.read(gds_path)
    except extract.InputError as error:
        raise WellError(str(error)) from None
    if name is not None and sizes["cell"] != name:
        raise WellError(f"{sizes_path} describes cell {sizes['cell']}, not {name}")
    top = layout.top_cell().name
    if top != sizes["cell"]:
        raise WellError(f"{gds_path}: top cell {top}, but the sizes file describes {sizes['cell']}")
    if cell.KINDS.get(sizes["kind"]) != "mos":
        raise WellError(f"{sizes_path}: kind {sizes['kind']!r} is not a cell of MOS devices")

    extraction = extract.Extraction(layout)
    units, problems = extraction.mos_units()
    if problems:
        raise WellError(f"{gds_path}: " + "; ".join(problems))
    if not units:
        raise WellError(f"{gds_path}: no devices found in the layout")

    # units to devices, as the layout check maps them
    unmapped = []

    def result(check, item, passed, detail):
        if check == "map" and not passed:
            unmapped.append(f"{item} {detail}")

    bindings = cell.placement_checks(extraction, sizes, "mos", units, result)
    if unmapped:
        raise WellError(f"{gds_path}: units that fit no single device of the sizes file: " + "; ".join(unmapped))

    # bulk nets asked by each device, and by the dummies together
    asked = {entry["name"]: {entry.get("b", sizes.get("bulk"))} for entry in sizes["devices"]}
    dummies = sizes.get("dummies") or {}
    entries = dummies.get("left", []) + dummies.get("right", [])
    asked["dummy"] = {entry.get("b", sizes.get("bulk")) for entry in entries} or {sizes.get("bulk")}

    wells = []
    dbu = extraction.dbu
    for polygon, region, taps in extraction.wells():
        where = f"NWell {bulk.box_text(polygon, dbu)}"
        inside = [unit for unit in units
                  if unit.kind == "pmos" and not region.interacting(db.Region(unit.box)).is_empty()]
        devices = sorted({unit.device for unit in inside})
        nets = {}
        for device in devices:
            for net in asked[device]:
                if not isinstance(net, str) or not net:
                    raise WellError(f"{where}: the sizes file gives no bulk net for {device}")
                nets.setdefault(net, []).append(device)
        if len(nets) > 1:
            listed = ", ".join(f"{', '.join(names)} on {net}" for net, names in sorted(nets.items()))
            raise WellError(f"{where} holds devices that ask different bulk nets: {listed}")
        if nets:
            net = next(iter(nets))
            wrong = sorted(str(tap) for tap in taps if _tap_disagrees(tap, net, bindings))
            if wrong:
                raise WellError(f"{where}: its devices ask bulk {net}, but its ntaps are on {', '.join(wrong)}")
        else:
            labels = {tap.label for tap in taps if tap is not None and tap.label is not None}
            if len(labels) != 1:
                found = ", ".join(sorted(labels)) or "none"
                raise WellError(f"{where} holds no device and not one labelled ntap (labels: {found}), "
                                "so its net is unknown")
            net = labels.pop()
        wells.append(Well(net, polygon.area() * dbu * dbu, polygon.perimeter() * dbu, tuple(devices), where))
    if not wells:
        raise WellError(f"{gds_path}: the layout holds no NWell")
    wells.sort(key=lambda well: (well.net, well.where))
    return sizes, wells


def logical(lines):
    """(index of the first line, words) of every line of a netlist, '+' continuations joined."""
    found = []
    for index, raw in enumerate(lines):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1][1].extend(re.sub(r"\s*=\s*", "=", line[1:]).split())
        else:
            found.append((index, re.sub(r"\s*=\s*", "=", line).split()))
    return found


def subcircuit(lines, name, path):
    """(index of its .ends line, its ports, every net and instance name of it) of one subcircuit."""
    start = ports = None
    nets, names = {}, set()
    for index, words in logical(lines):
        keyword = words[0].lower()
        if start is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                start = index
                ports = [word for word in words[2:] if "=" not in word]
                nets.update({port.lower(): port for port in ports})
            continue
        if keyword == ".subckt":
            raise WellError(f"{path}: subcircuit {name} holds a .subckt line before its .ends")
        if keyword == ".ends":
            return index, ports, nets, names
        if keyword[0] == "x":
            names.add(keyword)
            positional = [word for word in words if "=" not in word]
            nets.update({net.lower(): net for net in positional[1:-1]})
    if start is None:
        raise WellError(f"{path} defines no subcircuit {name}")
    raise WellError(f"{path}: subcircuit {name} has no .ends line")


def annotate(wells, sizes, netlist_path, command):
    """The text of the cell's netlist with one well diode for each well, inside the cell's subcircuit."""
    path = pathlib.Path(netlist_path)
    if not path.is_file():
        raise WellError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise WellError(f"{path}: not a text netlist") from None
    lines = text.splitlines()
    name = sizes["cell"]
    end, ports, nets, names = subcircuit(lines, name, path)

    substrate = sizes["ring"]
    if not isinstance(substrate, str):
        raise WellError(f"the sizes file of {name} names no ring net, so the substrate net is unknown")
    if substrate.lower() not in {port.lower() for port in ports}:
        raise WellError(f"{path}: ring net {substrate} is no port of subcircuit {name}")
    missing = sorted({well.net for well in wells if well.net.lower() not in nets})
    if missing:
        raise WellError(f"{path}: nets {', '.join(missing)} of the wells are on no terminal or port of {name}")

    instances = [f"{PREFIX}{index}" for index in range(len(wells))]
    clash = sorted(set(instances) & names)
    if clash:
        raise WellError(f"{path}: {name} already holds instances {', '.join(clash)}")

    added = ["* NWell junctions to the substrate at their drawn sizes"]
    added += [well.line(instance, substrate, nets) for instance, well in zip(instances, wells)]
    body = lines[:end] + added + lines[end:]
    return "\n".join([f"* generated by {command}", *body]) + "\n"


def table(wells):
    width = max(len("net"), *(len(well.net) for well in wells))
    rows = [f"{'net':<{width}}  {'area_um2':>10}  {'perimeter_um':>12}  devices"]
    rows += [f"{well.net:<{width}}  {well.area:>10.3f}  {well.perimeter:>12.3f}  {' '.join(well.devices) or '-'}"
             for well in wells]
    return "\n".join(rows) + "\n"


def run(args):
    """Writes the netlist with the wells and prints their table; returns 1 when a well or an input fails."""
    name = args.cell
    gds = args.gds or f"build/gds/{name}.gds"
    sizes_path = args.sizes or f"build/sizes/{name}.json"
    netlist = args.netlist or f"build/spice/{name}.spice"
    out = pathlib.Path(args.out or f"build/wells/{name}.spice")
    command = f"sugrid wells {name} from {gds}, {sizes_path} and {netlist}"
    try:
        sizes, wells = find(gds, sizes_path, name)
        text = annotate(wells, sizes, netlist, command)
    except WellError as error:
        print(f"sugrid: error: {error}", file=sys.stderr)
        return 1
    print(table(wells), end="")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0
